dev_ota_vos: the ota's input offset, held in p1 and in p2, with mismatch (samples)
.include blocks/ccia.sp  ; the ota (ota_core + ota_cms) is defined there, the level above the cells
* Dev bench (schematic), the force and loads of dev_ota_ol: a bench-only DC servo sets gp - gn so
* that the output difference is zero, in p1 and in p2. The pair, sinks and top sources sit before
* the output chopper (at the cascode sources), so their offset appears in gp - gn with the same
* sign in both phases; the cascodes' and second stage's offset flips with the phase. Prints:
*   vgd_mv_p1, vgd_mv_p2  gp - gn at the operating point, each phase
*   vos_chop_mv           (vgd_p1 + vgd_p2)/2: the offset that the chopper moves to 20 kHz, whose
*                         ripple at the pseudo-resistor equilibrium is the second review's case S1
*   vos_res_mv            (vgd_p1 - vgd_p2)/2: the part that stays at DC (divided by the first
*                         stage's gain when referred to the pair)
* Run with mismatch: signoff sim build/dev.toml dev_ota_vos --corner tt --samples 30
* ---- options ----
.options method=gear reltol=1e-4

* ---- force ----
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
* one PTAT unit sourced into ibias (0.78 uA at -40 C, 1 uA at 27 C, 1.33 uA at 125 C)
bib vddb ibias i = 1u*(temper+273.15)/300.15
* held phases: s1 = 1 -> p1 (straight), s1 = 0 -> p2 (crossed); rst low
vs1 s1 0 dc 1
bp1 p1 0 v = v(vdd)*v(s1)
bp1b p1b 0 v = v(vdd)*(1-v(s1))
bp2 p2 0 v = v(vdd)*(1-v(s1))
bp2b p2b 0 v = v(vdd)*v(s1)
vrst rst 0 dc 0
* servo: sign ks = +1 in p1, -1 in p2; target vtg for the output difference
vks ks 0 dc 1
vtg tg 0 dc 0
be e 0 v = v(outp)-v(outn)-v(tg)
rf e sf 1e12
cf sf 0 1
bgp gpx 0 v = v(xdut.xcore.vcmi) - v(ks)*v(sf)
bgn gnx 0 v = v(xdut.xcore.vcmi) + v(ks)*v(sf)
vacp gp gpx dc 0 ac 0.5
vacn gn gnx dc 0 ac 0.5 180

* ---- DUT ----
xdut vdd 0 gp gn outp outn p1 p1b p2 p2b ibias rst rst ota
* each output's next stage, as in the loop: CHfb on-resistance into Cfb, the lpf's first rppd into its cap
rfbp outp fp 2.5k
rfbn outn fn 2.5k
xcfbp fp 0 cap_cmim w=18.26u l=18.26u
xcfbn fn 0 cap_cmim w=18.26u l=18.26u
xrlp outp l1p 0 rppd w=0.5u l=1923u
xrln outn l1n 0 rppd w=0.5u l=1923u
xclf l1p l1n cap_cmim w=115u l=115u
cwp outp 0 20f
cwn outn 0 20f

* ---- probe ----
.save v(outp) v(outn) v(gp) v(gn)

* ---- control ----
.control
alter vtg dc = 0
alter vs1 dc = 1
alter vks dc = 1
op
let vga = 1000*(v(gp)-v(gn))
* the next op opens a new plot: keep the p1 figure as a string variable
set sga = "$&vga"
alter vs1 dc = 0
alter vks dc = -1
op
let vgb = 1000*(v(gp)-v(gn))
let vc = ($sga + vgb)/2
let vr = ($sga - vgb)/2
echo "vgd_mv_p1 = $sga"
echo "vgd_mv_p2 = $&vgb"
echo "vos_chop_mv = $&vc"
echo "vos_res_mv = $&vr"
.endc
.end
