* The whole chopthermo as the channel benches run it: the two levels above the cells, the
* bench sources (benches/include/force.inc), the options, and the IP with its outputs loaded
* by the next stage. Used by benches/channel.inc, benches/ripple_eq.sp and dev decks.
.include blocks/ccia.sp
.include blocks/chopthermo.sp
.include benches/include/force.inc
.include benches/include/options.inc
XDUT vdd vss clk rst_n voutp voutn chopthermo
Cl_p voutp vss 2p   ; the next stage's input, 2 pF per output
Cl_n voutn vss 2p
