module ebufn (a, te_b, y);
  input a;
  input te_b;
  output y;
  wire z;

  sky130_fd_sc_hd__ebufn_2 driver (.A(a), .TE_B(te_b), .Z(z));
  sky130_fd_sc_hd__inv_1 receiver (.A(z), .Y(y));
endmodule
