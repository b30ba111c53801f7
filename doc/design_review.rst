Design review table
===================

Every finding of the plan's reviews, each with the test or run in this project that covers it
and its status: the first review (R1 to R9), the second (S1 to S5), the review of the plan for
the drawn core, the model and the logic (R10 to R14), the cases met while drawing the core
(D1 to D8), and the review of the landed design and of the work beyond the specification (its
own D1 to D6, and R15 to R19; last section). Status words: *run* (a bench or command runs it in
CI and prints its figure), *fixed* (shown, mended in the circuit or bench, and kept as a run),
*open* (no run yet: the part stands in signoff/pending with its reason, or, for R15 to R19, is
not built yet). A run named ``BENCH CORNER`` is
``signoff sim signoff/chopthermo.toml BENCH --corner CORNER``. Figures say schematic or
extracted; doc/results.md holds those of the last whole sign-off run.

First review (R1 to R9)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - finding
     - test or run that covers it
     - status
   * - R1
     - reset left the input's charge on the array: at release Cin held Cin (vbe1 - vbe8)
     - while rst is high the nog holds every phase low, CHin and CHfb tie their outputs to their
       input, the ota ties gp, gn to its bias; bench ``channel`` prints the OTA-output and
       filter-output ripple after release. chop_seq now fixes the release phase (at a falling clk
       edge: the first phase is a whole p2), so the former p2-release bench (channel_p2, row
       transfer_release_p2) gave way to the hold case ``channel_hold`` (S2)
     - run
   * - R2
     - chopped-domain DC said to drift to A0 Vos
     - bench ``channel`` runs 2.12 ms after release at every corner and prints
       ``ripple_growth_pct``; bench ``ripple_eq`` runs 3.5 ms at ff_hot on the approach to the
       pseudo-resistor equilibrium from above (S1; design note 58)
     - run
   * - R3
     - the input pair's capacitance left out of the feedback factor
     - bench ``stability`` prints ``beta`` (pair capacitance included) and ``a0_db`` for each held
       phase and parked output, at every corner
     - run
   * - R4
     - npn13G2's nf = 1.018 left the transfer 1.8 % high at a ratio of 10
     - the drawn ratio 69/7 in whole units (blocks/cap_array.sp and benches/include/ratio.inc
       written by scripts/gen_cap_array.py from one count; tests/test_gen_cap_array.py); bench
       ``channel`` prints ``error_pct``; the drawn array's extracted ratio is cap_array's own row
     - run
   * - R5
     - the ripple filter was budgeted on a sine at typical
     - the model bench fits three poles to the lpf's response with its corner passives and the
       next stage's 2 pF at every corner (p1_hz, p2_hz, p3_hz) and takes the ripple through them
       (sign-off run of commit 1458c22: lowest pole 0.76 kHz tt, 0.65 kHz ss_cold, 0.63 kHz
       ss_hot, 0.91 kHz ff_hot, 0.94 kHz ff_cold; ripple 62.5 uVpp at ff_cold, model on extracted
       OTA runs)
     - run
   * - R6
     - 3 mV of output-swing margin at ss_hot
     - bench ``gain`` steps between 41.8 and 71.3 mV at every corner; bench ``stability`` parks
       the outputs at both swing ends
     - run
   * - R7
     - the offset bench biased the chopper where the channel never is
     - bench ``offset`` puts both CHin inputs on vbe1 of the real core; the chopper's own bench
       sweeps the on-resistance over 0.15 to 1.0 V (signoff/chopper.toml)
     - run
   * - R8
     - the agreement limit was below what the model left out
     - the agreement bench: the channel deck and the model from its own block runs at tt (gain
       and intercept with the core loading the input); the model prints the parameters it took
       (sign-off run of commit 1458c22: +0.110 mV, model 538.96 mV against 538.85 mV, drawn
       cells extracted; +0.074 mV at -40 C and +0.215 mV at 125 C, design note 56)
     - run
   * - R9
     - hold or a stopped clock leaves ready high on a wrong output
     - chop_seq drops ready at once while hold is high and counts it again after the rerun
       reset sequence; the logic bench checks ready low in hold, hold in either phase and a clock
       stopped for 5 periods (logic.failures); bench ``channel_hold`` prints the OTA output's
       shift while the choppers stand still (``channel_hold tt``: 3.68 mV in the sign-off run of
       commit 1458c22, about 2.1 C at the output once filtered; the datasheet says so)
     - run (the logic in Icarus; the channel with chop_seq's sequence from the bench, design
       note 45)

