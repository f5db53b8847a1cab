// Successive-approximation sequencer of plumsar. A conversion is 16 clk cycles:
// we track for cycles 0 to 4, open the top plates on the falling edge in
// cycle 4, try bits 9 down to 0 in cycles 5 to 14 and load the result at the
// start of cycle 15. Every bottom-plate select is decoded here, from the
// tracking pattern of the registered range or from the SAR register.

module sar_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        range,
  input  logic        comp,
  output logic        trkt,
  output logic        cmp_en,
  output logic [10:0] s,
  output logic [10:0] up,
  output logic [10:0] un,
  output logic [9:0]  data,
  output logic        done
);

  logic       running;
  logic [3:0] cycle;
  logic       take_range;
  logic       track;
  logic       extended;
  logic [9:0] sar;

  // Sequencer
  // Idle looks like cycle 0 with running low, so the outputs need no extra state.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      cycle   <= 4'd0;
    end else begin
      if (take_range)
        running <= start;
      if (running)
        cycle <= cycle + 4'd1;
    end
  end

  assign take_range = !running || cycle == 4'd15;

  // Phase flags
  // track and cmp_en are flops, so the selects and the comparator enable
  // cannot glitch inside a trial.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      track  <= 1'b1;
      cmp_en <= 1'b0;
      done   <= 1'b0;
    end else begin
      track  <= cycle < 4'd4 || cycle == 4'd15;
      cmp_en <= cycle >= 4'd4 && cycle <= 4'd13;
      done   <= cycle == 4'd14;
    end
  end

  // Top-plate switch, opened on the falling edge in cycle 4
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      trkt <= 1'b1;
    else
      trkt <= cycle < 4'd4 || cycle == 4'd15;
  end

  // SAR register
  // While tracking it holds the up pattern of the tracking state, so bit 7 is
  // also the registered range. Bit b rises for its trial at the edge that ends
  // cycle 13 - b and takes its decision at the edge that ends cycle 14 - b.
  // Bits 7 and 5 drop the pattern as bit 9 rises for the first trial.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      sar <= '0;
    else if (take_range)
      sar <= range ? 10'b00_1010_0000 : '0;
    else begin
      if (cycle == 4'd4) begin
        sar[7] <= 1'b0;
        sar[5] <= 1'b0;
      end
      for (int b = 0; b < 10; b++) begin
        if (cycle == 4'(13 - b))
          sar[b] <= 1'b1;
        if (cycle == 4'(14 - b) && comp)
          sar[b] <= 1'b0;
      end
    end
  end

  assign extended = sar[7];

  // Result
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      data <= '0;
    else if (cycle == 4'd14)
      data <= {sar[9:1], ~comp};
  end

  // Selects
  // In the extended range only C9 and C8 sample the input, and C7 and C5 of
  // both halves take vref to hold the comparator common mode near that of the
  // normal range. Both halves get the same pattern while tracking.
  assign s  = !track ? '0 : extended ? 11'b011_0000_0000 : '1;
  assign up = {1'b0, sar};
  assign un = track ? {1'b0, sar} : {1'b1, ~sar};

endmodule
