# chopthermo

A chopper-stabilised PTAT temperature front end, hard IP on IHP SG13G2 for automotive and
industrial controllers. A 1:8 npn13G2 pair (four units against 32) gives dVBE = nf (kT/q) ln 8;
a capacitively-coupled chopper instrumentation amplifier (CCIA) with a drawn gain
Cin/Cfb = 69/7 = 9.857 and a passive three-pole RC low-pass turn it into a differential output
of 1.79 mV/C: 0.418 V at -40 C, 0.538 V at 27 C, 0.713 V at 125 C. One supply, 1.08 to 1.32 V;
the 20 kHz chopping clock comes from outside. A later phase puts a second-order delta-sigma
converter behind it.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the whole channel works
in ngspice on transistors at typical and at the corners. All eight cells are drawn with the kit's
KLayout PCells (the bipolar core with the kit's fixed npn13G2 cell), one script each in layout/:
the PTAT reference, the bipolar core, the phase generator, the input and feedback chopper, the
capacitor array, the OTA's core and its common-mode sense, and the filter. Each passes DRC and
LVS in its own configuration and is judged there on its extracted netlist, and every
closed-loop bench simulates the eight extracted netlists together (the core's with selft=0 put
back, scripts/mend_selft.py). The sequencing logic chop_seq (rtl/chop_seq.sv) is synthesisable
SystemVerilog, judged in Icarus by a self-checking bench around the real-number model
(model/chopthermo.sv) and taken through the kit's stock OpenROAD flow; in every channel deck it
runs inside ngspice (its RTL in Icarus through d_cosim, the kit's buffers on transistors at its
outputs: benches/include/chop_seq.inc). The model takes its parameters from block runs at each
corner and is held against the extracted channel at typical. doc/datasheet.md is the reference
manual. signoff/pending lists every open item with its reason: the model's ccia block runs
still take the bench clock, not chop_seq (design note 64); the stretch figures not met (the
nonlinearity's 0.15 C at ss_cold; the offset's 30 uV); and three design budgets
(the ccia gain's flatness at ss; the core alone's bow, set against the ccia on purpose; the
model against the channel at 125 C; design notes 56, 61). Every row of the specification is
met at the five corners. The core's nonlinearity over mismatch is within the row with the
four-unit sink of design note 51 (`make core-mismatch`, outside CI).

## How it works

The figures in this section are schematic design figures from the blocks' development decks
(benches/dev/, `make dev`), at tt unless a corner is named; doc/blocks.md names the deck behind
most of them.

```
             vbp
  ptat_ref ───────> bjt_core ── vbe1, vbe8 ──> CHin ── xp, xn ──> Cin ──┐
     │ ibias                                                          gp, gn
     │                                          CHfb ── fp, fn ──> Cfb ──┤
     │                                           ^                       v
     └──────────────────────────────────────────────────────────────>  ota
                                                 │                       │ outp, outn
                                                 └───────────────────────┤
                                                                         └──> lpf ──> voutp, voutn
  clk, rst_n, hold, hold_ph ──> chop_seq ── chop ──> nog ──> p1 p1b p2 p2b ──> CHin, CHfb, ota's chopper
                                   ├── rst_ana ──> nog (all phases low), CHin and CHfb (outputs tied to
                                   │               their input), ota (straight path closed, outputs shorted)
                                   ├── rst_bias ──> ota (gp, gn to their bias), one period before rst_ana
                                   └──> ready
```

- **ptat_ref**: a weak-inversion MOS beta-multiplier, I = n VT ln 8 / R (R an 80 kOhm rppd),
  1 uA at 27 C, with a start-up that acts only while the loop sits at zero.
- **bjt_core**: PTAT PMOS mirrors (2 uA a side, L = 8 um) into diode-connected npn13G2, four
  units on vbe1 and 32 on vbe8, each its own instance. The kit's npn13G2 has nf = 1.018 and a
  temperature coefficient of nf (tnf = 1.5e-4/K) that bends dVBE by 2.8 % from -40 to 125 C
  (doc/blocks.md); a sink of
  four units on vbe1, driven from a tap at (1 - 2/27) of vbe8, takes a share of the current
  that grows as exp(-2 VBE8/(27 nf VT)) and cancels the bend, set past the core's own flattest
  point so that it also takes out the ccia gain's dip at the ss corners (design notes 51, 61;
  dVBE / ((kT/q) ln 8) = 1.0202 at 27 C, tt). The divider (27 units of 634 kOhm rppd, the tap
  two units below vbe8) also draws a CTAT bleed from vbe8 that takes out the remaining tilt.
