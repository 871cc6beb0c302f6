module required (a, b, c, y1, y2, y3, y4, y5);
  input a;
  input b;
  input c;
  output y1;
  output y2;
  output y3;
  output y4;
  output y5;
  wire n;

  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y1));
  sky130_fd_sc_hd__nand2_1 u2 (.A(a), .B(b), .Y(n));
  sky130_fd_sc_hd__inv_1 u3 (.A(n), .Y(y2));
  sky130_fd_sc_hd__inv_1 u4 (.A(c), .Y(y3));
  sky130_fd_sc_hd__inv_1 u5 (.A(a), .Y(y4));
  sky130_fd_sc_hd__inv_1 u6 (.A(b), .Y(y5));
endmodule
