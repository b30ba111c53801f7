.subckt lpf inp inn outp outn vss
* Every rppd 1.14 times its first length, so |H(20 kHz)| falls to 0.68 of the first cut's: the
* ripple's worst corner, ff_cold, had 92 uVpp against 90 (design note 57).
* Drawn (layout/lpf.py) with the stripes ps = 0.9 um apart, the least the PCell's SalBlock and
* EXTBlock allow: each l is 0.72 b/(b+1) um shorter than the first cut's 54.65, 71.28, 87.92 um
* (the model's leff = (b+1) l + (2 weff/kappa + ps) b, default ps 0.18 um), so that leff, and the
* resistance, stay those of design note 57.
* ---- section 1: R1 = 1.12 MOhm per leg, Cd1 = 37.9 pF across (half-circuit 2 Cd1 = 76 pF, 85 us)
XR1P inp a1p vss rppd w=0.5u l=53.95u b=39 ps=0.9u ; 1.12 MOhm: lowest impedance section; the OTA's few kOhm adds < 0.5 %
XR1N inn a1n vss rppd w=0.5u l=53.95u b=39 ps=0.9u ; 1.12 MOhm: matched leg, separate instance
XC1A a1p a1n cap_cmim w=71u l=71u  ; 7.58 pF: Cd1 = 5 x 7.58 pF; MIM max 5625 um2 per device
XC1B a1n a1p cap_cmim w=71u l=71u  ; 7.58 pF: opposite top plate, symmetric legs
XC1C a1p a1n cap_cmim w=71u l=71u  ; 7.58 pF
XC1D a1n a1p cap_cmim w=71u l=71u  ; 7.58 pF
XC1E a1p a1n cap_cmim w=50.2u l=50.2u  ; 3.79 pF: half unit, PLUS on p
XC1F a1n a1p cap_cmim w=50.2u l=50.2u  ; 3.79 pF: half unit, PLUS on n
* ---- section 2: R2 = 2.93 MOhm per leg, Cd2 = 12.2 pF across (24.4 pF half-circuit, 71 us)
XR2P a1p a2p vss rppd w=0.5u l=70.57u b=79 ps=0.9u ; 2.93 MOhm: x2.6 impedance step
XR2N a1n a2n vss rppd w=0.5u l=70.57u b=79 ps=0.9u ; 2.93 MOhm: matched leg
XC2A a2p a2n cap_cmim w=63.7u l=63.7u  ; 6.10 pF: Cd2 half, PLUS on p
XC2B a2n a2p cap_cmim w=63.7u l=63.7u  ; 6.10 pF: Cd2 half, PLUS on n
* ---- section 3: R3 = 8.55 MOhm per leg, Cd3 = 3.7 pF across plus the 2 pF loads (9.4 pF, 80 us)
XR3P a2p outp vss rppd w=0.5u l=87.205u b=189 ps=0.9u ; 8.55 MOhm: x2.9 impedance step
XR3N a2n outn vss rppd w=0.5u l=87.205u b=189 ps=0.9u ; 8.55 MOhm: matched leg
XC3A outp outn cap_cmim w=35.1u l=35.1u  ; 1.85 pF: Cd3 half, PLUS on p; the load's 2 pF/side does the rest
XC3B outn outp cap_cmim w=35.1u l=35.1u  ; 1.85 pF: Cd3 half, PLUS on n
.ends lpf
