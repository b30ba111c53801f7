channel: the analog channel from a 10 us supply ramp, released as chop_seq releases it
* clk rises at 15 us and falls at 40 us + k x 50 us; rst_n rises at 80 us, and chop_seq's
* sequence follows (rtl/chop_seq.sv): rst_bias falls at 240 us, rst_ana at 290 us (falling clk
* edges: the release starts a p2), ready at 2.59 ms; no hold.
.param clkdel=15u tra=290u trb=240u th0=1 th1=1.1 tra2=1.2 trb2=1.2 hph=0 tstop=2.8m
.include benches/channel.inc
.end
