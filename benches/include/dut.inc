* The channel as the decks run it: chopthermo_ana driven by chop_seq inside ngspice
* (benches/include/chop_seq.inc: the RTL in Icarus through d_cosim, the kit's standard-cell
* buffers on transistors at its outputs). The bench gives only the IP's own inputs: the supply
* ramp, clk and rst_n (benches/include/force.inc), hold and hold_ph, each through 1 kOhm with
* 5 ns edges.
* Parameters from the deck:
*   trel        rst_n's release; chop_seq then releases rst_bias at the third falling clk edge
*               after it and rst_ana at the fourth (a falling edge: the release starts a p2)
*   thold0, thold1  hold high from thold0 to thold1 (both far beyond the run when the deck has
*               no hold); hph is hold_ph (0: held in p2)
.include blocks/ccia.sp
.include blocks/chopthermo_ana.sp
.include benches/include/chop_seq.inc
.include benches/include/force.inc
.include benches/include/options.inc
Vhold hold_src 0 PWL(0 0 {thold0} 0 {thold0+tedge} {vdd} {thold1} {vdd} {thold1+tedge} 0)
Rhold hold_src hold 1k
Vhph hph_src 0 {hph*vdd}
Rhph hph_src hold_ph 1k
XSEQ vdd vss clk rst_n hold hold_ph chop rst_ana rst_bias ready chop_seq_ng
XDUT vdd vss chop rst_ana rst_bias voutp voutn chopthermo_ana
Cl_p voutp vss 2p   ; the next stage's input, 2 pF per output
Cl_n voutn vss 2p
Cl_r ready vss 10f  ; the host's input on ready
.csparam vhalf={vdd/2}