Second review (S1 to S5)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - case
     - test or run that covers it
     - status
   * - S1
     - the pseudo-resistors raise the OTA-output ripple to Vos x GBW x T/2 at their equilibrium,
       reached only after Rps x Ctot
     - shown by dev_ripple_eq ff_hot (Cc 8 pF: 140 uVpp at 6 ms, still rising, against 90);
       fixed with Cc 24 pF a side (GBW 185 to 277 kHz); the row ripple_equilibrium (bench
       ``ripple_eq``, 3.5 ms at ff_hot on the approach from above, design note 58) holds it, with every gp-side pair device shifted (R13)
     - fixed; the model takes the OTA output's square wave at this equilibrium from the equation
       at every corner (the model bench's a_sq_mvpp; the datasheet, The model)
   * - S2
     - after a hold, ready rises while the array still carries a false charge
     - chop_seq runs the whole reset sequence again when hold falls, then the settling count
       (logic bench); bench ``channel_hold`` holds the choppers for six periods, reruns the
       sequence and judges the transfer after ready (row transfer_after_hold: ``channel_hold
       tt`` +0.187 %, sign-off run of commit 1458c22)
     - run (the channel with chop_seq's sequence from the bench, design note 45)
   * - S3
     - offset, gain and phase margin judged on schematics, though bound to extracted transistors
     - the drawn cells carry their ``layout`` key in signoff/chopthermo.toml, so every deck that
       holds them (offset, gain, stability, channel, ripple_eq) simulates their extracted
       netlists together in the closed loop
     - run: chopper, cap_array, ota_core and ota_cms extracted in the loop (design notes 39,
       41: ota_core's long resistors redrawn as bent rppd devices for run time)
   * - S4
     - the nonlinearity row leaves out the amplifier's change with temperature
     - the model bench runs the ccia with the real core at -40, 27 and 125 C at each corner,
       inputs straight and swapped, and the model takes gain and intercept as tables against
       temperature (sign-off run of commit 1458c22: nonlinearity 0.049 C at tt, 0.186 C at
       ss_cold, 0.183 C at ss_hot, 0.162 C at ff_hot and ff_cold; at slow process and 1.08 V
       the gain dips by about 0.07 % in the middle of the range, CHin's on-resistance, design
       note 59, and the core is set to bow against it, design note 51)
     - run
   * - S5
     - one rst signal cannot release the bias switches before the plates
     - dev_release (tt, ss_cold, ff_hot): the nog's delay chain gives 14.2 to 16.8 ns between rst
       falling and the first phase (schematic); chop_seq drops rst_bias one clock period before
       rst_ana (logic bench), and every channel-type deck gives them in that order
     - run

Third review (R10 to R14)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - finding
     - test or run that covers it
     - status
   * - R10
     - one rst pin cannot take the logic's early bias release
     - ota_core has a pin rst_bias that drives only the gp, gn ties (XSRA, XSRB); ota, ccia carry
       it; chop_seq drives it in blocks/chopthermo.sp. The order is checked by the logic bench
       (the planted fault rst_bias_with_rst_ana must fail it) and given by the channel decks
     - run
   * - R11
     - the equilibrium ripple cannot be reached at three of the four corners
     - the model bench takes the equilibrium's square wave by the second review's equation,
       Vos x GBW x T/2 with GBW = fc / beta from its own closed-loop run, plus the spike shape of
       one period from its ccia run, at every corner; the ripple_eq bench's transistor run at
       ff_hot checks it (square wave 18.85 mVpp at 8 ms and 19.4 mVpp at 3.5 ms, design note 58,
       against the equation's 27.4 mVpp: the equation bounds it)
     - run
   * - R12
     - standard cells in every channel-type run break CI's 30 minutes
     - timed first, as asked: with the cells the channel stopped at clock edges and ran about ten
       times slower (design note 45, three attempts). Now chop_seq's RTL runs inside ngspice
       (d_cosim with Icarus) with the kit's buffers on transistors at its outputs, in the
       channel, channel_hold, ripple_eq, offset, gain and agreement runs (design note 64); the
       model bench's ccia block runs still take the bench clock; CI's time is in the README
     - run; open for the model's block runs (signoff/pending: chop_seq_in_model_runs)
   * - R13
     - the offset of the drawn input pair would be set on one piece of it
     - bench ``ripple_eq`` (benches/ripple_eq.py) finds every MOS of ota_core with its gate on gp
       and its source on cs in the netlist it is given, shifts each by 0.63 mV, and prints
       ``pair_devices`` and ``applied_vos_mv`` from a DC run of the ota with the same shift; the
       row ripple_equilibrium_offset holds the applied offset to at least 0.59 mV
     - run
   * - R14
     - a circuit fault planted in a drawn cell reaches no bench
     - the circuit faults are planted in parts simulated as written: blocks/ccia.sp (CHfb's phase
       lines swapped, caught by the gain row) and blocks/bjt_core.sp (the curvature sink's tap
       from the wrong end of its divider, caught by the model's nonlinearity row); the layout
       fault is planted in a layout script, the logic fault in rtl/chop_seq.sv
     - run (signoff/chopthermo.toml and signoff/cap_array.toml, [[fault]])

Cases of the drawn-core round (D1 to D8)
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - case
     - test or run that covers it
     - status
   * - D1
     - the stability bench found no operating point at the crossing ff, 1.32 V, -40 C,
       best-case passives, and printed ``pm_deg =`` with no number
     - a first guess at the operating point (.nodeset, bench equipment); the deck stops with an
       error where a figure has no value (design note 27); ``make crossings`` runs it at every
       crossing (doc/crossings.md)
     - fixed
   * - D2
     - the crossings of the specification's ranges were never run
     - ``make crossings`` (scripts/crossings.py, signoff/include/crossings.toml): each block's
       shortest bench at six crossings, outside CI; table in doc/crossings.md
     - run (outside CI)
   * - D3
     - rows bound to extracted transistors (offset, gain_error, phase_margin,
       cmfb_phase_margin) need the drawn core
     - chopper, cap_array, ota_core and ota_cms drawn by layout/CELL.py with the kit's PCells,
       each with its own configuration (zero DRC errors, LVS match, one row), and their layout
       keys in signoff/chopthermo.toml
     - run
   * - D4
     - mismatch where matching matters beside the offset row
     - rows gain_error_mismatch (30 samples at tt), phase_margin_mismatch and
       cmfb_phase_margin_mismatch (5 samples at tt) in signoff/chopthermo.toml
     - run
   * - D5
     - two of the kit's rules measured by the project's own script
     - scripts/layout_rules.py (LU.b, wide-metal spacing) on every drawn GDS in ``make test``,
       with tests/test_layout_rules.py
     - run
   * - D6
     - the start-up bench loaded ibias with a stand-in NMOS diode
     - bench ``startup`` loads it with the ota itself, held in reset (design note 29)
     - fixed
   * - D7
     - the chopper's clocked bench never ran (a bench with no row is passed over)
     - both reference benches in one deck, benches/cells/chopper.sp (design note 30)
     - fixed
   * - D8
     - repairs: CI's test runner under a plain system Python, project files naming an issue or
       lead, two review tables, long block headers, development decks among the sign-off
       decks, results written from a state with uncommitted changes
     - pytest from Debian's package (.ci/run); this table alone; derivations in doc/blocks.md;
       benches/dev/ (``make dev``); scripts/results.py refuses a dirty tree
     - fixed

Review of the landed design and of the work beyond the specification (D1 to D6, R15 to R19)
----------------------------------------------------------------------------------------------

The ids are those of that review; its D1 to D6 are a list of their own, apart from the
drawn-core round's D1 to D8 above. R15 to R19 read the plan's steps beyond the specification
(power-down, the macro, the extracted core), which are not built yet: they are *open*, for later
work, and are not in signoff/pending, which lists the parts of the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - finding
     - test or run that covers it
     - status
   * - D1
     - the ripple row misses at ff, 1.32 V, -40 C (best-case passives), a crossing beyond the
       four first corners
     - ff_cold (ff, 1.32 V, -40 C, bcs) is the lock's fifth corner, so ``signoff run`` runs the
       model bench there and judges the row ripple at it; the lpf's attenuation at 20 kHz
       raised (design note 57)
     - run
   * - D2
     - the nonlinearity row misses at ff and 1.08 V
     - project row nonlinearity_ff_low_supply: the model bench at ff_hot with vdd 1.08 V; the
       sag of the ccia's gain table there came from the wrong dVBE table of D3 (design note 55)
     - run
   * - D3
     - the model's dVBE table can land on a wrong DC solution
     - the model's core run sweeps in 1 C steps and prints ``dvbe_d2_uv``, the largest second
       difference of its dVBE table; a sweep above 1 uV fails the bench; project row
       dvbe_table_smooth at every corner (design note 55)
     - run
   * - D4
     - the model sits above the channel, more so when hot
     - project rows agreement_cold and agreement_hot (the agreement bench at tt, -40 C and
       125 C), beside the locked agreement row at 27 C; the ccia block runs' chop average has
       the lpf's charging extrapolated out, and the benches print what was taken
       (``ccia_settle_uv``; design note 56)
     - run
   * - D5
     - the runs start in row order, so ripple_eq ends the spec phase
     - the clean clone's CI time per configuration, which ``make test`` prints (README); bench
       ``ripple_eq`` shortened (design note 58)
     - run
   * - D6
     - the docs contradict the design in places: the README's opening still gave the core's
       nonlinearity over mismatch as over the limit; the datasheet's block list gave bjt_core
       one unit on vbe1, eight on vbe8 and one sink unit, and chop_seq as not built
     - one pass over the README (opening, How it works), the datasheet's block list and circuit
       text, doc/blocks.md and the device comments of blocks/ against the netlists,
       rtl/chop_seq.sv and signoff/pending; no run
     - fixed
   * - R15
     - power-down leaves the OTA's second stage on: Cc drags o1a, o1b down and XP7, XP8 conduct
     - planned: the power-down current row (o1a, o1b pulled to vdd and vbn2 tied to vss in
       power-down)
     - open (power-down not built)
   * - R16
     - the start-up's leaker is fully on in power-down, and a low su arms the injector
     - planned: the power-down current row and the wake-up in the channel deck (a PMOS in
       series with XS3's source, gate on pd)
     - open (power-down not built)
   * - R17
     - an extracted npn13G2 may run with self-heating on
     - the extraction does lose it (Magic writes nx only); scripts/mend_selft.py puts selft=0
       back on every npn13G2 and both configurations simulate the mended netlist (``extracted``,
       matched to the schematic by LVS; tests/test_mend_selft.py); the channel deck and every
       closed-loop deck with bjt_core so extracted at every corner (design note 68)
     - run
   * - R18
     - the macro's extracted netlist holds the logic's 848 MOS
     - planned: the macro's configuration, its one row taken with the clock stopped (the
       supply current in power-down)
     - open (the macro not built)
   * - R19
     - power-down's runs would break CI's time
     - planned: the clean clone's CI time, with the channel deck released from pd and the
       macro's configuration run beside chopthermo's
     - open (power-down and the macro not built)

Cases found while mending the gain's bend (design notes 61 and 62)
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - finding
     - test or run that covers it
     - status
   * - W1
     - CHin's PMOS halves had a body effect (n-well at vdd), which made the gate's on-resistance
       peak at the core's 27 C levels at slow process and 1.08 V and bent the ccia's gain
     - the chopper's two n-wells, tied to CHin's inputs (CHfb's to vdd); the model bench's gain
       tables at every corner and the nonlinearity rows; the cell's own row prints the
       on-resistance wired as CHin beside the row's figure (design note 61)
     - run
   * - W2
     - with some tap ratios (54/736) the core run's temperature sweep at ff_hot continued on a
       second DC solution, in which every rppd of the divider leaks about 0.1 nA to its
       substrate terminal
     - the table's smoothness check refused it (dvbe_d2_uv 151 uV; project row
       dvbe_table_smooth); the tap kept (2/27) sweeps smoothly at every corner (design note 61)
     - run
   * - W3
     - every operating point of the stability bench fell back to gmin stepping, a large share
       of CI's time
     - the bench's first guess carried from the last operating point; the clean clone's CI
       time, which ``make test`` prints (README; design note 62)
     - run

Cases found while putting chop_seq into the channel and drawing the last four cells (design notes 64 to 68)
------------------------------------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - finding
     - test or run that covers it
     - status
   * - X1
     - d_cosim that finds no compiled logic only warns ("mismatched XSPICE/co-simulator input
       counts: 4/0") and runs on with its outputs stuck: a channel deck could be judged with no
       logic acting
     - the warning is an error in both deck writers (model/blockruns.py, benches/ripple_eq.py);
       channel and channel_hold take their windows from ready's own rise, and gain, offset and
       ripple_eq print no figure unless rst_ana fell at 240 us (design note 64)
     - run
   * - X2
     - an XSPICE device lowers ngspice's trtol from 7 to 1 for the whole circuit, doubling the
       channel's run time
     - ``set xtrtol=7`` in the spice init of signoff/chopthermo.toml, which every run of the
       decks with chop_seq reads; the clean clone's CI time (README; design note 64)
     - run
   * - X3
     - the project's LU.b measurement took any P+ outside an n-well as a substrate tie, so the
       fixed npn13G2's own uncontacted ring read as a tie (2.1 um where the contacted ties were
       45 um away)
     - only contacted P+ counts (scripts/layout_rules.py), with a test case in
       tests/test_layout_rules.py; ``make rules`` on every drawn GDS (design note 68)
     - run
   * - X4
     - the lpf's rppd lines carried the model's default ps (0.18 um) where the PCell draws 0.9 um,
       which would have lengthened each leg by about 1 % once drawn
     - ps=0.9u with l shortened on the six lines; the lpf's own row (lowest pole) at five corners
       and the channel's rows (design note 66)
     - run
   * - X5
     - the drawn core's own row (dVBE / ((kT/q) ln 8) at 27 C, the tt transfer budget about the
       figure that 69/7 corrects) is met at the lock's corners by 0.005 % only and missed at
       three crossings with best-case HBT parameters: the core recentred in design note 61 sits
       0.48 % below the ratio's centre
     - ``make crossings`` (doc/crossings.md); the mend is to recentre the drawn ratio, not tried
     - open (signoff/pending: bjt_core_ratio_crossings)

Case found in the benches' simulator options (design note 70)
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 50 15

   * - id
     - finding
     - test or run that covers it
     - status
   * - G1
     - gmin = 1e-10 in the channel decks and the model's core run lifted the core's dVBE by 0.09
       to 0.23 %
     - gmin back to the kit's default; project row core_options_dvbe holds every deck's options
       within 0.01 %
     - fixed
