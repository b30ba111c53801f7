* ccia: CHin, cap_array, CHfb and the ota (levels above the cells; decks include this file)
* ccia_net leaves the loop open at CHfb's inputs (fbinp, fbinn) for the stability bench.
.subckt ccia_net vss vdd vinp vinn fbinp fbinn gp gn p1 p1b p2 p2b rst rstb
XCHin vinp vinn xp xn p1 p1b p2 p2b rst rstb vinp vinn vss chopper  ; wells on their own inputs: no body effect (design note 61)
XCARR xp xn fp fn gp gn vss cap_array
XCHfb fbinp fbinn fp fn p1 p1b p2 p2b rst rstb vdd vdd vss chopper  ; wells at vdd: fp, fn swing 0.7 V apart
* wire-load estimates between the blocks, removed when drawn
Cw_xp xp vss 10f  ; wire-load estimate: CHin to Cin, about 40 um of Metal2
Cw_xn xn vss 10f  ; wire-load estimate: CHin to Cin, about 40 um of Metal2
Cw_fp fp vss 8f   ; wire-load estimate: CHfb to Cfb
Cw_fn fn vss 8f   ; wire-load estimate: CHfb to Cfb
Cw_gp gp vss 15f  ; wire-load estimate: array top plates to the input pair, about 60 um
Cw_gn gn vss 15f  ; wire-load estimate: array top plates to the input pair, about 60 um
.ends ccia_net

.subckt ota vdd vss gp gn outp outn p1 p1b p2 p2b ibias rst rst_bias
Xcore vdd vss gp gn outp outn p1 p1b p2 p2b ibias rst rst_bias vcms ota_core
Xcms outp outn vcms vss ota_cms
.ends ota

.subckt ccia vdd vss vinp vinn outp outn p1 p1b p2 p2b rst rstb rst_bias ibias
XNET vss vdd vinp vinn outp outn gp gn p1 p1b p2 p2b rst rstb ccia_net
XOTA vdd vss gp gn outp outn p1 p1b p2 p2b ibias rst rst_bias ota
.ends ccia
