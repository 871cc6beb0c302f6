module hier (\in.x ,
    \out.y ,
    a,
    y);
 input \in.x ;
 output \out.y ;
 input [7:0] a;
 output [7:0] y;

 wire \u1/p[0]/odd[1] ;
 wire \u1/p[1]/odd[1] ;
 wire \u2/p[0]/odd[1] ;
 wire \u2/p[1]/odd[1] ;
 wire [3:0] mid;
 wire [1:0] \u1/p[0]/n ;
 wire [1:0] \u1/p[1]/n ;
 wire [1:0] \u2/p[0]/n ;
 wire [1:0] \u2/p[1]/n ;

 sky130_fd_sc_hd__inv_1 \buf.x  (.A(\in.x ),
    .Y(\out.y ));
 sky130_fd_sc_hd__nand2_1 \u1/p[0]/g0  (.A(\u1/p[0]/n [0]),
    .B(\u1/p[0]/n [1]),
    .Y(mid[0]));
 sky130_fd_sc_hd__nand2_1 \u1/p[0]/g1  (.A(\u1/p[0]/n [1]),
    .B(\u1/p[0]/n [0]),
    .Y(mid[1]));
 sky130_fd_sc_hd__inv_1 \u1/p[0]/i0  (.A(a[0]),
    .Y(\u1/p[0]/n [0]));
 sky130_fd_sc_hd__inv_1 \u1/p[0]/i1  (.A(a[1]),
    .Y(\u1/p[0]/odd[1] ));
 sky130_fd_sc_hd__inv_1 \u1/p[0]/i2  (.A(\u1/p[0]/odd[1] ),
    .Y(\u1/p[0]/n [1]));
 sky130_fd_sc_hd__nand2_1 \u1/p[1]/g0  (.A(\u1/p[1]/n [0]),
    .B(\u1/p[1]/n [1]),
    .Y(mid[2]));
 sky130_fd_sc_hd__nand2_1 \u1/p[1]/g1  (.A(\u1/p[1]/n [1]),
    .B(\u1/p[1]/n [0]),
    .Y(mid[3]));
 sky130_fd_sc_hd__inv_1 \u1/p[1]/i0  (.A(a[2]),
    .Y(\u1/p[1]/n [0]));
 sky130_fd_sc_hd__inv_1 \u1/p[1]/i1  (.A(a[3]),
    .Y(\u1/p[1]/odd[1] ));
 sky130_fd_sc_hd__inv_1 \u1/p[1]/i2  (.A(\u1/p[1]/odd[1] ),
    .Y(\u1/p[1]/n [1]));
 sky130_fd_sc_hd__nand2_1 \u2/p[0]/g0  (.A(\u2/p[0]/n [0]),
    .B(\u2/p[0]/n [1]),
    .Y(y[0]));
 sky130_fd_sc_hd__nand2_1 \u2/p[0]/g1  (.A(\u2/p[0]/n [1]),
    .B(\u2/p[0]/n [0]),
    .Y(y[1]));
 sky130_fd_sc_hd__inv_1 \u2/p[0]/i0  (.A(mid[0]),
    .Y(\u2/p[0]/n [0]));
 sky130_fd_sc_hd__inv_1 \u2/p[0]/i1  (.A(mid[1]),
    .Y(\u2/p[0]/odd[1] ));
 sky130_fd_sc_hd__inv_1 \u2/p[0]/i2  (.A(\u2/p[0]/odd[1] ),
    .Y(\u2/p[0]/n [1]));
 sky130_fd_sc_hd__nand2_1 \u2/p[1]/g0  (.A(\u2/p[1]/n [0]),
    .B(\u2/p[1]/n [1]),
    .Y(y[2]));
 sky130_fd_sc_hd__nand2_1 \u2/p[1]/g1  (.A(\u2/p[1]/n [1]),
    .B(\u2/p[1]/n [0]),
    .Y(y[3]));
 sky130_fd_sc_hd__inv_1 \u2/p[1]/i0  (.A(mid[2]),
    .Y(\u2/p[1]/n [0]));
 sky130_fd_sc_hd__inv_1 \u2/p[1]/i1  (.A(mid[3]),
    .Y(\u2/p[1]/odd[1] ));
 sky130_fd_sc_hd__inv_1 \u2/p[1]/i2  (.A(\u2/p[1]/odd[1] ),
    .Y(\u2/p[1]/n [1]));
 assign y[4] = a[4];
 assign y[5] = a[5];
 assign y[6] = a[6];
 assign y[7] = a[7];
endmodule
