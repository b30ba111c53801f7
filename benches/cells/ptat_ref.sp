ptat_ref: the PTAT unit current from -40 to 125 C, its slope, and the start-up
* ptat_ref with its loads as the channel has them:
*   ibias into a stand-in of the ota's bias input (blocks/ota_core.sp): the diode XMB0
*     (sg13_lv_nmos w=8u l=16u ng=2) and the gates it drives, XMB1, XMC0 (w=8u l=16u ng=2), XMB4
*     (w=4u l=16u) and the sinks XN1, XN2 (w=28u l=32u ng=7), their drains held at 0.6 V;
*   vbp on the gates of bjt_core's four unit PMOS (w=16u l=8u), drains held at 0.65 V (about VBE).
* The corner gives process, supply and passives; the deck sweeps the temperature itself.
*   A: DC, -40 to 125 C in 1 C steps:
*     i_27_ua      the unit current out of ibias at 27 C (the row)
*     i_m40_ua, i_125_ua   at the ends (budget 0.78 and 1.33 uA at tt)
*     slope_pct_k  (I(125 C) - I(-40 C)) / (165 K x I(27 C)), in %/K; a current proportional to
*                  absolute temperature gives 1/300.15 K = 0.333 %/K
*     idd_27_ua    the reference's own supply current at 27 C, less the ibias unit
*   B: start-up at the corner's temperature, supply ramped 0 to vdd from 1 to 11 us:
*     settle_us    time after the ramp's end after which ibias stays within 1 % of its value at
*                  60 us (printed only; the channel's startup row judges the start-up)
.param vdrain=0.6 vbe=0.65
VSUP vsup 0 dc {vdd} PWL(0 0 1u 0 11u {vdd})                    ; dc for A, the ramp for B
VDD vdd vsup 0
XDUT vdd 0 vbp ibias_r ptat_ref
VMI ibias_r ibias 0                                              ; meter: the ibias wire
* ---- ibias: the ota's bias diode and the gates on its line
XMB0 ibias ibias 0 0 sg13_lv_nmos w=8u l=16u ng=2
XMB1 nd ibias 0 0 sg13_lv_nmos w=8u l=16u ng=2
XMC0 nd ibias 0 0 sg13_lv_nmos w=8u l=16u ng=2
XMB4 nd ibias 0 0 sg13_lv_nmos w=4u l=16u ng=1
XSN1 nd ibias 0 0 sg13_lv_nmos w=28u l=32u ng=7
XSN2 nd ibias 0 0 sg13_lv_nmos w=28u l=32u ng=7
VND nd 0 {vdrain}
* ---- vbp: bjt_core's four unit PMOS
XMA1 nb vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMB1P nb vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMB2P nb vbp vdd vdd sg13_lv_pmos w=16u l=8u
XMA2 nb vbp vdd vdd sg13_lv_pmos w=16u l=8u
VNB nb 0 {vbe}
BTC tc 0 V=temper
.options method=gear reltol=1e-4
.control
save v(tc) i(VMI) i(VDD) i(VNB)
dc temp -40 125 1
let np = length(v(tc))
let iu = i(VMI)*1e6
let i_m40_ua = iu[0]
let i_27_ua = iu[67]
let i_125_ua = iu[np-1]
let slope_pct_k = (i_125_ua - i_m40_ua)/(165*i_27_ua)*100
let ratio_hot_cold = i_125_ua/i_m40_ua
* the supply pin carries the reference, the four core PMOS (into VNB) and the ibias unit
let iref = (-i(VDD) - i(VNB) - i(VMI))*1e6
let idd_27_ua = iref[67]
echo "i_m40_ua = $&i_m40_ua"
echo "i_27_ua = $&i_27_ua"
echo "i_125_ua = $&i_125_ua"
echo "slope_pct_k = $&slope_pct_k"
echo "ratio_hot_cold = $&ratio_hot_cold"
echo "idd_27_ua = $&idd_27_ua"
reset
save i(VMI) v(tc)
tran 10n 60u 0 20n
let ii = i(VMI)
let nt = length(ii)
let ifi = ii[nt-1]
let bad = abs(ii/ifi - 1) gt 0.01
let tlast = vecmax(time * (bad gt 0))
let settle_us = (tlast - 11u)/1u
if settle_us < 0
  let settle_us = 0
end
if ifi < 0.2u
  let settle_us = 999
end
let tran_temp_c = v(tc)[nt-1]
echo "settle_us = $&settle_us"
echo "tran_temp_c = $&tran_temp_c"
.endc
.end
