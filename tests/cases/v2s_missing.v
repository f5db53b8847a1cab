// A cell that the kit does not have
module missing(a, b, y);
  input a, b;
  output y;
  sky130_fd_sc_hd__nand7_1 g (.A(a), .B(b), .Y(y));
endmodule