- **nog, chopper**: a NOR-latch non-overlapping generator (14 ns dead time at tt) turns chop
  into p1, p1b, p2, p2b and drives three choppers on the same phases: CHin (the core's pair onto
  Cin), CHfb (the OTA's outputs onto Cfb), both transmission gates (W = 3u/6u, L = 0.13u) with a
  reset tie of both outputs to the input, and the ota's own output chopper at the cascode
  sources. p1 high is straight, p2 crossed. The chopper's PMOS halves sit in two n-wells (ports
  nwp, nwn): CHin ties each to the input its gates pass, so they have no body effect and their
  on-resistance no longer peaks at 27 C at slow process and 1.08 V (design note 61); CHfb ties
  both to vdd.
- **cap_array**: Cin = 69 and Cfb = 7 units of 73 fF cap_cmim, each its own instance: the drawn
  ratio 9.857 was set as 10 / 1.0255 plus the input loading of the core's impedance (4 f Cin
  (re1 + re8), with both sides' 12.9 kOhm: about 1.03 % at 20 kHz by the datasheet's
  chopping-frequency run; the plan's 0.5 % counted one side); the core recentred in design
  note 61 gives 1.0202, which moves the transfer by about -0.5 %.
- **ota**: folded cascode with a PMOS pair (400 um2 per device), chopped at the cascode sources,
  then a Miller-compensated common-source stage on each side (Cc 24 pF a side: GBW 189 to
  300 kHz over the five corners by the model bench's closed-loop run in the sign-off run of
  commit 0f48c84, low enough that the offset's ripple at the pseudo-resistor equilibrium stays
  small, second review S1), resistive-sense CMFB to vdd/2 (ota_cms), gp and gn biased by PMOS
  pseudo-resistors.
- **lpf**: rppd and cap_cmim ladder, three poles (1.12, 2.93, 8.55 MOhm a leg),
  |H(20 kHz)| = 0.874e-3 at tt (benches/dev/dev_lpf.sp, schematic; design note 57).
- **chop_seq** (rtl/chop_seq.sv): passes clk to the nog as chop (held at hold_ph while hold is
  high); releases the analog part 4 periods after rst_n rises, at a falling clk edge (the first
  phase is a whole p2), rst_bias one period before rst_ana; raises ready 46 periods after the
  analog release, drops it at once while hold is high and reruns the whole reset sequence when
  hold falls.

In the chop-averaged domain v(voutp) - v(voutn) = (Cin/Cfb)(vbe1 - vbe8). While rst_ana is high
the array is held at zero differential charge (design review R1); rst_n is released at 80 us in
the channel bench, after the reference has settled, and chop_seq, running inside ngspice,
releases rst_bias at 240 us and rst_ana at 290 us.

What changed from the 65 nm CCIA this is carried from: the DC servo loop is dropped (a dVBE
source has no electrode offset); the ripple-reduction loop gives way to the passive low-pass
(temperature moves slowly); the input chopper is a transmission gate (the inputs sit at 0.45 to
0.8 V, around mid-supply, where both halves conduct).

## Signals

