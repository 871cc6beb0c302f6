module tristate (
    input  a,
    input  en_n,
    output y
);
    wire z;
    sky130_fd_sc_hd__ebufn_2 driver (.A(a), .TE_B(en_n), .Z(z));
    sky130_fd_sc_hd__inv_1 receiver (.A(z), .Y(y));
endmodule
