module mux2i_s (a0, a1, s, y);
  input a0;
  input a1;
  input s;
  output y;
  wire n1;

  sky130_fd_sc_hd__mux2i_1 u1 (.A0(a0), .A1(a1), .S(s), .Y(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
