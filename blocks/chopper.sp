* chopper: differential transmission-gate chopper with reset ties (CHin and CHfb)
* p1 high: straight (inp->outp, inn->outn); p2 high: crossed (inp->outn, inn->outp).
* p1b, p2b are the exact complements from the nog.  rst high (rstb its complement) ties outp and
*   outn both to inp: no differential charge on the array at release, and the plates' common mode
*   at its running level (design note 8); the four gates are open then, as the nog holds p1 = p2 = 0.
* Sizing (doc/blocks.md, chopper; design note 7): PMOS twice the NMOS width, minimum L = 0.13u;
*   W = 3u/6u holds the small-signal R_on at mid-supply, ss_cold, to 29 kOhm against the 37 kOhm
*   that settles (R_on + 13 kOhm) 5 pF within 250 ns.
* n-wells (design note 61): the PMOS halves sit in two wells, nwp under the gates that pass inp
*   and nwn under those that pass inn. CHin ties each well to its own input, so no PMOS sees a
*   body effect and the gate's R_on at the core's levels (0.44 to 0.74 V) no longer peaks at
*   27 C at slow process and 1.08 V (the sum of the two inputs' gates 2.6/4.5/3.5 kOhm at
*   -40/27/125 C against 3.9/9.1/4.8 with the wells at vdd). CHfb ties both to vdd: its outputs
*   swing against each other by up to 0.7 V, which would forward-bias a drain into a well held
*   at the other input.
.subckt chopper inp inn outp outn p1 p1b p2 p2b rst rstb nwp nwn vss
* ---- straight gates (p1)
XS1N inp p1 outp vss sg13_lv_nmos w=3u l=0.13u  ; straight p, NMOS half: W 3u holds small-signal R_on < 30 kOhm at ss_cold (210 ns < 250)
XS1P inp p1b outp nwp sg13_lv_pmos w=6u l=0.13u  ; straight p, PMOS half, 2x W: conducts at the high end
XS2N inn p1 outn vss sg13_lv_nmos w=3u l=0.13u  ; straight n, NMOS half, matched to XS1N
XS2P inn p1b outn nwn sg13_lv_pmos w=6u l=0.13u  ; straight n, PMOS half, matched to XS1P
* ---- crossed gates (p2)
XS3N inp p2 outn vss sg13_lv_nmos w=3u l=0.13u  ; crossed p->n, NMOS half
XS3P inp p2b outn nwp sg13_lv_pmos w=6u l=0.13u  ; crossed p->n, PMOS half
XS4N inn p2 outp vss sg13_lv_nmos w=3u l=0.13u  ; crossed n->p, NMOS half
XS4P inn p2b outp nwn sg13_lv_pmos w=6u l=0.13u  ; crossed n->p, PMOS half
* ---- reset ties: outp and outn both to inp while rst is high (zero differential charge and the
* running common mode at release); two equal gates at equal voltages release equal charge
XR1N outp rst inp vss sg13_lv_nmos w=3u l=0.13u  ; reset tie outp-inp, NMOS: same size as the switches, only static in reset
XR1P outp rstb inp nwp sg13_lv_pmos w=6u l=0.13u  ; reset tie outp-inp, PMOS
XR2N outn rst inp vss sg13_lv_nmos w=3u l=0.13u  ; reset tie outn-inp, NMOS: matched to XR1N so the release charge is common mode
XR2P outn rstb inp nwp sg13_lv_pmos w=6u l=0.13u  ; reset tie outn-inp, PMOS
.ends chopper
