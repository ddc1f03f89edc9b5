// ---------------------------------------------------------------------------
// lpf_model_bench.sv   Tone stimulus and output record of the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module lpf_model_bench;

  localparam real PERIOD  = 7812.5;           // ns, 128 kHz
  localparam real RELEASE = 8.5 * PERIOD;     // a rising edge, as in the filter benches
  localparam real PI      = 3.14159265358979323846;
  localparam int  TONES   = 128;

  logic clk       = 1'b0;
  logic reset     = 1'b1;
  logic chop_mode = 1'b0;
  real  input_voltage = 0.0;
  real  output_voltage;

  real  frequency [TONES];
  real  amplitude [TONES];
  real  phase     [TONES];
  int   tones;

  lpf_model model (
    .clk            (clk),
    .reset          (reset),
    .chop_mode      (chop_mode),
    .input_voltage  (input_voltage),
    .output_voltage (output_voltage)
  );

  // -------------------------------------------------------------------------
  // Stimulus file, one tone a line: hertz, volts peak, degrees
  // -------------------------------------------------------------------------
  task automatic read_stimulus(input string path);
    int    file, count, number;
    string line, rest;
    real   hertz, volts, degrees;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "lpf_model_bench: cannot open stimulus file %s", path);
    tones  = 0;
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      rest  = "";
      count = $sscanf(line, "%f %f %f %s", hertz, volts, degrees, rest);
      if (count != 3 || tones == TONES)
        $fatal(1, "lpf_model_bench: %s line %0d is not 'hertz volts degrees': %s", path, number, line);
      frequency[tones] = hertz;
      amplitude[tones] = volts;
      phase[tones]     = degrees;
      tones++;
    end
    $fclose(file);
  endtask

  function automatic real stimulus(input real seconds);
    real total;
    total = 0.0;
    for (int index = 0; index < tones; index++)
      total += amplitude[index] * $sin(2.0 * PI * frequency[index] * seconds + phase[index] * PI / 180.0);
    return total;
  endfunction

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
  // Run
  // -------------------------------------------------------------------------
  // The input is set a quarter period before each rising edge to its value at
  // that edge, where the input branch holds it. The output is recorded a
  // sixteenth of a period before each rising edge after release.
  initial begin
    string path, record;
    int    periods, mode, file;
    if (!$value$plusargs("stimulus=%s", path))
      $fatal(1, "lpf_model_bench: no +stimulus=FILE");
    if (!$value$plusargs("record=%s", record))
      $fatal(1, "lpf_model_bench: no +record=FILE");
    if (!$value$plusargs("periods=%d", periods) || periods < 1)
      $fatal(1, "lpf_model_bench: no +periods=N of at least 1");
    if (!$value$plusargs("chop_mode=%d", mode))
      mode = 0;
    chop_mode = mode[0];
    read_stimulus(path);
    file = $fopen(record, "w");
    if (file == 0)
      $fatal(1, "lpf_model_bench: cannot write %s", record);

    #(RELEASE - PERIOD / 4);
    input_voltage = stimulus(0.0);
    #(PERIOD / 8);
    reset = 1'b0;
    for (int n = 1; n <= periods; n++) begin
      #(RELEASE + n * PERIOD - PERIOD / 4 - $realtime);
      input_voltage = stimulus(n * PERIOD * 1e-9);
      #(PERIOD / 4 - PERIOD / 16);
      $fwrite(file, "%.12e\n", output_voltage);
    end
    $fclose(file);
    $finish;
  end

endmodule
