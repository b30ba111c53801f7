* chopper: differential transmission-gate chopper with reset ties (CHin and CHfb)
* p1 high: straight (inp->outp, inn->outn); p2 high: crossed (inp->outn, inn->outp).
* p1b, p2b are the exact complements from the nog.  rst high (rstb its complement) ties outp and
*   outn both to inp: no differential charge on the array at release, and the plates' common mode
*   at its running level (design note 8); the four gates are open then, as the nog holds p1 = p2 = 0.
* Sizing (doc/blocks.md, chopper; design note 7): PMOS twice the NMOS width, minimum L = 0.13u;
*   W = 3u/6u holds the small-signal R_on at mid-supply, ss_cold, to 29 kOhm against the 37 kOhm
*   that settles (R_on + 13 kOhm) 5 pF within 250 ns.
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