| signal | direction | domain | meaning |
|---|---|---|---|
| vdd, vss | supply | | 1.08 to 1.32 V |
| clk | input | vdd | 20 kHz chopping clock, high: p1 (straight) |
| rst_n | input | vdd | low: reset (choppers open, array at zero charge); chop_seq releases the analog part 4 periods after it rises, rst_bias one period before rst_ana, at a falling clk edge |
| hold | input | vdd | high: the choppers stand still in phase hold_ph and ready falls; when it falls the whole reset sequence runs again |
| hold_ph | input | vdd | the phase held (1: p1, 0: p2) |
| ready | output | vdd | high 46 periods (2.3 ms) after the analog release; low in reset and while hold is high |
| voutp, voutn | output | analog | differential 10 (kT/q) ln 8: 1.79 mV/C; load 2 pF each; 25 MOhm differential output impedance (tt: the model bench's lpf run, sign-off run of commit 0f48c84) |

## Results

Figures from the whole sign-off run `signoff run signoff/chopthermo.toml` on the tree of commit
69e58c7 (2026-12-26 04:01, five corners; doc/results.md lists every run and figure; the
datasheet, doc/datasheet.md, gives them with their tags). Every deck that holds the core runs
with the kit's default gmin: the row core_options_dvbe holds each deck's options against it
(design note 70). In every closed-loop row
all eight drawn cells are their extracted layouts (capacitance only; the core's npn13G2 with
selft=0 put back), and chop_seq runs inside ngspice with the kit's buffers at its outputs; as
those buffers are kit cells with no drawn layout of the project's, the status column of
doc/results.md says "met on the schematic" for the decks that hold them. The model rows are the
real-number model's, with parameters from block runs on the same extracted netlists.

| row | limit | worst | where | simulated |
|---|---|---|---|---|
| transfer at typical, error against 10 (kT/q) ln 8 | within +-1 % | -0.510 % | tt, 125 C (-0.453 % at 27 C, -0.436 % at -40 C) | all cells extracted, chop_seq in ngspice |
| transfer at every corner | within +-2 % | -0.657 % | ss_hot (-0.286 % to -0.583 % at the others) | all cells extracted, chop_seq in ngspice |
| transfer after a hold and the rerun reset sequence (project row, review S2) | within +-1 % | -0.452 % | tt | all cells extracted, chop_seq in ngspice |
| supply current, averaged over whole periods | at most 40 uA | 21.2 uA | tt (the four output buffers in it; the logic's own 33.7 nA at typical from the flow's power report is not) | all cells extracted, chop_seq in ngspice |
| input-referred offset, \|mean\| + 3 sigma | within +-100 uV (stretch 30) | -34.0 uV | tt, 30 fixed-seed samples (stretch missed) | all cells extracted, chop_seq in ngspice |
| closed-loop gain against the drawn ratio 69/7 | within +-1.5 % | -0.726 % | ss_hot (-0.628 % over 30 mismatch samples) | all cells extracted, chop_seq in ngspice |
| OTA phase margin, choppers held in either phase | at least 55 deg | 90.2 deg | ss_cold (90.4 over 5 mismatch samples) | all cells extracted |
| CMFB phase margin | at least 55 deg | 76.0 deg | ff_cold (77.8 over 5 mismatch samples) | all cells extracted |
| PTAT reference settling after a 10 us ramp | at most 50 us | 1.60 us | ff_cold (1.13 us tt; the bench's largest step 100 ns, design note 69) | all cells extracted |
| ripple at the filter output, 3-sigma OTA offset | at most 90 uVpp | 62.1 uVpp | ff_cold | model (transistor run at ff_hot on the approach to the equilibrium: 30.5 uVpp, project row) |
| nonlinearity after the two-point trim, -40 to 125 C | at most 0.3 C (stretch 0.15) | 0.150 C | ss_cold (0.057 C tt, 0.149 C ss_hot, 0.147 C ff_hot and ff_cold, 0.146 C at ff and 1.08 V; stretch missed at ss_cold by 0.0003 C: design notes 61, 70) | model |
| model against the extracted channel (27 C; project rows at -40 and 125 C) | within +-0.36 mV | +0.206 mV | tt, 125 C (+0.105 mV at 27 C, +0.075 mV at -40 C) | model and all cells extracted |
| the model's dVBE table, largest second difference in 1 C steps (project row) | at most 1 uV | 0.209 uV | ss_cold and ss_hot | extracted core |
| the core's dVBE under each deck's simulator options against the kit's default gmin (project row) | within +-0.01 % | +0.0047 % | ss, -40 C (rshunt of the channel decks' options) | extracted reference and core |
| logic bench, reset test | 0 failures, 0 unknowns | 0, 0 | Icarus, RTL and synthesised netlist | logic |
| flow: setup, hold slack (5 % derate), violations | at least 0, 0, 0 | 24999 ns, 0.125 ns, 0 | slow and fast corners | stock OpenROAD flow |

Over 60 fixed-seed mismatch draws of the core (`make core-mismatch`, outside CI) the channel's
nonlinearity stays within the row: |mean| + 3 sigma 0.243 C, worst draw 0.291 C, schematic core
through the ccia's tables of `make bench B=model C=tt`, both on commit 69e58c7 (design note 70;
the datasheet; not run on the drawn core). The ccia's closed-loop gain over -40 to 125 C (the model bench's
tables in the same sign-off run) is flat within 0.019 % of its mean at tt, 0.024 % at ff and
0.037 % at ss, against a design budget of 0.03 % (signoff/pending, ccia_gain_flat).
The drawn cells in their own configurations, extracted, worst of five corners
(the clean clone's CI on 82cad99, the same figures as on 6368b35; no cell bench sets gmin):

| cell | row | limit | worst | where | size |
|---|---|---|---|---|---|
| ptat_ref | PTAT unit current at 27 C; its slope | 0.68 to 1.33 uA; 0.27 to 0.40 %/K | 0.859 uA (1.001 tt, 1.173 ff); 0.362 %/K | ss; ff | 120.3 x 44.1 um |
| bjt_core | dVBE / ((kT/q) ln 8) at 27 C | 1.01982 to 1.03007 | 1.01987 (1.02005 tt, 1.02032 ss) | ff | 172.4 x 229.3 um |
| nog | dead time, both ways | 5 to 50 ns | 9.58 ns (24.20 ns at ss_hot) | ff_cold | 61.8 x 11.7 um |
| chopper | on-resistance of one gate, 0.15 to 1.0 V, n-wells at vdd (as CHfb) | at most 37 kOhm | 29.06 kOhm (9.03 kOhm wired as CHin) | ss_cold | 15.3 x 23.6 um |
| cap_array | Cin/Cfb against 69/7 as each virtual ground sees it | within +-0.3 % | +0.050 % | ff_cold | 95.4 x 186.9 um |
| ota_core | open-loop DC gain | at least 86 dB | 92.85 dB | ff_hot (104.65 dB best) | 481.9 x 285.9 um |
| ota_cms | CM sense error, outputs 0.72 V apart | within +-5 mV | -0.0002 mV | ss_hot | 119.4 x 120.5 um |
| lpf | lowest pole, 2 pF per output | 618 to 1059 Hz | 625.2 Hz (935.1 Hz at ff_cold) | ss_hot | 436.1 x 189.8 um |

Each has zero DRC errors and an LVS match in `signoff run signoff/CELL.toml`; `make rules`
measures LU.b (contacted substrate ties only) and the wide-metal spacing on each GDS. The core's
row sits 0.005 % inside its window at ff: the core, recentred in design note 61 without
redrawing 69/7, uses almost all of the tt transfer budget by itself (design note 68). The
crossings of the specification's ranges (doc/crossings.md, `make crossings` outside CI, on
commit 98af489) give every block's shortest bench and the model bench their figures: no row is
missed there but the drawn core's own row at three crossings with best-case HBT parameters
(1.01963 against 1.01982; signoff/pending, bjt_core_ratio_crossings); the model's nonlinearity
is 0.146 C at most there (x_ff_hot_lo), within its stretch. The four planted faults are caught
(the sign-off run on 69e58c7): CHfb's
phases swapped (gain row, -99.2 % at ff_hot), the curvature sink's tap from the wrong end of its
divider, in the schematic and the drawn core alike (the model's nonlinearity row, 1.32 C at
ss_cold), rst_bias released with rst_ana (logic bench, 11 failures), cap_array's row-0 top
plates open (LVS).

