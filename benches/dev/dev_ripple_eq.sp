dev_ripple_eq: chopping ripple at the pseudo-resistor equilibrium, with an OTA input offset
* Dev bench (schematic) for the second review's case S1: the pseudo-resistors pull the average of
* gp - gn to zero while the loop holds it at -Vos, so charge builds on the array until the spikes
* after each chop edge average to Vos. That takes Rps x Ctot: about 1.3 ms at ff_hot (Rps 1.8e8
* Ohm there, dev_ota_leak; Ctot = Cin + Cfb + the pair's Cgg, about 7 pF), and far longer at the
* other corners (Rps 6e10 Ohm at tt: 0.4 s), so run it at ff_hot: make dev B=dev_ripple_eq C=ff_hot.
* The whole chopthermo as in the channel bench (released in p1 at 80 us when its figures were
* taken), run to 6 ms (4.5 Rps Ctot at ff_hot). The offset is a threshold shift of one input-pair device (XP1), set with alter:
* vos_mv, 0.63 mV, the OTA's estimated 3-sigma input offset (doc/design-notes.md).
* Prints, for two whole periods ending at each time T in us (300, 1000, 2000 ... 6000):
*   ota_sq_mv_usT    the OTA output's chopped square-wave amplitude, peak to peak: twice the average
*                  of (outp - outn) x (+1 in p1, -1 in p2); the chop-edge glitch enters it by its area.
*                  This measure proved unsteady (23 mV at 2 to 5 ms, 10 mV in the window ending at
*                  the run's end); benches/ripple_eq.sp takes the square wave after the spikes decay
*   ota_pp_mv_usT    the OTA output's peak to peak, glitch included
*   out_pp_uv_usT    the filter output's peak to peak (the ripple row's figure, 90 uV at most)
*   gp_gn_avg_uv_usT the average of gp - gn: the pseudo-resistors pull it to zero, the loop to -Vos
* ---- include: the IP, bench sources, options and loads, as the channel bench
.include benches/include/dut.inc
* now released by chop_seq inside ngspice (benches/include/dut.inc): rst_n at 80 us, rst_bias at
* 240 us, rst_ana at 290 us; the figures that the design notes quote from this deck came from the
* release the IP had before the sequencing logic (rst_ana and rst_bias together at 80 us, in p1)
.param clkdel=15u trel=80u thold0=1 thold1=1.1 hph=0
* ---- probe
.save v(voutp) v(voutn) v(xdut.outp) v(xdut.outn) v(clk) v(vdd) v(xdut.xamp.gp) v(xdut.xamp.gn)
* ---- control
.control
* 0.63 mV on XP1's threshold (gp side of the pair)
alter @n.xdut.xamp.xota.xcore.xp1.nsg13_lv_pmos[delvto]=0.63e-3
tran 100n 6m 0 1u
if time[length(time)-1] < 6m*0.999
  echo "error: the transient stopped before 6m; no figures"
  quit 1
end
let vout = v(voutp) - v(voutn)
let vota = v(xdut.outp) - v(xdut.outn)
* +1 while clk is high (p1), -1 while low (p2)
let sgn = 2*(v(clk) gt 0.5*v(vdd)) - 1
let dem = vota*sgn
let vgd = v(xdut.xamp.gp) - v(xdut.xamp.gn)
foreach te 300 1000 2000 3000 4000 5000 6000
  let tb = $te*1e-6 - 100e-6
  let tf = $te*1e-6
  meas tran dm avg dem from=$&tb to=$&tf
  meas tran op pp vota from=$&tb to=$&tf
  meas tran fp pp vout from=$&tb to=$&tf
  meas tran ga avg vgd from=$&tb to=$&tf
  let sq = 2000*abs(dm)
  let opm = 1000*op
  let fpu = 1e6*fp
  let gau = 1e6*ga
  echo "ota_sq_mv_us$te = $&sq"
  echo "ota_pp_mv_us$te = $&opm"
  echo "out_pp_uv_us$te = $&fpu"
  echo "gp_gn_avg_uv_us$te = $&gau"
end
.endc
.end
