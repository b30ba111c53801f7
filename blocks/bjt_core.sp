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
