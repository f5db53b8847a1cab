// Outputs of the routed sar_logic after reset with its inputs held
`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 62.5;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        range = 1'b0;
  logic        comp = 1'b0;
  logic        trkt, cmp_en, done;
  logic [10:0] s, up, un;
  logic [9:0]  data;

  sar_logic dut (.*);

  // Unknown output bits
  // Each bit is tested on its own, because Icarus gets $isunknown of a
  // concatenation wrong.
  logic [46:0] unknown = '0;

  task automatic sample_outputs();
    logic [46:0] outputs;
    outputs = {trkt, cmp_en, s, up, un, data, done};
    for (int i = 0; i < 47; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
  endtask

  function automatic string output_name(input int i);
    if (i == 0)
      return "done";
    if (i <= 10)
      return $sformatf("data[%0d]", i - 1);
    if (i <= 21)
      return $sformatf("un[%0d]", i - 11);
    if (i <= 32)
      return $sformatf("up[%0d]", i - 22);
    if (i <= 43)
      return $sformatf("s[%0d]", i - 33);
    return i == 44 ? "cmp_en" : "trkt";
  endfunction

  // The clock stays low until reset has been applied, so a flop without reset
  // has seen no edge that could load it. rst_n starts at x so that its fall is
  // an edge for the flops.
  initial begin
    if (!$value$plusargs("start=%b", start) || !$value$plusargs("range=%b", range) ||
        !$value$plusargs("comp=%b", comp))
      $fatal(1, "reset_tb: needs +start=0|1, +range=0|1 and +comp=0|1");
    rst_n = 1'bx;
    #(PERIOD) rst_n = 1'b0;
    #(PERIOD) sample_outputs();

    // Clock running in reset
    repeat (4) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    sample_outputs();

    // Released, inputs still held
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (4) begin
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4) sample_outputs();
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4) sample_outputs();
    end

    for (int i = 0; i < 47; i++)
      if (unknown[i])
        $display("unknown output %s", output_name(i));
    $display("unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
