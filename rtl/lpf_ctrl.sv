// ---------------------------------------------------------------------------
// lpf_ctrl.sv   Settling counter and ready flag
// ---------------------------------------------------------------------------
module lpf_ctrl #(
    parameter int COUNT = 240
) (
    input  logic clk,
    input  logic reset,
    input  logic chop_mode,
    input  logic chop_off,
    output logic ready
);

    localparam int WIDTH = $clog2(COUNT + 1);

    logic [WIDTH-1:0] periods;
    logic             mode_seen;
    logic             settled;

    // lpf_clkgen releases reset and changes chop_mode about 20 ns after the
    // rising clk edge, as ph2 falls and its flops' slaves open, so both are
    // sampled on the falling edge, half a period from either change. reset
    // also clears every flop at once, so ready falls with it.
    always_ff @(negedge clk or posedge reset) begin
        if (reset) begin
            periods   <= '0;
            mode_seen <= 1'b0;
            settled   <= 1'b0;
        end else if (chop_mode != mode_seen) begin
            // restart, half a period after the change as after a release
            periods   <= WIDTH'(1);
            mode_seen <= chop_mode;
            settled   <= 1'b0;
        end else if (!settled) begin
            periods   <= periods + 1'b1;
            settled   <= periods == WIDTH'(COUNT - 1);
        end
    end

    // Hold ready low from a mode change until the next falling edge restarts
    // the count, and while the pin differs from the mode it asked for.
    assign ready = settled && chop_mode == mode_seen && chop_off == chop_mode;

endmodule
