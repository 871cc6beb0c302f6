module tied (a,
    y);
 input a;
 output y;


 sky130_fd_sc_hd__nand2_1 \u1/g  (.A(a),
    .B(\u1/one_ ),
    .Y(y));
endmodule
