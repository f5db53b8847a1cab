// The pins of plumsar_model and its 16 MHz clock, included inside each testbench
// that runs the model (benches/model, benches/logic and tests/rtl); each of them
// then instantiates the model with its own noise settings.

  localparam real PERIOD = 62.5;
  // input common mode, volts
  localparam real COMMON = 0.6;

  real        vinp = COMMON;
  real        vinn = COMMON;
  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       range = 1'b0;
  logic [9:0] data;
  logic       done;

  always #(PERIOD / 2) clk = ~clk;
