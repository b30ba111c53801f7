# Review table

The findings of the plan's design review (R1 to R9) and of its second review (S1 to S5), each
with the test or run in this project that covers it and its status. Status words: *run* (a bench
or command runs it in CI and prints its figure), *open* (no run yet; the reason is given, and the
part stands in signoff/pending), *analysis* (worked by hand, no simulation yet).

| id | finding | test or run that covers it | status |
|---|---|---|---|
| R1 | reset left the input's charge on the array; at release Cin held Cin (vbe1 - vbe8) | while rst is high the nog holds every phase low, CHin and CHfb short their outputs, the ota ties gp, gn to its bias (blocks/nog.sp, chopper.sp, ota.sp); bench `channel` (release in p1) and `channel_p2` (release in p2) print `ota_ripple_mvpp` and `out_ripple_uvpp` after release | run |
| R2 | chopped-domain DC said to drift to A0 Vos | bench `channel` runs 2.12 ms after release at every corner, ff_hot included, and prints the OTA-output ripple growth `ripple_growth_pct` between the third and fourth periods after release and the last two | run |
| R3 | the input pair's capacitance left out of the feedback factor | bench `stability` prints `beta` (from the injected loop at 10 kHz, pair capacitance included) and `a0_db` for each held phase and parked output, at every corner | run |
| R4 | npn13G2's nf = 1.018 left the transfer 1.8 % high at a ratio of 10 | the drawn ratio Cin/Cfb in whole units (benches/include/ratio.inc, blocks/cap_array.sp, `make check-ratio`); bench `channel` at tt prints `error_pct` | run |
| R5 | the ripple filter was budgeted on a sine at typical | the model bench prints the lpf response and the ripple at every corner | open: no model yet (chopthermo:spec:ripple in signoff/pending) |
| R6 | 3 mV of output-swing margin at ss_hot | bench `gain` steps between 41.8 and 71.3 mV at every corner; bench `stability` parks the outputs at both swing ends | run |
| R7 | the offset bench biased the chopper where the channel never is | bench `offset` puts both CHin inputs on vbe1 of the real core | run |
| R8 | the agreement limit was below what the model left out | the agreement bench; the model prints the parameters it took | open: no model yet (chopthermo:spec:agreement) |
| R9 | hold or a stopped clock leaves ready high on a wrong output | a logic-bench case for hold; a channel run with clk stopped for 5 periods | open: chop_seq and its bench not built yet (chop_seq in signoff/pending) |
