ripple_eq: filter-output ripple on the approach to the pseudo-resistor equilibrium, 3-sigma OTA offset
* The second review's case S1. The pseudo-resistors pull the average of gp - gn to zero while
* the loop holds it at the OTA's offset, so charge builds on the array (time constant Rps x Ctot)
* until the spikes after each chop edge average to the offset: an OTA-output ripple of about
* Vos x GBW x T/2 (GBW in rad/s, T/2 = 25 us), not 2 Vos/beta. From reset the charge needs
* Rps x Ctot, about 1.3 ms at ff_hot (Rps 1.8e8 Ohm there, dev_ota_leak; Ctot = Cin + Cfb + the
* pair's Cgg, about 7 pF), 0.4 s and more at the other corners, so the row runs at ff_hot.
* The run ends at 3.5 ms, on the approach from above (design note 58): in an 8 ms run of this
* deck (with the release at 90 us from bench sources, before chop_seq ran in it) the OTA's
* square wave fell from 26.7 mV after the release to 18.85 mV at 8 ms without turning, and the
* filter output's ripple from 31.4 uVpp at 2.5 ms through 30.5 at 3.5 ms to 29.8 at 8 ms.
* So the figure at 3.5 ms bounds the equilibrium's from above, about 2 % high, as long as both
* are still falling: the deck prints no figures when the square wave or the ripple grew over
* the last 1 ms (the approach would then be from below). The filter's own
* settling from reset (its slowest pole, 0.2 ms) is over by 2 ms (out_drift_uv).
* The channel as in the channel bench (supply ramp, clock and rst_n through their source
* impedances, 2 pF loads), with chop_seq inside ngspice (benches/include/dut.inc): rst_n rises at
* 40 us, once the PTAT reference has settled (25 us after the ramp), so that chop_seq releases
* rst_bias at 190 us and rst_ana at 240 us (a falling clk edge: the start of p2), as early as it
* can. The offset is a threshold shift of 0.63 mV on
* every device of the input pair's gp side (gate on gp, source on cs), above the OTA's simulated
* 3-sigma chopped offset of 0.59 mV (doc/design-notes.md, note 26). The drawn pair is several
* extracted devices, and a shift on one of k of them is an offset of 0.63/k mV, so this deck is
* run by benches/ripple_eq.py, which finds those devices in the netlist that the sign-off gives,
* puts an alter line for each at the marker below, and first measures the offset applied on the
* OTA alone (benches/ripple_eq_vos.sp).
* Prints (the last two whole periods are 3.40 to 3.50 ms, the earlier ones 2.40 to 2.50 ms):
*   out_ripple_uvpp    the filter output's peak to peak over the last two whole periods: the
*                      project's row ripple_equilibrium, 90 uV at most
*   out_ripple_uvpp_early  the same over the earlier two periods
*   ripple_growth_pct  100 x (out_ripple_uvpp / out_ripple_uvpp_early - 1): at most 0
*   out_drift_uv       the filter output's average over the last period less that over the one
*                      before: what of out_ripple_uvpp is settling, not ripple
*   ota_sq_mvpp        the OTA output's chopped square wave, peak to peak, with the edge spikes
*                      decayed: (outp - outn) averaged over the last 10 us of a p1 half period
*                      (3.430 to 3.440 ms) less the same over the p2 half period before it
*                      (3.405 to 3.415 ms). An average of (outp - outn) x (+1 in p1, -1 in p2)
*                      over whole periods was tried first (dev_ripple_eq): it gave about 23 mV in
*                      windows ending at 2 to 5 ms and 10 mV in those ending at 8 ms, which
*                      points at the 0.65 Vpp edge glitch entering it by its sampled area (not
*                      confirmed)
*   ota_sq_growth_pct  100 x (ota_sq_mvpp / the same 1 ms earlier - 1): at most 0
*   gp_gn_avg_uv       the average of gp - gn over the last two periods
* and, as lines of the log that are not figures, each 0.5 ms: the ripple, the square wave and
* the average of gp - gn over the two periods before (the approach, for the design notes).
* ---- include: the channel with chop_seq inside ngspice, bench sources, options and loads
.include benches/include/dut.inc
* clk rises at 15 us and falls at 40 us + k x 50 us; no hold
.param clkdel=15u trel=40u thold0=1 thold1=1.1 hph=0
* ---- probe
.save v(voutp) v(voutn) v(xdut.outp) v(xdut.outn) v(xdut.xamp.gp) v(xdut.xamp.gn) v(rst_ana)
* ---- control
.control
* 0.63 mV on the threshold of every gp-side input-pair device (alter lines from benches/ripple_eq.py)
* @pair_shift xdut.xamp.xota.xcore
tran 100n 3.5m 0 1u
if time[length(time)-1] < 3.5m*0.999
  echo "error: the transient stopped before 3.5m; no figures"
  quit 1
end
* chop_seq's release as the logic gave it (rst_n at 40 us: rst_ana falls at 240 us); a run in
* which the logic did not act prints no figure
meas tran t_rel when v(rst_ana)=$&vhalf fall=last
if t_rel < 235u | t_rel > 245u
  echo "error: rst_ana fell at $&t_rel s, not at 240 us as chop_seq releases it; no figures"
  quit 1
end
let vout = v(voutp) - v(voutn)
let vota = v(xdut.outp) - v(xdut.outn)
let vgd = v(xdut.xamp.gp) - v(xdut.xamp.gn)
* the approach, each 0.5 ms: two whole periods before each mark (clk falls at 40 us + k x 50 us:
* p2 runs from mark - 110 us to mark - 85 us, p1 from there to mark - 60 us)
let kk = 1
while kk <= 7
  let we = kk*0.5e-3
  let wb = we - 0.1e-3
  let o2a = wb + 5e-6
  let o2b = wb + 15e-6
  let o1a = wb + 30e-6
  let o1b = wb + 40e-6
  meas tran xpp pp vout from=$&wb to=$&we
  meas tran xga avg vgd from=$&wb to=$&we
  meas tran xo2 avg vota from=$&o2a to=$&o2b
  meas tran xo1 avg vota from=$&o1a to=$&o1b
  let xppu = xpp*1e6
  let xsq = abs(xo1 - xo2)*1e3
  let xgau = xga*1e6
  echo "approach at $&we s: ripple $&xppu uVpp, square wave $&xsq mVpp, gp - gn $&xgau uV"
  let kk = kk + 1
end
meas tran fpe pp vout from=3.4m to=3.5m
meas tran fpb pp vout from=2.4m to=2.5m
meas tran va1 avg vout from=3.40m to=3.45m
meas tran va2 avg vout from=3.45m to=3.50m
* clk falls at 40 us + k x 50 us: p2 runs 3.390 to 3.415 ms, p1 3.415 to 3.440 ms
meas tran oa2 avg vota from=3.405m to=3.415m
meas tran oa1 avg vota from=3.430m to=3.440m
meas tran ob2 avg vota from=2.405m to=2.415m
meas tran ob1 avg vota from=2.430m to=2.440m
meas tran ga avg vgd from=3.4m to=3.5m
let out_ripple_uvpp = fpe*1e6
let out_ripple_uvpp_early = fpb*1e6
let ripple_growth_pct = 100*(fpe/fpb - 1)
let out_drift_uv = 1e6*(va2 - va1)
let ota_sq_mvpp = 1000*abs(oa1 - oa2)
let ota_sq_growth_pct = 100*(abs(oa1 - oa2)/abs(ob1 - ob2) - 1)
let gp_gn_avg_uv = ga*1e6
if ripple_growth_pct > 0 | ota_sq_growth_pct > 0
  echo "error: the ripple ($&ripple_growth_pct %) or the square wave ($&ota_sq_growth_pct %) grew over the last 1 ms: the approach is not from above, so 3.5 ms bounds nothing; no figures"
  quit 1
end
echo "out_ripple_uvpp = $&out_ripple_uvpp"
echo "out_ripple_uvpp_early = $&out_ripple_uvpp_early"
echo "ripple_growth_pct = $&ripple_growth_pct"
echo "out_drift_uv = $&out_drift_uv"
echo "ota_sq_mvpp = $&ota_sq_mvpp"
echo "ota_sq_growth_pct = $&ota_sq_growth_pct"
echo "gp_gn_avg_uv = $&gp_gn_avg_uv"
.endc
.end
