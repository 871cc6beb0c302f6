module chain (a, y);
  input a;
  output y;
  wire n1, n2, n3;

  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
  sky130_fd_sc_hd__a21oi_1 u3 (.A1(n2), .A2(1'b1), .B1(1'b0), .Y(n3));
  sky130_fd_sc_hd__clkbuf_8 u4 (.A(n3), .X(y));
endmodule
