dev_core_mc: the core's nonlinearity after each copy's own two-point trim, 30 mismatch draws in one run (outside CI)
* 30 copies of ptat_ref and bjt_core, each loaded by its own copy of the ota's bias input (XMB0
* of ota_core: sg13_lv_nmos w=8u l=16u ng=2, the one device that takes DC current from ibias;
* the ota is in reset, its other ibias gates draw none). The kit draws npn13G2's area, the MOS
* threshold and the resistors' mismatch once for each instance, so under `--samples 1` the 30
* copies are 30 independent draws from one fixed seed (the devices of one copy share nothing with
* another's). An operating point at each of 12 temperatures from -40 to 125 C, 15 C apart; each
* copy's dVBE read through its own line fixed at -40 and 125 C, less the true temperature, gives
* the core's nonlinearity alone (the ccia's gain adds its own in the model bench). One op for all
* copies: if it fails at a temperature, ngspice's error voids the run (no copy is left out).
* `make core-mismatch` runs it (design notes 49 and 51). Without --samples the copies are equal
* and the figures are the nominal one.
* Prints:
*   inl_k       copy k's largest |temperature read - temperature|, -40 to 125 C, C
*   inl_mean    mean over the 30 copies, C
*   inl_sigma   sample standard deviation over the copies, C
*   inl_m3s     |mean| + 3 sigma, C (the figure set against the nonlinearity row's 0.3 C)
*   inl_worst   the largest copy, C
*   dev_k       copy k's largest |error - the copies' mean error| over temperature, C: what
*               mismatch alone adds to the trimmed error's shape (the core is drawn to bow
*               against the ccia gain's own bow, so its nominal shape is no figure of merit
*               alone: design note 51)
*   dev_m3s     |mean| + 3 sigma of dev_k, C
*   dv_k        copy k's dVBE at the 12 temperatures, V (benches/dev/core_mc_summary.py puts it
*               through the ccia's gain and offset tables of the model bench's run at tt)
VDD vdd 0 {vdd}
.subckt corecopy vdd vss
XREF vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
XB0 ibias ibias vss vss sg13_lv_nmos w=8u l=16u ng=2  ; the ota's bias input (ota_core's XMB0)
Cw_vbe1 vbe1 vss 20f  ; the top level's wire-load estimates, as model/runs/core.sp
Cw_vbe8 vbe8 vss 20f
.ends corecopy
XK0 vdd 0 corecopy
XK1 vdd 0 corecopy
XK2 vdd 0 corecopy
XK3 vdd 0 corecopy
XK4 vdd 0 corecopy
XK5 vdd 0 corecopy
XK6 vdd 0 corecopy
XK7 vdd 0 corecopy
XK8 vdd 0 corecopy
XK9 vdd 0 corecopy
XK10 vdd 0 corecopy
XK11 vdd 0 corecopy
XK12 vdd 0 corecopy
XK13 vdd 0 corecopy
XK14 vdd 0 corecopy
XK15 vdd 0 corecopy
XK16 vdd 0 corecopy
XK17 vdd 0 corecopy
XK18 vdd 0 corecopy
XK19 vdd 0 corecopy
XK20 vdd 0 corecopy
XK21 vdd 0 corecopy
XK22 vdd 0 corecopy
XK23 vdd 0 corecopy
XK24 vdd 0 corecopy
XK25 vdd 0 corecopy
XK26 vdd 0 corecopy
XK27 vdd 0 corecopy
XK28 vdd 0 corecopy
XK29 vdd 0 corecopy
.options reltol=1e-6  ; as the model's core run (design note 53)
.nodeset v(xk0.vbp)={vdd-0.44} v(xk0.ibias)=0.28 v(xk1.vbp)={vdd-0.44} v(xk1.ibias)=0.28 v(xk2.vbp)={vdd-0.44} v(xk2.ibias)=0.28 v(xk3.vbp)={vdd-0.44} v(xk3.ibias)=0.28 v(xk4.vbp)={vdd-0.44} v(xk4.ibias)=0.28 v(xk5.vbp)={vdd-0.44} v(xk5.ibias)=0.28 v(xk6.vbp)={vdd-0.44} v(xk6.ibias)=0.28 v(xk7.vbp)={vdd-0.44} v(xk7.ibias)=0.28 v(xk8.vbp)={vdd-0.44} v(xk8.ibias)=0.28 v(xk9.vbp)={vdd-0.44} v(xk9.ibias)=0.28 v(xk10.vbp)={vdd-0.44} v(xk10.ibias)=0.28 v(xk11.vbp)={vdd-0.44} v(xk11.ibias)=0.28 v(xk12.vbp)={vdd-0.44} v(xk12.ibias)=0.28 v(xk13.vbp)={vdd-0.44} v(xk13.ibias)=0.28 v(xk14.vbp)={vdd-0.44} v(xk14.ibias)=0.28 v(xk15.vbp)={vdd-0.44} v(xk15.ibias)=0.28 v(xk16.vbp)={vdd-0.44} v(xk16.ibias)=0.28 v(xk17.vbp)={vdd-0.44} v(xk17.ibias)=0.28 v(xk18.vbp)={vdd-0.44} v(xk18.ibias)=0.28 v(xk19.vbp)={vdd-0.44} v(xk19.ibias)=0.28 v(xk20.vbp)={vdd-0.44} v(xk20.ibias)=0.28 v(xk21.vbp)={vdd-0.44} v(xk21.ibias)=0.28 v(xk22.vbp)={vdd-0.44} v(xk22.ibias)=0.28 v(xk23.vbp)={vdd-0.44} v(xk23.ibias)=0.28 v(xk24.vbp)={vdd-0.44} v(xk24.ibias)=0.28 v(xk25.vbp)={vdd-0.44} v(xk25.ibias)=0.28 v(xk26.vbp)={vdd-0.44} v(xk26.ibias)=0.28 v(xk27.vbp)={vdd-0.44} v(xk27.ibias)=0.28 v(xk28.vbp)={vdd-0.44} v(xk28.ibias)=0.28 v(xk29.vbp)={vdd-0.44} v(xk29.ibias)=0.28
.control
let nc = 30
let temps = vector(12)*15 - 40
let acc = vector(12*nc)
let i = 0
foreach t -40 -25 -10 5 20 35 50 65 80 95 110 125
  option temp=$t
  op
  let k = 0
  while k < nc
    let idx = k*12 + i
    let acc[idx] = v(xk{$&k}.vbe1) - v(xk{$&k}.vbe8)
    let k = k + 1
  end
  let i = i + 1
