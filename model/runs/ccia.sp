model block run: the ccia with its real core, chop-averaged output at one temperature
* ptat_ref, bjt_core, nog and ccia as the channel wires them, the lpf and the next stage's 2 pF
* as the OTA's load; supply ramp, clock and reset as the channel bench (benches/include/
* force.inc), released at 30 us in p1 (the reference settles within 1.2 us of the ramp's end at
* 11 us at every corner, bench startup). benches/model.py sets the temperature and the inputs at
* the marker lines: straight (CHin's inp on vbe1) or swapped (inp on vbe8), so that the chop-
* averaged OTA output gives gain and intercept with the core loading the input (second review
* S4, design review R8). It writes vota.txt (outp - outn against time) for the chop average and
* the spike shape (265 to 315 us). The average still falls after the release as the lpf charges
* (about 0.01 % a period, design note 42): model/blockruns.py extrapolates the single periods
* ending at 215, 265 and 315 us to the settled value (design note 56), so the run ends at 320 us
* (it ran to 350 us for a three-period average before that).
.include blocks/ccia.sp
.include benches/include/force.inc
.include benches/include/options.inc
.param clkdel=15u trel=30u
* @temp
XMRP rst  rst_n vdd vdd sg13_lv_pmos w=1u   l=0.13u  ; the top level's reset inverters
XMRN rst  rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP rstb rst   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMBN rstb rst   vss vss sg13_lv_nmos w=0.5u l=0.13u
XREF  vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
XNOG  vdd vss clk rst p1 p1b p2 p2b nog
* @inputs
XAMP  vdd vss vina vinb outp outn p1 p1b p2 p2b rst rstb rst ibias ccia
XLPF  outp outn voutp voutn vss lpf
Cl_p voutp vss 2p   ; the next stage's input
Cl_n voutn vss 2p
Cw_vbe1 vbe1 vss 20f  ; the top level's wire-load estimates
Cw_vbe8 vbe8 vss 20f
Cw_op outp vss 10f
Cw_on outn vss 10f
.save v(outp) v(outn) v(vbe1) v(vbe8)
.control
tran 100n 320u 0 1u
if time[length(time)-1] < 320u*0.999
  echo "error: the transient stopped before 320u"
  quit 1
end
let vota = v(outp) - v(outn)
let vin = v(vbe1) - v(vbe8)
meas tran vin_avg avg vin from=165u to=315u
wrdata vota.txt vota
.endc
.end
