module pair (a, y);
  input [1:0] a;
  output [1:0] y;
  wire [1:0] n;
  wire \odd[1] ;
  sky130_fd_sc_hd__inv_1 i0 (.A(a[0]), .Y(n[0]));
  sky130_fd_sc_hd__inv_1 i1 (.A(a[1]), .Y(\odd[1] ));
  sky130_fd_sc_hd__inv_1 i2 (.A(\odd[1] ), .Y(n[1]));
  sky130_fd_sc_hd__nand2_1 g0 (.A(n[0]), .B(n[1]), .Y(y[0]));
  sky130_fd_sc_hd__nand2_1 g1 (.A(n[1]), .B(n[0]), .Y(y[1]));
endmodule

module quad (a, y);
  input [3:0] a;
  output [3:0] y;
  pair \p[0]  (.a(a[1:0]), .y(y[1:0]));
  pair \p[1]  (.a(a[3:2]), .y(y[3:2]));
endmodule

module hier (a, y, \in.x , \out.y );
  input [7:0] a;
  output [7:0] y;
  input \in.x ;
  output \out.y ;
  wire [3:0] mid;
  quad u1 (.a(a[3:0]), .y(mid));
  quad u2 (.a(mid), .y(y[3:0]));
  sky130_fd_sc_hd__inv_1 \buf.x  (.A(\in.x ), .Y(\out.y ));
  assign y[7:4] = a[7:4];
endmodule
