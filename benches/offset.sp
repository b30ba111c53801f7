offset: residual input-referred offset, both CHin inputs on vbe1 of the real core (review R7)
* ---- include
.include blocks/ccia.sp
.include benches/include/force.inc
.include benches/include/seq_run.inc
.include benches/include/ratio.inc
* ---- options
.include benches/include/options.inc
* ---- parameters
.param clkdel=15u trel=40u
* rst_n rises at 40 us, once the PTAT reference has settled (25 us after the ramp); chop_seq
* releases rst_bias at 190 us and rst_ana at 240 us (a falling clk edge: the start of p2)
* ---- DUT: reference, core, phase generator, ccia; the lpf and the next stage as its load
XREF  vdd vss vbp ibias ptat_ref
XCORE vdd vss vbp vbe1 vbe8 bjt_core
XNOG  vdd vss chop rst_ana p1 p1b p2 p2b nog
XAMP  vdd vss vbe1 vbe1 outp outn p1 p1b p2 p2b rst_ana rstb rst_bias ibias ccia
XLPF  outp outn voutp voutn vss lpf
Cl_p voutp vss 2p   ; the next stage's input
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
* chop-averaged OTA output over four whole periods, 440 to 640 us, 200 to 400 us after the
* release (the loop has settled;
* the filter output would need milliseconds more for the same average)
meas tran vota_avg avg vota from=440u to=640u
meas tran g_drawn avg v(gdr) from=0 to=640u
let vos_uv = vota_avg/g_drawn*1e6
echo "vos_uv = $&vos_uv"
.endc
.end
