* Simulator options of the clocked benches that run the real core with the chopped loop
* (channel, channel_p2, offset, gain, ripple_eq and the dev decks built on them).
.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6 rshunt=1e12 gmin=1e-10
* rshunt, gmin: 1e12 Ohm from every node to ground and 1e-10 S across the junctions of the
* kit's built-in devices (the npn13G2). Without them ngspice stopped at some clock edges
* ('timestep too small' on the core's npn13G2; doc/design-notes.md). They move the pseudo-
* resistors' nodes gp, gn (6e10 Ohm at tt, up to 1e12 at ss_cold) in common mode only, and
* the npn13G2 currents by about 1e-4 (tens of pA against 0.25 to 2 uA: dVBE by about
* -0.03 %). The PSP MOS models ignore gmin.