end
let inls = vector(nc)
let errs = vector(12*nc)
let emean = vector(12)*0
let k = 0
while k < nc
  let d = acc[k*12,k*12+11]
  let tr = -40 + (d - d[0])/(d[11] - d[0])*165
  let x = vecmax(abs(tr - temps))
  let inls[k] = x
  echo "inl_$&k = $&x"
  echo "dv_$&k = $&d"
  let j = 0
  while j < 12
    let idx = k*12 + j
    let errs[idx] = tr[j] - temps[j]
    let j = j + 1
  end
  let emean = emean + (tr - temps)/nc
  let k = k + 1
end
let devs = vector(nc)
let k = 0
while k < nc
  let e = errs[k*12,k*12+11]
  let x = vecmax(abs(e - emean))
  let devs[k] = x
  echo "dev_$&k = $&x"
  let k = k + 1
end
let m = mean(inls)
let s = sqrt(mean((inls - m)^2)*nc/(nc - 1))
let m3s = abs(m) + 3*s
let w = vecmax(inls)
echo "inl_mean = $&m"
echo "inl_sigma = $&s"
echo "inl_m3s = $&m3s"
echo "inl_worst = $&w"
let dm = mean(devs)
let ds = sqrt(mean((devs - dm)^2)*nc/(nc - 1))
let dm3s = abs(dm) + 3*ds
echo "dev_m3s = $&dm3s"
.endc
.end
