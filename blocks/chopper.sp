* chopper: differential transmission-gate chopper with reset ties (CHin and CHfb)
* p1 high: straight (inp->outp, inn->outn); p2 high: crossed (inp->outn, inn->outp).
* p1b, p2b are the exact complements from the nog.  rst high ties outp and outn both to inp
*   (rstb its complement): the outputs are shorted together, so the array holds no differential
*   charge at release, and they sit at the input's level, so the plates' common mode does not
*   step at release either (a floating short drifted to 0.15 V in reset and lifted gp, gn by
*   0.45 V at release: doc/design-notes.md). The four gates are open then because the nog holds
*   p1 = p2 = 0 in reset.
* Sizing: PMOS twice the NMOS width, minimum L = 0.13u (the reference cell): least R_on for the
*   least channel charge.  W set by the settling budget (R_on + 13 kOhm) 5 pF < 250 ns over
*   0.15..1.0 V at every corner, i.e. R_on < 37 kOhm.  The worst place is ss_cold (1.08 V, -40 C)
*   at mid-supply, where both halves sit below threshold: there the small-signal R_on is 29 kOhm
*   at W = 3u (210 ns; schematic, benches/dev/dev_chopper.sp, 0.1 uA copy); extracted 29.1 kOhm,
*   210 ns (signoff run signoff/chopper.toml, 2026-12-24 09:07).  W = 0.6u looked fine on the
*   10 uA bench alone (29.6 kOhm) but is 235 kOhm small-signal (1.24 us); 2.5u gives 37 kOhm (251 ns).
*   Charge per edge ~ W L Cox Vov / 2 = 1.7 fC: 0.3 mV on Cin = 5 pF, so the residual offset
*   2 f tau dV_spike stays far under 1 uV even at 10 % spike mismatch; CHfb (0.5 pF, driven by the
*   OTA) settles in under 20 ns.
.subckt chopper inp inn outp outn p1 p1b p2 p2b rst rstb vdd vss
* ---- straight gates (p1)
XS1N inp p1 outp vss sg13_lv_nmos w=3u l=0.13u  ; straight p, NMOS half: W 3u holds small-signal R_on < 30 kOhm at ss_cold (210 ns < 250)
XS1P inp p1b outp vdd sg13_lv_pmos w=6u l=0.13u  ; straight p, PMOS half, 2x W: conducts at the high end
XS2N inn p1 outn vss sg13_lv_nmos w=3u l=0.13u  ; straight n, NMOS half, matched to XS1N
XS2P inn p1b outn vdd sg13_lv_pmos w=6u l=0.13u  ; straight n, PMOS half, matched to XS1P
* ---- crossed gates (p2)
XS3N inp p2 outn vss sg13_lv_nmos w=3u l=0.13u  ; crossed p->n, NMOS half
XS3P inp p2b outn vdd sg13_lv_pmos w=6u l=0.13u  ; crossed p->n, PMOS half
XS4N inn p2 outp vss sg13_lv_nmos w=3u l=0.13u  ; crossed n->p, NMOS half
XS4P inn p2b outp vdd sg13_lv_pmos w=6u l=0.13u  ; crossed n->p, PMOS half
* ---- reset ties: outp and outn both to inp while rst is high (zero differential charge and the
* running common mode at release); two equal gates at equal voltages release equal charge
XR1N outp rst inp vss sg13_lv_nmos w=3u l=0.13u  ; reset tie outp-inp, NMOS: same size as the switches, only static in reset
XR1P outp rstb inp vdd sg13_lv_pmos w=6u l=0.13u  ; reset tie outp-inp, PMOS
XR2N outn rst inp vss sg13_lv_nmos w=3u l=0.13u  ; reset tie outn-inp, NMOS: matched to XR1N so the release charge is common mode
XR2P outn rstb inp vdd sg13_lv_pmos w=6u l=0.13u  ; reset tie outn-inp, PMOS
.ends chopper
