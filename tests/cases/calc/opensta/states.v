module states (a1, a2, b1, y);
  input a1;
  input a2;
  input b1;
  output y;
  wire n1, n2;

  sky130_fd_sc_hd__inv_1 u1 (.A(b1), .Y(n1));
  sky130_fd_sc_hd__a21oi_1 u2 (.A1(a1), .A2(a2), .B1(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(y));
endmodule
