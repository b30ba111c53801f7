Design review: cases from the second reading of the plan
=========================================================

The second reading of the plan (the specification, architecture and first design review; nothing
simulated by the reader) raised five cases. Each is entered here in the project's own words,
with the run or rule that answers it. All five held for the plan; S1 is fixed in the circuit. The table of every review
finding with its status is docs/review.md; the open items stand in signoff/pending.

S1. The pseudo-resistors pull the ripple far above 2 Vos / beta
---------------------------------------------------------------
The settled loop holds gp - gn at the OTA's offset Vos, while the pseudo-resistors pull the
average of gp - gn to zero. The chopped-domain charge on Cfb then grows (time constant
Rps x Ctot) until the spikes after each chopper edge cancel Vos on average: an OTA-output ripple
of about Vos x GBW x 25 us peak to peak, GBW in rad/s. Held: with the first OTA (Miller caps of
8 pF, GBW about 0.75 MHz) and 0.63 mV on one input device, the filter output at ff_hot, where
Rps x Ctot is only 1.3 ms, reached 140 uVpp after 6 ms and was still rising, against the 90 uVpp
ripple limit; the 2.2 ms channel run, with no offset, never showed it. Fixed by tripling the
Miller caps (GBW 185 to 277 kHz over the corners, phase margins up). The project's own row
ripple_equilibrium runs the whole channel at ff_hot for 8 ms with that offset: 44.7 uVpp at the
filter output, still growing by 0.14 % per ms (schematic). The model's ripple figure must be
taken at this equilibrium too.

S2. After a hold, ready rises on a falsely charged array
-------------------------------------------------------
With the choppers held there is no DC feedback, so the pseudo-resistors charge Cfb through the
loop's Vos; when chopping resumes, that charge is a chopped offset that bleeds off only in
Rps x Ctot, long after the settling count. Rule for chop_seq (not built yet): when hold falls,
repeat the whole reset sequence before counting, and give the channel bench a hold case.

S3. Rows bound to extracted transistors were judged on schematics
-----------------------------------------------------------------
The offset, gain and stability decks instantiate the blocks by name. Once chopper, cap_array
and ota are drawn and carry their layout key in the project's sign-off configuration, every
deck simulates the three extracted netlists together in the closed loop. Not built yet.

S4. The nonlinearity row left out the amplifier's change with temperature
-------------------------------------------------------------------------
Rule for the model (not built yet): the ccia runs with the real core at several temperatures
from -40 to 125 C at each corner, and the model takes slope and intercept as tables against
temperature.

S5. One reset signal cannot order the release of bias and plates
----------------------------------------------------------------
Until chop_seq exists, the nog's delay chain gives the order: after rst_n rises, rst falls
through 0.5 V in 1.1 to 1.3 ns and the first phase reaches 0.5 V 15 to 18 ns later, a margin
of 14 to 17 ns at tt, ss_cold and ff_hot (bench dev_release, schematic). Rule for chop_seq: an
output rst_bias for the ota that falls one clock before rst_ana.
