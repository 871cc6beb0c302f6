module mux (a0, a1, s, y);
  input a0;
  input a1;
  input s;
  output y;
  wire m;

  sky130_fd_sc_hd__mux2i_1 select (.A0(a0), .A1(a1), .S(s), .Y(m));
  sky130_fd_sc_hd__inv_1 out (.A(m), .Y(y));
endmodule
