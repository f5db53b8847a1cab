// Coherent record of a -1 dBFS sine in one range, on the model with its noise on
`timescale 1ns / 1ps

module record_tb;

  `include "model_pins.svh"

  localparam real PI = 3.14159265358979323846;

  plumsar_model model (.*);

  // Input
  // The sine is updated at every falling clk edge, which includes each
  // sampling instant, so the model samples it exactly.
  real amplitude = 0.0;
  real frequency = 0.0;
  real vd;

  always @(negedge clk) begin
    vd = amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
    vinp = COMMON + vd / 2.0;
    vinn = COMMON - vd / 2.0;
  end

  initial begin
    string path;
    int    file, extended, samples, cycles;

    if (!$value$plusargs("range=%d", extended) || !$value$plusargs("out=%s", path) ||
        !$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "record_tb: needs +range=0|1, +samples=N, +cycles=M and +out=FILE");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "record_tb: cannot write %s", path);

    rst_n = 1'bx;
    range = extended[0];
    #(PERIOD) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;

    // start is held, so conversions follow each other at 1 MS/s
    amplitude = 10.0 ** (-1.0 / 20.0) * (extended ? 4.0 / 3.0 : 1.0) * model.vref;
    frequency = 1.0e6 * cycles / samples;
    @(negedge clk);
    start = 1'b1;
    repeat (2)
      @(posedge done);

    repeat (samples) begin
      @(posedge done);
      @(negedge clk);
      $fdisplay(file, "%0d", data);
    end
    $fclose(file);
    $display("frequency_hz = %.3f", frequency);
    $display("common_v = %.5f", model.common);
    $display("offset_mv = %.5f", 1.0e3 * model.offset);
    $display("sigma_mv = %.5f", 1.0e3 * model.sigma);
    $finish;
  end

endmodule
