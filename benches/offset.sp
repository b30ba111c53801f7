offset: residual input-referred offset, both CHin inputs on vbe1 of the real core (review R7)
* ---- include
.include blocks/ccia.sp
.include benches/include/force.inc
.include benches/include/ratio.inc
* ---- options
.include benches/include/options.inc
* ---- parameters
.param clkdel=15u trel=80u
* ---- DUT: reference, core, phase generator, ccia; the lpf and the next stage as its load
XMRP rst  rst_n vdd vdd sg13_lv_pmos w=1u   l=0.13u  ; the top level's reset inverters
XMRN rst  rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMBP rstb rst   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMBN rstb rst   vss vss sg13_lv_nmos w=0.5u l=0.13u
XREF  vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
XNOG  vdd vss clk rst p1 p1b p2 p2b nog
XAMP  vdd vss vbe1 vbe1 outp outn p1 p1b p2 p2b rst rstb rst ibias ccia
XLPF  outp outn voutp voutn vss lpf
Cl_p voutp vss 2p   ; the next stage's input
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
* chop-averaged OTA output over four whole periods, 280 to 480 us (the loop has settled;
* the filter output would need milliseconds more for the same average)
meas tran vota_avg avg vota from=280u to=480u
meas tran g_drawn avg v(gdr) from=0 to=480u
let vos_uv = vota_avg/g_drawn*1e6
echo "vos_uv = $&vos_uv"
.endc
.end
