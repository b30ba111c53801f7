channel: the analog channel from a 10 us supply ramp, released as chop_seq releases it
* clk rises at 15 us and falls at 40 us + k x 50 us; rst_n rises at 80 us, and chop_seq, running
* inside ngspice (benches/include/chop_seq.inc), releases rst_bias at 240 us and rst_ana at 290 us
* (falling clk edges: the release starts a p2) and raises ready at 2.59 ms; no hold.
.param clkdel=15u trel=80u thold0=1 thold1=1.1 hph=0 tstop=2.8m
.include benches/channel.inc
.end
