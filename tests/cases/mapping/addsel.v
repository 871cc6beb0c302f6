module addsel (
    input  [7:0] a,
    input  [7:0] b,
    input  [7:0] c,
    input        s,
    output [7:0] y,
    output       carry
);
    wire [8:0] sum = a + b;
    assign y = s ? sum[7:0] : (a ^ c);
    assign carry = s & sum[8];
endmodule
