bjt_core: dVBE over (kT/q) ln 8, the core alone fed from a stand-in of ptat_ref
* The core's PMOS mirror takes vbp from ptat_ref in the channel. Here the bench owns the stand-in:
* one diode-connected PMOS unit (w=16u l=8u, as ptat_ref's XP4) carrying the reference's current,
* made as ptat_ref makes it, a PTAT voltage (80 mV at 27 C, the pair's dVGS of design note 2)
* across the reference's own 80 kOhm of rppd (four pieces w=1u l=77u). So the unit current
* follows the rppd corner as ptat_ref's does, and with it the share that the divider's bleed
* takes (VBE8 / 17.1 MOhm against 1 uA). Everything else is bjt_core's.
*   dvbe_ratio   (vbe1 - vbe8) / ((kT/q) ln 8) at the run's temperature (the row)
*   dvbe_mv, vbe1_v, vbe8_v, iref_ua, idd_ua   printed beside it
* ---- force
VDD vdd 0 {vdd}
BPT npt 0 v = 0.08*(temper + 273.15)/300.15
VSNS npt nr0 0
XRS1 nr0 nr1 0 rppd w=1u l=77u
XRS2 nr1 nr2 0 rppd w=1u l=77u
XRS3 nr2 nr3 0 rppd w=1u l=77u
XRS4 nr3 0 0 rppd w=1u l=77u
FREF vbp 0 VSNS 1
XPR vbp vbp vdd vdd sg13_lv_pmos w=16u l=8u
* ---- DUT
VCORE vdd vddc 0
XDUT vddc 0 vbp vbe1 vbe8 bjt_core
* ---- the figure
BRAT nrat 0 v = (v(vbe1) - v(vbe8))/(1.380649e-23*(temper + 273.15)/1.602176634e-19*ln(8))
.control
op
let dvbe_ratio = v(nrat)
let dvbe_mv = (v(vbe1) - v(vbe8))*1e3
let vbe1_v = v(vbe1)
let vbe8_v = v(vbe8)
let iref_ua = i(VSNS)*1e6
let idd_ua = i(VCORE)*1e6
echo "dvbe_ratio = $&dvbe_ratio"
echo "dvbe_mv = $&dvbe_mv"
echo "vbe1_v = $&vbe1_v"
echo "vbe8_v = $&vbe8_v"
echo "iref_ua = $&iref_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
