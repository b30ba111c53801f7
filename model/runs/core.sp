model block run: ptat_ref and bjt_core, dVBE over -40 to 125 C
* The core as the channel biases it: ptat_ref's vbp into bjt_core, ibias into the ota's bias
* input (the ota held in reset, every phase low), the CHin gates on vbe1 and vbe8 drawing no DC.
* A DC sweep of the temperature in 1 C steps: model/blockruns.py reads dvbe.txt (temperature,
* vbe1 - vbe8), prints the sweep's largest second difference (dvbe_d2_uv) and refuses a table
* that is not smooth; the model gets every fifth point (dvbe_t, dvbe_v). In 5 C steps the sweep
* landed on another DC solution at ff, 1.08 V: 125 uV off from -25 C upwards, where the 1 C
* sweep of the same deck is smooth to 0.3 uV (design note 55). The sweep runs downwards from two
* steps above 125 C: its first point is the operating point's own solution, which can sit about
* 1 uV off the continuation, so the two lead-in points are dropped. Upwards from -42 C, with the
* divider of design note 61, the sweep continued on a second DC solution at ff_hot (0.15 mV off
* from -39 C) and found none that held at the crossing x_sf (steps of 10 mV from -39 C); from
* the hot end it follows the operating points at -40, 27 and 125 C at both (design note 63).
.include blocks/ccia.sp  ; the ota (ota_core + ota_cms)
VDD vdd 0 {vdd}
XREF vdd 0 vbp ibias ptat_ref
XCORE vdd 0 vbp vbe1 vbe8 bjt_core
XOTA vdd 0 gp gn outp outn 0 vdd 0 vdd ibias vdd vdd ota  ; the ota's real bias input, in reset
Cw_vbe1 vbe1 0 20f  ; the top level's wire-load estimates (DC: no effect)
Cw_vbe8 vbe8 0 20f
.options reltol=1e-6
* reltol 1e-6: dVBE is the difference of two 0.7 V nodes; at 1e-5 (7 uV a node) the ff_hot sweep
* kept a 12 uV step between -30 and -25 C, 0.6 C in the trimmed error (design note 53)
* the pair's nodes guessed as well (design note 60: at the crossing x_sf an operating point at
* -42 C failed without them), here near their values at 127 C, where the sweep starts
.nodeset v(vbp)={vdd-0.44} v(ibias)=0.28 v(vbe1)=0.51 v(vbe8)=0.44
.control
dc temp 127 -40 -1
let dvbe = v(vbe1) - v(vbe8)
wrdata dvbe.txt dvbe
wrdata vbe1.txt v(vbe1)
.endc
.end
