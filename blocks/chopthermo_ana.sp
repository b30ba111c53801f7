* chopthermo_ana: the analog channel of chopthermo (level above the cells; decks include this
* file). The sequencing logic (chop_seq) drives it in blocks/chopthermo.sp; in the decks chop_seq
* runs inside ngspice, its RTL in Icarus with the kit's buffers at its outputs
* (benches/include/chop_seq.inc; design note 64).
*   chop      the chopping clock into the nog (p1 while high, p2 while low)
*   rst_ana   high: every phase low, CHin and CHfb tie their outputs to their input, the ota in its reset state
*   rst_bias  high: gp, gn tied to their bias (falls one clock before rst_ana)
.subckt chopthermo_ana vdd vss chop rst_ana rst_bias voutp voutn
XMBP rstb rst_ana vdd vdd sg13_lv_pmos w=1u    l=0.13u  ; rstb = not rst_ana for the PMOS halves of the reset gates; 2x the NMOS for equal edges
XMBN rstb rst_ana vss vss sg13_lv_nmos w=0.5u  l=0.13u  ; minimum length, small load
XREF  vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
XNOG  vdd vss chop rst_ana p1 p1b p2 p2b nog
XAMP  vdd vss vbe1 vbe8 outp outn p1 p1b p2 p2b rst_ana rstb rst_bias ibias ccia
XLPF  outp outn voutp voutn vss lpf
* wire-load estimates between the blocks, removed when drawn
Cw_vbe1 vbe1 vss 20f  ; wire-load estimate: core to CHin, about 80 um
Cw_vbe8 vbe8 vss 20f  ; wire-load estimate: core to CHin, about 80 um
Cw_p1  p1  vss 20f    ; wire-load estimate: phase line to three choppers, about 150 um
Cw_p1b p1b vss 20f    ; wire-load estimate
Cw_p2  p2  vss 20f    ; wire-load estimate
Cw_p2b p2b vss 20f    ; wire-load estimate
Cw_rst rst_ana vss 15f ; wire-load estimate
Cw_rstb rstb vss 15f  ; wire-load estimate
Cw_rbias rst_bias vss 15f ; wire-load estimate: logic to the ota's bias ties
Cw_op outp vss 10f    ; wire-load estimate: ota to lpf
Cw_on outn vss 10f    ; wire-load estimate: ota to lpf
Cw_ib ibias vss 10f   ; wire-load estimate: reference to ota bias
.ends chopthermo_ana
