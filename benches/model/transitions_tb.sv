// Transition levels of every code of one range, on the model with its noise off
`timescale 1ns / 1ps

module transitions_tb;

  `include "model_pins.svh"

  // Bisection stops when a level is known to this share of an LSB
  localparam real RESOLUTION = 2.0e-3;

  plumsar_model #(.COMPARATOR_NOISE(1'b0), .SAMPLING_NOISE(1'b0)) model (.*);

  // The input is set while the next conversion tracks, so each done returns
  // the code of the input set before it.
  task automatic convert(real vd, output int code);
    vinp = COMMON + vd / 2.0;
    vinn = COMMON - vd / 2.0;
    @(posedge done);
    @(negedge clk);
    code = data;
  endtask

  initial begin
    string path;
    int    file, code, high_code, extended, conversions;
    real   full_scale, lsb, low, high, middle;

    if (!$value$plusargs("range=%d", extended) || !$value$plusargs("out=%s", path))
      $fatal(1, "transitions_tb: needs +range=0|1 and +out=FILE");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "transitions_tb: cannot write %s", path);

    rst_n = 1'bx;
    range = extended[0];
    #(PERIOD) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(posedge done);
    @(negedge clk);

    full_scale = (extended ? 4.0 / 3.0 : 1.0) * model.vref;
    lsb = 2.0 * full_scale / 1024.0;
    conversions = 0;

    // Search from below
    // low always converts below the code searched for, and high, which
    // converted to high_code, to that code or above.
    low = -1.25 * full_scale;
    convert(low, code);
    if (code != 0)
      $fatal(1, "transitions_tb: %g V converts to %0d, not 0", low, code);
    for (int k = 1; k < 1024; k++) begin
      high = low;
      high_code = k - 1;
      while (high_code < k) begin
        low = high;
        high = low + 2.0 * lsb;
        if (high > 1.25 * full_scale)
          $fatal(1, "transitions_tb: no input up to %g V converts to %0d", high, k);
        convert(high, high_code);
        conversions++;
      end

      while (high - low > RESOLUTION * lsb) begin
        middle = (low + high) / 2.0;
        convert(middle, code);
        conversions++;
        if (code < k)
          low = middle;
        else begin
          high = middle;
          high_code = code;
        end
      end
      $fdisplay(file, "%0d %.9e", k, high);

      if (high_code == k)
        low = high;
    end
    $fclose(file);
    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
