* Body of the channel bench (benches/channel.sp and benches/channel_p2.sp set clkdel).
* ---- include: the IP, bench sources, options and loads
.include benches/include/dut.inc
* ---- parameters
* trel: rst_n release at 80 us; tstop: 2.12 ms after release (design review R2 asks for at
* least 2 ms at ff_hot), whole chopping periods averaged at the end
.param trel=80u tstop=2.2m
* ---- probe
.save v(voutp) v(voutn) v(xdut.outp) v(xdut.outn) i(vdd) v(tk) v(clk)
* ---- control
.control
* tstep 100 ns: with 20 ns, ngspice stopped at a clock edge at ss_cold ('timestep too small' on
* an npn13G2 at the breakpoint; doc/design-notes.md); the step is still capped at 1 us
tran 100n 2.2m 0 1u
* a transient that stops short prints no figure: its averages would be over a cut window
if time[length(time)-1] < 2.2m*0.999
  echo "error: the transient stopped before 2.2m; no figures"
  quit 1
end
let vout = v(voutp) - v(voutn)
let vota = v(xdut.outp) - v(xdut.outn)
let idd = -i(vdd)
* averages over the last four whole chopping periods (2.0 to 2.2 ms)
meas tran vout_avg avg vout from=2.0m to=2.2m
meas tran idd_avg avg idd from=2.0m to=2.2m
meas tran tk_avg avg v(tk) from=2.0m to=2.2m
* ripple over the last two whole periods, at the filter output and at the OTA output
meas tran out_pp pp vout from=2.1m to=2.2m
meas tran ota_pp pp vota from=2.1m to=2.2m
* OTA-output ripple at the start (third and fourth periods after release) and at the end
meas tran ota_pp0 pp vota from=180u to=280u
let vout_mv = vout_avg*1000
let ideal_mv = 10*1.380649e-23*(tk_avg+273.15)/1.602176634e-19*ln(8)*1000
let error_pct = 100*(vout_mv/ideal_mv - 1)
let idd_ua = idd_avg*1e6
let ota_ripple_mvpp = ota_pp*1000
let out_ripple_uvpp = out_pp*1e6
let ripple_growth_pct = 100*(ota_pp/ota_pp0 - 1)
echo "vout_mv = $&vout_mv"
echo "ideal_mv = $&ideal_mv"
echo "error_pct = $&error_pct"
echo "idd_ua = $&idd_ua"
echo "ota_ripple_mvpp = $&ota_ripple_mvpp"
echo "out_ripple_uvpp = $&out_ripple_uvpp"
echo "ripple_growth_pct = $&ripple_growth_pct"
.endc
