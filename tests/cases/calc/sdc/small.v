module small (a, b, y, z);
  input [1:0] a;
  input b;
  output y;
  output z;
  wire n;
  sky130_fd_sc_hd__inv_1 u1 (.A(a[0]), .Y(y));
  sky130_fd_sc_hd__nand2_1 u2 (.A(a[1]), .B(b), .Y(n));
  sky130_fd_sc_hd__inv_1 u3 (.A(n), .Y(z));
endmodule
