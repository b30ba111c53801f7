* chopthermo: the whole IP (level above the cells; decks include this file)
.subckt chopthermo vdd vss clk rst_n voutp voutn
* ---- reset inverters (until the sequencing logic exists)
XMRP rst  rst_n vdd vdd sg13_lv_pmos w=1u    l=0.13u  ; rst = not rst_n; 2x the NMOS for equal edges
XMRN rst  rst_n vss vss sg13_lv_nmos w=0.5u  l=0.13u  ; minimum length, small load
XMBP rstb rst   vdd vdd sg13_lv_pmos w=1u    l=0.13u  ; rstb = not rst for the PMOS halves of the reset gates
XMBN rstb rst   vss vss sg13_lv_nmos w=0.5u  l=0.13u  ; minimum length
XREF  vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
XNOG  vdd vss clk rst p1 p1b p2 p2b nog
XAMP  vdd vss vbe1 vbe8 outp outn p1 p1b p2 p2b rst rstb rst ibias ccia  ; rst_bias tied to rst until the sequencing logic drives it
XLPF  outp outn voutp voutn vss lpf
* wire-load estimates between the blocks, removed when drawn
Cw_vbe1 vbe1 vss 20f  ; wire-load estimate: core to CHin, about 80 um
Cw_vbe8 vbe8 vss 20f  ; wire-load estimate: core to CHin, about 80 um
Cw_p1  p1  vss 20f    ; wire-load estimate: phase line to three choppers, about 150 um
Cw_p1b p1b vss 20f    ; wire-load estimate
Cw_p2  p2  vss 20f    ; wire-load estimate
Cw_p2b p2b vss 20f    ; wire-load estimate
Cw_rst rst vss 15f    ; wire-load estimate
Cw_rstb rstb vss 15f  ; wire-load estimate
Cw_op outp vss 10f    ; wire-load estimate: ota to lpf
Cw_on outn vss 10f    ; wire-load estimate: ota to lpf
Cw_ib ibias vss 10f   ; wire-load estimate: reference to ota bias
.ends chopthermo
