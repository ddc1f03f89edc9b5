// ---------------------------------------------------------------------------
// lpf_model.sv   Real-number discrete-time model of the filter
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module lpf_model (
  input  logic clk,
  input  logic reset,
  input  logic chop_mode,
  input  real  input_voltage,
  output real  output_voltage
);

  // -------------------------------------------------------------------------
  // Constants
  // -------------------------------------------------------------------------
  localparam real CLOCK    = 128.0e3;       // Hz
  localparam real PI       = 3.14159265358979323846;
  localparam int  SECTIONS = 5;             // flicker sections, one a decade
  localparam real LOWEST   = 100.0;         // Hz, first flicker corner
  localparam real SPACING  = 10.0;

  // -------------------------------------------------------------------------
  // Parameters, read from +parameters=FILE
  // -------------------------------------------------------------------------
  real branch          [1:5][0:5];    // signed C_b / C_I, source 0 the input
  real parasitic       [1:5];         // summing-node capacitance over C_I
  real gain            [1:5];         // OTA DC gain
  real swing           [1:5];         // V, differential output limit
  real offset          [1:5];         // V, input-referred, chopped
  real flicker         [1:5];         // V^2, chopped flicker density times f
  real cascode         [1:5];         // V^2, unchopped flicker density times f
  real ktc             [1:5];         // V^2, output step per transfer
  real transfer_noise  [1:5];         // V^2, OTA noise at the end of transfer
  real hold_noise      [1:5];         // V^2, OTA noise at the end of hold
  real use_offsets, use_flicker, use_noise;

  // -------------------------------------------------------------------------
  // State
  // -------------------------------------------------------------------------
  real charge          [1:5];         // summing-node charge over C_I, V
  real voltage         [1:5];         // differential output
  real sample          [0:5];         // held at the end of the last phase
  real injection       [1:5];         // sum of |C_b| / C_I
  real chopped_section [1:5][1:SECTIONS];
  real cascode_section [1:5][1:SECTIONS];
  real chopped_step    [1:5][1:SECTIONS];
  real cascode_step    [1:5][1:SECTIONS];
  real chopped_flicker [1:5];
  real cascode_flicker [1:5];
  real pole            [1:SECTIONS];
  real chop_sign;
  real present;
  bit  running;

  // -------------------------------------------------------------------------
  // Seeded Gaussian sequences
  // -------------------------------------------------------------------------
  // L'Ecuyer's combined generator, in exact double arithmetic, one stream per
  // integrator for sampled noise (1 to 5) and one for flicker (6 to 10), each
  // started from splitmix64 of the seed and its index.
  localparam real MODULUS_A = 2147483563.0;
  localparam real MODULUS_B = 2147483399.0;

  real first  [1:10];
  real second [1:10];
  real spare  [1:10];
  bit  ready  [1:10];

  function automatic bit [63:0] splitmix(input bit [63:0] value);
    bit [63:0] z;
    z = value + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(input int index);
    real a, b, z;
    a = 40014.0 * first[index];
    a = a - MODULUS_A * $floor(a / MODULUS_A);
    b = 40692.0 * second[index];
    b = b - MODULUS_B * $floor(b / MODULUS_B);
    first[index]  = a;
    second[index] = b;
    z = a - b;
    if (z < 1.0)
      z += MODULUS_A - 1.0;
    return z / MODULUS_A;
  endfunction

  // Box-Muller, the second value kept for the next call
  function automatic real gaussian(input int index);
    real radius, angle;
    if (ready[index]) begin
      ready[index] = 0;
      return spare[index];
    end
    radius = $sqrt(-2.0 * $ln(uniform(index)));
    angle  = 2.0 * PI * uniform(index);
    spare[index] = radius * $sin(angle);
    ready[index] = 1;
    return radius * $cos(angle);
  endfunction

  task automatic seed_streams(input longint seed);
    bit [63:0] mixed;
    for (int index = 1; index <= 10; index++) begin
      mixed         = splitmix(64'(seed) * 64'd16 + 64'(index));
      first[index]  = 1.0 + real'(mixed[62:32] % 31'd2147483562);
      second[index] = 1.0 + real'(mixed[30:0] % 31'd2147483398);
      ready[index]  = 0;
    end
  endtask

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  localparam int KEYS = 59;

  string names    [9]  = '{"parasitic", "gain", "swing", "offset", "flicker", "cascode", "ktc", "transfer_noise", "hold_noise"};
  int    targets  [11] = '{10, 11, 12, 21, 23, 32, 34, 43, 45, 54, 55};
  string switches [3]  = '{"use_offsets", "use_flicker", "use_noise"};
  string keys     [KEYS];
  bit    seen     [KEYS];

  // Keys in order: the eleven ladder branches, then each integrator's
  // quantity for integrators 1 to 5, then the three switches.
  task automatic list_keys();
    for (int index = 0; index < 11; index++)
      keys[index] = $sformatf("branch_%0d_%0d", targets[index] / 10, targets[index] % 10);
    for (int index = 0; index < 45; index++)
      keys[11 + index] = $sformatf("%s_%0d", names[index / 5], index % 5 + 1);
    for (int index = 0; index < 3; index++)
      keys[56 + index] = switches[index];
  endtask

  task automatic store(input string key, input real value);
    int found, k;
    found = -1;
    for (int index = 0; index < KEYS; index++)
      if (keys[index] == key)
        found = index;
    if (found < 0)
      $fatal(1, "lpf_model: unknown parameter %s", key);
    if (seen[found])
      $fatal(1, "lpf_model: parameter %s given twice", key);
    seen[found] = 1;

    if (found < 11) begin
      branch[targets[found] / 10][targets[found] % 10] = value;
    end else if (found < 56) begin
      k = (found - 11) % 5 + 1;
      case ((found - 11) / 5)
        0: parasitic[k]      = value;
        1: gain[k]           = value;
        2: swing[k]          = value;
        3: offset[k]         = value;
        4: flicker[k]        = value;
        5: cascode[k]        = value;
        6: ktc[k]            = value;
        7: transfer_noise[k] = value;
        8: hold_noise[k]     = value;
      endcase
    end else begin
      case (found)
        56: use_offsets = value;
        57: use_flicker = value;
        58: use_noise   = value;
      endcase
    end
  endtask

  task automatic read_parameters(input string path);
    int    file, count, number;
    string line, key, rest;
    real   value;
    list_keys();
    for (int index = 0; index < KEYS; index++)
      seen[index] = 0;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "lpf_model: cannot open parameter file %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      rest  = "";
      count = $sscanf(line, "%s %f %s", key, value, rest);
      if (count != 2)
        $fatal(1, "lpf_model: %s line %0d is not 'name value': %s", path, number, line);
      store(key, value);
    end
    $fclose(file);
    for (int index = 0; index < KEYS; index++)
      if (!seen[index])
        $fatal(1, "lpf_model: %s has no %s", path, keys[index]);
    for (int k = 1; k <= 5; k++)
      if (!(gain[k] > 0.0) || !(swing[k] > 0.0) || parasitic[k] < 0.0 || ktc[k] < 0.0 || transfer_noise[k] < 0.0
          || hold_noise[k] < 0.0 || flicker[k] < 0.0 || cascode[k] < 0.0)
        $fatal(1, "lpf_model: integrator %0d has a gain or swing that is not positive, or a negative variance", k);
  endtask

  // -------------------------------------------------------------------------
  // Amplifier
  // -------------------------------------------------------------------------
  // Voltage between the OTA's inputs that it settles to, before its gain
  function automatic real input_error(input int k, input real variance);
    real error;
    error = chop_sign * (use_offsets * offset[k] + use_flicker * chopped_flicker[k]) + use_flicker * cascode_flicker[k];
    if (use_noise != 0.0 && variance > 0.0)
      error += $sqrt(variance) * gaussian(k);
    return error;
  endfunction

  // The summing node holds charge (1 + load) node - output over C_I, and the
  // OTA sets node = error - output / gain unless its output is at the limit.
  function automatic real settle(input int k, input real held, input real load, input real error);
    real output_value;
    output_value = ((1.0 + load) * error - held) / (1.0 + (1.0 + load) / gain[k]);
    if (output_value > swing[k])
      output_value = swing[k];
    if (output_value < -swing[k])
      output_value = -swing[k];
    return output_value;
  endfunction

  // -------------------------------------------------------------------------
  // Phases
  // -------------------------------------------------------------------------
  task automatic transfer(input int k);
    real total, load, node;
    total = charge[k];
    for (int source = 0; source <= 5; source++)
      total -= branch[k][source] * sample[source];
    if (use_noise != 0.0 && ktc[k] > 0.0)
      total -= $sqrt(ktc[k]) * gaussian(k);

    // Branches leave with the charge of the node voltage at the end.
    load       = parasitic[k] + injection[k];
    voltage[k] = settle(k, total, load, input_error(k, transfer_noise[k]));
    node       = (total + voltage[k]) / (1.0 + load);
    charge[k]  = total - injection[k] * node;
  endtask

  task automatic hold(input int k);
    voltage[k] = settle(k, charge[k], parasitic[k], input_error(k, hold_noise[k]));
  endtask

  // Each section is a first-order low-pass of white noise with the variance
  // ln(SPACING) times the coefficient, so that the sum approximates K / f.
  task automatic advance_flicker();
    for (int k = 1; k <= 5; k++) begin
      chopped_flicker[k] = 0.0;
      cascode_flicker[k] = 0.0;
      for (int i = 1; i <= SECTIONS; i++) begin
        chopped_section[k][i] = pole[i] * chopped_section[k][i] + chopped_step[k][i] * gaussian(k + 5);
        cascode_section[k][i] = pole[i] * cascode_section[k][i] + cascode_step[k][i] * gaussian(k + 5);
        chopped_flicker[k] += chopped_section[k][i];
        cascode_flicker[k] += cascode_section[k][i];
      end
    end
  endtask

  task automatic clear();
    for (int k = 1; k <= 5; k++) begin
      charge[k]  = 0.0;
      voltage[k] = 0.0;
    end
    for (int source = 0; source <= 5; source++)
      sample[source] = 0.0;
    chop_sign = 1.0;
    running   = 0;
    present   = 0.0;
  endtask

  // -------------------------------------------------------------------------
  // Start
  // -------------------------------------------------------------------------
  initial begin
    string  path;
    longint seed;
    for (int k = 1; k <= 5; k++)
      for (int source = 0; source <= 5; source++)
        branch[k][source] = 0.0;
    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "lpf_model: no +parameters=FILE");
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    read_parameters(path);

    seed_streams(seed);
    for (int k = 1; k <= 5; k++) begin
      injection[k] = 0.0;
      for (int source = 0; source <= 5; source++)
        injection[k] += (branch[k][source] < 0.0) ? -branch[k][source] : branch[k][source];
    end

    // Each section starts from its settled variance, ln(spacing) times its coefficient.
    for (int i = 1; i <= SECTIONS; i++)
      pole[i] = $exp(-2.0 * PI * LOWEST * SPACING ** (i - 1) / CLOCK);
    for (int k = 1; k <= 5; k++) begin
      chopped_flicker[k] = 0.0;
      cascode_flicker[k] = 0.0;
      for (int i = 1; i <= SECTIONS; i++) begin
        chopped_step[k][i]    = $sqrt($ln(SPACING) * flicker[k] * (1.0 - pole[i] * pole[i]));
        cascode_step[k][i]    = $sqrt($ln(SPACING) * cascode[k] * (1.0 - pole[i] * pole[i]));
        chopped_section[k][i] = $sqrt($ln(SPACING) * flicker[k]) * gaussian(k + 5);
        cascode_section[k][i] = $sqrt($ln(SPACING) * cascode[k]) * gaussian(k + 5);
        chopped_flicker[k] += chopped_section[k][i];
        cascode_flicker[k] += cascode_section[k][i];
      end
    end
    clear();
  end

  // -------------------------------------------------------------------------
  // Clock edges
  // -------------------------------------------------------------------------
  // Rising edges end ph2 and start ph1, in which the odd integrators
  // transfer; falling edges start ph2 for the even ones. Every branch holds
  // its source as the phase before ends, and the chopper changes state only
  // between periods.
  always @(posedge reset)
    clear();

  always @(clk) begin
    if (reset !== 1'b0) begin
      clear();
    end else begin
      for (int k = 1; k <= 5; k++)
        sample[k] = voltage[k];
      if (clk) begin
        sample[0] = input_voltage;
        chop_sign = (!running || chop_mode) ? 1.0 : -chop_sign;
        running   = 1;
        if (use_flicker != 0.0)
          advance_flicker();
        transfer(1); transfer(3); transfer(5);
        hold(2);     hold(4);
      end else begin
        transfer(2); transfer(4);
        hold(1);     hold(3);     hold(5);
      end
      present = voltage[5];
    end
  end

  assign output_voltage = present;

endmodule
