dev_ds_channel: the channel transfer against supply and chopping frequency (datasheet)
* Dev bench for the datasheet's sensitivities. The analog channel built here from the blocks
* (reset inverters from rst_n, ptat_ref, bjt_core, nog, ccia, lpf and the wire-load estimates of
* blocks/chopthermo_ana.sp), so that a change of the top level does not move it; each output
* loaded by the next stage (2 pF). Sources as benches/include/force.inc, with the clock period
* taken from fch:
*   supply:    signoff sim build/dev.toml dev_ds_channel --corner tt --at vdd=1.08,1.2,1.32
*   frequency: signoff sim build/dev.toml dev_ds_channel --corner tt --at fch=16k,20k,25k
* rst_n is released at 80 us in the middle of a p1 half period at every fch (clkdel below), and
* the inverters release rst_bias and rst_ana together with it (chop_seq releases rst_bias one
* period before rst_ana, at a falling clk edge: benches/include/chop_seq.inc; not modelled here).
* The run stops at 2.7 ms. chop_seq would raise ready 46 periods after the release: at 20 kHz
* 2.3 ms (2.38 ms here), so the window below, 2.42 to 2.62 ms after the release, follows ready,
* as the channel bench's does; at 16 kHz ready would come 2.88 ms after the release, after this
* run's end (the window is then set by time, not by ready's count).
* Prints, averaged over the whole chopping periods that fit in the last 200 us of the run
* (2.5 to 2.7 ms at 20 kHz):
*   vout_mv    chop-averaged differential filter output
*   ideal_mv   10 (kT/q) ln 8 at the run's temperature
*   error_pct  100 (vout / ideal - 1)
*   idd_ua     supply current over the same window
*   tavg_us    the averaging window (whole periods of this fch)
* ---- include
.include blocks/ccia.sp
.include benches/include/force.inc
* ---- options
.include benches/include/options.inc
* ---- parameters: force.inc's clock is written for tper; this deck sets tper from fch (the later
* .param wins). clkdel puts the first rise so that rst_n's release at trel falls mid-p1.
.param fch=20k
.param tper={1/fch}
.param trel=80u tstop=2.7m
.csparam tstop={tstop}
.param clkdel={trel-tper/4-tper*floor((trel-tper/2)/tper)}
.param tavg={tper*floor(200u/tper+1e-6)}
Btav tav 0 V={tavg}   ; the averaging window as a voltage for the control section (bench only)
* ---- DUT: chopthermo_ana's contents, block by block
XMRP rst  rst_n vdd vdd sg13_lv_pmos w=1u   l=0.13u  ; reset inverters from rst_n, in place of chop_seq's rst_ana and rst_bias
XMRN rst  rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP rstb rst   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMBN rstb rst   vss vss sg13_lv_nmos w=0.5u l=0.13u
XREF  vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
XNOG  vdd vss clk rst p1 p1b p2 p2b nog
XAMP  vdd vss vbe1 vbe8 outp outn p1 p1b p2 p2b rst rstb rst ibias ccia
XLPF  outp outn voutp voutn vss lpf
Cw_vbe1 vbe1 vss 20f  ; wire-load estimates as in blocks/chopthermo_ana.sp
Cw_vbe8 vbe8 vss 20f
Cw_p1  p1  vss 20f
Cw_p1b p1b vss 20f
Cw_p2  p2  vss 20f
Cw_p2b p2b vss 20f
Cw_rst rst vss 15f
Cw_rstb rstb vss 15f
Cw_op outp vss 10f
Cw_on outn vss 10f
Cw_ib ibias vss 10f
Cl_p voutp vss 2p   ; the next stage's input, 2 pF per output
Cl_n voutn vss 2p
* ---- probe
.save v(voutp) v(voutn) i(vdd) v(tk) v(tav)
* ---- control
.control
tran 100n $&tstop 0 1u
* a transient that stops short prints no figure: its averages would be over a cut window
if time[length(time)-1] < tstop*0.999
  echo "error: the transient stopped before tstop; no figures"
  quit 1
end
let vout = v(voutp) - v(voutn)
let idd = -i(vdd)
let tw = v(tav)[0]
let tb = tstop - tw
meas tran vout_avg avg vout from=$&tb to=$&tstop
meas tran idd_avg avg idd from=$&tb to=$&tstop
meas tran tk_avg avg v(tk) from=$&tb to=$&tstop
let vout_mv = vout_avg*1000
let ideal_mv = 10*1.380649e-23*(tk_avg+273.15)/1.602176634e-19*ln(8)*1000
let error_pct = 100*(vout_mv/ideal_mv - 1)
let idd_ua = idd_avg*1e6
let tavg_us = tw*1e6
echo "vout_mv = $&vout_mv"
echo "ideal_mv = $&ideal_mv"
echo "error_pct = $&error_pct"
echo "idd_ua = $&idd_ua"
echo "tavg_us = $&tavg_us"
.endc
.end
