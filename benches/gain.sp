gain: closed-loop gain against the drawn ratio, input stepped between the range ends (review R6)
* The differential input steps from 41.8 mV (-40 C) to 71.3 mV (125 C) through the core's
* source impedance (re = VT / 2 uA, about 13 kOhm a side) around the core's common mode.
* ---- include
.include blocks/ccia.sp
.include benches/include/force.inc
.include benches/include/seq_run.inc
.include benches/include/ratio.inc
* ---- options
.include benches/include/options.inc
* ---- parameters
.param clkdel=15u trel=40u tstep=440u
* rst_n rises at 40 us, once the PTAT reference has settled (25 us after the ramp); chop_seq
* releases rst_bias at 190 us and rst_ana at 240 us (a falling clk edge: the start of p2); the
* input steps 200 us after the release
.param vd1=41.8m vd2=71.3m rsrc=13k
* ---- force: the input pair, common mode near the core's (0.64 V at 27 C, -1.6 mV/K)
Bvcm vcm 0 V=0.645-1.6m*(temper-27)
Bvinp inp_s 0 V=v(vcm)+0.5*(time<tstep ? vd1 : vd2)
Bvinn inn_s 0 V=v(vcm)-0.5*(time<tstep ? vd1 : vd2)
Rsp inp_s vinp {rsrc}
Rsn inn_s vinn {rsrc}
Csp vinp vss 0.1p   ; the core's node capacitance (npn13G2 diffusion and wiring, estimate)
Csn vinn vss 0.8p   ; eight units
* ---- DUT: reference (for the ota bias), phase generator, ccia, lpf with the next stage
XREF  vdd vss vbp ibias ptat_ref
XNOG  vdd vss chop rst_ana p1 p1b p2 p2b nog
XAMP  vdd vss vinp vinn outp outn p1 p1b p2 p2b rst_ana rstb rst_bias ibias ccia
XLPF  outp outn voutp voutn vss lpf
Cl_p voutp vss 2p
Cl_n voutn vss 2p
* ---- probe
.save v(outp) v(outn) v(gdr) v(rst_ana)
* ---- control
.control
tran 100n 640u 0 1u
* a transient that stops short prints no figure: its averages would be over a cut window
if time[length(time)-1] < 640u*0.999
  echo "error: the transient stopped before 640u; no figures"
  quit 1
end
* chop_seq's release as the logic gave it (rst_n at 40 us: rst_ana falls at 240 us); a run in
* which the logic did not act prints no figure
meas tran t_rel when v(rst_ana)=$&vhalf fall=last
if t_rel < 235u | t_rel > 245u
  echo "error: rst_ana fell at $&t_rel s, not at 240 us as chop_seq releases it; no figures"
  quit 1
end
let vota = v(outp) - v(outn)
* chop-averaged over two whole periods (50 us each) before each step's end, 100 us after the
* release and after the step (four periods in a run of 680 us gave error_pct within 0.007
* points of these at tt and over the 30 samples: design note 52)
meas tran vo1 avg vota from=340u to=440u
meas tran vo2 avg vota from=540u to=640u
meas tran g_drawn avg v(gdr) from=0 to=640u
* against the source step, so the loading of the core's impedance is part of the error
let gain = (vo2 - vo1)/(71.3m - 41.8m)
let error_pct = 100*(gain/g_drawn - 1)
echo "gain = $&gain"
echo "ratio = $&g_drawn"
echo "error_pct = $&error_pct"
.endc
.end
