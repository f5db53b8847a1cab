// Self-checking bench of sar_logic in plumsar_model, noise off, against the ideal code of each conversion
`timescale 1ns / 1ps

module conversions_tb;

  `include "model_pins.svh"

  plumsar_model #(.COMPARATOR_NOISE(1'b0), .SAMPLING_NOISE(1'b0)) model (.*);

  // Random numbers
  int unsigned lcg = 32'd20250307;

  function automatic int unsigned random_word();
    lcg = lcg * 32'd1664525 + 32'd1013904223;
    return lcg >> 8;
  endfunction

  // Bookkeeping
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 30)
        $display("FAIL at %0.2f ns: %s", $realtime, what);
    end
  endtask

  // Ideal code
  function automatic real lsb(input bit extended);
    return 2.0 * (extended ? 4.0 / 3.0 : 1.0) * model.vref / 1024.0;
  endfunction

  function automatic int ideal_code(input real vd, input bit extended);
    real level;
    level = $floor(vd / lsb(extended)) + 512.0;
    return level < 0.0 ? 0 : level > 1023.0 ? 1023 : int'(level);
  endfunction

  // Conversions to run
  // job_gap is the number of idle cycles before the start, and job_reset the
  // cycle of that conversion in which rst_n falls (-1 for none). Icarus has no
  // unpacked structs, so each field is its own queue.
  real job_vd [$];
  bit  job_extended [$];
  int  job_gap [$];
  int  job_reset [$];

  task automatic add_job(input int at, input real vd, input bit extended, input int reset_cycle);
    int gap;
    gap = random_word() % 8 == 0 ? 1 + random_word() % 3 : 0;
    if (at < 0)
      at = job_vd.size();
    job_vd.insert(at, vd);
    job_extended.insert(at, extended);
    job_gap.insert(at, gap);
    job_reset.insert(at, reset_cycle);
  endtask

  task automatic plan();
    int  order [2048];
    int  j, swap, code;
    bit  extended;
    real over [4] = '{1.0, 1.01, 1.25, 2.0};

    // Every code of both ranges, mid-code, in one shuffled list
    foreach (order[i])
      order[i] = i;
    for (int i = 2047; i > 0; i--) begin
      j = random_word() % (i + 1);
      swap = order[i];
      order[i] = order[j];
      order[j] = swap;
    end
    foreach (order[i]) begin
      extended = order[i] >= 1024;
      code = order[i] % 1024;
      add_job(-1, (code - 511.5) * lsb(extended), extended, -1);
    end

    // Over-range both ways in both ranges
    for (int k = 0; k < 4; k++)
      foreach (over[m]) begin
        extended = k[0];
        add_job(-1, (k[1] ? -1.0 : 1.0) * over[m] * 512.0 * lsb(extended), extended, -1);
      end

    // Resets inside a trial, while tracking and while done is high
    add_job(700, 0.3, 1'b0, 9);
    add_job(1400, -0.4, 1'b1, 2);
    add_job(1800, 0.1, 1'b1, 15);
  endtask

  // Reference sequence
  // cycle is -1 while idle. It follows start and range at the edges where the
  // architecture takes them, and knows nothing of the logic's internals.
  int  cycle = -1;
  bit  taken_range = 1'b0;
  bit  pending = 1'b0;
  int  expected = 0;
  real sampled = 0.0;
  int  result = 0;
  int  codes_met [2][1024];
  int  range_changes = 0;
  int  range_with_start = 0;
  int  conversions = 0;
  bit  previous_range = 1'b0;
  bit  range_before = 1'b0;

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      if (cycle == -1 || cycle == 15) begin
        if (start) begin
          if (conversions > 0 && range != previous_range)
            range_changes++;
          if (cycle == -1 && range != range_before)
            range_with_start++;
          taken_range = range;
          previous_range = range;
          conversions++;
          cycle = 0;
        end else
          cycle = -1;
      end else
        cycle++;
    end
    range_before = range;
  end

  // Sampling instant, the falling edge in cycle 4
  always @(negedge clk)
    if (rst_n === 1'b1 && cycle == 4) begin
      sampled = vinp - vinn;
      expected = ideal_code(sampled, taken_range);
      pending = 1'b1;
    end

  // Result and done, checked in every cycle
  // Between results data must hold what it showed with done, so a wrong code
  // counts once.
  always @(posedge clk) begin
    #20;
    if (rst_n === 1'b1) begin
      check(done === (cycle == 15), $sformatf("done = %b in cycle %0d", done, cycle));
      if (cycle == 15) begin
        checks++;
        check(pending, "a result with no sampled input");
        check(data === 10'(expected),
              $sformatf("data = %0d, expected %0d for %.6f V in range %0d",
                        data, expected, sampled, taken_range));
        if (data === 10'(expected))
          codes_met[taken_range][expected]++;
        result = data;
        pending = 1'b0;
      end else
        check(data === 10'(result), $sformatf("data = %0d, held %0d in cycle %0d", data, result, cycle));
    end
  end

  // Reset
  task automatic reset_and_check(input string where);
    rst_n = 1'b0;
    cycle = -1;
    pending = 1'b0;
    result = 0;
    #2;
    check(data === '0 && done === 1'b0, {"data and done cleared in reset ", where});
    check(model.logic_core.trkt === 1'b1 && model.logic_core.cmp_en === 1'b0,
          {"tracking flags in reset ", where});
    check(model.logic_core.s === '1 && model.logic_core.up === '0 && model.logic_core.un === '0,
          {"normal tracking selects in reset ", where});
  endtask

  // Stimulus
  // Decisions are made 5 ns after each rising edge. start and range also move
  // inside conversions, where the logic must ignore them, and the input wanders
  // outside the tracking cycles.
  initial begin
    int index, idle;

    plan();
    rst_n = 1'bx;
    #(PERIOD) reset_and_check("at power-up");
    #(2 * PERIOD + 7) rst_n = 1'b1;

    index = 0;
    idle = job_gap[0];
    while (index < job_vd.size() || cycle != -1) begin
      @(posedge clk);
      #5;
      if (index > 0 && cycle >= 0 && job_reset[index - 1] == cycle) begin
        #25 reset_and_check($sformatf("in cycle %0d", cycle));
        job_reset[index - 1] = -1;
        start = 1'b0;
        repeat (2)
          @(posedge clk);
        @(negedge clk);
        #7 rst_n = 1'b1;
      end else if (cycle == -1 || cycle == 15) begin
        if (idle > 0 || index == job_vd.size()) begin
          start = 1'b0;
          range = random_word() & 1;
          idle--;
        end else begin
          start = 1'b1;
          range = job_extended[index];
          vinp = COMMON + job_vd[index] / 2.0;
          vinn = COMMON - job_vd[index] / 2.0;
          index++;
          idle = index < job_vd.size() ? job_gap[index] : 0;
        end
      end else begin
        start = random_word() % 4 != 0;
        range = random_word() & 1;
        if (cycle >= 5)
          vinp = COMMON + 0.5 * ($itor(random_word() % 2001) / 1000.0 - 1.0);
      end
    end
    #(2 * PERIOD);

    for (int extended = 0; extended < 2; extended++)
      for (int code = 0; code < 1024; code++)
        check(codes_met[extended][code] > 0,
              $sformatf("code %0d of range %0d never converted right", code, extended));
    check(range_changes > 100, $sformatf("%0d range changes between conversions", range_changes));
    check(range_with_start > 20, $sformatf("%0d starts from idle with a new range", range_with_start));
    $display("conversions = %0d", conversions);
    $display("range_changes = %0d", range_changes);
    $display("range_with_start = %0d", range_with_start);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
