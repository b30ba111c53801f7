.subckt ptat_ref vdd vss vbp ibias

* ---- PMOS 1:1 mirror, unit devices ----
XP3 vn  vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit: feeds XN1's 1 uA; VSD = vdd - VGS(XN1) >= 0.7 V
XP4 vbp vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit, diode: sets vbp from XN2's 1 uA; VA 18 V: the 0.5 V VSD step to XP3 costs 3 % of current

* ---- NMOS K = 8 pair, unit NMOS w=8u l=4u (gm/Id 23 at 1 uA, 32 at 0.125 uA: weak inversion) ----
* common centroid 3 x 3: XN1 at the centre, XN2A..H around it
XN1  vn  vn vss vss sg13_lv_nmos w=8u l=4u  ; unit, diode at 1 uA: VGS 0.21 V (tt), 0.27 V (ss_cold: 0.18 V over VDS,sat); 32 um2: 0.4 mV sigma, 0.5 % of I
XN2A vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; one of K = 8 units at 1/8 uA each, deep weak inversion
XN2B vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; K unit
XN2C vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; K unit
XN2D vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; K unit
XN2E vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; K unit
XN2F vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; K unit
XN2G vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; K unit
XN2H vbp vn vs  vss sg13_lv_nmos w=8u l=4u  ; K unit

* ---- PTAT resistor: dVGS / 1 uA = 80 mV / 1 uA = 80 kOhm; four equal pieces for a folded layout ----
XR1 vs  r1  vss rppd w=1u l=77u  ; 1/4 of R: 4 x 77 um x 1 um = 308 sq, 80 kOhm at 260 ohm/sq -> 1.0 uA at tt, 27 C
XR2 r1  r2  vss rppd w=1u l=77u  ; 1/4 of R
XR3 r2  r3  vss rppd w=1u l=77u  ; 1/4 of R
XR4 r3  vss vss rppd w=1u l=77u  ; 1/4 of R

* ---- start-up ----
XS1 su  vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit copy: 1 uA available when running, lifts su to within 10-30 mV of vdd (triode)
XS2 su  vbp vss vss sg13_lv_nmos w=0.3u l=100u  ; leaker, gate on vbp: on at zero (vbp near vdd); running 0.09-0.24 uA, under XS1's 0.66 uA at ss_cold
XS3 vn  su  vdd vdd sg13_lv_pmos w=0.5u l=4u  ; injector: several uA into vn while su is low; off once running (VSG 10-30 mV: 0.18 nA at ff_hot, 1e-4 of the unit)

* ---- ibias output ----
XP5 ibias vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit: sources 1 uA into the ota's NMOS bias diode (VSD >= 0.6 V)

.ends ptat_ref
