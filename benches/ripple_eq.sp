ripple_eq: filter-output ripple at the pseudo-resistor equilibrium, with a 3-sigma OTA offset
* The second review's case S1. The pseudo-resistors pull the average of gp - gn to zero while
* the loop holds it at the OTA's offset, so charge builds on the array (time constant Rps x Ctot)
* until the spikes after each chop edge average to the offset: an OTA-output ripple of about
* Vos x GBW x T/2 (GBW in rad/s, T/2 = 25 us), not 2 Vos/beta. A run from reset shows only its
* start, unless Rps x Ctot is short: about 1.3 ms at ff_hot (Rps 1.8e8 Ohm there, dev_ota_leak;
* Ctot = Cin + Cfb + the pair's Cgg, about 7 pF), 0.4 s and more at the other corners. So the
* row runs at ff_hot, for 8 ms (6 Rps Ctot): the figure changed by 0.7 % from 5 to 6 ms in the
* first runs (dev_ripple_eq), and ripple_growth_pct prints its change over the last 1 ms.
* The analog channel as in the channel bench (supply ramp, clock and resets through their source
* impedances, 2 pF loads), without the logic's standard cells (design review R12): the bench
* gives rst_bias and rst_ana in chop_seq's order (benches/include/dut_ana.inc), rst_ana falling
* 0.2 us after the clock's falling edge at 90 us, as chop_seq releases it (at the start of p2). The offset is a threshold shift of 0.63 mV on
* every device of the input pair's gp side (gate on gp, source on cs), above the OTA's simulated
* 3-sigma chopped offset of 0.59 mV (doc/design-notes.md, note 26). The drawn pair is several
* extracted devices, and a shift on one of k of them is an offset of 0.63/k mV, so this deck is
* run by benches/ripple_eq.py, which finds those devices in the netlist that the sign-off gives,
* puts an alter line for each at the marker below, and first measures the offset applied on the
* OTA alone (benches/ripple_eq_vos.sp).
* Prints:
*   out_ripple_uvpp    the filter output's peak to peak over the last two whole periods (7.9 to
*                      8.0 ms): the project's row ripple_equilibrium, 90 uV at most
*   out_ripple_uvpp_7ms  the same over 6.9 to 7.0 ms
*   ripple_growth_pct  100 x (out_ripple_uvpp / out_ripple_uvpp_7ms - 1): near zero at equilibrium
*   ota_sq_mvpp        the OTA output's chopped square wave, peak to peak, with the edge spikes
*                      decayed: (outp - outn) averaged over the last 10 us of a p1 half period
*                      (7.930 to 7.940 ms) less the same over the p2 half period before it
*                      (7.905 to 7.915 ms). An average of (outp - outn) x (+1 in p1, -1 in p2)
*                      over whole periods was tried first (dev_ripple_eq): it gave about 23 mV in
*                      windows ending at 2 to 5 ms and 10 mV in those ending at the run's end, which
*                      points at the 0.65 Vpp edge glitch entering it by its sampled area (not
*                      confirmed)
*   gp_gn_avg_uv       the average of gp - gn over the last two periods
* ---- include: the analog channel, bench sources, options and loads
.include benches/include/dut_ana.inc
* clk rises at 15 us and falls at 40 us + k x 50 us: the release at 90.2 us starts a p2
.param clkdel=15u trel=80u tra=90.2u trb=40.2u th0=1 th1=1.1 tra2=1.2 trb2=1.2 hph=0
* ---- probe
.save v(voutp) v(voutn) v(xdut.outp) v(xdut.outn) v(xdut.xamp.gp) v(xdut.xamp.gn)
* ---- control
.control
* 0.63 mV on the threshold of every gp-side input-pair device (alter lines from benches/ripple_eq.py)
* @pair_shift xdut.xamp.xota.xcore
tran 100n 8m 0 1u
if time[length(time)-1] < 8m*0.999
  echo "error: the transient stopped before 8m; no figures"
  quit 1
end
let vout = v(voutp) - v(voutn)
let vota = v(xdut.outp) - v(xdut.outn)
let vgd = v(xdut.xamp.gp) - v(xdut.xamp.gn)
meas tran fp8 pp vout from=7.9m to=8.0m
meas tran fp7 pp vout from=6.9m to=7.0m
* clk rises at 15 us + k x 50 us: p2 runs 7.890 to 7.915 ms, p1 7.915 to 7.940 ms
meas tran oa2 avg vota from=7.905m to=7.915m
meas tran oa1 avg vota from=7.930m to=7.940m
meas tran ga avg vgd from=7.9m to=8.0m
let out_ripple_uvpp = fp8*1e6
let out_ripple_uvpp_7ms = fp7*1e6
let ripple_growth_pct = 100*(fp8/fp7 - 1)
let ota_sq_mvpp = 1000*abs(oa1 - oa2)
let gp_gn_avg_uv = ga*1e6
echo "out_ripple_uvpp = $&out_ripple_uvpp"
echo "out_ripple_uvpp_7ms = $&out_ripple_uvpp_7ms"
echo "ripple_growth_pct = $&ripple_growth_pct"
echo "ota_sq_mvpp = $&ota_sq_mvpp"
echo "gp_gn_avg_uv = $&gp_gn_avg_uv"
.endc
.end
