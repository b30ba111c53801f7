* no npn13G2 here
.subckt r a b
X0 a b b rppd l=45u w=0.5u
.ends r
