dev_ds_zout: output impedance of the filter as the channel drives it, and the loads it allows (datasheet)
* Dev bench (schematic: lpf is not drawn). The lpf driven from the OTA's outputs, each a source
* through 3 kOhm (the OTA's open-loop output impedance, an upper bound for the closed loop; it is
* under 0.03 % of the filter's 12.6 MOhm a leg: 1.12 + 2.93 + 8.55 MOhm). Run at each corner:
*   signoff sim build/dev.toml dev_ds_zout --corner tt,ss_cold,ss_hot,ff_hot,ff_cold
* Prints:
*   zd_dc_mohm, zd_1k_kohm  |Zout| differential (outp to outn) at 1 Hz and 1 kHz, no load
*   zd_1k_deg               its phase at 1 kHz
*   zd_2p_1k_kohm           |Zout| differential at 1 kHz with the 2 pF per output of the next stage
*   zse_dc_mohm             |Zout| of one output to vss at 1 Hz (common mode held by the sources)
* and, for an extra capacitance cx on each output to vss beside the 2 pF of the next stage
* (cxN: N in fF, 0 to 20 pF), from a 0 to 713.5 mV differential step at the filter's input
* (the OTA's output at 125 C; the loop crosses over near 16 kHz, far faster than the filter):
*   h20k_cxN     |H(20 kHz)| / |H(0)|, for the ripple (extra capacitance only lowers it)
*   ts100_us_cxN time to stay within 179 uV (0.1 C) of the final value
*   ts50_us_cxN  time to stay within 89.5 uV (0.05 C)
*   err1p7_uv_cxN error left 1.7 ms after the step (ready's first count, 34 periods at 20 kHz;
*                kept for comparison with earlier runs)
*   err2p2_uv_cxN error left 2.2 ms after the step (44 periods at 20 kHz, the count of design
*                note 57)
*   err2p3_uv_cxN error left 2.3 ms after the step (ready's count now: 46 periods at 20 kHz,
*                chop_seq's SETTLE, rtl/chop_seq.sv; design note 60)
* ---- options
.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
* ---- parameters
.param vcm={vdd/2} vstep=0.7135 cx=0
* ---- force: the OTA outputs at vdd/2 (the CMFB target), stepped at 10 us
VINP sp 0 dc {vcm} ac 0 pwl(0 {vcm} 10u {vcm} 10.1u {vcm+vstep/2})
VINN sn 0 dc {vcm} ac 0 pwl(0 {vcm} 10u {vcm} 10.1u {vcm-vstep/2})
RSP sp inp 3k  ; OTA output impedance, a few kOhm
RSN sn inn 3k
* ---- DUT and the next stage's 2 pF per output, plus the extra load cx
XF inp inn outp outn 0 lpf
CLP outp 0 2p
CLN outn 0 2p
CXP outp 0 {cx+1e-18}
CXN outn 0 {cx+1e-18}
* ---- probes: a differential test current into the outputs (AC only)
IZP 0 outp dc 0 ac 0
IZN 0 outn dc 0 ac 0
* ---- control
.control
* 1: the IP's own output impedance (the next stage's 2 pF removed)
alter clp c=1e-18
alter cln c=1e-18
alter izp acmag=1
alter izn acmag=-1
ac dec 20 1 100k
let zd = mag(v(outp)-v(outn))
let zph = 180/pi*cph(v(outp)-v(outn))
meas ac zdc find zd at=1
meas ac z1k find zd at=1k
meas ac p1k find zph at=1k
let zd_dc_mohm = zdc/1e6
let zd_1k_kohm = z1k/1e3
echo "zd_dc_mohm = $&zd_dc_mohm"
echo "zd_1k_kohm = $&zd_1k_kohm"
echo "zd_1k_deg = $&p1k"
* one output to vss
alter izn acmag=0
alter izp acmag=1
ac dec 20 1 100k
let zs = mag(v(outp))
meas ac zsdc find zs at=1
let zse_dc_mohm = zsdc/1e6
echo "zse_dc_mohm = $&zse_dc_mohm"
* with the next stage's 2 pF per output
alter clp c=2e-12
alter cln c=2e-12
alter izp acmag=1
alter izn acmag=-1
ac dec 20 1 100k
let zd = mag(v(outp)-v(outn))
meas ac z2 find zd at=1k
let zd_2p_1k_kohm = z2/1e3
echo "zd_2p_1k_kohm = $&zd_2p_1k_kohm"
alter izp acmag=0
alter izn acmag=0
* 2: extra capacitance on each output: ripple attenuation and settling
alter vinp acmag=0.5
alter vinn acmag=-0.5
foreach cxv 0 500 1000 2000 5000 10000 20000
  let cxf = $cxv*1e-15 + 1e-18
  alter cxp c=$&cxf
  alter cxn c=$&cxf
  ac dec 50 1 100k
  let hd = mag(v(outp)-v(outn))
  meas ac h0 find hd at=1
  meas ac hh find hd at=20k
  let h20 = hh/h0
  echo "h20k_cx$cxv = $&h20"
  tran 0.5u 8m
  let vd = v(outp)-v(outn)
  meas tran vfin avg vd from=7.5m to=8m
  let er = abs(vd - vfin)
  meas tran t50 when er=89.5e-6 fall=last
  meas tran t100 when er=179e-6 fall=last
  meas tran e17 find er at=1.71m
  meas tran e22 find er at=2.21m
  meas tran e23 find er at=2.31m
  let ts50 = (t50 - 10e-6)*1e6
  let ts100 = (t100 - 10e-6)*1e6
  let e17u = e17*1e6
  echo "ts50_us_cx$cxv = $&ts50"
  echo "ts100_us_cx$cxv = $&ts100"
  let e22u = e22*1e6
  echo "err1p7_uv_cx$cxv = $&e17u"
  echo "err2p2_uv_cx$cxv = $&e22u"
  let e23u = e23*1e6
  echo "err2p3_uv_cx$cxv = $&e23u"
end
.endc
.end
