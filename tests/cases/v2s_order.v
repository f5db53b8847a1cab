// Named connections in an order unlike the kit's
module order(a, b, c, y);
  input a, b, c;
  output y;
  sky130_fd_sc_hd__a21oi_1 g (.Y(y), .B1(c), .A2(b), .A1(a));
endmodule
