* The analog channel of chopthermo, as the decks run it: chopthermo_ana with chop, rst_ana and
* rst_bias from the bench, each through 1 kOhm with 5 ns edges, in the order and at the edges
* that chop_seq gives them (rtl/chop_seq.sv, run in Icarus by the logic bench): rst_bias falls
* one clock period before rst_ana (second review S5), both at a falling clk edge, so the analog
* release starts a p2. The standard cells of chop_seq are not in these decks: with them ngspice
* stopped at clock edges and ran several times slower (design note 45; signoff/pending).
* Parameters from the deck:
*   tra, trb     first release of rst_ana and rst_bias (trb = tra - tper)
*   th0, th1     hold: chop stands still at hph x vdd from th0 to th1 (both falling clk edges);
*                at th1 rst_ana and rst_bias rise again and fall at tra2, trb2 (the rerun reset
*                sequence, second review S2); far beyond the run when the deck has no hold
.include blocks/ccia.sp
.include blocks/chopthermo_ana.sp
.include benches/include/force.inc
.include benches/include/options.inc
Vrana rana_src 0 PWL(0 {vdd} {tra} {vdd} {tra+tedge} 0 {th1} 0 {th1+tedge} {vdd} {tra2} {vdd} {tra2+tedge} 0)
Rrana rana_src rst_ana 1k
Vrbias rbias_src 0 PWL(0 {vdd} {trb} {vdd} {trb+tedge} 0 {th1} 0 {th1+tedge} {vdd} {trb2} {vdd} {trb2+tedge} 0)
Rrbias rbias_src rst_bias 1k
* chop: the clock, or hph x vdd while held
Bchop chop_src 0 V = (time > th0 && time < th1) ? hph*vdd : v(clk_src)
Rchop chop_src chop 1k
XDUT vdd vss chop rst_ana rst_bias voutp voutn chopthermo_ana
Cl_p voutp vss 2p   ; the next stage's input, 2 pF per output
Cl_n voutn vss 2p
