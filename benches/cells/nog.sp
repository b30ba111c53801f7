nog: dead time between the phases, both ways, into the channel's phase loads
* clk and rst come as chop_seq's outputs will: each from the kit's standard-cell buffer
* sg13g2_buf_2 (the kit's cell SPICE, on transistors), driven by an ideal source with 1 ns edges.
* clk: 20 kHz, rises at 55 us (p2 off, then p1 on) and falls at 80 us (p1 off, then p2 on); rst
* high until 42 us, during clk low.
* Loads per phase, as in the channel (blocks/chopthermo_ana.sp, blocks/ccia.sp): the gates of CHin
* and CHfb (two 3u/0.13u NMOS each on p1 and on p2, two 6u/0.13u PMOS each on p1b and on p2b),
* the ota's output chopper (two 1u/0.13u NMOS on p1 and on p2, two 2u/0.13u PMOS on p1b and on
* p2b), and the wire: 31 fF on every phase, the largest phase of the extracted cells
* (build/extracted/chopper.spice 2.6 to 3.8 fF a phase, twice; build/extracted/ota_core.spice 2.3
* to 5.7 fF) plus the 20 fF estimate between the cells that chopthermo_ana carries (Cw_p1 ...).
* Dead time: from the moment the ending phase is off on both lines (p below 10 % of vdd and pb
* above 90 %) to the moment the starting phase begins to turn on (p above 10 % or pb below 90 %):
* the interval in which no switch of either phase conducts.
*   dead_ns         printed twice: clk rise (p2 to p1) and clk fall (p1 to p2)
*   dead_min_ns, dead_max_ns   the smaller and the larger of the two
*   dead50_rise_ns, dead50_fall_ns   the same between 50 % crossings of p2, p1 (information)
*   edge_max_ns, skew_max_ns   the slowest 10-90 % edge of the four lines, the largest p to pb
*                              skew at 50 %
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* ---- options
.options method=gear reltol=1e-4
* ---- force
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VCLKI clki 0 pulse(0 {vdd} 5u 1n 1n 24.999u 50u)
VRSTI rsti 0 pwl(0 {vdd} 42u {vdd} 42.001u 0)
XBCLK clk clki vddl 0 sg13g2_buf_2   ; chop_seq's chop output buffer
XBRST rst rsti vddl 0 sg13g2_buf_2   ; chop_seq's rst_ana output buffer
VSIG sig 0 0.6                       ; the choppers' signal level, mid input range
VFOLD fold 0 0.3                     ; the ota's fold nodes (NMOS output-chopper switches)
VTOP top 0 {vdd-0.3}                 ; the ota's top-source drains (PMOS output-chopper switches)
* ---- DUT
XDUT vdd 0 clk rst p1 p1b p2 p2b nog
* ---- loads: CHin and CHfb gates (m=4: two choppers, two gates each per phase)
XL1N sig p1 sig 0 sg13_lv_nmos w=3u l=0.13u m=4
XL2N sig p2 sig 0 sg13_lv_nmos w=3u l=0.13u m=4
XL1P sig p1b sig vddl sg13_lv_pmos w=6u l=0.13u m=4
XL2P sig p2b sig vddl sg13_lv_pmos w=6u l=0.13u m=4
* ---- loads: the ota's output chopper (m=2 per phase)
XO1N fold p1 fold 0 sg13_lv_nmos w=1u l=0.13u m=2
XO2N fold p2 fold 0 sg13_lv_nmos w=1u l=0.13u m=2
XO1P top p1b top vddl sg13_lv_pmos w=2u l=0.13u m=2
XO2P top p2b top vddl sg13_lv_pmos w=2u l=0.13u m=2
* ---- loads: the wire
CW1 p1 0 31f
CW1B p1b 0 31f
CW2 p2 0 31f
CW2B p2b 0 31f
* ---- probe
.save v(p1) v(p1b) v(p2) v(p2b) v(clk) v(vdd)
* ---- control
.control
tran 10n 100u
meas tran vddv find v(vdd) at=1u
let vlo = 0.1*vddv
let vhi = 0.9*vddv
let vh = 0.5*vddv
* reset holds every phase off
meas tran rst_p1_max max v(p1) from=10u to=41u
meas tran rst_p2_max max v(p2) from=10u to=41u
* clk rise at 55 us: p2 and p2b off, then p1 or p1b on
meas tran r_p2off when v(p2)=vlo fall=1 td=50u
meas tran r_p2boff when v(p2b)=vhi rise=1 td=50u
meas tran r_p1on when v(p1)=vlo rise=1 td=50u
meas tran r_p1bon when v(p1b)=vhi fall=1 td=50u
* clk fall at 80 us: p1 and p1b off, then p2 or p2b on
meas tran f_p1off when v(p1)=vlo fall=1 td=75u
meas tran f_p1boff when v(p1b)=vhi rise=1 td=75u
meas tran f_p2on when v(p2)=vlo rise=1 td=75u
meas tran f_p2bon when v(p2b)=vhi fall=1 td=75u
* 50 % crossings (information)
meas tran r_p2f50 when v(p2)=vh fall=1 td=50u
meas tran r_p1r50 when v(p1)=vh rise=1 td=50u
meas tran r_p2br50 when v(p2b)=vh rise=1 td=50u
meas tran r_p1bf50 when v(p1b)=vh fall=1 td=50u
meas tran f_p1f50 when v(p1)=vh fall=1 td=75u
meas tran f_p2r50 when v(p2)=vh rise=1 td=75u
meas tran f_p1br50 when v(p1b)=vh rise=1 td=75u
meas tran f_p2bf50 when v(p2b)=vh fall=1 td=75u
* edges, 10-90 %
meas tran tr_p1 trig v(p1) val=vlo rise=1 td=50u targ v(p1) val=vhi rise=1 td=50u
meas tran tf_p1 trig v(p1) val=vhi fall=1 td=75u targ v(p1) val=vlo fall=1 td=75u
meas tran tr_p2 trig v(p2) val=vlo rise=1 td=75u targ v(p2) val=vhi rise=1 td=75u
meas tran tf_p2 trig v(p2) val=vhi fall=1 td=50u targ v(p2) val=vlo fall=1 td=50u
meas tran tr_p1b trig v(p1b) val=vlo rise=1 td=75u targ v(p1b) val=vhi rise=1 td=75u
meas tran tf_p1b trig v(p1b) val=vhi fall=1 td=50u targ v(p1b) val=vlo fall=1 td=50u
meas tran tr_p2b trig v(p2b) val=vlo rise=1 td=50u targ v(p2b) val=vhi rise=1 td=50u
meas tran tf_p2b trig v(p2b) val=vhi fall=1 td=75u targ v(p2b) val=vlo fall=1 td=75u
let dead_rise_ns = (min(r_p1on, r_p1bon) - max(r_p2off, r_p2boff))*1e9
let dead_fall_ns = (min(f_p2on, f_p2bon) - max(f_p1off, f_p1boff))*1e9
let dead_min_ns = min(dead_rise_ns, dead_fall_ns)
let dead_max_ns = max(dead_rise_ns, dead_fall_ns)
let dead50_rise_ns = (r_p1r50 - r_p2f50)*1e9
let dead50_fall_ns = (f_p2r50 - f_p1f50)*1e9
let sk1 = abs(r_p1r50 - r_p1bf50)*1e9
let sk2 = abs(r_p2f50 - r_p2br50)*1e9
let sk3 = abs(f_p1f50 - f_p1br50)*1e9
let sk4 = abs(f_p2r50 - f_p2bf50)*1e9
let skew_max_ns = max(max(sk1, sk2), max(sk3, sk4))
let edge_max_ns = max(max(max(tr_p1, tf_p1), max(tr_p2, tf_p2)), max(max(tr_p1b, tf_p1b), max(tr_p2b, tf_p2b)))*1e9
echo "dead_ns = $&dead_rise_ns"
echo "dead_ns = $&dead_fall_ns"
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "dead50_rise_ns = $&dead50_rise_ns"
echo "dead50_fall_ns = $&dead50_fall_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "rst_p1_max_v = $&rst_p1_max"
echo "rst_p2_max_v = $&rst_p2_max"
.endc
.end
