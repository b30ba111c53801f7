dev_noise: noise estimate of the channel from .noise with the choppers held in p1 (datasheet)
* Dev bench. ngspice has no periodic noise analysis and its devices are silent in transient, so
* the chopped channel's noise is estimated here from .noise with every chopper held in one phase
* (p1: straight), rst low, as benches/stability.sp holds them: the real reference and bipolar
* core drive CHin, the ccia (CHin, cap_array, CHfb, ota_core, ota_cms) closes its loop through
* CHfb, and the lpf with the next stage's 2 pF per output follows. A 0 V source in series with
* CHin's vbe1 input (vsig, ac 1) is the input that the density is referred to.
*   signoff sim build/dev.toml dev_noise --corner tt
* Prints:
*   gain_1k, gain_20k      |v(outp,outn)| / vsig at 1 kHz and 20 kHz (the closed loop, held)
*   en_in_1k_nv            input-referred density at 1 kHz, nV/rtHz (unchopped, with 1/f)
*   en_in_20k_nv           input-referred density at 20 kHz, nV/rtHz: in the chopped channel the
*                          amplifier's noise around the chopping frequency is what lands at baseband
*   en_out_lpf_1hz_nv      density at the filter output at 1 Hz .. 100 kHz, all sources (held)
*   en_core_10_nv, en_core_1k_nv, en_core_20k_nv
*                          the bipolar core's own dVBE density (an unloaded copy of ptat_ref and
*                          bjt_core) at 10 Hz, 1 kHz and 19.95 kHz: the source is chopped with the
*                          signal, so its noise stays at baseband, 1/f included
*   enbw_hz                the filter's noise bandwidth, integral of |H(f)/H(0)|^2 from 1 Hz to 1 MHz
*   vn_amp_uv              the amplifier's part at the filter output: its input-referred density
*                          at 19.95 kHz (en_in_20k less the core's there, in power) times G0, the
*                          gain at 200 Hz, over the noise bandwidth
*   vn_core_uv             the core's part: its density times G0 through |H(f)|^2, 1 Hz to 1 MHz
*   vn_lpf_uv              the filter's own noise at its output (lpf alone, its input held
*                          through the 3 kOhm of the OTA's output), 1 Hz to 1 MHz
*   vn_out_uv, vn_out_mc   the three in power: the chopped estimate at the filter output, in uV
*                          rms and in mC rms at 1.79 mV/C
*   vn_held_uv             the held run's output noise integrated from 1 Hz to 1 MHz (unchopped:
*                          the OTA's 1/f and the pseudo-resistors' noise at low frequency, which
*                          chopping moves away; printed for contrast only)
* All of it is an estimate: the held loop is not the chopped one (no modulation, no sampling of
* wideband noise by the chopper's edges).
* ---- include
.include blocks/ccia.sp
* ---- options (as benches/stability.sp)
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8 rshunt=1e15 itl1=500
* ---- force
Vdd vdd 0 {vdd}
Vss vss 0 0
Vp1  p1s  0 {vdd}   ; p1 held high: straight
Vp1b p1bs 0 0
Vp2  p2s  0 0
Vp2b p2bs 0 {vdd}
Rp1  p1s  p1  1k   ; phase lines held through a driver's impedance
Rp1b p1bs p1b 1k
Rp2  p2s  p2  1k
Rp2b p2bs p2b 1k
Vrst rst 0 0       ; running: reset low
Vrstb rstb 0 {vdd}
* ---- DUT: reference, core, ccia, lpf and the next stage
XREF  vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
Vsig  vbe1 vinp dc 0 ac 1   ; input of the noise analysis (0 V in series)
XNET vss vdd vinp vbe8 outp outn gp gn p1 p1b p2 p2b rst rstb ccia_net
XOTC vdd vss gp gn outp outn p1 p1b p2 p2b ibias rst rst vcms ota_core
XOTS outp outn vcms vss ota_cms
XLPF  outp outn voutp voutn vss lpf
Cw_vbe1 vbe1 vss 20f  ; wire-load estimates as in blocks/chopthermo.sp
Cw_vbe8 vbe8 vss 20f
Cw_op outp vss 10f
Cw_on outn vss 10f
Cw_ib ibias vss 10f
Cl_p voutp vss 2p
Cl_n voutn vss 2p
* the lpf alone, for its noise bandwidth and its own noise: driven through the OTA's 3 kOhm
* output impedance from two sources at mid-supply (ac only for the noise bandwidth)
Vfp fsp 0 dc {vdd/2} ac 0
Vfn fsn 0 dc {vdd/2} ac 0
Rfp fsp fin_p 3k
Rfn fsn fin_n 3k
XLPF2 fin_p fin_n fout_p fout_n vss lpf
Cl2p fout_p vss 2p
Cl2n fout_n vss 2p
* a copy of the reference and core, unloaded, for the source's own noise (dVBE's density)
XREF2  vdd vss vbp2 ibias2 ptat_ref
XCORE2 vdd vss vbp2 vbe1c vbe8c bjt_core
Vsig2  vbe1c vbe1d dc 0 ac 1   ; its noise analysis input (0 V in series)
Rib2   ibias2 vss 280k         ; stands in for the ota's bias diode (0.28 V at 1 uA)
* operating-point servo (bench equipment, as benches/stability.sp): sets gp, gn at DC to the
* ota's vcmi -/+ 10 mV/V x sf through 1e15 H so that the outputs sit at zero difference at DC;
* gp, gn are free at 1 Hz and above. Inductors and B sources are noiseless.
Berr e 0 V=v(outp)-v(outn)
Rsrv e sf 1e6
Csrv sf 0 1n
Bgp gpx 0 V=v(xotc.vcmi) - 0.01*v(sf)
Bgn gnx 0 V=v(xotc.vcmi) + 0.01*v(sf)
Lsp gpx gp 1e15
Lsn gnx gn 1e15
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vbp)={vdd-0.44} v(ibias)=0.28
* ---- control
.control
* ngspice's meas does not read noise plots: the densities are taken at fixed points of the
* sweeps (dec 20 from 1 Hz: index 20 is 10 Hz, 46 is 199.5 Hz, 60 is 1 kHz, 86 is 19.95 kHz).
* Plots: each noise command makes a spectra plot and a totals plot (noise1 and noise2 for the
* first, and so on); the commands below run in a fixed order.
* 1: the held channel, referred to vsig at the OTA output
noise v(outp,outn) vsig dec 20 1 1meg
setplot noise1
let en_in = inoise_spectrum
let g = onoise_spectrum/inoise_spectrum
let fq = real(frequency)
let f_1k = fq[60]
let f_20k = fq[86]
let gain_1k = g[60]
let gain_20k = g[86]
let g0 = g[46]
let en_in_1k_nv = en_in[60]*1e9
let en_in_20k_nv = en_in[86]*1e9
echo "f_1k_hz = $&f_1k"
echo "f_20k_hz = $&f_20k"
echo "gain_200 = $&g0"
echo "gain_1k = $&gain_1k"
echo "gain_20k = $&gain_20k"
echo "en_in_1k_nv = $&en_in_1k_nv"
echo "en_in_20k_nv = $&en_in_20k_nv"
set g0v = "$&g0"
let ein20 = en_in[86]
set ein20v = "$&ein20"
* 2: the same held channel at the filter output, integrated from 1 Hz to 1 MHz (unchopped)
noise v(voutp,voutn) vsig dec 20 1 1meg
let vn_held_uv = onoise_total*1e6
echo "vn_held_uv = $&vn_held_uv"
* 3: the core's own dVBE density (the unloaded copy)
noise v(vbe1d,vbe8c) vsig2 dec 20 1 1meg
setplot noise5
let ec = onoise_spectrum
let en_core_10_nv = ec[20]*1e9
let en_core_1k_nv = ec[60]*1e9
let en_core_20k_nv = ec[86]*1e9
echo "en_core_10_nv = $&en_core_10_nv"
echo "en_core_1k_nv = $&en_core_1k_nv"
echo "en_core_20k_nv = $&en_core_20k_nv"
let ec20 = ec[86]
set ec20v = "$&ec20"
* 4: the filter's response |H(f)/H(0)|^2 on the same points, and its noise bandwidth
alter vfp acmag=0.5
alter vfn acmag=-0.5
ac dec 20 1 1meg
let h = mag(v(fout_p)-v(fout_n))
let h2 = h*h/(h[0]*h[0])
let f = real(frequency)
let n = length(f)
let fa = f[0,n-2]
let fb = f[1,n-1]
let ha = h2[0,n-2]
let hb = h2[1,n-1]
let tr = (fb-fa)*(ha+hb)/2
let enbw_hz = mean(tr)*length(tr)
echo "enbw_hz = $&enbw_hz"
set enbwv = "$&enbw_hz"
* the core's part at the filter output: its density times G0 through the filter
let pc = noise5.onoise_spectrum*noise5.onoise_spectrum*$g0v*$g0v*h2
let pa = pc[0,n-2]
let pb = pc[1,n-1]
let tc = (fb-fa)*(pa+pb)/2
let vcore = sqrt(mean(tc)*length(tc))
let vn_core_uv = vcore*1e6
echo "vn_core_uv = $&vn_core_uv"
set vcorev = "$&vcore"
alter vfp acmag=0
alter vfn acmag=0
* 5: the filter's own noise at its output, its input held through 3 kOhm a side
noise v(fout_p,fout_n) vfp dec 20 1 1meg
let vlpf = onoise_total
let vn_lpf_uv = vlpf*1e6
echo "vn_lpf_uv = $&vn_lpf_uv"
* the chopped estimate: the amplifier referred at 19.95 kHz (the core's density there taken
* out in power), times G0, over the noise bandwidth; the core at baseband; the filter's own
let ea2 = $ein20v*$ein20v - $ec20v*$ec20v
let vamp = sqrt(ea2*$enbwv)*$g0v
let vn_amp_uv = vamp*1e6
let vn_out = sqrt(vamp*vamp + $vcorev*$vcorev + vlpf*vlpf)
let vn_out_uv = vn_out*1e6
let vn_out_mc = vn_out/1.79e-3*1e3
echo "vn_amp_uv = $&vn_amp_uv"
echo "vn_out_uv = $&vn_out_uv"
echo "vn_out_mc = $&vn_out_mc"
.endc
.end
