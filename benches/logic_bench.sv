// ---------------------------------------------------------------------------
// logic_bench.sv   lpf_ctrl around the filter's model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD  = 7812.5;           // ns, 128 kHz
  localparam real LATCH   = 30.0;             // ns, lpf_clkgen's flops after the rising edge
  localparam real FULL    = 0.7;              // V, differential full-scale peak
  localparam int  LONG    = 400;              // periods, longer than any settling

  logic clk       = 1'b0;
  logic rst_n     = 1'b1;
  logic chop_off  = 1'b0;
  logic reset;
  logic chop_mode;
  logic sampled;
  logic ready;
  real  input_voltage = FULL;
  real  output_voltage;

  int   record;
  int   pin_failures = 0;
  int   seed         = 7;

  lpf_model model (
    .clk            (clk),
    .reset          (reset),
    .chop_mode      (chop_mode),
    .input_voltage  (input_voltage),
    .output_voltage (output_voltage)
  );

  lpf_ctrl ctrl (
    .clk       (clk),
    .reset     (reset),
    .chop_mode (chop_mode),
    .chop_off  (chop_off),
    .ready     (ready)
  );

  // -------------------------------------------------------------------------
  // Clock, rising at half a period as in the filter benches
  // -------------------------------------------------------------------------
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // -------------------------------------------------------------------------
  // lpf_clkgen's reset release and chopper mode
  // -------------------------------------------------------------------------
  // rst_n is taken as ph1 ends and passed on as ph2 falls, chop_off is
  // taken by the same flop clock, and a low rst_n clears both at once.
  always @(negedge clk or negedge rst_n)
    sampled <= rst_n ? 1'b1 : 1'b0;

  always @(negedge rst_n) begin
    reset     <= 1'b1;
    chop_mode <= 1'b0;
  end

  always @(posedge clk) begin
    #(LATCH);
    if (rst_n) begin
      reset     <= !sampled;
      chop_mode <= sampled ? chop_off : 1'b0;
    end
  end

  // -------------------------------------------------------------------------
  // Checks
  // -------------------------------------------------------------------------
  // At every clock edge ready must be low while the pin differs from the
  // mode, so the pin's first edge after a change already sees it low.
  always @(clk) begin
    if (ready !== 1'b0 && ready !== 1'b1)
      pin_failures++;
    else if (ready && chop_off != chop_mode)
      pin_failures++;
  end

  // Output record a sixteenth of a period before each rising edge
  initial begin
    string path;
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "logic_bench: no +record=FILE");
    record = $fopen(path, "w");
    if (record == 0)
      $fatal(1, "logic_bench: cannot open %s", path);
    #(PERIOD / 2 - PERIOD / 16);
    forever begin
      $fwrite(record, "%.1f %.9e %.9e %0d %0d %0d %0d\n", $realtime, input_voltage, output_voltage,
              reset, chop_mode, chop_off, ready);
      #(PERIOD);
    end
  end

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  // Pin edges fall at seeded instants at least 2 % of a period from either
  // clock edge, so that the stand-in flops above never see a tie.
  function automatic real instant();
    real share;
    share = 0.02 + 0.46 * ($unsigned($random(seed)) % 1000) / 1000.0;
    return PERIOD * (($unsigned($random(seed)) % 2) ? share + 0.5 : share);
  endfunction

  task automatic wait_periods(input int count);
    real phase;
    #(count * PERIOD);
    phase = $realtime - PERIOD * $floor($realtime / PERIOD);
    #(PERIOD - phase + instant());
  endtask

  initial begin
    // power-up in reset
    #1;
    rst_n = 1'b0;

    // release with a full-scale step on the input
    wait_periods(10);
    rst_n = 1'b1;
    wait_periods(LONG);

    // chopper test and back
    chop_off = 1'b1;
    wait_periods(LONG);
    chop_off = 1'b0;
    wait_periods(LONG);

    // pulses shorter than a period, some across a rising edge
    for (int pulse = 0; pulse < 6; pulse++) begin
      chop_off = 1'b1;
      #(PERIOD * (0.1 + 0.15 * pulse));
      chop_off = 1'b0;
      wait_periods(LONG);
    end

    // pin toggled every period
    for (int toggle = 0; toggle < 24; toggle++) begin
      chop_off = !chop_off;
      #(PERIOD);
    end
    chop_off = 1'b0;
    wait_periods(LONG);

    // short reset while the input steps to the other rail
    rst_n = 1'b0;
    #(PERIOD * 0.3);
    input_voltage = -FULL;
    rst_n = 1'b1;
    wait_periods(LONG);

    // release with the pin already asserted
    rst_n = 1'b0;
    chop_off = 1'b1;
    wait_periods(3);
    input_voltage = FULL;
    rst_n = 1'b1;
    wait_periods(LONG);
    chop_off = 1'b0;
    wait_periods(LONG);

    $fclose(record);
    $display("pin_failures = %0d", pin_failures);
    $finish;
  end

endmodule
