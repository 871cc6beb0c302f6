module load (a, b, x, y1, y2);
  input a;
  input b;
  output x;
  output y1;
  output y2;

  sky130_fd_sc_hd__inv_1 driver (.A(a), .Y(x));
  sky130_fd_sc_hd__inv_1 first (.A(x), .Y(y1));
  sky130_fd_sc_hd__nand2_1 second (.A(x), .B(b), .Y(y2));
endmodule
