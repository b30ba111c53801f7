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
| R4 | npn13G2's nf = 1.018 left the transfer 1.8 % high at a ratio of 10 | the drawn ratio Cin/Cfb in whole units (benches/include/ratio.inc, blocks/cap_array.sp, both written by scripts/gen_cap_array.py; `make pytest` checks that the committed files are what it writes); bench `channel` at tt prints `error_pct` | run |
| R5 | the ripple filter was budgeted on a sine at typical | the model bench prints the lpf response and the ripple at every corner | open: no model yet (chopthermo:spec:ripple in signoff/pending) |
| R6 | 3 mV of output-swing margin at ss_hot | bench `gain` steps between 41.8 and 71.3 mV at every corner; bench `stability` parks the outputs at both swing ends | run |
| R7 | the offset bench biased the chopper where the channel never is | bench `offset` puts both CHin inputs on vbe1 of the real core | run |
| R8 | the agreement limit was below what the model left out | the agreement bench; the model prints the parameters it took | open: no model yet (chopthermo:spec:agreement) |
| R9 | hold or a stopped clock leaves ready high on a wrong output | a logic-bench case for hold; a channel run with clk stopped for 5 periods | open: chop_seq and its bench not built yet (chop_seq in signoff/pending) |

## Second review of the plan (S1 to S5)

Five cases found by reading the plan (nothing simulated by the reviewer), each checked here by
the shortest run that would show it, or placed as a rule into the part that is not built yet.
doc/design_review.rst enters each case, in the project's words.

| id | case | test or run that covers it | status |
|---|---|---|---|
| S1 | the pseudo-resistors force the average of gp - gn to zero while the loop holds it at Vos, so the chopped-domain charge on Cfb grows until the edge spikes cancel Vos: an OTA-output ripple of Vos x GBW x 25 us (GBW in rad/s), reached only after Rps x Ctot | shown by dev_ripple_eq ff_hot (whole chopthermo, 0.63 mV on one pair device, 6 ms, where Rps x Ctot is 1.3 ms): with Cc 8 pF the filter output reached 140 uVpp at 6 ms, still rising, against 90. Fixed at the cause: Cc 24 pF per side, GBW 185 to 277 kHz over the corners (stability). The project's row ripple_equilibrium (bench ripple_eq, 8 ms at ff_hot, the corner with the highest GBW and the lowest filter R and C) holds it: 44.7 uVpp, 0.14 % growth over the last ms (schematic, docs/design-notes.md note 25) | fixed (schematic); the model's ripple row must still take its figure at this equilibrium (rule in the model's pending row) |
| S2 | after a hold, ready rises while the array still carries a false charge | chop_seq is not built; the rule is in its pending row: when hold falls, chop_seq repeats the whole reset sequence (rst_ana and rst_bias, then the ordered release) before the settling count, and the channel bench gets a hold case | not built yet (chop_seq) |
| S3 | offset, gain and phase margin are judged on schematics, though bound to extracted transistors | the decks instantiate the blocks by name, so once chopper, cap_array and ota are drawn and carry their `layout` key in signoff/chopthermo.toml, every deck (offset, gain, stability, channel) simulates their extracted netlists together in the closed loop, with no second copy of a deck | not built yet (drawn_core, extracted_rows) |
| S4 | the nonlinearity row leaves out the amplifier's change with temperature | the rule is in the model's pending row: the ccia runs with the real core at several temperatures from -40 to 125 C in each process corner, and the model takes slope and intercept as tables against temperature | not built yet (model) |
| S5 | one rst signal cannot release the bias switches before the plates | bench dev_release (`make dev B=dev_release C=CORNER`): after rst_n rises, rst falls through 0.5 V in 1.1 to 1.3 ns, and the first phase reaches 0.5 V 15 to 18 ns later (the nog's delay chain): a margin of 14.2 ns (tt), 14.5 ns (ss_cold), 16.8 ns (ff_hot), before CHin can conduct. chop_seq's pending row carries rst_bias, falling one clock before rst_ana | already handled until chop_seq exists (schematic run); the rule is in chop_seq's row |
