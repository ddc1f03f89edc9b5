// ---------------------------------------------------------------------------
// logic_reset.sv   Unknown outputs of lpf_ctrl after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF    = 3906.25;
    localparam int  PERIODS = 300;

    logic clk, reset, chop_mode, chop_off;
    wire  ready;
    int   state, samples, unknown;

    lpf_ctrl dut (
        .clk       (clk),
        .reset     (reset),
        .chop_mode (chop_mode),
        .chop_off  (chop_off),
        .ready     (ready)
    );

    task automatic sample;
        samples++;
        if ($isunknown(ready))
            unknown++;
    endtask

    // Every flop starts unknown. Reset is asserted with clk, chop_mode and
    // chop_off held at the state of this run, then released on a rising edge
    // with the clock running and the other inputs still held.
    initial begin
        if (!$value$plusargs("state=%d", state))
            $fatal(1, "no +state= given");
        {clk, chop_mode, chop_off} = state[2:0];
        reset = 1'b0;

        #100 reset = 1'b1;
        repeat (8) #100 sample();

        clk = 1'b0;
        repeat (4) begin
            #HALF clk = 1'b1;
            sample();
            #HALF clk = 1'b0;
            sample();
        end

        // release 30 ns after the rising edge, as lpf_clkgen does
        #HALF clk = 1'b1;
        #30 reset = 1'b0;
        repeat (PERIODS) begin
            #(HALF - 30) clk = 1'b0;
            sample();
            #HALF clk = 1'b1;
            #30 sample();
        end

        $display("state = %0d samples = %0d unknown = %0d", state, samples, unknown);
        $finish;
    end

endmodule
