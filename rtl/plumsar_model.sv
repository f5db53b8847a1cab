// Real-number model of plumsar around the RTL of sar_logic. At the sampling
// instant each DAC half stores the charge of its top plate held at vref, with
// kT/C noise, and in every trial its top plate follows from that charge, each
// group's own capacitance and the top-plate parasitic. The comparator decides on
// the difference of the top plates with the offset and noise of its common mode.

module plumsar_model #(
  parameter bit COMPARATOR_NOISE = 1'b1,
  parameter bit SAMPLING_NOISE   = 1'b1
) (
  input  real        vinp,
  input  real        vinn,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       range,
  output logic [9:0] data,
  output logic       done
);

  localparam int GROUPS = 11;
  localparam int NAMES = 2 * GROUPS + 8;
  localparam int P = 0;
  localparam int N = 1;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real COMMON_LOW = 0.70;
  localparam real COMMON_HIGH = 0.82;
  // $dist_normal returns integers, so noise is drawn in millionths of a sigma
  localparam int DRAW_SCALE = 1000000;

  // Parameters of the halves P and N
  real c [2][GROUPS];
  real cpar [2];
  real total [2];
  real offset_low, offset_high;
  real sigma_low, sigma_high;
  real kelvin;
  real vref;

  integer comparator_seed = 1;
  integer sampling_seed = 2;

  // Group sums
  // The summed capacitance of any set of groups comes from two tables of partial
  // sums, because a loop over the groups in every trial made Icarus more than
  // twice as slow.
  real sum_low [2][64];
  real sum_high [2][32];

  function real capacitance(int half, logic [10:0] groups);
    return sum_low[half][groups[5:0]] + sum_high[half][groups[10:6]];
  endfunction

  task automatic fill_sums();
    foreach (total[half]) begin
      total[half] = cpar[half];
      for (int k = 0; k < GROUPS; k++)
        total[half] += c[half][k];
    end
    foreach (sum_low[half, code]) begin
      sum_low[half][code] = 0.0;
      for (int k = 0; k < 6; k++)
        if (code[k])
          sum_low[half][code] += c[half][k];
    end
    foreach (sum_high[half, code]) begin
      sum_high[half][code] = 0.0;
      for (int k = 0; k < 5; k++)
        if (code[k])
          sum_high[half][code] += c[half][6 + k];
    end
  endtask

  // Parameter file
  // Every line is "name = number" in the units that the block benches print. A
  // missing, unknown or repeated name, or a value that is not a plain number,
  // stops the run, so the model never converts with a default.
  string names [NAMES];
  real   values [NAMES];
  bit    seen [NAMES];

  function automatic int name_index(string name);
    for (int i = 0; i < NAMES; i++)
      if (names[i] == name)
        return i;
    return -1;
  endfunction

  task automatic read_parameters(string path);
    int    file, count, index, number;
    string line, name, rest;
    real   value;

    for (int k = 0; k < GROUPS; k++) begin
      names[k] = $sformatf("c_p%0d_ff", k);
      names[GROUPS + k] = $sformatf("c_n%0d_ff", k);
    end
    names[2 * GROUPS]     = "cpar_p_ff";
    names[2 * GROUPS + 1] = "cpar_n_ff";
    names[2 * GROUPS + 2] = "offset_cm070_mv";
    names[2 * GROUPS + 3] = "offset_cm082_mv";
    names[2 * GROUPS + 4] = "noise_cm070_mv";
    names[2 * GROUPS + 5] = "noise_cm082_mv";
    names[2 * GROUPS + 6] = "temp_c";
    names[2 * GROUPS + 7] = "vref_v";
    foreach (seen[i])
      seen[i] = 1'b0;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "plumsar_model: cannot read the parameter file '%s'", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s = %f %s", name, value, rest);
      if (count != 2 || value != value)
        $fatal(1, "plumsar_model: %s line %0d is not 'name = number': %s", path, number, line);
      index = name_index(name);
      if (index < 0)
        $fatal(1, "plumsar_model: %s line %0d: unknown parameter %s", path, number, name);
      if (seen[index])
        $fatal(1, "plumsar_model: %s line %0d: %s given twice", path, number, name);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(file);
    foreach (seen[i])
      if (!seen[i])
        $fatal(1, "plumsar_model: %s has no %s", path, names[i]);

    for (int k = 0; k < GROUPS; k++) begin
      c[P][k] = values[k] * 1.0e-15;
      c[N][k] = values[GROUPS + k] * 1.0e-15;
      if (!(c[P][k] > 0.0 && c[N][k] > 0.0))
        $fatal(1, "plumsar_model: %s: group %0d has no positive capacitance", path, k);
    end
    cpar[P]     = values[2 * GROUPS] * 1.0e-15;
    cpar[N]     = values[2 * GROUPS + 1] * 1.0e-15;
    offset_low  = values[2 * GROUPS + 2] * 1.0e-3;
    offset_high = values[2 * GROUPS + 3] * 1.0e-3;
    sigma_low   = values[2 * GROUPS + 4] * 1.0e-3;
    sigma_high  = values[2 * GROUPS + 5] * 1.0e-3;
    kelvin      = values[2 * GROUPS + 6] + 273.15;
    vref        = values[2 * GROUPS + 7];
    if (cpar[P] < 0.0 || cpar[N] < 0.0 || sigma_low < 0.0 || sigma_high < 0.0 || kelvin <= 0.0 || vref <= 0.0)
      $fatal(1, "plumsar_model: %s: a parasitic, noise, temperature or vref is out of range", path);

    fill_sums();
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "plumsar_model: no +model_params=FILE");
    void'($value$plusargs("comparator_seed=%d", comparator_seed));
    void'($value$plusargs("sampling_seed=%d", sampling_seed));
    read_parameters(path);
  end

  // Noise draws
  function real comparator_noise(real sigma);
    return sigma * $dist_normal(comparator_seed, 0, DRAW_SCALE) / DRAW_SCALE;
  endfunction

  function real sampling_noise(real sigma);
    return sigma * $dist_normal(sampling_seed, 0, DRAW_SCALE) / DRAW_SCALE;
  endfunction

  // Logic
  logic        comp = 1'b0;
  logic        trkt, cmp_en;
  logic [10:0] s, up, un;

  sar_logic logic_core (.*);

  // Bottom plates
  // A group sits on its input, on vref or on vssa (0 V). This is the charge that
  // they hold against a top plate at 0 V.
  function real bottom_charge(int half, logic [10:0] to_input, logic [10:0] to_vref, real vin);
    return vin * capacitance(half, to_input) + vref * capacitance(half, ~to_input & to_vref);
  endfunction

  // Sampling instant
  real charge [2];

  always @(negedge trkt) begin
    charge[P] = vref * total[P] - bottom_charge(P, s, up, vinp);
    charge[N] = vref * total[N] - bottom_charge(N, s, un, vinn);
    if (SAMPLING_NOISE) begin
      charge[P] += sampling_noise($sqrt(BOLTZMANN * kelvin * total[P]));
      charge[N] += sampling_noise($sqrt(BOLTZMANN * kelvin * total[N]));
    end
  end

  // Trials
  real vtop_p, vtop_n, common, share, offset, sigma;

  // The comparator fires while clk is low, and its latch holds comp through the
  // next rising edge, where sar_logic takes the decision. Offset and noise are
  // interpolated between the two common modes that the comparator benches
  // measure, and held at the nearer one outside them. comp high clears the bit
  // under trial, so it rises when the p top plate lies above the n top plate.
  always @(negedge clk) begin
    if (cmp_en) begin
      vtop_p = (charge[P] + bottom_charge(P, s, up, vinp)) / total[P];
      vtop_n = (charge[N] + bottom_charge(N, s, un, vinn)) / total[N];

      common = (vtop_p + vtop_n) / 2.0;
      share = (common - COMMON_LOW) / (COMMON_HIGH - COMMON_LOW);
      share = share < 0.0 ? 0.0 : share > 1.0 ? 1.0 : share;
      offset = offset_low + share * (offset_high - offset_low);
      sigma = sigma_low + share * (sigma_high - sigma_low);

      comp = vtop_p - vtop_n + (COMPARATOR_NOISE ? comparator_noise(sigma) : 0.0) > offset;
    end
  end

endmodule
