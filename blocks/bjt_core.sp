.subckt bjt_core vdd vss vbp vbe1 vbe8

* ---- PMOS mirror outputs, 2 units per side, matched, ABBA ----
XMA1 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe1; long L: VA >= 18 V, VT/VA <= 0.15 %
XMB1 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe8; VSD 0.34 V min (ss_cold) against 0.1 V sat
XMB2 vbe8 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe8
XMA2 vbe1 vbp vdd vdd sg13_lv_pmos w=16u l=8u  ; unit (1 uA) for vbe1

* ---- npn13G2, diode connected, every unit its own instance: the kit draws each instance's area
* ---- on its own (sigma 10 %, whatever its Nx; m copies share one draw), and the sink's current
* ---- follows its own units' area against the Q8 units' mean (eight Nx=4 devices would give
* ---- Q8 eight draws, not 32: design note 51). Q1 four units, Q8 32, the sink
* ---- four; array: Q1 and the sink units in the centre, Q8 around them, a ring of dummies
XQ1A vbe1 vbe1 vss vss npn13G2 selft=0  ; Q1 unit 1 of 4 at 0.5 uA: VBE 0.74 V (-40 C) .. 0.51 V (125 C); the pair four-fold for the sink's matching (design note 51)
XQ1B vbe1 vbe1 vss vss npn13G2 selft=0  ; Q1 unit 2 of 4
XQ1C vbe1 vbe1 vss vss npn13G2 selft=0  ; Q1 unit 3 of 4
XQ1D vbe1 vbe1 vss vss npn13G2 selft=0  ; Q1 unit 4 of 4
XQ8_1 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 1 of 32 at 62.5 nA: dVBE = nf VT ln 8
XQ8_2 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 2 of 32
XQ8_3 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 3 of 32
XQ8_4 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 4 of 32
XQ8_5 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 5 of 32
XQ8_6 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 6 of 32
XQ8_7 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 7 of 32
XQ8_8 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 8 of 32
XQ8_9 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 9 of 32
XQ8_10 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 10 of 32
XQ8_11 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 11 of 32
XQ8_12 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 12 of 32
XQ8_13 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 13 of 32
XQ8_14 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 14 of 32
XQ8_15 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 15 of 32
XQ8_16 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 16 of 32
XQ8_17 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 17 of 32
XQ8_18 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 18 of 32
XQ8_19 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 19 of 32
XQ8_20 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 20 of 32
XQ8_21 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 21 of 32
XQ8_22 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 22 of 32
XQ8_23 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 23 of 32
XQ8_24 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 24 of 32
XQ8_25 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 25 of 32
XQ8_26 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 26 of 32
XQ8_27 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 27 of 32
XQ8_28 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 28 of 32
XQ8_29 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 29 of 32
XQ8_30 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 30 of 32
XQ8_31 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 31 of 32
XQ8_32 vbe8 vbe8 vss vss npn13G2 selft=0  ; Q8 unit 32 of 32

* ---- curvature correction: Arrhenius sink from vbe1, tap at (1 - 2/27) VBE8 ----
* unit resistor: rppd w=0.5u l=45u b=26 (27 legs of 45 um): 2430 sq, 634 kOhm; 27 units, 17.1 MOhm.
* a = 2/27 (design note 61): near the least of the largest nonlinearity over tt, ss, ff and ff
* at 1.08 V once CHin no longer bends the ccia gain (a = 1/10 of note 51 over-corrected for it)
XQXA vbe1 ctap vss vss npn13G2 selft=0  ; sink unit 1 of 4, against Q8's emitters (I8/32 each): Ix/I8u = exp(-a VBE8/(nf VT)), a = 2/27; four units: sigma of the sink 5 %
XQXB vbe1 ctap vss vss npn13G2 selft=0  ; sink unit 2 of 4
XQXC vbe1 ctap vss vss npn13G2 selft=0  ; sink unit 3 of 4
XQXD vbe1 ctap vss vss npn13G2 selft=0  ; sink unit 4 of 4
XRT1 vbe8 rt1  vss rppd w=0.5u l=45u b=26  ; divider top, unit 1 of 2: a = 2/27 sets the exponent
XRT2 rt1  ctap vss rppd w=0.5u l=45u b=26  ; divider top, unit 2 of 2
XRB1 ctap rb1  vss rppd w=0.5u l=45u b=26  ; divider bottom, unit 1 of 25; total 17.1 MOhm = bleed that flattens dVBE/VT
XRB2 rb1  rb2  vss rppd w=0.5u l=45u b=26  ; bottom unit 2
XRB3 rb2  rb3  vss rppd w=0.5u l=45u b=26  ; bottom unit 3
XRB4 rb3  rb4  vss rppd w=0.5u l=45u b=26  ; bottom unit 4
XRB5 rb4  rb5  vss rppd w=0.5u l=45u b=26  ; bottom unit 5
XRB6 rb5  rb6  vss rppd w=0.5u l=45u b=26  ; bottom unit 6
XRB7 rb6  rb7  vss rppd w=0.5u l=45u b=26  ; bottom unit 7
XRB8 rb7  rb8  vss rppd w=0.5u l=45u b=26  ; bottom unit 8
XRB9 rb8  rb9  vss rppd w=0.5u l=45u b=26  ; bottom unit 9
XRB10 rb9  rb10 vss rppd w=0.5u l=45u b=26  ; bottom unit 10
XRB11 rb10 rb11 vss rppd w=0.5u l=45u b=26  ; bottom unit 11
XRB12 rb11 rb12 vss rppd w=0.5u l=45u b=26  ; bottom unit 12
XRB13 rb12 rb13 vss rppd w=0.5u l=45u b=26  ; bottom unit 13
XRB14 rb13 rb14 vss rppd w=0.5u l=45u b=26  ; bottom unit 14
XRB15 rb14 rb15 vss rppd w=0.5u l=45u b=26  ; bottom unit 15
XRB16 rb15 rb16 vss rppd w=0.5u l=45u b=26  ; bottom unit 16
XRB17 rb16 rb17 vss rppd w=0.5u l=45u b=26  ; bottom unit 17
XRB18 rb17 rb18 vss rppd w=0.5u l=45u b=26  ; bottom unit 18
XRB19 rb18 rb19 vss rppd w=0.5u l=45u b=26  ; bottom unit 19
XRB20 rb19 rb20 vss rppd w=0.5u l=45u b=26  ; bottom unit 20
XRB21 rb20 rb21 vss rppd w=0.5u l=45u b=26  ; bottom unit 21
XRB22 rb21 rb22 vss rppd w=0.5u l=45u b=26  ; bottom unit 22
XRB23 rb22 rb23 vss rppd w=0.5u l=45u b=26  ; bottom unit 23
XRB24 rb23 rb24 vss rppd w=0.5u l=45u b=26  ; bottom unit 24
XRB25 rb24 vss  vss rppd w=0.5u l=45u b=26  ; bottom unit 25

.ends bjt_core
