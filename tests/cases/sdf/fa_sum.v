module fa_sum (a, b, cin, cout, y);
  input a;
  input b;
  input cin;
  output cout;
  output y;
  wire n1;

  sky130_fd_sc_hd__fa_2 u1 (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(n1));
  sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(y));
endmodule
