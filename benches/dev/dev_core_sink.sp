dev_core_sink: copies of bjt_core with a curvature sink of ns units, divider of nt top and nbl bottom legs (rppd w=0.5u l=45u)
* Tuning deck for the curvature sink (design note 51), outside CI. ptat_ref biases every copy
* through vbp; the ota's bias input is the NMOS stand-in of dev_ref_temp. Each copy (subcircuit
* corex) is the core with nq Q1 units, 8 nq Q8 units and a sink of ns units, all as m copies
* (one mismatch draw each, so this deck is for the nominal shape only; blocks/bjt_core.sp
* draws every unit as its own instance), and a divider of one folded rppd for the top (nt legs)
* and one for the bottom (nbl legs), legs of 45 um. nxs, nx1, nx8 scale the sink's, Q1's and
* one Q8 unit's area (Nx) for sensitivities; Nx = 1e-4 on the sink removes it. The copies are
* listed below with what each tries.
* An operating point at 12 temperatures (-40 to 125 C, 15 C apart). Prints for each copy k:
*   inl_k    max |temperature read - temperature| after the two-point trim at -40 and 125 C, C
*   r27_k    dVBE / ((kT/q) ln 8) at 27 C (the drawn gain corrects this ratio)
*   flat_k   half the spread of dVBE / ((kT/q) ln 8) over the range, relative to 27 C, %
*   dv_k     dVBE at the 12 temperatures, V (for putting through the model's ccia tables)
VDD vdd 0 {vdd}
XREF vdd 0 vbp ibias ptat_ref
VMI ibias ibn 0
XNL ibn ibn 0 0 sg13_lv_nmos w=2u l=2u  ; the ota's bias input stand-in
.subckt corex vdd vss vbp vbe1 vbe8 ns=1 nt=34 nbl=476 nq=1 nxs=1 nx1=1 nx8=1
XMA1 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMB1 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMB2 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMA2 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u
XQ1  vbe1 vbe1 vss vss npn13G2 selft=0 m={nq} Nx={nx1}
XQ8  vbe8 vbe8 vss vss npn13G2 selft=0 m={8*nq-1}
XQ8S vbe8 vbe8 vss vss npn13G2 selft=0 Nx={nx8}
XQX  vbe1 ctap vss vss npn13G2 selft=0 m={ns} Nx={nxs}
XRT  vbe8 ctap vss rppd w=0.5u l=45u b={nt-1}
XRB  ctap vss  vss rppd w=0.5u l=45u b={nbl-1}
.ends
* copies: k, ns, nq, nt, nbl. The core of design note 51 (XC0: a = 1/10, 10 units of 72 legs)
* and the candidates of design note 61's recentring, at about the same divider total (one
* resistor for the top, one for the bottom): a = 1/11 to 1/15; 1/13.25, 2/27 (XC7, the shipped
* core's ratio and total), 1/13.75 and 3/41 between; 2/27 with 4 % less bleed (units of 28
* legs); and the shipped core with its sink removed (XC11, Nx = 1e-4)
XC0 vdd 0 vbp p0 n0 corex ns=4 nq=4 nt=72 nbl=648
XC1 vdd 0 vbp p1 n1 corex ns=4 nq=4 nt=66 nbl=660
XC2 vdd 0 vbp p2 n2 corex ns=4 nq=4 nt=60 nbl=660
XC3 vdd 0 vbp p3 n3 corex ns=4 nq=4 nt=56 nbl=672
XC4 vdd 0 vbp p4 n4 corex ns=4 nq=4 nt=52 nbl=676
XC5 vdd 0 vbp p5 n5 corex ns=4 nq=4 nt=54 nbl=756
XC6 vdd 0 vbp p6 n6 corex ns=4 nq=4 nt=55 nbl=674
XC7 vdd 0 vbp p7 n7 corex ns=4 nq=4 nt=54 nbl=675
XC8 vdd 0 vbp p8 n8 corex ns=4 nq=4 nt=53 nbl=676
XC9 vdd 0 vbp p9 n9 corex ns=4 nq=4 nt=54 nbl=684
XC10 vdd 0 vbp p10 n10 corex ns=4 nq=4 nt=56 nbl=700
XC11 vdd 0 vbp p11 n11 corex ns=4 nq=4 nt=54 nbl=675 nxs=1e-4
.options reltol=1e-6  ; as the model's core run (design note 53)
.nodeset v(vbp)={vdd-0.44} v(ibias)=0.28
.control
let nc = 12
let temps = vector(12)*15 - 40
let acc = vector(12*nc)
let i = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  op
  let k = 0
  while k < nc
    let idx = k*12 + i
    let acc[idx] = v(p{$&k}) - v(n{$&k})
    let k = k + 1
  end
  let i = i + 1
end
let k = 0
while k < nc
  let d = acc[k*12,k*12+11]
  let tk = temps + 273.15
  let rr = d/(8.617333e-5*tk*log(8))
  let tr = -40 + (d - d[0])/(d[11] - d[0])*165
  let inl = vecmax(abs(tr - temps))
  let r27 = rr[4] + (rr[5] - rr[4])*7/15
  let fl = (vecmax(rr) - vecmin(rr))/r27*50
  echo "inl_$&k = $&inl"
  echo "r27_$&k = $&r27"
  echo "flat_$&k = $&fl"
  echo "dv_$&k = $&d"
  let k = k + 1
end
.endc
.end
