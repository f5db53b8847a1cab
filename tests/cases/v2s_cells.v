// Three kit cells, a vector port, split port bits listed low bit first,
// escaped and $ names, an open output pin and an assign onto a port
module tiny(clk, rst_n, a, \q[0] , \q[1] , y);
  input clk;
  input rst_n;
  input [1:0] a;
  output \q[0] ;
  output \q[1] ;
  output y;
  wire \u$mid ;
  wire \$n5 ;

  sky130_fd_sc_hd__nand2_1 g1 (
    .A(a[1]),
    .B(a[0]),
    .Y(\u$mid )
  );
  sky130_fd_sc_hd__dfrtp_1 \r.q1  (
    .CLK(clk),
    .D(\u$mid ),
    .RESET_B(rst_n),
    .Q(\q[1] )
  );
  sky130_fd_sc_hd__conb_1 tie (
    .LO(\q[0] )
  );
  sky130_fd_sc_hd__inv_1 g2 (
    .A(\q[1] ),
    .Y(\$n5 )
  );
  assign y = \$n5 ;
endmodule
