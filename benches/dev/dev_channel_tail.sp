dev_channel_tail: is the channel's filter-output ripple at the ss corners ripple or settling?
* Dev bench (schematic). The channel bench's run (benches/channel.inc: supply ramp, clock and
* reset through their source impedances, 2 pF loads, 2.2 ms; released in p1 at 80 us when its
* figures were taken), with no offset. The channel bench prints the filter output's peak to
* peak over 2.1 to 2.2 ms (out_ripple_uvpp): 56 uVpp at ss_hot and 26 at ss_cold against 5 to 9
* at tt and ff_hot (signoff run of 2026-12-24 07:04). Prints, for each whole period from 2.0 to
* 2.2 ms:
*   avg_uv_pN   the filter output's average over period N (1 to 4), less the last period's
*   pp_uv_pN    its peak to peak within period N
* A steady drift of the averages means a settling tail; equal averages and a large pp, ripple.
.include benches/include/dut.inc
* now released by chop_seq inside ngspice (benches/include/dut.inc): rst_n at 80 us, rst_bias at
* 240 us, rst_ana at 290 us; the figures that the design notes quote from this deck came from the
* release the IP had before the sequencing logic (rst_ana and rst_bias together at 80 us, in p1)
.param clkdel=15u trel=80u thold0=1 thold1=1.1 hph=0
.save v(voutp) v(voutn)
.control
tran 100n 2.2m 0 1u
if time[length(time)-1] < 2.2m*0.999
  echo "error: the transient stopped before 2.2m; no figures"
  quit 1
end
let vout = v(voutp) - v(voutn)
meas tran a4 avg vout from=2.15m to=2.2m
set a4s = "$&a4"
foreach n 1 2 3 4
  let tb = 2.0e-3 + ($n - 1)*50e-6
  let tf = tb + 50e-6
  meas tran an avg vout from=$&tb to=$&tf
  meas tran pn pp vout from=$&tb to=$&tf
  let au = 1e6*(an - $a4s)
  let pu = 1e6*pn
  echo "avg_uv_p$n = $&au"
  echo "pp_uv_p$n = $&pu"
end
.endc
.end
