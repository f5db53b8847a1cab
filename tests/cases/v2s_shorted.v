// Two outputs on one net, which needs a buffer
module shorted(a, y, z);
  input a;
  output y, z;
  sky130_fd_sc_hd__inv_1 g (.A(a), .Y(y));
  assign z = y;
endmodule
