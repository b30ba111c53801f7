* Simulator options of the clocked benches that run the real core with the chopped loop
* (channel, channel_hold, offset, gain, ripple_eq, the model's ccia block runs and the dev decks
* built on them).
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 rshunt=1e12
* rshunt: 1e12 Ohm from every node to ground; it holds the pseudo-resistors' nodes gp, gn (6e10
* Ohm at tt, up to 1e12 at ss_cold) in common mode only. gmin is the kit's default (1e-12 S across
* each junction of the npn13G2): ngspice adds gmin in parallel with every junction of its
* built-in devices, and the core's 32 vbe8 units carry only 62.5 nA each, so a larger gmin takes
* a share of their current and lifts dVBE (1e-10 S would lift it by 0.09 to 0.23 %). The row
* core_options_dvbe holds the shift of dVBE by these options against the kit's default within
* 0.01 % (benches/core_options.py). The PSP MOS models ignore gmin.
