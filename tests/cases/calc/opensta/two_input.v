module two_input (a, b, y);
  input a;
  input b;
  output y;
  wire n;

  sky130_fd_sc_hd__nand2_1 gate (.A(a), .B(b), .Y(n));
  sky130_fd_sc_hd__inv_1 out (.A(n), .Y(y));
endmodule
