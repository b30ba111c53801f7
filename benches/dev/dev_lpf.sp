dev_lpf: differential response and settling of the output low-pass (schematic)
* ---- options
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
* ---- force: OTA outputs as a differential source at mid-swing through 3 kOhm each
.param vcm=0.55
VINP sp 0 dc {vcm} ac 0.5 pwl(0 {vcm} 20u {vcm} 21u {vcm+0.05})
VINN sn 0 dc {vcm} ac -0.5 pwl(0 {vcm} 20u {vcm} 21u {vcm-0.05})
RSP sp inp 3k  ; OTA output impedance, a few kOhm
RSN sn inn 3k
* ---- DUT and its load (next stage: 2 pF per output to vss)
XF inp inn outp outn 0 lpf
CLP outp 0 2p
CLN outn 0 2p
* common-mode copy: both inputs in phase (the filter is mostly differential: CM is filtered only
* by the loads, the rppd body capacitance and, drawn, the MIM bottom plates and wiring)
VCP cp 0 dc {vcm} ac 1
RCP cp cinp 3k
RCN cp cinn 3k
XFC cinp cinn coutp coutn 0 lpf
CLCP coutp 0 2p
CLCN coutn 0 2p
* ---- probe
.save v(outp) v(outn) v(coutp)
* ---- control
.control
ac dec 100 10 1meg
let hd = (v(outp)-v(outn))
let hm = mag(hd)
meas ac h0 find hm at=10
let hn = hm/h0
meas ac f3db_hz when hn=0.70710678 fall=1
meas ac h20k find hn at=20e3
meas ac h2k find hn at=2e3
meas ac h40k find hn at=40e3
meas ac hcm20k find vm(coutp) at=20e3
print f3db_hz h20k h2k h40k hcm20k
tran 1u 4m
let vd = v(outp)-v(outn)
let err = 0.1 - vd
meas tran t4 when err=0.0018316 fall=1
meas tran t8 when err=3.3546e-05 fall=1
let tau = (t8 - t4)/4
let settle12 = 12*tau
let tau_slow_us = tau*1e6
let settle12_ms = settle12*1e3
print tau_slow_us settle12_ms
.endc
.end
