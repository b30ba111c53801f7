* lpf: three-pole passive RC ladder on the OTA outputs (rppd in series, cap_cmim across the pair)
* Ports: inp inn (OTA outputs, a few kOhm), outp outn (to the next stage, 2 pF each to vss), vss.
* Ripple budget: |H(20 kHz)| <= 2.5e-3 at ff_hot (rppd and cap_cmim at bcs, 125 C).
*   |H(20k)| ~ 1 / (w^3 R1 R2 R3 C1 C2 C3), so the product of the section time constants
*   sets it: about (71 us)^3 at tt, since at ff_hot each R C falls by about 0.82.
* Impedance rises section by section (R x2.6, x2.9; C /3, /3.3) so the sections load each other
*   little and the slowest pole stays near 0.9 kHz (tau about 180 us, 12 tau about 2.2 ms at tt),
*   not the 0.4 kHz of three equal sections of the same area.
* Area (estimate): rppd w=0.5u at a pitch of w+0.18u plus heads, about 0.37 um2 per square:
*   2 x 11.2 MOhm = 86,000 squares = 32,200 um2; cap_cmim 53.8 pF at 1.5 fF/um2 = 35,800 um2;
*   about 0.068 mm2 side by side (the MIM may be stacked over the poly resistors in layout).
*   0.06 mm2 is reachable only with tau about 220 us (see h3-notes); the lead chooses.
* Schematic figures (benches/dev/dev_lpf.sp): tt f3dB 773 Hz, |H(20k)| 1.30e-3, tau_slow 182 us;
*   ff_hot |H(20k)| 2.18e-3 (limit 2.5e-3), tau 153 us; ss_hot tau 222 us (12 tau = 2.7 ms).
* Each differential capacitor is split into two halves with opposite top plates (PLUS on p,
*   PLUS on n) so both legs see the same bottom-plate parasitic (no CM-to-DM conversion).
* rppd bn on vss.  Sizes: leff = (b+1) l + 0.727u b at w = 0.5u; R = 260 ohm/sq * leff / 0.506u.
.subckt lpf inp inn outp outn vss
* ---- section 1: R1 = 1.0 MOhm per leg, Cd1 = 37.9 pF across (half-circuit 2 Cd1 = 76 pF, 76 us)
XR1P inp a1p vss rppd w=0.5u l=47.94u b=39  ; 1.00 MOhm: lowest impedance section, 3846 sq; OTA's few kOhm adds < 0.5 %
XR1N inn a1n vss rppd w=0.5u l=47.94u b=39  ; 1.00 MOhm: matched leg, separate instance
XC1A a1p a1n cap_cmim w=71u l=71u  ; 7.58 pF: Cd1 = 5 x 7.58 pF; MIM max 5625 um2 per device
XC1B a1n a1p cap_cmim w=71u l=71u  ; 7.58 pF: opposite top plate, symmetric legs
XC1C a1p a1n cap_cmim w=71u l=71u  ; 7.58 pF
XC1D a1n a1p cap_cmim w=71u l=71u  ; 7.58 pF
XC1E a1p a1n cap_cmim w=50.2u l=50.2u  ; 3.79 pF: half unit, PLUS on p
XC1F a1n a1p cap_cmim w=50.2u l=50.2u  ; 3.79 pF: half unit, PLUS on n
* ---- section 2: R2 = 2.6 MOhm per leg, Cd2 = 12.2 pF across (24.4 pF half-circuit, 63 us)
XR2P a1p a2p vss rppd w=0.5u l=62.53u b=79  ; 2.60 MOhm: x2.6 impedance step, 10000 sq
XR2N a1n a2n vss rppd w=0.5u l=62.53u b=79  ; 2.60 MOhm: matched leg
XC2A a2p a2n cap_cmim w=63.7u l=63.7u  ; 6.10 pF: Cd2 half, PLUS on p
XC2B a2n a2p cap_cmim w=63.7u l=63.7u  ; 6.10 pF: Cd2 half, PLUS on n
* ---- section 3: R3 = 7.6 MOhm per leg, Cd3 = 3.7 pF across plus the 2 pF loads (9.4 pF, 71 us)
XR3P a2p outp vss rppd w=0.5u l=77.12u b=189  ; 7.60 MOhm: x2.9 impedance step, 29230 sq
XR3N a2n outn vss rppd w=0.5u l=77.12u b=189  ; 7.60 MOhm: matched leg
XC3A outp outn cap_cmim w=35.1u l=35.1u  ; 1.85 pF: Cd3 half, PLUS on p; the load's 2 pF/side does the rest
XC3B outn outp cap_cmim w=35.1u l=35.1u  ; 1.85 pF: Cd3 half, PLUS on n
* ---- wire-load estimates (bottom plates and routing), removed when drawn
CW1P a1p vss 60f  ; wire-load estimate, removed when drawn (MIM bottom plates ~0.01 fF/um2 + route)
CW1N a1n vss 60f  ; wire-load estimate, removed when drawn
CW2P a2p vss 25f  ; wire-load estimate, removed when drawn
CW2N a2n vss 25f  ; wire-load estimate, removed when drawn
CW3P outp vss 10f  ; wire-load estimate, removed when drawn
CW3N outn vss 10f  ; wire-load estimate, removed when drawn
.ends lpf
