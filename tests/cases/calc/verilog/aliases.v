/* assigns, constants and open pins in the forms Yosys writes them, with escaped names as OpenROAD
   writes them; written for test_netlist.py */
module aliases(a, b, s, y, z, w, \q[0] );
  input [3:0] a;
  wire [3:0] a;
  input b;
  wire b;
  input s;
  output [3:0] y;
  wire [3:0] y;
  output [1:0] z;
  output w;
  output \q[0] ;
  wire [0:3] rev;
  wire [1:0] pair;
  wire n1, n2, hold;
  (* src = "aliases.v:18" *)
  sky130_fd_sc_hd__nand2_1 u1 (
    .A(rev[1]),
    .B(1'b1),
    .Y(n1)
  );
  sky130_fd_sc_hd__a21oi_1 \u2/x  (
    .A1(n2),
    .A2(pair[0]),
    .B1(),
    .Y(w)
  );
  sky130_fd_sc_hd__inv_1 u3 (.A({ b }), .Y(\q[0] ));  // a one-bit concatenation
  assign rev = a;
  assign pair = { b, 1'h0 };
  assign n2 = hold;
  assign hold = s;
  assign y = { n1, a[3:2], 1'b1 };
  assign z = 2'h2;
endmodule
