dev_release: the order of release at rst_n (second review, case 5): bias switches against phases
* Dev bench (schematic). The channel of benches/channel.sp to 100 us: rst_n is released at 80 us
* in p1. While rst is high the ota ties gp, gn to its bias through NMOS switches on rst, and the
* nog holds every phase low; the bias must be free before CHin conducts, or Cin takes part of its
* step while gp, gn are still tied. Prints:
*   t_bias_off_ns   rst falling through 0.5 V after the rst_n edge (the ota's tie switches, gate
*                   rst, source at vcmi ~0.35 V, are off below about 0.7 V: 0.5 V is late-biased)
*   t_phase_on_ns   p1 rising through 0.5 V after the rst_n edge (CHin's NMOS half, source at
*                   the core's 0.6 to 0.7 V, conducts only above about 1 V: 0.5 V is early-biased)
*   release_margin_ns  the second less the first
.include blocks/ccia.sp
.include blocks/chopthermo.sp
.include benches/include/force.inc
.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.param clkdel=15u trel=80u
XDUT vdd vss clk rst_n voutp voutn chopthermo
Cl_p voutp vss 2p
Cl_n voutn vss 2p
.save v(xdut.rst) v(xdut.p1) v(xdut.p2) v(rst_n)
.control
tran 10n 81u
meas tran t_rstn when v(rst_n)=0.6 rise=1
meas tran t_rst when v(xdut.rst)=0.5 fall=1
meas tran t_p1 when v(xdut.p1)=0.5 rise=1
let t_bias_off_ns = (t_rst - t_rstn)*1e9
let t_phase_on_ns = (t_p1 - t_rstn)*1e9
let release_margin_ns = t_phase_on_ns - t_bias_off_ns
echo "t_bias_off_ns = $&t_bias_off_ns"
echo "t_phase_on_ns = $&t_phase_on_ns"
echo "release_margin_ns = $&release_margin_ns"
.endc
.end
