lpf: lowest pole of the differential response, 2 pF per output, driven from a low impedance
* The filter as the channel drives and loads it: inp, inn from ideal sources (the ota's closed-loop
* output is a few kOhm against R1's 1.12 MOhm, so they are taken as zero) at the outputs' common
* mode, 1 V differential ac; each output 2 pF to vss (the next stage).
* The ladder's transfer has no finite zeros, so 1/H(s) = 1 + a1 s + a2 s^2 + a3 s^3 (the
* extraction's own nodes add terms far above 20 kHz). a1 and a3 come from Im(1/H) at 100 Hz and
* 1 kHz, a2 from Re(1/H) at 500 Hz; the lowest pole is the smallest root sigma of
* 1 - a1 sigma + a2 sigma^2 - a3 sigma^3 = 0 (Newton from zero, which climbs to it from below).
*   f_pole_hz    the lowest pole, sigma / 2 pi (the row)
*   tau_us       its time constant, 1 / sigma
*   h20k         |H(20 kHz)|, the chopping fundamental's attenuation (the ripple, design note 57)
*   f3db_hz      the -3 dB frequency (information)
* ---- options
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
* ---- force
.param vcm=0.55
VINP inp 0 dc {vcm} ac 0.5
VINN inn 0 dc {vcm} ac -0.5
* ---- DUT and its load
XF inp inn outp outn 0 lpf
CLP outp 0 2p
CLN outn 0 2p
* ---- probe
.save v(outp) v(outn)
* ---- control
.control
ac dec 100 10 100k
let hd = v(outp) - v(outn)
let hm = mag(hd)
let dre = real(1/hd)
let dim = imag(1/hd)
meas ac im_a find dim at=100
meas ac im_b find dim at=1000
meas ac re_c find dre at=500
meas ac h20k find hm at=20e3
meas ac h0 find hm at=10
let hn = hm/h0
meas ac f3db_hz when hn=0.70710678 fall=1
let wa = 2*pi*100
let wb = 2*pi*1000
let wc = 2*pi*500
* Im: a1 w - a3 w^3 at wa and wb; Re: 1 - a2 w^2 at wc
let a3 = (im_a/wa - im_b/wb)/(wb^2 - wa^2)
let a1 = im_a/wa + a3*wa^2
let a2 = (1 - re_c)/wc^2
let sig = 0
let k = 0
while k < 40
  let fs = 1 - a1*sig + a2*sig^2 - a3*sig^3
  let dfs = -a1 + 2*a2*sig - 3*a3*sig^2
  let sig = sig - fs/dfs
  let k = k + 1
end
let resid = 1 - a1*sig + a2*sig^2 - a3*sig^3
if abs(resid) > 1e-9
  echo "error: no root found (residual $&resid); no figure"
  quit 1
end
let f_pole_hz = sig/(2*pi)
let tau_us = 1e6/sig
echo "f_pole_hz = $&f_pole_hz"
echo "tau_us = $&tau_us"
echo "h20k = $&h20k"
echo "f3db_hz = $&f3db_hz"
.endc
.end
