channel_p2: the whole chopthermo, rst_n released at 80 us in phase p2 (design review R1)
* clk rises at 40 us: low 65..90 us, so the release at 80 us falls in p2 (crossed).
.param clkdel=40u
.include benches/channel.inc
.end
