module half (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 g (.A(a), .B(1'b1), .Y(y));
endmodule

module tied (a, y);
  input a;
  output y;
  half u1 (.a(a), .y(y));
endmodule
