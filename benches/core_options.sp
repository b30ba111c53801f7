core_options: dVBE of ptat_ref and bjt_core under one set of simulator options
* The deck that benches/core_options.py runs twice a set of options: once with the options as a
* deck of the project writes them, once with the conductance options (gmin, rshunt) taken out,
* the kit's default gmin (ngspice's 1e-12 S). The marker line below becomes the options.
* ptat_ref's vbp into bjt_core as the channel wires them; ibias into a source at 0.35 V, about
* the ota's bias diode, so the reference's current is the channel's; an operating point at the
* run's temperature.
*   dvbe_mv, vbe1_v, vbe8_v   the core's pair
VDD vdd 0 {vdd}
XREF vdd 0 vbp ibias ptat_ref
XCORE vdd 0 vbp vbe1 vbe8 bjt_core
VBIAS ibias 0 0.35  ; the ota's bias diode, as a source
* @options
.control
op
let dvbe_mv = (v(vbe1) - v(vbe8))*1e3
let vbe1_v = v(vbe1)
let vbe8_v = v(vbe8)
echo "dvbe_mv = $&dvbe_mv"
echo "vbe1_v = $&vbe1_v"
echo "vbe8_v = $&vbe8_v"
.endc
.end
