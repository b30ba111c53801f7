gain: closed-loop gain against the drawn ratio, input stepped between the range ends (review R6)
* The differential input steps from 41.8 mV (-40 C) to 71.3 mV (125 C) through the core's
* source impedance (re = VT / 2 uA, about 13 kOhm a side) around the core's common mode.
* ---- include
.include blocks/ccia.sp
.include benches/include/force.inc
.include benches/include/ratio.inc
* ---- options
.include benches/include/options.inc
* ---- parameters
.param clkdel=15u trel=80u tstep=280u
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
XMRP rst  rst_n vdd vdd sg13_lv_pmos w=1u   l=0.13u  ; the top level's reset inverters
XMRN rst  rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP rstb rst   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMBN rstb rst   vss vss sg13_lv_nmos w=0.5u l=0.13u
XREF  vdd vss vbp ibias ptat_ref
XNOG  vdd vss clk rst p1 p1b p2 p2b nog
XAMP  vdd vss vinp vinn outp outn p1 p1b p2 p2b rst rstb rst ibias ccia
XLPF  outp outn voutp voutn vss lpf
Cl_p voutp vss 2p
Cl_n voutn vss 2p
* ---- probe
.save v(outp) v(outn) v(gdr)
* ---- control
.control
tran 100n 480u 0 1u
* a transient that stops short prints no figure: its averages would be over a cut window
if time[length(time)-1] < 480u*0.999
  echo "error: the transient stopped before 480u; no figures"
  quit 1
end
let vota = v(outp) - v(outn)
* chop-averaged over two whole periods (50 us each) before each step's end, 100 us after the
* release and after the step (four periods in a run of 680 us gave error_pct within 0.007
* points of these at tt and over the 30 samples: design note 52)
meas tran vo1 avg vota from=180u to=280u
meas tran vo2 avg vota from=380u to=480u
meas tran g_drawn avg v(gdr) from=0 to=480u
* against the source step, so the loading of the core's impedance is part of the error
let gain = (vo2 - vo1)/(71.3m - 41.8m)
let error_pct = 100*(gain/g_drawn - 1)
echo "gain = $&gain"
echo "ratio = $&g_drawn"
echo "error_pct = $&error_pct"
.endc
.end
