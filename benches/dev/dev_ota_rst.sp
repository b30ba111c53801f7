dev_ota_rst: ota in the chopped ccia loop through reset (all phases low) and release
.include blocks/ccia.sp  ; the ota (ota_core + ota_cms) is defined there, the level above the cells
* Dev bench (schematic), bench-side ideal switches for CHin and CHfb (dev benches only).
* 0..20 us: rst high, so p1 = p2 = 0 and p1b = p2b = vdd (every chopper switch in the ota open),
* CHin and CHfb open with their outputs shorted in pairs, gp and gn tied to vcmi inside the ota.
* From 20 us: chopping at 20 kHz, 100 ns non-overlap, 5 ns edges; input 50 mV differential
* through 30 kohm, so the ota output should settle to +Cin/Cfb x 50 mV (about 0.5 V) in both phases.
* Prints: o1, fold, top and outputs at the end of reset (do they rail?), the output difference
* averaged over the last whole chopping period (vod_mv), the first and second periods after release
* against it (rec1_pct, rec2_pct: recovery), and the range of outp after release.

* ---- options ----
.options method=gear reltol=1e-4

* ---- force ----
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
bib vddb ibias i = 1u*(temper+273.15)/300.15
vrst rst 0 pwl(0 {vdd} 20u {vdd} 20.005u 0)
vc1 c1 0 pulse(0 1 20.05u 5n 5n 24.89u 50u)
vc2 c2 0 pulse(0 1 45.05u 5n 5n 24.89u 50u)
bp1 p1 0 v = v(vdd)*v(c1)
bp1b p1b 0 v = v(vdd)*(1-v(c1))
bp2 p2 0 v = v(vdd)*v(c2)
bp2b p2b 0 v = v(vdd)*(1-v(c2))
vinp inp 0 dc 0.625
vinn inn 0 dc 0.575
rsp inp xinp 30k
rsn inn xinn 30k

* ---- bench switches: CHin, CHfb (on-resistance of the TG), reset shorts ----
.model swm sw vt=0.5 vh=0.01 ron=2.5k roff=1e14
vrs rs 0 pwl(0 1 20u 1 20.005u 0)
s1 xinp xp c1 0 swm
s2 xinn xn c1 0 swm
s3 xinp xn c2 0 swm
s4 xinn xp c2 0 swm
s5 xp xn rs 0 swm
s6 outp fp c1 0 swm
s7 outn fn c1 0 swm
s8 outp fn c2 0 swm
s9 outn fp c2 0 swm
s10 fp fn rs 0 swm
* leakage paths that give the floating plates a DC level
vcmx cmx 0 dc 0.6
rlk1 xp cmx 1e12
rlk2 xn cmx 1e12
rlk3 fp cmx 1e12
rlk4 fn cmx 1e12

* ---- DUT and the array ----
xdut vdd 0 gp gn outp outn p1 p1b p2 p2b ibias rst rst ota
xcinp xp gp cap_cmim w=57.7u l=57.7u
xcinn xn gn cap_cmim w=57.7u l=57.7u
xcfbp fp gn cap_cmim w=18.26u l=18.26u
xcfbn fn gp cap_cmim w=18.26u l=18.26u
* lpf input
xrlp outp l1p 0 rppd w=0.5u l=1923u
xrln outn l1n 0 rppd w=0.5u l=1923u
xclf l1p l1n cap_cmim w=115u l=115u
cwp outp 0 20f
cwn outn 0 20f

* ---- probe ----
.save v(outp) v(outn) v(xdut.xcore.o1a) v(xdut.xcore.o1b) v(gp) v(gn) v(xdut.xcore.fa) v(xdut.xcore.ta)

* ---- control ----
.control
tran 20n 170u
let vod = v(outp)-v(outn)
meas tran o1a_rst find v(xdut.xcore.o1a) at=19.9u
meas tran o1b_rst find v(xdut.xcore.o1b) at=19.9u
meas tran outp_rst find v(outp) at=19.9u
meas tran outn_rst find v(outn) at=19.9u
meas tran fa_rst find v(xdut.xcore.fa) at=19.9u
meas tran ta_rst find v(xdut.xcore.ta) at=19.9u
meas tran vod_avg avg vod from=120.05u to=170.05u
meas tran vod_1 avg vod from=20.05u to=70.05u
meas tran vod_2 avg vod from=70.05u to=120.05u
meas tran outp_min min v(outp) from=22u to=170u
meas tran outp_max max v(outp) from=22u to=170u
let vod_mv = vod_avg*1e3
let rec1_pct = 100*(vod_1/vod_avg - 1)
let rec2_pct = 100*(vod_2/vod_avg - 1)
echo "o1a_rst_v = $&o1a_rst"
echo "o1b_rst_v = $&o1b_rst"
echo "outp_rst_v = $&outp_rst"
echo "outn_rst_v = $&outn_rst"
echo "fa_rst_v = $&fa_rst"
echo "ta_rst_v = $&ta_rst"
echo "vod_mv = $&vod_mv"
echo "rec1_pct = $&rec1_pct"
echo "rec2_pct = $&rec2_pct"
echo "outp_min_v = $&outp_min"
echo "outp_max_v = $&outp_max"
.endc
.end
