ota_cms: CM sense error with the outputs 0.72 V apart around vdd/2
* The outputs' differential swing at 125 C is 0.713 V (0.357 V a side); the sense must give
* their mean. Each output is driven through 1 kOhm (an estimate of the OTA's closed-loop
* output impedance); vcms drives only the CMFB pair's gate, so it is left unloaded.
*   sense_err_mv   vcms - (outp + outn)/2 at DC, outputs +-0.36 V about vdd/2 (the row)
*   dm_to_cm_mv    printed only: the largest vcms - (outp + outn)/2 while the outputs swap
*                  polarity (a 0.72 V differential step each way, 5 ns edges, 20 kHz); the
*                  extracted couplings of the two mirror-image halves show here, not at DC
.param vd=0.72 tper=50u tedge=5n
Vcm cm 0 {vdd/2}
Vp sp cm PULSE({vd/2} {-vd/2} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
Vn cm sn PULSE({vd/2} {-vd/2} {tper/4} {tedge} {tedge} {tper/2-tedge} {tper})
Rsp sp outp 1k
Rsn sn outn 1k
Vss vss 0 0
XDUT outp outn vcms vss ota_cms
.control
op
let sense_err_mv = (v(vcms) - (v(outp) + v(outn))/2)*1000
let vcms_v = v(vcms)
let load_ua = -i(Vp)*1e6
echo "vcms_v = $&vcms_v"
echo "load_ua = $&load_ua"
echo "sense_err_mv = $&sense_err_mv"
tran 2n 100u 0 20n
let e = (v(vcms) - (v(outp) + v(outn))/2)*1000
meas tran emax max e from=10u to=100u
meas tran emin min e from=10u to=100u
let dm_to_cm_mv = emax
if abs(emin) > abs(emax)
  let dm_to_cm_mv = emin
end
echo "dm_to_cm_mv = $&dm_to_cm_mv"
.endc
.end
