dev_core_tune: ptat_ref + copies of the corrected bjt_core over -40..125 C; divider top 1 unit, bottom nb units (one folded device), unit rppd w=0.5u l=L b=33
VDD vdd 0 {vdd}
XREF vdd 0 vbp ibias ptat_ref
VMI ibias ibn 0
XNL ibn ibn 0 0 sg13_lv_nmos w=2u l=2u
BTC tc 0 V=temper
.subckt corep vdd vss vbp vbe1 vbe8 l=40u nb=14
XMA1 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMB1 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMB2 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMA2 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XQ1  vbe1 vbe1 vss vss npn13G2
XQ8A vbe8 vbe8 vss vss npn13G2
XQ8B vbe8 vbe8 vss vss npn13G2
XQ8C vbe8 vbe8 vss vss npn13G2
XQ8D vbe8 vbe8 vss vss npn13G2
XQ8E vbe8 vbe8 vss vss npn13G2
XQ8F vbe8 vbe8 vss vss npn13G2
XQ8G vbe8 vbe8 vss vss npn13G2
XQ8H vbe8 vbe8 vss vss npn13G2
XQX  vbe1 ctap vss vss npn13G2
XRT  vbe8 ctap vss rppd w=0.5u l={l} b=33
XRB  ctap vss vss rppd w=0.5u l={l} b={34*nb-1}
.ends
XC0 vdd 0 vbp p0 n0 corep l=40u nb=12
XC1 vdd 0 vbp p1 n1 corep l=40u nb=13
XC2 vdd 0 vbp p2 n2 corep l=40u nb=14
XC3 vdd 0 vbp p3 n3 corep l=40u nb=15
XC4 vdd 0 vbp p4 n4 corep l=40u nb=16
XC5 vdd 0 vbp p5 n5 corep l=50u nb=12
XC6 vdd 0 vbp p6 n6 corep l=50u nb=13
XC7 vdd 0 vbp p7 n7 corep l=50u nb=14
XC8 vdd 0 vbp p8 n8 corep l=50u nb=15
XC9 vdd 0 vbp p9 n9 corep l=50u nb=16
XC10 vdd 0 vbp p10 n10 corep l=60u nb=12
XC11 vdd 0 vbp p11 n11 corep l=60u nb=13
XC12 vdd 0 vbp p12 n12 corep l=60u nb=14
XC13 vdd 0 vbp p13 n13 corep l=60u nb=15
XC14 vdd 0 vbp p14 n14 corep l=60u nb=16
.options method=gear reltol=1e-4
.control
save v(tc) v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) v(p8) v(n8) v(p9) v(n9) v(p10) v(n10) v(p11) v(n11) v(p12) v(n12) v(p13) v(n13) v(p14) v(n14)
dc temp -40 125 1
let np=length(v(tc))
let pl=8.617333e-5*(v(tc)+273.15)*log(8)
let k=0
while k < 15
  let dv=v(p{$&k})-v(n{$&k})
  let rr=dv/pl
  let tr=-40+(dv-dv[0])/(dv[np-1]-dv[0])*165
  let inl=vecmax(abs(tr-v(tc)))
  let r0=(rr[0]/rr[67]-1)*100
  let r125=(rr[np-1]/rr[67]-1)*100
  let fl=(vecmax(rr)-vecmin(rr))/rr[67]*50
  let r27=rr[67]
  echo "case $&k: r27 = $&r27 m40_pct = $&r0 p125_pct = $&r125 flat_pm_pct = $&fl inl_c = $&inl"
  let k=k+1
end
.endc
.end
