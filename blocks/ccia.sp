* ccia: capacitively-coupled chopper instrumentation amplifier (level above the leaf cells;
* included by decks, never listed as a cell).
*   CHin chops the bipolar core's pair onto Cin; CHfb chops the OTA outputs onto Cfb; the OTA
*   chops its own first stage at the cascode sources. All three run on p1/p1b/p2/p2b.
*   Gain in the chop-averaged domain: v(outp)-v(outn) = +Cin/Cfb (v(vinp)-v(vinn)).
*   While rst is high: the nog holds every phase low, CHin and CHfb tie their outputs to their
*   inputs' level, and the ota ties gp, gn to its bias, so the array holds no differential
*   charge at release (design review R1).
*
* Two levels, so the stability bench can open the loop without a second copy of the wiring:
*   ccia_net  CHin, cap_array and CHfb with the wires between them; fbinp, fbinn are CHfb's
*             inputs and gp, gn the virtual grounds that the ota takes.
*   ccia      ccia_net closed by the ota: CHfb's inputs on the ota's outputs.
.subckt ccia_net vss vdd vinp vinn fbinp fbinn gp gn p1 p1b p2 p2b rst rstb
XCHin vinp vinn xp xn p1 p1b p2 p2b rst rstb vdd vss chopper
XCARR xp xn fp fn gp gn cap_array
XCHfb fbinp fbinn fp fn p1 p1b p2 p2b rst rstb vdd vss chopper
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
