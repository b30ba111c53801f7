.subckt nog vdd vss clk rst p1 p1b p2 p2b
* ---- clock input: chop_seq's chop (in the decks a bench source through 1 kOhm, 5 ns edges)
XI0N ckb clk vss vss sg13_lv_nmos w=0.3u l=0.13u  ; input inverter: small gate load on the clock's 1 kOhm source
XI0P ckb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x for mobility: threshold near vdd/2
XI1N ck ckb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; restores clk polarity for the p2 NOR
XI1P ck ckb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x NMOS width for mobility: symmetric edges on ck
* ---- NOR A: na = NOR(ckb, p2, rst): high while clk high, p2 low and not in reset -> p1
XA1N na ckb vss vss sg13_lv_nmos w=0.3u l=0.13u  ; NOR pull-down, one per input: fast fall ends the phase
XA2N na p2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; feedback from p2 at its load: p1 cannot rise until p2 has fallen
XA3N na rst vss vss sg13_lv_nmos w=0.3u l=0.13u  ; reset: holds na (and so p1) low
XA1P sa1 ckb vdd vdd sg13_lv_pmos w=0.9u l=0.13u  ; three in series: 0.9u each, 3x the 0.3u NMOS
XA2P sa2 p2 sa1 vdd sg13_lv_pmos w=0.9u l=0.13u  ; series stack, 0.9u as XA1P
XA3P na rst sa2 vdd sg13_lv_pmos w=0.9u l=0.13u  ; reset input opens the pull-up
* ---- NOR B: nb = NOR(ck, p1, rst): high while clk low, p1 low and not in reset -> p2
XB1N nb ck vss vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of NOR A (same sizes: equal dead times)
XB2N nb p1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; feedback from p1 at its load: p2 cannot rise until p1 has fallen
XB3N nb rst vss vss sg13_lv_nmos w=0.3u l=0.13u  ; reset: holds nb (and so p2) low
XB1P sb1 ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u  ; series stack, 0.9u, as NOR A
XB2P sb2 p1 sb1 vdd sg13_lv_pmos w=0.9u l=0.13u  ; series stack, as NOR A
XB3P nb rst sb2 vdd sg13_lv_pmos w=0.9u l=0.13u  ; reset input opens the pull-up
* ---- delay chain A (na -> x1): two long-L inverters set the dead time: p1 rises this late after p2 falls
XDA1N da na vss vss sg13_lv_nmos w=0.3u l=6u  ; L = 6u: long L, weak drive into the next long gate; 2 stages give ~14 ns dead time at tt (4u gave 7.5 ns)
XDA1P da na vdd vdd sg13_lv_pmos w=0.6u l=6u  ; L = 6u, 2x NMOS width: rise and fall delays about equal
XDA2N x1 da vss vss sg13_lv_nmos w=0.3u l=6u  ; second long-L stage: keeps x1 the polarity of na
XDA2P x1 da vdd vdd sg13_lv_pmos w=0.6u l=6u  ; L = 6u, 2x NMOS width
* ---- delay chain B (nb -> x2): the same for p2 after p1
XDB1N db nb vss vss sg13_lv_nmos w=0.3u l=6u  ; matched to chain A
XDB1P db nb vdd vdd sg13_lv_pmos w=0.6u l=6u  ; matched to XDA1P
XDB2N x2 db vss vss sg13_lv_nmos w=0.3u l=6u  ; matched to XDA2N
XDB2P x2 db vdd vdd sg13_lv_pmos w=0.6u l=6u  ; matched to XDA2P
* ---- output stage A: u1 = INV(x1) sharpens the slow chain edge; p1 = INV(u1), p1b = INV(INV(u1))
XSA1N u1 x1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; sharpener: min L, its fast edge feeds both drivers
XSA1P u1 x1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x NMOS width: symmetric switching point
XSA2N w1 u1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; small: its delay (tens of ps) is the p/pb skew
XSA2P w1 u1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; 2x NMOS width
XOA1N p1 u1 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; p1 driver: ~80 fF of NMOS gates and wire, edges < 0.7 ns (budget 2 ns)
XOA1P p1 u1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; 2x NMOS width: equal rise and fall into ~80 fF
XOA2N p1b w1 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; p1b driver: ~80 fF of PMOS gates and wire, edges < 0.7 ns
XOA2P p1b w1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; 2x NMOS width: equal rise and fall into ~80 fF
* ---- output stage B (mirror of A)
XSB1N u2 x2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; mirror of stage A: equal dead times both ways
XSB1P u2 x2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; matched to XSA1P
XSB2N w2 u2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; matched to XSA2N: the p2/p2b skew
XSB2P w2 u2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; matched to XSA2P
XOB1N p2 u2 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; p2 driver, matched to XOA1N
XOB1P p2 u2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; matched to XOA1P
XOB2N p2b w2 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; p2b driver, matched to XOA2N
XOB2P p2b w2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; matched to XOA2P
.ends nog
