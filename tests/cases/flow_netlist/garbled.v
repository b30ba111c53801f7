// A netlist cut short in the middle of an instance: must be refused.
module tiny (q,
    clk,
    d);
 output q;
 input clk;
 input d;

 wire _0_;

 sg13g2_inv_1 _1_ (.A(d),
    .Y(_0_);
 sg13g2_dfrbpq_1 _2_ (.CLK(clk),
