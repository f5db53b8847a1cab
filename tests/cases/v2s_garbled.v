// An instance with a missing comma
module garbled(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 g (.A(a) .Y(y));
endmodule
