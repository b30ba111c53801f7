* bjt_core: 1:8 npn13G2 pair fed by PTAT PMOS mirrors
*
* Each side: two unit PMOS (ptat_ref's unit, sg13_lv_pmos w=16u l=8u, 1 uA at 27 C) in
* parallel = 2 uA, into diode-connected npn13G2 (c = b, e = bn = vss):
*   vbe1: one npn13G2 (Nx=1) at 2 uA;
*   vbe8: eight npn13G2 (Nx=1) as eight separate instances, 0.25 uA each.
* dVBE = vbe1 - vbe8 = nf (kT/q) ln 8, nf = 1.018: 53.7 mV at 27 C, 179 uV/C.
*
* Mirror: VSD = vdd - VBE, 0.31 V at 1.08 V and -40 C (VBE 0.77 V), against VSD,sat about
* 0.1 V; L = 8 um gives VA >= 18 V there, so the VSD difference between the sides (dVBE)
* moves the current ratio by dVBE/VA <= 0.4 % and dVBE by VT/VA <= 0.15 % (budget 0.2 %).
*
* Layout intent (common centroid):
*   PMOS: A B B A (A = vbe1 side, B = vbe8 side), dummies at both ends, gates on vbp;
*   npn:  3 x 3 array, XQ1 at the centre, XQ8A..H around it, a ring of dummies, XQX in that ring;
*   divider: 15 identical folded rppd units side by side, XRT in the middle of the row.
*
* Curvature correction (h4): the kit's npn13G2 has tnf = 1.5e-4/K, so dVBE = nf(T) (kT/q) ln(8 I1/I8)
* bends by +2.8 % from -40 to 125 C (1.11 C INL after a two-point trim). That is a T^2 term in dVBE;
* it needs ln(I1/I8) to fall LINEARLY in T (about -3.6e-4/K). A plain CTAT bleed VBE8/Rb cannot do
* it: VT x VBE8/(Rb I) is linear in T, so it tilts and offsets dVBE but leaves the T^2 term (ideal
* check, benches/dev/dev_core_ideal.sp: ratio flat to +/-0.3 %, INL still 1.12 C).
* Here one extra npn13G2 unit XQX, collector on vbe1, base on a tap of a divider across vbe8, pulls
*   Ix = (I8/8) exp(-a VBE8 / (nf VT)),  a = RT/(RT+RB) = 1/15 (tap 41.9 mV under vbe8 at 27 C)
* out of vbe1. VBE8 = Vg0' - cT makes Ix/I8 Arrhenius-like, exp(-a Vg0'/(nf VT)), about T^3 near
* 27 C: Ix = 1.1 % of I1 at -40 C, 2.5 % at 27 C, 4.9 % at 125 C (tt), and T ln(1 - Ix/I1) cancels
* the T^2 term; with a near 1/15 the cubic term of the exponential nearly vanishes too.
* Only ratios enter: Qx against one Q8 unit (same Is: hbt corners cancel), a from a resistor
* ratio of identical units (res corners cancel), VBE8 itself.
* The divider's own current VBE8/(RT+RB), 0.05 uA at 27 C (2.6 % of I8), is a CTAT bleed that
* takes out the remaining 1/T tilt of dVBE/VT: 15 units of 799 kOhm = 12.0 MOhm
* (benches/dev/dev_core_tune.sp: 10.7 MOhm leaves +/-0.26 %, 13.3 MOhm +/-0.12 %, at tt).
* Result (benches/dev/dev_ref_temp.sp, schematic): dVBE/((kT/q) ln 8) = 1.0265 / 1.0245 / 1.0227 at
* -40 / 27 / 125 C, tt; INL after a two-point trim 0.014 C (tt), 0.044 C (ss), 0.039 C (ff).
* Mismatch: Qx's Is against the Q8 average (kit: 10 % sigma per instance) moves the correction
* by 10 %: INL sigma 0.077 C at tt (30 samples, worst 0.28 C).
* Costs: no extra supply current (Ix and the bleed come out of the two mirror outputs);
* area of the divider about 0.016 mm2 at the folded device's own pitch (0.68 um), 0.023 mm2 at
* a 1 um pitch; one npn in the array's ring.
*
* Self-heating: every npn13G2 here is simulated with selft=0 (the kit's default is 1). At these
* currents the rise is rth x P = 12 kK/W x 1.4 uW = 17 mK on XQ1 and about 2 mK on each Q8 unit:
* -2 mV/K x 15 mK = 30 uV of dVBE, 0.05 % (0.02 C), below every figure here. With it on, ngspice
* stops in the chopped channel ('timestep too small' on an npn13G2 thermal node, tt, about 18 us
* after release; docs/design-notes.md), as the kit's self-heating network is known to do at low
* current. The 30 uV term is kept in the budget, not in the simulation.

.subckt bjt_core vdd vss vbp vbe1 vbe8

* ---- PMOS mirror outputs, 2 units per side, matched, ABBA ----
XMA1 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe1; long L: VA >= 18 V, VT/VA <= 0.15 %
XMB1 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe8; VSD 0.31 V min (ss_cold) against 0.1 V sat
XMB2 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe8
XMA2 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe1

* ---- npn13G2, diode connected; 3 x 3 common centroid, XQ1 in the centre ----
XQ1  vbe1 vbe1 vss vss npn13G2 selft=0  ; one unit at 2 uA: VBE 0.77 V (-40 C) .. 0.55 V (125 C)
XQ8A vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8 units at 0.25 uA each: dVBE = nf VT ln 8
XQ8B vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8
XQ8C vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8
XQ8D vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8
XQ8E vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8
XQ8F vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8
XQ8G vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8
XQ8H vbe8 vbe8 vss vss npn13G2 selft=0  ; 1 of 8

* ---- curvature correction: Arrhenius sink from vbe1, tap at (1 - 1/15) VBE8 ----
* unit resistor: rppd w=0.5u l=45u b=33 (34 legs of 45 um): 3071 sq, 799 kOhm, about 23 um x 47 um folded
XQX  vbe1 ctap vss vss npn13G2 selft=0  ; one unit against one Q8 unit (I8/8): Ix/I8u = exp(-VBE8/(15 nf VT)); drawn in the array's ring, next to the Q8 units
XRT  vbe8 ctap vss rppd w=0.5u l=45u b=33  ; divider top, 1 unit: a = 1/15 sets the exponent (T^3 shape, no cubic residue)
XRB1  ctap rb1  vss rppd w=0.5u l=45u b=33  ; divider bottom, unit 1 of 14; total 12.0 MOhm = bleed that flattens dVBE/VT
XRB2  rb1  rb2  vss rppd w=0.5u l=45u b=33  ; bottom unit 2
XRB3  rb2  rb3  vss rppd w=0.5u l=45u b=33  ; bottom unit 3
XRB4  rb3  rb4  vss rppd w=0.5u l=45u b=33  ; bottom unit 4
XRB5  rb4  rb5  vss rppd w=0.5u l=45u b=33  ; bottom unit 5
XRB6  rb5  rb6  vss rppd w=0.5u l=45u b=33  ; bottom unit 6
XRB7  rb6  rb7  vss rppd w=0.5u l=45u b=33  ; bottom unit 7
XRB8  rb7  rb8  vss rppd w=0.5u l=45u b=33  ; bottom unit 8
XRB9  rb8  rb9  vss rppd w=0.5u l=45u b=33  ; bottom unit 9
XRB10 rb9  rb10 vss rppd w=0.5u l=45u b=33  ; bottom unit 10
XRB11 rb10 rb11 vss rppd w=0.5u l=45u b=33  ; bottom unit 11
XRB12 rb11 rb12 vss rppd w=0.5u l=45u b=33  ; bottom unit 12
XRB13 rb12 rb13 vss rppd w=0.5u l=45u b=33  ; bottom unit 13
XRB14 rb13 vss  vss rppd w=0.5u l=45u b=33  ; bottom unit 14

* ---- wire-load estimates ----
CW1 vbe1 vss 10f  ; wire-load estimate, removed when drawn (route to CHin)
CW2 vbe8 vss 10f  ; wire-load estimate, removed when drawn (route to CHin)
CW3 vbp  vss 5f   ; wire-load estimate, removed when drawn (gate line inside the core)
CW4 ctap vss 5f   ; wire-load estimate, removed when drawn (tap to XQX's base)

.ends bjt_core