## Use

    make sim     # the whole channel on transistors at typical; prints the transfer
    make test    # what CI runs: source checks, the drawn cells' GDS, the layout-rule measurements,
                 # `signoff run` on each configuration, the pending list, the scripts' tests

`make bench B=gain C=ss_hot` runs one sign-off bench at one corner; `make flow` runs chop_seq
through the stock flow into build/flow/ (and writes its routed netlist as kit cells);
`make logic` runs the Icarus benches; `make core-mismatch` the nonlinearity over 60 mismatch
draws of the core (outside CI; after `make bench B=model C=tt`, whose tables it uses); `make plots SWEEP=... RIPPLE=...` the datasheet's curves from the
model bench's CSV files; `make dev B=dev_nog C=tt` one
of the blocks' development decks. `make layout` builds build/gds/CELL.gds of each drawn cell from
layout/CELL.py; `make rules` measures LU.b and the wide-metal spacing rules on them;
`make pictures` writes doc/layout/CELL.png; `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges, the model bench first (outside CI, about 20 minutes on 8 cores) and
writes doc/crossings.md; `make results` writes doc/results.md from the last sign-off run of a
committed state. `.ci/run` installs what it uses and calls `make test`.
A clean clone's `.ci/run` on 8 cores (commit 82cad99, empty HOME, five corners) took 2352 s
in `make test`: chopthermo 2291 s (spec 1928 s, faults 363 s), with the cells' own
configurations run beside it (bjt_core 10 s, cap_array 14, chopper 18, lpf 12, nog 21, ota_cms
31, ota_core 24, ptat_ref 16 s). That is over the 1,500 s that the project allows it
(signoff/pending, ci_time): on the same machine a clean clone of the tree before the gmin change
(commit 580293f), run the same way just after, took 2267 s, where the CI of that commit had
taken 1274 s; the runs measured old against new (channel at tt, ripple_eq, the model bench at
ss_cold) took within 3 % of their former CPU time (design note 70).

The project needs **signoff**, the sign-off tool installed on this machine (`signoff help`):
`make test` runs `signoff run` whole on each configuration in signoff/ and prints the time each
took. Only a last line **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failing item is
listed in signoff/pending with its reason. It also needs ngspice 45, Magic, Netgen, KLayout with
its Python module ($PYTHON_EXE), Icarus Verilog, Yosys, OpenROAD with the flow in FLOW_HOME and
the IHP SG13G2 kit under PDK_ROOT.

## Files

- blocks/: one subcircuit per file (ptat_ref, bjt_core, nog, chopper, cap_array, ota_core,
  ota_cms, lpf), and the levels above: ccia.sp (with the ota as ota_core and ota_cms),
  chopthermo_ana.sp (the analog channel, which decks include) and chopthermo.sp (the IP: chop_seq
  and the analog channel).
- rtl/chop_seq.sv: the sequencing logic; tb/ its self-checking bench around the model and its
  reset test; flow/ the stock OpenROAD flow's configuration, constraints and scripts.
- model/: chopthermo.sv, the real-number model; tb_model.sv, its run over temperature;
  blockruns.py and runs/*.sp, the block runs that give its parameters.
- benches/: the sign-off benches as plain ngspice decks (channel, channel_hold, offset, gain,
  stability, startup, ripple_eq) and command benches (ripple_eq.py, model.py, agreement.py,
  logic.py, flow.py); benches/cells/ the drawn cells' own benches; benches/dev/ the development
  and datasheet decks (`make dev`); benches/include/ what the decks share (chop_seq.inc: the
  logic inside ngspice, compiled by `make cosim`).
- layout/: one KLayout Python script per drawn cell (ptat_ref, bjt_core, nog, chopper,
  cap_array, ota_core, ota_cms, lpf) and draw.py, the drawing calls they share.
- signoff/: chopthermo.toml (cells, benches, the project's own rows), one configuration per drawn
  cell, include/ (the drawn cells' corners, the crossings), the locked limits and the pending list.
- scripts/: measure.py (chop average over whole periods, peak to peak, settling time, two-point
  trim and its nonlinearity, worst case, |mean| + 3 sigma: used by the model bench and the
  plots), gen_cap_array.py (writes blocks/cap_array.sp and benches/include/ratio.inc),
  flow_netlist.py (the flow's routed netlist as kit cells), datasheet_plots.py, layout_rules.py,
  layout_png.py, crossings.py, results.py, mend_selft.py (selft=0 back on the extracted core's
  npn13G2, design review R17).
- tests/: the scripts' tests; tests/faults/ the planted faults that the sign-off applies to a copy;
  tests/cases/ the inputs the tests use.
- doc/: datasheet.md (the reference manual), plots/ (its curves, `make plots`),
  design-notes.md (each design failure, its cause and fix), blocks.md (the blocks'
  derivations), design_review.rst (the review findings and the run that covers each),
  crossings.md, results.md, layout/ (pictures of the drawn cells).
