channel: the whole chopthermo from a 10 us supply ramp, rst_n released at 80 us in phase p1
* clk rises at 15 us: high 65..90 us, so the release at 80 us falls in p1 (straight).
* benches/channel_p2.sp is the same run released in p2 (design review R1).
.param clkdel=15u
.include benches/channel.inc
.end
