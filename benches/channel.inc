* Body of the channel benches (benches/channel.sp and benches/channel_hold.sp set clkdel, trel,
* the hold's times and tstop before including it).
* ---- include: the analog channel with chop_seq inside ngspice, sources, options and loads
.include benches/include/dut.inc
* ---- parameters
.csparam tstop={tstop}
.csparam tper={tper}
* ---- probe
.save v(voutp) v(voutn) v(xdut.outp) v(xdut.outn) i(vdd) v(tk) v(clk) v(chop) v(rst_ana) v(rst_bias) v(ready)
* ---- control
.control
* tstep 100 ns: with 20 ns, ngspice stopped at a clock edge at ss_cold ('timestep too small' on
* an npn13G2 at the breakpoint; doc/design-notes.md); the step is still capped at 1 us
tran 100n $&tstop 0 1u
* a transient that stops short prints no figure: its averages would be over a cut window
if time[length(time)-1] < tstop*0.999
  echo "error: the transient stopped before tstop; no figures"
  quit 1
end
* ready's rise (the logic's own pin, at vdd/2) and the last fall of rst_ana, from the run
meas tran t_ready when v(ready)=$&vhalf rise=1
meas tran t_rel when v(rst_ana)=$&vhalf fall=last
let vout = v(voutp) - v(voutn)
let vota = v(xdut.outp) - v(xdut.outn)
let idd = -i(vdd)
let t_end = t_ready + 4*tper
if t_end > tstop
  echo "error: ready rose too late for four whole periods before tstop; no figures"
  quit 1
end
let t_a = t_ready + 2*tper
* averages over the four whole chopping periods after ready
meas tran vout_avg avg vout from=$&t_ready to=$&t_end
meas tran idd_avg avg idd from=$&t_ready to=$&t_end
meas tran tk_avg avg v(tk) from=$&t_ready to=$&t_end
* ripple over the last two of them, at the filter output and at the OTA output
meas tran out_pp pp vout from=$&t_a to=$&t_end
meas tran ota_pp pp vota from=$&t_a to=$&t_end
* OTA-output ripple at the start (third and fourth periods after the release) and at the end
let t_s0 = t_rel + 2*tper
let t_s1 = t_rel + 4*tper
meas tran ota_pp0 pp vota from=$&t_s0 to=$&t_s1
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
