// Noise of plumsar_model: the scale of its draws, and conversions around a transition
`timescale 1ns / 1ps

module plumsar_model_tb;

  `include "model_pins.svh"

  // Comparator noise alone, so the spread around a transition is the comparator's
  plumsar_model #(.COMPARATOR_NOISE(1'b1), .SAMPLING_NOISE(1'b0)) model (.*);

  // Draws
  task automatic report_draws(int count, real sigma);
    real value, sum, squares, mean;
    sum = 0.0;
    squares = 0.0;
    for (int i = 0; i < count; i++) begin
      value = model.comparator_noise(sigma);
      sum += value;
      squares += value * value;
    end
    mean = sum / count;
    $display("comparator_mean_mv = %.6f", 1.0e3 * mean);
    $display("comparator_rms_mv = %.6f", 1.0e3 * $sqrt(squares / count - mean * mean));

    sum = 0.0;
    squares = 0.0;
    for (int i = 0; i < count; i++) begin
      value = model.sampling_noise(sigma);
      sum += value;
      squares += value * value;
    end
    mean = sum / count;
    $display("sampling_rms_mv = %.6f", 1.0e3 * $sqrt(squares / count - mean * mean));
  endtask

  // Conversions
  // The input is set while the next conversion tracks, so each done returns
  // the code of the input set before it.
  task automatic convert(real vd, output int code);
    vinp = COMMON + vd / 2.0;
    vinn = COMMON - vd / 2.0;
    @(posedge done);
    @(negedge clk);
    code = data;
  endtask

  task automatic report_conversions(int count, real vd, int code_below);
    int code, up;
    up = 0;
    for (int i = 0; i < count; i++) begin
      convert(vd, code);
      if (code > code_below)
        up++;
      else if (code < code_below)
        $fatal(1, "code %0d at %g V, two codes from the transition", code, vd);
    end
    $display("up = %0d of %0d at %.6f mV", up, count, 1.0e3 * vd);
  endtask

  initial begin
    int count, code;
    real vd_mv;

    rst_n = 1'bx;
    #(PERIOD) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;

    if ($value$plusargs("draws=%d", count)) begin
      if (!$value$plusargs("sigma_mv=%f", vd_mv))
        $fatal(1, "no +sigma_mv");
      report_draws(count, 1.0e-3 * vd_mv);
      $finish;
    end

    if (!$value$plusargs("conversions=%d", count) || !$value$plusargs("vd_mv=%f", vd_mv))
      $fatal(1, "no +conversions and +vd_mv, or +draws");
    @(negedge clk);
    start = 1'b1;
    @(posedge done);
    @(negedge clk);
    report_conversions(count, 1.0e-3 * vd_mv, 511);
    $finish;
  end

endmodule
