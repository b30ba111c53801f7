dev_ota_chan: the whole channel (as benches/channel.sp) with probes on the ota's reset state and release
* Dev bench (schematic). Same circuit and sources as the channel bench (channel.inc's pieces):
* 10 us supply ramp, clk from 15 us, rst_n released at trel = 80 us in p1.
* Prints, at the end of reset (79 us) and after release:
*   vcmi_rst, gp_rst, gn_rst, ocm_rst (ota outputs' common mode), od_rst (their difference),
*   o1a_rst, o1b_rst; the steps of gp, gn's and the outputs' common mode at release
*   (gcm_step_mv, ocm_step_mv: average over 90..190 us, two whole periods, less the value at
*   79 us; *_spike_mv: largest excursion over 80..85 us), and gcm less vcmi at tstop.
* Writes the waveforms to dev_ota_chan.txt in the run folder (never committed).
.param clkdel=15u
.include blocks/ccia.sp
.include blocks/chopthermo.sp
.include benches/include/force.inc
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.param trel=80u
.param tstop=300u
.csparam tstop={tstop}
.csparam tm1={tstop-1u}
.csparam tm50={tstop-50u}
XDUT vdd vss clk rst_n voutp voutn chopthermo
Cl_p voutp vss 2p
Cl_n voutn vss 2p
.save v(voutp) v(voutn) v(xdut.outp) v(xdut.outn) v(xdut.xamp.gp) v(xdut.xamp.gn) v(xdut.xamp.xota.xcore.vcmi)
+ v(xdut.xamp.xota.xcore.o1a) v(xdut.xamp.xota.xcore.o1b) v(xdut.rst) v(xdut.ibias) i(vdd)
+ v(xdut.xamp.xota.xcore.vbp) v(xdut.xamp.xota.xcore.cs) v(xdut.xamp.xota.xcore.ca) v(xdut.xamp.xota.xcore.da) v(xdut.xamp.xota.xcore.cmd1) v(xdut.xamp.xota.xcore.fa) v(xdut.xamp.xota.xcore.ta)
+ v(xdut.xamp.xnet.xp) v(xdut.xamp.xnet.fp) v(xdut.vbe1) v(tk)
.control
tran 20n $&tstop 0 1u
let gcm = (v(xdut.xamp.gp)+v(xdut.xamp.gn))/2
let gd = v(xdut.xamp.gp)-v(xdut.xamp.gn)
let ocm = (v(xdut.outp)+v(xdut.outn))/2
let od = v(xdut.outp)-v(xdut.outn)
let vcmi = v(xdut.xamp.xota.xcore.vcmi)
meas tran vcmi_rst find vcmi at=79u
meas tran gp_rst find v(xdut.xamp.gp) at=79u
meas tran gn_rst find v(xdut.xamp.gn) at=79u
meas tran ocm_rst find ocm at=79u
meas tran od_rst find od at=79u
meas tran o1a_rst find v(xdut.xamp.xota.xcore.o1a) at=79u
meas tran o1b_rst find v(xdut.xamp.xota.xcore.o1b) at=79u
meas tran gcm_r find gcm at=79u
meas tran ocm_r find ocm at=79u
let gcmd = abs(gcm - gcm_r)
let ocmd = abs(ocm - ocm_r)
meas tran gcm_spk max gcmd from=80u to=85u
meas tran ocm_spk max ocmd from=80u to=85u
meas tran gcm_a avg gcm from=90u to=190u
meas tran ocm_a avg ocm from=90u to=190u
meas tran gcm_end find gcm at=$&tm1
meas tran vcmi_end find vcmi at=$&tm1
meas tran ocm_end avg ocm from=$&tm50 to=$&tstop
meas tran gd_end avg gd from=$&tm50 to=$&tstop
meas tran vcmi_min min vcmi from=20u to=300u
meas tran vcmi_max max vcmi from=20u to=300u
let gcm_step_mv = (gcm_a-gcm_r)*1e3
let ocm_step_mv = (ocm_a-ocm_r)*1e3
let gcm_spike_mv = gcm_spk*1e3
let ocm_spike_mv = ocm_spk*1e3
let gcm_vcmi_mv = (gcm_end-vcmi_end)*1e3
echo "vcmi_rst = $&vcmi_rst"
echo "gp_rst = $&gp_rst"
echo "gn_rst = $&gn_rst"
echo "ocm_rst = $&ocm_rst"
echo "od_rst = $&od_rst"
echo "o1a_rst = $&o1a_rst"
echo "o1b_rst = $&o1b_rst"
echo "gcm_step_mv = $&gcm_step_mv"
echo "ocm_step_mv = $&ocm_step_mv"
echo "gcm_spike_mv = $&gcm_spike_mv"
echo "ocm_spike_mv = $&ocm_spike_mv"
echo "gcm_vcmi_mv = $&gcm_vcmi_mv"
echo "gcm_end = $&gcm_end"
echo "vcmi_end = $&vcmi_end"
echo "vcmi_min = $&vcmi_min"
echo "vcmi_max = $&vcmi_max"
echo "ocm_end = $&ocm_end"
echo "gd_end = $&gd_end"
set wr_singlescale
wrdata dev_ota_chan.txt gcm gd ocm od vcmi v(xdut.xamp.xota.xcore.o1a) v(xdut.xamp.xota.xcore.o1b) v(xdut.rst) v(xdut.xamp.xota.xcore.vbp) v(xdut.ibias) v(xdut.xamp.xota.xcore.cs) v(xdut.xamp.xnet.xp) v(xdut.xamp.xnet.fp) v(xdut.xamp.xota.xcore.fa) v(xdut.xamp.xota.xcore.ta) v(xdut.xamp.xota.xcore.cmd1)
.endc
.end
