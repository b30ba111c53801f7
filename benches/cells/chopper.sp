chopper: on-resistance over the input range, and clocked at 20 kHz into a load
* The reference cell's two benches in one deck, so that the clocked ratio is printed with the row.
* A, B: clocks held straight (p1 = vdd, p2 = 0, rst = 0), inp swept 0.15..1.0 V, inn at
*   mid-supply.  A draws 10 uA out of outp (the reference's figure); B draws 0.1 uA (drop under
*   5 mV), the small-signal R_on that sets CHin's settling, (R_on + 13 kOhm) x 5 pF < 250 ns.
*   A, B and C hold both n-wells at vdd, as CHfb does: the wiring with the body effect, so the
*   row's figure is the worse of the cell's two uses. BI is B wired as CHin, each well on its
*   own input (design note 61), printed beside it (ron_in_ss_max_kohm).
* C: clocked at 20 kHz: 40 mV difference at 0.6 V through 100 Ohm, the four phases from 1 kOhm
*   sources with 2 ns edges and 14 ns dead time (the nog's at tt), each output 100 kOhm || 1 pF
*   to 0.6 V.  Prints the output difference at the end of the straight and the crossed half
*   period, the gain in each (the loss R_on / 100 kOhm) and crossed over straight (about -1.000).
* ---- options
.options method=gear reltol=1e-4
* ---- force, held phases (A, B)
VDD vdd 0 {vdd}
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VIN inp 0 0.6
VINN inn 0 {vdd/2}
* ---- DUT A: 10 uA; outn on the open crossed gate's far side, 1 GOhm to inn
XA inp inn outpa outna p1 p1b p2 p2b rst rstb vdd vdd 0 chopper
IDRAWA outpa 0 10u
RLNA outna inn 1g
* ---- DUT B: 0.1 uA, small signal
XB inp inn outpb outnb p1 p1b p2 p2b rst rstb vdd vdd 0 chopper
IDRAWB outpb 0 0.1u
RLNB outnb inn 1g
* ---- DUT BI: B wired as CHin (nwp on inp, nwn on inn)
XBI inp inn outpbi outnbi p1 p1b p2 p2b rst rstb inp inn 0 chopper
IDRAWBI outpbi 0 0.1u
RLNBI outnbi inn 1g
* ---- force, clocked (C)
VCP1 cp1s 0 pulse(0 {vdd} 5u 2n 2n 24.984u 50u)
VCP1B cp1bs 0 pulse({vdd} 0 5u 2n 2n 24.984u 50u)
VCP2 cp2s 0 pulse(0 {vdd} 30.002u 2n 2n 24.984u 50u)
VCP2B cp2bs 0 pulse({vdd} 0 30.002u 2n 2n 24.984u 50u)
RCP1 cp1s cp1 1k
RCP1B cp1bs cp1b 1k
RCP2 cp2s cp2 1k
RCP2B cp2bs cp2b 1k
VCIP cinps 0 0.62
VCIN cinns 0 0.58
RCIP cinps cinp 100
RCIN cinns cinn 100
VMID mid 0 0.6
* ---- DUT C and its load
XC cinp cinn coutp coutn cp1 cp1b cp2 cp2b rst rstb vdd vdd 0 chopper
RLP coutp mid 100k
RLN coutn mid 100k
CLP coutp mid 1p
CLN coutn mid 1p
* ---- probe
.save v(inp) v(outpa) v(outpb) v(outpbi) v(coutp) v(coutn) v(cinp) v(cinn)
* ---- control
.control
dc VIN 0.15 1.0 0.005
let rona = (v(inp)-v(outpa))/10e-6
let ronb = (v(inp)-v(outpb))/0.1e-6
let ronbi = (v(inp)-v(outpbi))/0.1e-6
meas dc ron_max_ohm max rona
meas dc ron_min_ohm min rona
meas dc ron_ss_max_ohm max ronb
meas dc ron_ss_min_ohm min ronb
meas dc ron_in_ss_max_ohm max ronbi
let ron_max_kohm = ron_max_ohm/1e3
let ron_min_kohm = ron_min_ohm/1e3
let ron_ss_max_kohm = ron_ss_max_ohm/1e3
let ron_ss_min_kohm = ron_ss_min_ohm/1e3
let ron_in_ss_max_kohm = ron_in_ss_max_ohm/1e3
let settle_ns = (ron_ss_max_ohm + 13e3)*5e-12*1e9
print ron_max_kohm ron_min_kohm ron_ss_max_kohm ron_ss_min_kohm ron_in_ss_max_kohm settle_ns
tran 10n 106u
let vd = v(coutp)-v(coutn)
let vi = v(cinp)-v(cinn)
meas tran vd_p1 find vd at=79.9u
meas tran vd_p2 find vd at=104.9u
meas tran vi_p1 find vi at=79.9u
let ratio = vd_p2/vd_p1
let ratio_dev_ppm = (ratio + 1)*1e6
let gain_p1 = vd_p1/vi_p1
let gain_p2 = -vd_p2/vi_p1
let vd_p1_mv = vd_p1*1e3
let vd_p2_mv = vd_p2*1e3
print vd_p1_mv vd_p2_mv gain_p1 gain_p2 ratio ratio_dev_ppm
.endc
.end
