* chop_seq running with no hold, inside ngspice (benches/include/chop_seq.inc), and the top
* level's rstb inverter (as blocks/chopthermo_ana.sp has it): for the decks that build the channel
* from its blocks (offset, gain). chop_seq takes clk and rst_n from benches/include/force.inc and
* gives chop, rst_ana, rst_bias (and ready, unloaded here) with the kit's buffers' edges.
.include benches/include/chop_seq.inc
Vhold hold 0 0
Vhph hold_ph 0 0
XSEQ vdd vss clk rst_n hold hold_ph chop rst_ana rst_bias ready chop_seq_ng
XMBP rstb rst_ana vdd vdd sg13_lv_pmos w=1u   l=0.13u  ; the top level's rstb inverter
XMBN rstb rst_ana vss vss sg13_lv_nmos w=0.5u l=0.13u
.csparam vhalf={vdd/2}
