dev_chopper_clk: the chopper clocked by the nog, as CHin and into the reference cell's load (schematic)
* clk 20 kHz through 1 kOhm with 5 ns edges into the nog; rst released at 42 us (clk low).
* A: CHin as used: inputs 0.62 / 0.58 V through 13 kOhm (the core's source impedance), 5 pF per
*    output to an ac ground at 0.6 V (Cin to the virtual ground).  Prints the output difference
*    at the end of p1 and p2, their ratio (-1), and the settling time constant after the swap.
* B: the reference cell's bench: 40 mV difference from stiff sources at mid-supply, each output
*    100 kOhm || 1 pF to mid-supply: the gain in each phase (loss R_on / 100 kOhm).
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
RBP bp ainp 13k
RBN bn ainn 13k
VMID mid 0 {vdd/2}
VBIP binp 0 {vdd/2+0.02}
VBIN binn 0 {vdd/2-0.02}
* ---- DUT: nog and two choppers (the second stands for CHfb's load on the phases)
XNOG vdd 0 clk rst p1 p1b p2 p2b nog
XCHA ainp ainn aoutp aoutn p1 p1b p2 p2b rst rstb ainp ainn 0 chopper
CAP aoutp cm 5p
CAN aoutn cm 5p
XCHB binp binn boutp boutn p1 p1b p2 p2b rst rstb vddc vddc 0 chopper
RBLP boutp mid 100k
RBLN boutn mid 100k
CBLP boutp mid 1p
CBLN boutn mid 1p
* ---- probe
.save v(aoutp) v(aoutn) v(boutp) v(boutn) v(p2)
* ---- control
.control
tran 20n 106u
let vda = v(aoutp)-v(aoutn)
let vdb = v(boutp)-v(boutn)
meas tran vd_rst find vda at=41u
meas tran vd_p1 find vda at=79.9u
meas tran vd_p2 find vda at=104.9u
meas tran t_p2on when v(p2)=0.5 rise=1 td=75u
let v98 = 0.98*vd_p2
meas tran t_98 when vda=v98 fall=1 td=80u
let swap_ratio = vd_p2/vd_p1
let tau_settle_ns = (t_98 - t_p2on)/log(100)*1e9
meas tran vdb_p1 find vdb at=79.9u
meas tran vdb_p2 find vdb at=104.9u
let gain_p1 = vdb_p1/0.04
let gain_p2 = vdb_p2/0.04
let ratio_b = vdb_p2/vdb_p1
let vd_p1_mv = vd_p1*1e3
let vd_p2_mv = vd_p2*1e3
let vd_rst_mv = vd_rst*1e3
print vd_rst_mv vd_p1_mv vd_p2_mv swap_ratio tau_settle_ns gain_p1 gain_p2 ratio_b
.endc
.end
