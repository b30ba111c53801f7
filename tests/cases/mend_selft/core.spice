* a small extraction in Magic's form, with the cases the mend must handle
.subckt core vdd vss vbe1 vbe8 ctap
X0 vdd vbp vbe8 vdd sg13_lv_pmos ad=5.44p pd=32.68u as=5.44p ps=32.68u w=16u l=8u pre_layout=0
X1 vbe8 vbe8 vss vss npn13g2 nx=1
X2 vbe1 vbe1 vss vss npn13G2 nx=1 selft=1
X3 vbe1 ctap vss vss
+ npn13g2 nx=1
+ selft = 1
X4 vbe8 vbe8 vss vss npn13G2V nx=1 le=0.9u
X6 vss vss vss vss npn13g2 nx=1
X7 vss vss vss VSS
+ npn13G2 nx=1 selft=1
X8 vss vss vss vdd npn13g2 nx=1
X5 ctap vss vss rppd l=45u w=0.5u b=26 ps=0.18u
Cw0 ctap vbe8 2.4e-14
.ends core
