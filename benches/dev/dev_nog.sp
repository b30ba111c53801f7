dev_nog: non-overlapping clock generator into its loads (schematic)
* clk 20 kHz through 1 kOhm with 5 ns edges; rst high until 42 us (during clk low), then two
* edges are measured: clk rise at 55 us (p2 off, p1 on) and clk fall at 80 us (p1 off, p2 on).
* Loads: CHin (13 kOhm sources, 5 pF per output) and CHfb (2 kOhm sources, 0.5 pF per output)
* as the real chopper cell, and the OTA's output chopper as 4 NMOS + 4 PMOS gates per phase.
* ---- options
.options method=gear reltol=1e-4
* ---- force
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 5u 5n 5n 24.995u 50u)
RCLK clks clk 1k
VRST rst 0 pwl(0 {vdd} 42u {vdd} 42.005u 0)
VRSTB rstb 0 pwl(0 0 42u 0 42.005u {vdd})
VCM cm 0 0.6
VBP bp 0 0.62
VBN bn 0 0.58
RBP bp inp1 13k
RBN bn inn1 13k
VFP fps 0 0.70
VFN fns 0 0.40
RFP fps inp2 2k
RFN fns inn2 2k
* ---- DUT
XDUT vdd 0 clk rst p1 p1b p2 p2b nog
* ---- loads: CHin, CHfb, the OTA's output chopper
XCHIN inp1 inn1 xp xn p1 p1b p2 p2b rst rstb inp1 inn1 0 chopper
CXP xp cm 5p
CXN xn cm 5p
XCHFB inp2 inn2 fp fn p1 p1b p2 p2b rst rstb vddc vddc 0 chopper
CFP fp cm 0.5p
CFN fn cm 0.5p
XO1N cm p1 cm 0 sg13_lv_nmos w=1u l=0.4u
XO2N cm p1 cm 0 sg13_lv_nmos w=1u l=0.4u
XO3N cm p1 cm 0 sg13_lv_nmos w=1u l=0.4u
XO4N cm p1 cm 0 sg13_lv_nmos w=1u l=0.4u
XO5N cm p2 cm 0 sg13_lv_nmos w=1u l=0.4u
XO6N cm p2 cm 0 sg13_lv_nmos w=1u l=0.4u
XO7N cm p2 cm 0 sg13_lv_nmos w=1u l=0.4u
XO8N cm p2 cm 0 sg13_lv_nmos w=1u l=0.4u
XO1P cm p1b cm vddc sg13_lv_pmos w=1u l=0.4u
XO2P cm p1b cm vddc sg13_lv_pmos w=1u l=0.4u
XO3P cm p1b cm vddc sg13_lv_pmos w=1u l=0.4u
XO4P cm p1b cm vddc sg13_lv_pmos w=1u l=0.4u
XO5P cm p2b cm vddc sg13_lv_pmos w=1u l=0.4u
XO6P cm p2b cm vddc sg13_lv_pmos w=1u l=0.4u
XO7P cm p2b cm vddc sg13_lv_pmos w=1u l=0.4u
XO8P cm p2b cm vddc sg13_lv_pmos w=1u l=0.4u
* ---- probe
.save v(p1) v(p1b) v(p2) v(p2b) v(clk) v(vdd) i(VDD)
* ---- control
.control
tran 20n 110u
meas tran vddv find v(vdd) at=1u
let vh = vddv/2
let vlo = 0.1*vddv
let vhi = 0.9*vddv
* reset: all phases off
meas tran rst_p1_max max v(p1) from=10u to=41u
meas tran rst_p2_max max v(p2) from=10u to=41u
meas tran rst_p1b_min min v(p1b) from=10u to=41u
meas tran rst_p2b_min min v(p2b) from=10u to=41u
* polarity: p1 with clk high, p2 with clk low
meas tran p1_at_clkhi find v(p1) at=65u
meas tran p2_at_clklo find v(p2) at=90u
* clk rise at 55 us: p2 falls, then p1 rises
meas tran t_p2f50 when v(p2)=vh fall=1 td=50u
meas tran t_p1r50 when v(p1)=vh rise=1 td=50u
meas tran t_p2f10 when v(p2)=vlo fall=1 td=50u
meas tran t_p1r10 when v(p1)=vlo rise=1 td=50u
meas tran t_p2br50 when v(p2b)=vh rise=1 td=50u
meas tran t_p1bf50 when v(p1b)=vh fall=1 td=50u
meas tran t_p2br90 when v(p2b)=vhi rise=1 td=50u
meas tran t_p1bf90 when v(p1b)=vhi fall=1 td=50u
* clk fall at 80 us: p1 falls, then p2 rises
meas tran t_p1f50 when v(p1)=vh fall=1 td=75u
meas tran t_p2r50 when v(p2)=vh rise=1 td=75u
meas tran t_p1f10 when v(p1)=vlo fall=1 td=75u
meas tran t_p2r10 when v(p2)=vlo rise=1 td=75u
meas tran t_p1br50 when v(p1b)=vh rise=1 td=75u
meas tran t_p2bf50 when v(p2b)=vh fall=1 td=75u
meas tran t_p1br90 when v(p1b)=vhi rise=1 td=75u
meas tran t_p2bf90 when v(p2b)=vhi fall=1 td=75u
* edges, 10-90 %
meas tran tr_p1 trig v(p1) val=vlo rise=1 td=50u targ v(p1) val=vhi rise=1 td=50u
meas tran tf_p1 trig v(p1) val=vhi fall=1 td=75u targ v(p1) val=vlo fall=1 td=75u
meas tran tr_p2 trig v(p2) val=vlo rise=1 td=75u targ v(p2) val=vhi rise=1 td=75u
meas tran tf_p2 trig v(p2) val=vhi fall=1 td=50u targ v(p2) val=vlo fall=1 td=50u
meas tran tr_p1b trig v(p1b) val=vlo rise=1 td=75u targ v(p1b) val=vhi rise=1 td=75u
meas tran tf_p1b trig v(p1b) val=vhi fall=1 td=50u targ v(p1b) val=vlo fall=1 td=50u
meas tran tr_p2b trig v(p2b) val=vlo rise=1 td=50u targ v(p2b) val=vhi rise=1 td=50u
meas tran tf_p2b trig v(p2b) val=vhi fall=1 td=75u targ v(p2b) val=vlo fall=1 td=75u
* average supply current over one whole period after reset
meas tran q_vdd integ i(VDD) from=52u to=102u
let dead_rise_ns = (t_p1r50 - t_p2f50)*1e9
let dead_fall_ns = (t_p2r50 - t_p1f50)*1e9
let dead10_rise_ns = (t_p1r10 - t_p2f10)*1e9
let dead10_fall_ns = (t_p2r10 - t_p1f10)*1e9
let deadb_rise_ns = (t_p1bf90 - t_p2br90)*1e9
let deadb_fall_ns = (t_p2bf90 - t_p1br90)*1e9
let dead_min_ns = min(vecmin(dead10_rise_ns), vecmin(dead10_fall_ns))
let dead_max_ns = max(vecmax(dead_rise_ns), vecmax(dead_fall_ns))
let sk1 = abs(t_p1r50 - t_p1bf50)*1e9
let sk2 = abs(t_p2f50 - t_p2br50)*1e9
let sk3 = abs(t_p1f50 - t_p1br50)*1e9
let sk4 = abs(t_p2r50 - t_p2bf50)*1e9
let skew_max_ns = max(max(sk1, sk2), max(sk3, sk4))
let edge_max_ns = max(max(max(tr_p1, tf_p1), max(tr_p2, tf_p2)), max(max(tr_p1b, tf_p1b), max(tr_p2b, tf_p2b)))*1e9
let idd_avg_na = -q_vdd/50e-6*1e9
print dead_rise_ns dead_fall_ns dead10_rise_ns dead10_fall_ns deadb_rise_ns deadb_fall_ns
print dead_min_ns dead_max_ns skew_max_ns edge_max_ns idd_avg_na
print rst_p1_max rst_p2_max rst_p1b_min rst_p2b_min p1_at_clkhi p2_at_clklo
.endc
.end
