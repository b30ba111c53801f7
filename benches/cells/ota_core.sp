ota_core: differential open-loop DC gain, choppers held in p1, outputs at mid swing
* The cell ota_core with its CM sense ota_cms as the ota wires them (blocks/ccia.sp). Operating
* point held by a bench-only DC servo: the output difference through 1e12 ohm into 1 F (pole at
* 1.6e-13 Hz), fed back to gp/gn about the ota's own vcmi; the AC loop is open. Prints a0_db
* (outp-outn over gp-gn at 1 mHz), a1_db (first stage, o1a-o1b) and gbw_hz.

* ---- options ----
.options method=gear reltol=1e-4

* ---- force ----
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
* one PTAT unit (0.78 uA at -40 C, 1 uA at 27 C, 1.33 uA at 125 C) through a real source: a PMOS
* mirror as ptat_ref's ibias output (w=16u l=8u), its diode fed the unit current
bref vbpr 0 i = 1u*(temper+273.15)/300.15
xpr vbpr vbpr vddb vddb sg13_lv_pmos w=16u l=8u
xpo ibias vbpr vddb vddb sg13_lv_pmos w=16u l=8u
* held in p1 (straight), reset off
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vrst rst 0 0
vrsb rst_bias 0 0
* servo: output difference to zero
be e 0 v = v(outp)-v(outn)
rf e sf 1e12
cf sf 0 1
bgp gpx 0 v = v(xcore.vcmi) - v(sf)
bgn gnx 0 v = v(xcore.vcmi) + v(sf)
vacp gp gpx dc 0 ac 0.5
vacn gn gnx dc 0 ac 0.5 180

* ---- DUT ----
xcore vdd 0 gp gn outp outn p1 p1b p2 p2b ibias rst rst_bias vcms ota_core
xcms outp outn vcms 0 ota_cms
* each output's next stage, as in the loop: CHfb on-resistance into Cfb, the lpf's first rppd into its cap
rfbp outp fp 2.5k
rfbn outn fn 2.5k
xcfbp fp 0 cap_cmim w=18.26u l=18.26u
xcfbn fn 0 cap_cmim w=18.26u l=18.26u
xrlp outp l1p 0 rppd w=0.5u l=1923u
xrln outn l1n 0 rppd w=0.5u l=1923u
xclf l1p l1n cap_cmim w=115u l=115u

* ---- probe ----
.save v(outp) v(outn) v(gp) v(gn) v(xcore.o1a) v(xcore.o1b)

* ---- control ----
.control
ac dec 20 1e-3 1e8
let ad = (v(outp)-v(outn))/(v(gp)-v(gn))
let a1 = (v(xcore.o1a)-v(xcore.o1b))/(v(gp)-v(gn))
let addb = db(ad)
let a1db = db(a1)
meas ac a0 find addb at=1e-3
meas ac a1m find a1db at=1e-3
meas ac fu when addb=0
echo "a0_db = $&a0"
echo "a1_db = $&a1m"
echo "gbw_hz = $&fu"
.endc
.end
