startup: ptat_ref start-up from a 10 us supply ramp, loaded by bjt_core and the ota's bias input
*
* Circuit: ptat_ref with its real loads: bjt_core on vbp (4 unit PMOS into the 1:8 npn13G2
* pair) and, on ibias, the ota itself (ota_core and ota_cms as blocks/ccia.sp wires them) held in
* reset with every phase low, as the channel holds it until rst_n rises at 80 us. The supply ramps
* from 0 to vdd between t = 1 us and 11 us through 10 ohm of source impedance.
* Metering only: 0 V sources in the wires between the blocks (VMI in the ibias wire, VMC in
* bjt_core's supply pin).
*
* Prints:
*   settle_us  time after the ramp's end (11 us) after which BOTH the ibias current and the
*              bjt_core current stay within 1 % of their value at the end of the run (150 us);
*              the later of the two. 999 if either still leaves the band in the last 10 us,
*              if the reference never started (final ibias current under 0.2 uA or bjt_core
*              current under 0.8 uA), or if the transient failed (the default is set first).
*   iref_ua    ibias current (one PTAT unit), averaged over the last 20 us
*   icore_ua   bjt_core current (2 x 2 units), averaged over the last 20 us
*   vbe1_mv, dvbe_mv   vbe1 and vbe1 - vbe8, averaged over the last 20 us
*   dvbe_ideal_mv      1.018 (kT/q) ln 8 at the run's temperature, for comparison
*   vibias_mv  the ota bias-input node voltage
*   idd_ua     total supply current (ptat_ref, bjt_core and the ota in reset), last 20 us average
*   iref_self_ua ptat_ref's own current (its supply pin less the ibias output)

.include blocks/ccia.sp  ; the ota (ota_core + ota_cms)
VSUP vsup 0 PWL(0 0 1u 0 11u {vdd})
RSUP vsup vdd 10  ; source impedance of the supply
VMR vdd vdd_ref 0  ; meter: ptat_ref supply pin
VMC vdd vdd_core 0  ; meter: bjt_core supply pin

XREF vdd_ref 0 vbp ibias_r ptat_ref
XCORE vdd_core 0 vbp vbe1 vbe8 bjt_core
VMI ibias_r ibias 0  ; meter: the ibias wire
XOTA vdd 0 gp gn outp outn 0 vdd 0 vdd ibias vdd vdd ota  ; the ota's real bias input, in reset (p1 = p2 = 0, rst = rst_bias = 1)
CWL ibias 0 10f  ; wire from the reference to the ota (the top level's estimate)
BTK tk 0 V=temper+273.15  ; run temperature in kelvin, for the ideal dVBE only

.options method=gear reltol=1e-4
.control
let settle_us = 999
let iref_ua = 0
save i(VMI) i(VMC) i(VMR) i(VSUP) v(vbe1) v(vbe8) v(ibias) v(vbp) v(vdd) v(tk)
* largest step 100 ns: settle_us is resolved to a step, a fiftieth of a percent of the 50 us
* limit (20 ns before design note 69: at tt 1.17 us against 1.13 us now, the averages the same)
tran 10n 150u 0 100n
let ii = i(VMI)
let ic = i(VMC)
let np = length(ii)
let ifi = ii[np-1]
let ifc = ic[np-1]
let badi = abs(ii/ifi - 1) gt 0.01
let badc = abs(ic/ifc - 1) gt 0.01
let bad = badi + badc
let tbad = time * (bad gt 0)
let tlast = vecmax(tbad)
let s = (tlast - 11u) / 1u
if s < 0
  let s = 0
end
if tlast > 140u
  let s = 999
end
if ifi < 0.2u
  let s = 999
end
if ifc < 0.8u
  let s = 999
end
let settle_us = s
* averages over the last 20 us from the running integral (each signal keeps one sign, so the
* integral is monotonic and its value at 130 us is the largest one before it)
let w = time lt 130u
let ta = vecmax(time * w)
let tz = time[np-1]
let q = integ(i(VMI))
let iref_avg = (q[np-1] - vecmax(q * w)) / (tz - ta)
let q = integ(i(VMC))
let icore_avg = (q[np-1] - vecmax(q * w)) / (tz - ta)
let q = integ(i(VMR))
let iref_pin = (q[np-1] - vecmax(q * w)) / (tz - ta)
let q = integ(-i(VSUP))
let idd_avg = -(q[np-1] - vecmax(q * w)) / (tz - ta)
let q = integ(v(vbe1))
let vbe1_avg = (q[np-1] - vecmax(q * w)) / (tz - ta)
let q = integ(v(vbe8))
let vbe8_avg = (q[np-1] - vecmax(q * w)) / (tz - ta)
let q = integ(v(ibias))
let vib_avg = (q[np-1] - vecmax(q * w)) / (tz - ta)
let q = integ(v(vbp))
let vbp_avg = (q[np-1] - vecmax(q * w)) / (tz - ta)
let iref_ua = iref_avg * 1e6
let icore_ua = icore_avg * 1e6
let idd_ua = -idd_avg * 1e6
let iref_self_ua = (iref_pin - iref_avg) * 1e6
let vbe1_mv = vbe1_avg * 1e3
let dvbe_mv = (vbe1_avg - vbe8_avg) * 1e3
let vibias_mv = vib_avg * 1e3
let vsg_mv = (v(vdd)[np-1] - vbp_avg) * 1e3
let dvbe_ideal_mv = 1.018 * 8.617333e-5 * v(tk)[np-1] * log(8) * 1e3
echo "settle_us = $&settle_us"
echo "iref_ua = $&iref_ua"
echo "icore_ua = $&icore_ua"
echo "vbe1_mv = $&vbe1_mv"
echo "dvbe_mv = $&dvbe_mv"
echo "vibias_mv = $&vibias_mv"
echo "dvbe_ideal_mv = $&dvbe_ideal_mv"
echo "vsg_mv = $&vsg_mv"
echo "idd_ua = $&idd_ua"
echo "iref_self_ua = $&iref_self_ua"
.endc
.end
