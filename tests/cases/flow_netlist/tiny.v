// A hand-written routed netlist in the form the stock flow writes (6_final.v): ports in
// alphabetical order, an escaped register name, an unconnected output pin, a fill cell left in,
// an antenna diode, a tie cell and an assign of a port to a net.
module tiny (q,
    clk,
    d,
    lo,
    rst_n,
    y);
 output q;
 input clk;
 input d;
 output lo;
 input rst_n;
 output y;

 wire _0_;
 wire \state[0] ;
 wire net1;

 sg13g2_inv_1 _1_ (.A(d),
    .Y(_0_));
 sg13g2_dfrbp_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .D(_0_),
    .RESET_B(rst_n),
    .Q(\state[0] ),
    .Q_N());
 sg13g2_nand2_1 _2_ (.A(\state[0] ),
    .B(d),
    .Y(net1));
 sg13g2_antennanp ANTENNA_1 (.A(d));
 sg13g2_tielo _3_ (.L_LO(lo));
 sg13g2_fill_2 FILLER_0_1 ();
 assign q = \state[0] ;
 assign y = net1;
endmodule
