// DC inputs converted one after another on the model with its noise off, as the dc
// bench converts them on transistors: each line of +inputs holds Vd in volts and the
// range (0 normal, 1 extended), and each line of +out the code of that input.
`timescale 1ns / 1ps

module dc_tb;

  `include "model_pins.svh"

  plumsar_model #(.COMPARATOR_NOISE(1'b0), .SAMPLING_NOISE(1'b0)) model (.*);

  initial begin
    string in_path, out_path;
    int    in_file, out_file, fields, extended, count;
    real   vd;

    if (!$value$plusargs("inputs=%s", in_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "dc_tb: needs +inputs=FILE and +out=FILE");
    in_file = $fopen(in_path, "r");
    if (in_file == 0)
      $fatal(1, "dc_tb: cannot read %s", in_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "dc_tb: cannot write %s", out_path);

    rst_n = 1'bx;
    #(PERIOD) rst_n = 1'b0;
    #(PERIOD) rst_n = 1'b1;

    // start is held, so the conversions follow each other at 1 MS/s. Input and
    // range are set while the converter tracks, between done and the next cycle 0.
    count = 0;
    while (!$feof(in_file)) begin
      fields = $fscanf(in_file, " %f %d ", vd, extended);
      if (fields <= 0 && $feof(in_file))
        break;
      if (fields != 2 || (extended != 0 && extended != 1))
        $fatal(1, "dc_tb: line %0d of %s is not 'Vd range'", count + 1, in_path);
      vinp = COMMON + vd / 2.0;
      vinn = COMMON - vd / 2.0;
      range = extended[0];
      if (count == 0) begin
        @(negedge clk);
        start = 1'b1;
      end
      @(posedge done);
      @(negedge clk);
      $fdisplay(out_file, "%0d", data);
      count++;
    end
    $fclose(in_file);
    $fclose(out_file);
    if (count == 0)
      $fatal(1, "dc_tb: %s holds no input", in_path);
    $display("conversions = %0d", count);
    $finish;
  end

endmodule
