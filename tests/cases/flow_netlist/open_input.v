// A nand gate with an input pin left open: must be refused.
module tiny (y,
    a);
 output y;
 input a;

 sg13g2_nand2_1 _1_ (.A(a),
    .Y(y));
endmodule
