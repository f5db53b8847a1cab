// Self-checking testbench of sar_logic, on the RTL or on the routed netlist
`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 62.5;
  localparam real LATENCY = 10.5 * PERIOD;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        range = 1'b0;
  logic        comp = 1'b0;
  logic        trkt, cmp_en, done;
  logic [10:0] s, up, un;
  logic [9:0]  data;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Random numbers
  // A plain LCG keeps every run and every simulator on the same sequence.
  int unsigned lcg = 32'd20240611;

  function automatic int unsigned random_word();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return lcg >> 8;
  endfunction

  // Bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      if (failed <= 30)
        $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // Unknown outputs
  // Reduction xor, because Icarus gets $isunknown of a concatenation wrong.
  function automatic bit outputs_known();
    logic [46:0] outputs;
    outputs = {trkt, cmp_en, s, up, un, data, done};
    return (^outputs) !== 1'bx;
  endfunction

  // Input codes
  // Every code once in shuffled order, then over-range inputs, which must clip.
  int targets[$];
  int over_range[8] = '{-1, -2, -77, -600, 1024, 1025, 1200, 2000};
  int next_target = 0;

  initial begin
    int j, swap;
    for (int code = 0; code < 1024; code++)
      targets.push_back(code);
    for (int i = targets.size() - 1; i > 0; i--) begin
      j = random_word() % (i + 1);
      swap = targets[i];
      targets[i] = targets[j];
      targets[j] = swap;
    end
    foreach (over_range[i])
      targets.push_back(over_range[i]);
  end

  function automatic int clip(input int code);
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  // Comparator
  // The decision is ready one ns after the falling edge and holds through
  // the capturing rising edge. Outside that window comp carries noise.
  int ideal = 0;

  always @(negedge clk)
    if (cmp_en === 1'b1) begin
      #1 comp <= int'(up[9:0]) > ideal;
    end

  always @(posedge clk) begin
    #2 comp <= random_word() & 1;
  end

  // Reference sequence
  // cycle is -1 while idle. The reference registers start and range at the
  // same edges as the design and knows nothing of its internals.
  int cycle = -1;
  bit conversion_range = 1'b0;
  bit previous_range = 1'b0;
  int result = 0;
  int conversions = 0;
  int range_changes = 0;
  int range_with_start = 0;   // starts from idle with range changed at the same edge
  bit range_before = 1'b0;
  int codes_seen[2];   // conversions that ended in code 0 and in code 1023

  always @(posedge clk) begin
    if (rst_n) begin
      if (cycle == -1 || cycle == 15) begin
        conversion_range = range;
        if (start) begin
          if (conversions > 0 && conversion_range != previous_range)
            range_changes++;
          if (cycle == -1 && range != range_before)
            range_with_start++;
          previous_range = conversion_range;
          cycle = 0;
          ideal = targets[next_target % targets.size()];
          next_target++;
        end else
          cycle = -1;
      end else
        cycle++;
      if (cycle == 15)
        result = clip(ideal);
    end
    range_before = range;
  end

  function automatic logic [9:0] trial_code(input int trial_cycle);
    int bit_index;
    logic [9:0] code;
    bit_index = 14 - trial_cycle;
    code = 10'(clip(ideal));
    if (trial_cycle >= 15)
      return code;
    code = code >> (bit_index + 1) << (bit_index + 1);
    code[bit_index] = 1'b1;
    return code;
  endfunction

  // Output checks, once in each half cycle
  task automatic check_outputs(input bit second_half);
    string where;
    logic [10:0] s_expected, up_expected, un_expected;
    bit tracking, trkt_expected;

    tracking = cycle <= 4;

    where = $sformatf("cycle %0d, range %0d", cycle, conversion_range);
    if (second_half)
      where = {where, ", low half"};

    if (tracking && conversion_range) begin
      s_expected = '0;
      s_expected[9] = 1'b1;
      s_expected[8] = 1'b1;
      up_expected = '0;
      up_expected[7] = 1'b1;
      up_expected[5] = 1'b1;
      un_expected = up_expected;
    end else if (tracking) begin
      s_expected = '1;
      up_expected = '0;
      un_expected = '0;
    end else begin
      s_expected = '0;
      up_expected = {1'b0, trial_code(cycle)};
      un_expected = {1'b1, ~trial_code(cycle)};
    end

    trkt_expected = cycle < 4 || (cycle == 4 && !second_half)
                    || (cycle == 15 && second_half);

    check(outputs_known(), {"known outputs in ", where});
    check(s === s_expected, $sformatf("s = %b, expected %b in %s", s, s_expected, where));
    check(up === up_expected, $sformatf("up = %b, expected %b in %s", up, up_expected, where));
    check(un === un_expected, $sformatf("un = %b, expected %b in %s", un, un_expected, where));
    check(trkt === trkt_expected, $sformatf("trkt = %b in %s", trkt, where));
    check(cmp_en === (cycle >= 5 && cycle <= 14), $sformatf("cmp_en = %b in %s", cmp_en, where));
    check(done === (cycle == 15), $sformatf("done = %b in %s", done, where));
    check(data === 10'(result), $sformatf("data = %0d, expected %0d in %s", data, result, where));
  endtask

  always @(posedge clk) begin
    #20;
    if (rst_n)
      check_outputs(1'b0);
  end

  always @(negedge clk) begin
    #20;
    if (rst_n)
      check_outputs(1'b1);
  end

  // Latency and glitch counts
  realtime sample_time = 0;
  int trkt_falls = 0;
  int cmp_en_rises = 0;

  always @(negedge trkt) begin
    sample_time = $realtime;
    trkt_falls++;
  end

  always @(posedge cmp_en)
    cmp_en_rises++;

  always @(posedge done) begin
    realtime latency;
    latency = $realtime - sample_time;
    check(latency > LATENCY - 3.0 && latency < LATENCY + 3.0,
          $sformatf("latency %0.2f ns, expected %0.2f ns", latency, LATENCY));
    check(trkt_falls == 1, $sformatf("%0d trkt falls in one conversion", trkt_falls));
    check(cmp_en_rises == 1, $sformatf("%0d cmp_en rises in one conversion", cmp_en_rises));
    trkt_falls = 0;
    cmp_en_rises = 0;
  end

  always @(negedge done)
    if (rst_n) begin
      conversions++;
      if (data == 0)
        codes_seen[0]++;
      if (data == 1023)
        codes_seen[1]++;
    end

  // Reset
  task automatic reset_and_check(input string where);
    rst_n = 1'b0;
    #5;
    cycle = -1;
    conversion_range = 1'b0;
    result = 0;
    trkt_falls = 0;
    cmp_en_rises = 0;
    check(outputs_known(),
          {"no unknown output in reset ", where});
    check(trkt === 1'b1 && cmp_en === 1'b0 && done === 1'b0 && data === '0,
          {"idle flags and cleared data in reset ", where});
    check(s === '1 && up === '0 && un === '0, {"normal tracking selects in reset ", where});
  endtask

  // Stimulus
  // start is mostly held high for back-to-back conversions, with idle gaps.
  // range moves at random, also inside conversions, where it must be ignored.
  initial begin
    // rst_n starts unknown, so its fall is an edge that the flops see
    #1 reset_and_check("at power-up");
    #(3 * PERIOD + 7) rst_n = 1'b1;

    while (next_target < targets.size() + 1) begin
      @(posedge clk);
      #5;
      start = random_word() % 8 != 0;
      if (random_word() % 6 == 0)
        range = ~range;

      // Reset in the middle of a trial, then a clean restart
      if (next_target == 500 && cycle == 9) begin
        #8;
        reset_and_check("during a trial");
        @(negedge clk);
        #7 rst_n = 1'b1;
      end
    end
    wait (cycle == -1 || cycle == 15);
    @(posedge clk);
    #40;

    check(conversions >= 1024, $sformatf("%0d conversions", conversions));
    check(codes_seen[0] > 0 && codes_seen[1] > 0, "codes 0 and 1023 both seen");
    check(range_changes > 16, $sformatf("%0d range changes between conversions", range_changes));
    check(range_with_start > 4, $sformatf("%0d starts from idle with a new range", range_with_start));
    $display("%0d conversions, %0d range changes between conversions, %0d starts from idle with a new range",
             conversions, range_changes, range_with_start);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed == 0 ? 0 : 1);
  end

endmodule
