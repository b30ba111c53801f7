# chopthermo: chopper-stabilised PTAT temperature front end (IHP SG13G2)

Hard IP: a 1:8 npn13G2 pair, a capacitively-coupled chopper instrumentation amplifier (CCIA) and
a passive three-pole low-pass give a differential output of 10 (kT/q) ln 8 = 1.792 mV/C, from
0.418 V at -40 C to 0.713 V at 125 C, on one 1.08 to 1.32 V supply. The 20 kHz chopping clock
comes from outside; a later phase puts a second-order delta-sigma converter behind it.

## How the figures here are tagged

Every figure says what it was simulated on and which run gave it:

- **model**: the real-number SystemVerilog model of the channel (model/chopthermo.sv), run in
  Icarus with parameters from block runs at the same corner (the model bench: ptat_ref and
  bjt_core over -40 to 125 C; the ccia with its real core at -40, 27 and 125 C, inputs
  straight and swapped; the lpf's poles; the closed loop's crossover and feedback factor); the
  block runs hold the drawn cells extracted.
- **schematic**: the hand-written SPICE subcircuits of blocks/ on the kit's devices, with
  junction areas and estimated wire loads.
- **extracted**: the eight drawn cells (ptat_ref, bjt_core, nog, chopper, cap_array, ota_core,
  ota_cms, lpf) as their extracted layouts (capacitance only; the core's npn13G2 with selft=0
  put back, scripts/mend_selft.py, design review R17). In every closed-loop run all eight are
  extracted; the wire loads between the cells are still estimates (blocks/chopthermo_ana.sp),
  as the macro is not drawn.

The specification table is filled from the whole sign-off run `signoff run
signoff/chopthermo.toml` on the tree of commit 69e58c7 (2026-12-26 04:01, five corners;
doc/results.md lists every run), with the kit's default gmin in every deck (design note 70).
The characterisation figures below come from development decks (benches/dev/dev_ds_channel.sp,
dev_ds_zout.sp, dev_noise.sp) run outside CI through `signoff sim build/dev.toml BENCH`
(build/dev.toml is what `make dev` writes), each section naming its run. The supply and
chopping-frequency runs are from commit 69e58c7, with all eight cells extracted. The output
impedance, start-up and noise runs are from commit f3a76fa with the present filter (design note
57), before design note 61 put CHin's PMOS wells on its inputs and moved the core's curvature
tap; they were not rerun (the output impedance and the filter's settling hold the lpf alone; the
noise run holds the core of that time, taken with the kit's default gmin).

## Block diagram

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
  clk, rst_n, hold, hold_ph ──> chop_seq ── chop, rst_ana, rst_bias ──> nog ──> p1 p1b p2 p2b
                                   │                                    (CHin, CHfb, the ota's
                                   └──> ready                            output chopper)
```

- **ptat_ref**: weak-inversion MOS beta-multiplier, 1 uA at 27 C (R = 80 kOhm rppd), with a
  start-up that acts only while the loop sits at zero.
- **bjt_core**: PTAT PMOS mirrors (two units, 2 uA, a side; L = 8 um) into diode-connected
  npn13G2, each unit its own instance: four units on vbe1 (0.5 uA each) and 32 on vbe8 (62.5 nA
  each), a 1:8 density ratio: dVBE = vbe1 - vbe8. A curvature sink of four npn13G2 units, their
  collectors on vbe1 and their bases on a tap at (1 - 2/27) of vbe8, cancels the bend that the
  kit's temperature coefficient of nf gives dVBE, set past the core's own flattest point so that
  it also takes out the ccia gain's dip at the ss corners (design notes 51, 61). The tap's
  divider, 27 units of 634 kOhm rppd (17.1 MOhm) across vbe8, draws a bleed that takes out the
  remaining tilt.
- **nog**: NOR-latch non-overlapping generator: chop into p1, p1b, p2, p2b, two long-L inverters
  per phase for the dead time (extracted, its own bench with the choppers' gates and 31 fF a
  phase as the load: 14.3 ns at tt, 9.6 ns at ff_cold to 24.2 ns at ss_hot, `signoff run
  signoff/nog.toml`); rst_ana holds every phase low.
- **CHin, CHfb**: transmission-gate choppers (W = 3u/6u, L = 0.13u), each with a reset tie of both
  outputs to its input; the ota carries a third chopper at its cascode sources. p1 high:
  straight; p2 high: crossed. The PMOS halves sit in two n-wells: CHin ties each to the input
  its gates pass (no body effect, design note 61), CHfb ties both to vdd.
- **cap_array**: Cin = 69 and Cfb = 7 units of 73 fF cap_cmim, each unit its own instance, top
  plates on gp and gn; common centroid with dummies.
- **ota**: folded cascode with a PMOS input pair (400 um2 a device), chopped at its cascode
  sources, then a Miller-compensated common-source stage on each side (Cc 24 pF a side),
  resistive-sense CMFB to vdd/2 (ota_cms), gp and gn biased by PMOS pseudo-resistors and tied to
  their bias while rst_bias is high.
- **lpf**: rppd and cap_cmim ladder, three poles, 12.6 MOhm a leg (1.12, 2.93 and 8.55 MOhm),
  one bent rppd a leg a section with the cap_cmim over them: lowest pole 762 Hz at tt, 625 Hz at
  ss_hot, 935 Hz at ff_cold, |H(20 kHz)| = 0.871e-3 at tt and 1.60e-3 at ff_cold (extracted,
  `signoff run signoff/lpf.toml`; design notes 57, 66).
- **chop_seq**: the sequencing logic, rtl/chop_seq.sv (synthesisable SystemVerilog): the
  phases' clock chop, the reset order (rst_bias one clock period before rst_ana) and ready. It
  is judged in Icarus on the RTL and on the synthesised netlist and taken through the kit's
  stock OpenROAD flow (74 standard cells). In the transistor runs of the channel its RTL runs
  inside ngspice (d_cosim with Icarus) and drives the analog channel through the kit's
  standard-cell buffers on transistors (design note 64; below).

In the chop-averaged domain v(voutp) - v(voutn) = (Cin/Cfb) (vbe1 - vbe8).

Layouts of the drawn cells (`make pictures`): [ptat_ref](layout/ptat_ref.png) 120.3 x 44.1 um,
[bjt_core](layout/bjt_core.png) 172.4 x 229.3 um, [nog](layout/nog.png) 61.8 x 11.7 um,
[chopper](layout/chopper.png) 15.3 x 23.6 um, [cap_array](layout/cap_array.png) 95.4 x 186.9 um,
[ota_core](layout/ota_core.png) 481.9 x 285.9 um, [ota_cms](layout/ota_cms.png)
119.4 x 120.5 um, [lpf](layout/lpf.png) 436.1 x 189.8 um (0.083 mm2, over the plan's 0.07:
design note 66). The macro that places them and chop_seq is not drawn yet.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdd | supply | | 1.08 to 1.32 V |
| vss | ground | | |
| clk | input | vdd | chopping clock, 20 kHz nominal (sensitivity below); high: phase p1 (straight) |
| rst_n | input | vdd | active-low reset: while low every phase is off, CHin and CHfb tie their outputs to their inputs (zero differential charge on the array), gp and gn sit at their bias. Release it after the supply and the reference have settled (the reference settles within 50 us of the end of a 10 us supply ramp: specification table) |
| hold | input | vdd | high: the choppers stop in phase hold_ph; ready drops. When hold falls the whole reset sequence runs again |
| hold_ph | input | vdd | the phase held while hold is high (1: p1, straight; 0: p2, crossed) |
| ready | output | vdd | high 46 clk periods (2.3 ms) after the analog release, which comes 4 periods after rst_n rises: by the filter's step response the output is then within 0.1 C of its final value at every simulated corner (0.09 C at ss_hot, 125 C); low in reset and while hold is high (see Start-up and ready) |
| voutp, voutn | output | analog | differential output, 10 (kT/q) ln 8 = 1.792 mV/C; common mode vdd/2; output impedance 25 MOhm differential at tt, 28 MOhm at ss_hot (see Output impedance and loading); specified with 2 pF per output to vss |

While held (hold high), the output moves by the OTA's offset over the feedback factor (design
review R9): the hold case of the channel bench (`channel_hold tt`, choppers held in p2 for six
periods, all cells extracted, chop_seq in ngspice with hold from its pin; sign-off run on commit
69e58c7) saw the OTA output move by 3.64 mV, about 2.0 C once it reaches the filter output; ready is low for that reason, and when
hold falls chop_seq runs the whole reset sequence again before counting ready anew (second
review S2; the transfer afterwards is a row of the table below).

The logic, chop_seq (rtl/chop_seq.sv), passes clk to the phase generator as chop, held at
hold_ph while hold is high (hold is synchronised by two flops: it takes effect within three
periods, and a hold shorter than two periods may be missed, though ready still drops at once);
it releases rst_bias (the OTA's input bias ties) one clock period before rst_ana (the plates
and the phases), both on a falling clk edge, so the first phase after a release is a whole p2.
In the sign-off's transistor runs the RTL runs inside ngspice (d_cosim with Icarus): clk, rst_n,
hold and hold_ph enter it at vdd/2, and its outputs drive the channel through the kit's
sg13g2_buf_2 and sg13g2_buf_4 on transistors (benches/include/chop_seq.inc, design note 64). Its
74 routed cells are not on transistors in those runs (design note 45); the model bench's ccia
block runs still take the bench clock (signoff/pending). The logic's own supply current, from
the flow's power report with the clock at 20 kHz and rst_n, hold and hold_ph still (flow/sta.tcl;
the flow bench prints it), is 33.7 nA at typical (1.2 V, 25 C), 81.7 nA at the slow corner
(1.08 V, 125 C) and 48.2 nA at the fast one (1.32 V, -40 C) (`python3 benches/flow.py` on
commit 3d06c26's tree).

## Operating conditions

| quantity | range | note |
|---|---|---|
| supply vdd | 1.08 to 1.32 V | one supply |
| temperature | -40 to 125 C | |
| clk | 20 kHz, 50 % duty | the transfer moves with the frequency (below); edges from a 1 kOhm source with 5 ns edges in every bench |
| load on each output | 2 pF to vss, high-impedance (MOS gate) | see Output impedance and loading for what more a next stage may add |
| corners simulated | tt (1.2 V, 27 C); ss, 1.08 V, -40 C, wcs passives; ss, 1.08 V, 125 C, wcs; ff, 1.32 V, 125 C, bcs; ff, 1.32 V, -40 C, bcs | the sign-off's corners; the crossings of these ranges are in doc/crossings.md |

## Transfer

    v(voutp) - v(voutn) = 10 (k T / q) ln 8 = 1.7919 mV/K x T

| temperature | ideal output |
|---|---|
| -40 C | 417.79 mV |
| 27 C | 537.85 mV |
| 125 C | 713.45 mV |

The chop-averaged output is the filter output averaged over whole chopping periods. The bipolar
core, unloaded, gives dVBE = 1.020 (kT/q) ln 8 at 27 C (tt, schematic: r27_7, the shipped core's
ratio, of benches/dev/dev_core_sink.sp; doc/blocks.md): the kit's npn13G2 has nf = 1.018, and the
curvature correction in bjt_core adds its own share. The drawn ratio Cin/Cfb = 69/7 = 9.857 was
set when the core gave 1.0255, so the transfer sits 0.44 to 0.51 % below 10 (kT/q) ln 8 at tt
(specification table; see What changed from the 65 nm CCIA).
The transfer's error against the ideal line, at typical and at every corner, is in the
specification table.

**Two-point trim.** Read the output at two known temperatures T1 and T2 (the design assumes the
ends, -40 C and 125 C), then

    T = T1 + (V - V1) (T2 - T1) / (V2 - V1)

The residual after this trim is the nonlinearity row of the specification table (model, -40 to
125 C; limit 0.3 C, stretch 0.15 C). The bipolar core is set to bow against the ccia: at slow
process and 1.08 V the ccia's closed-loop gain still dips by about 0.04 % in the middle of the
range (the model bench's gain tables; 0.07 % before CHin's PMOS wells went onto its inputs,
design notes 59 and 61), and the core's curvature sink is set past the core's own flattest
point so that the two cancel in part (design notes 51 and 61, doc/blocks.md). The schematic
core alone therefore leaves 0.11 C after its own trim at tt and 0.15 C at ff_hot
(benches/dev/dev_core_sink.sp). Where the gain does not dip (fast process, and 1.32 V) the
core's bow is left: 0.147 C at ff_hot and ff_cold. The largest nonlinearity, 0.150 C, falls at
ss_cold, where the stretch, 0.15 C, is missed by 0.0003 C; it is met at every other corner and
at ff with 1.08 V (specification table, signoff/pending).

Over mismatch: `make core-mismatch` (benches/dev/dev_core_mc.sp, 30 copies of the reference
and the core in one deck, two fixed-seed runs, so 60 draws at tt, schematic;
benches/dev/core_mc_summary.py puts each draw's dVBE through the ccia's gain and offset
tables of the model bench's run at tt, `make bench B=model C=tt`) gave the channel's
nonlinearity with the core's mismatch as |mean| + 3 sigma 0.243 C (mean 0.101 C, sigma 0.047 C,
worst draw 0.291 C; both runs on commit 69e58c7, design note 70), within the row's 0.3 C; the
core alone 0.329 C (mean 0.129 C: its nominal bow is deliberate, above). The ccia's own mismatch is not in these figures. With
the single-unit sink of before (design note 49) the same runs gave 0.483 C for the channel.

Curves (tag: model), written by `make plots SWEEP=... RIPPLE=...` (scripts/datasheet_plots.py)
from the CSV files of the model bench in the sign-off run on commit 69e58c7: the transfer and
the nonlinearity at ss_cold (the worst corner for it), the ripple at ff_cold (the worst corner
for it):

- ![transfer](plots/transfer.png) output against temperature, with the ideal line;
- ![nonlinearity](plots/nonlinearity.png) error after the two-point trim, in C;
- ![ripple](plots/ripple.png) filter-output ripple over two chopping periods.

## Specification

Limits from signoff/chopthermo.limits.toml (the specification's rows, locked) and the project's
own rows from signoff/chopthermo.toml. Each figure comes from the whole sign-off run, which also
names the corner or sample where the worst case fell. Rows marked stretch are printed and gate
nothing. "All cells extracted" means the eight drawn cells as their extracted layouts, the
core's with selft=0 put back; "chop_seq in ngspice" means its RTL in Icarus through d_cosim with
the kit's buffers on transistors at its outputs (the sign-off's status reads "met on the
schematic" for those decks, as the buffers are kit cells with no drawn layout of the project's).

| row | limit | figure | tag (what the row is simulated on) |
|---|---|---|---|
| Temperature transfer at typical, error against 10 (kT/q) ln 8 (-40, 27, 125 C) | -1 to +1 % | -0.510 % worst (tt, 125 C; -0.453 % at 27 C, -0.436 % at -40 C) | transistors: all cells extracted, chop_seq in ngspice (bench channel) |
| Temperature transfer at every corner, error against 10 (kT/q) ln 8 | -2 to +2 % | -0.657 % worst (ss_hot; -0.583 % ss_cold, -0.374 % ff_hot, -0.286 % ff_cold) | transistors: all cells extracted, chop_seq in ngspice (bench channel) |
| Supply current, averaged over whole chopping periods (tt) | at most 40 uA | 21.16 uA (the analog channel and chop_seq's four output buffers; the logic's own 33.7 nA at typical, from the flow's power report, on top) | transistors: all cells extracted, chop_seq in ngspice (bench channel); the logic's current from the flow bench |
| Residual input-referred offset before trim, chop-averaged, \|mean\| + 3 sigma (tt, 30 samples) | -100 to +100 uV | -34.0 uV (\|mean\| + 3 sigma; samples from -26.9 to +15.7 uV) | transistors: all cells extracted, chop_seq in ngspice (bench offset) |
| Closed-loop gain against its capacitor ratio | -1.5 to +1.5 % | -0.726 % worst (ss_hot) | transistors: all cells extracted, chop_seq in ngspice (bench gain) |
| OTA phase margin in the closed loop, choppers held in either phase | at least 55 deg | 90.2 deg worst (ss_cold) | transistors: all cells extracted, phases held (bench stability) |
| Common-mode feedback loop phase margin, choppers held in either phase | at least 55 deg | 76.0 deg worst (ff_cold) | transistors: all cells extracted, phases held (bench stability) |
| PTAT reference: time after the end of a 10 us supply ramp to stay within 1 % of final | at most 50 us | 1.60 us worst (ff_cold; 1.13 tt, 0.47 ss_cold, 0.41 ss_hot, 0.94 ff_hot; largest step 100 ns, design note 69) | transistors: extracted reference, core and ota (bench startup) |
| Chopping ripple at the filter output with 3-sigma OTA offset | at most 90 uV (0.05 C) | 62.1 uVpp worst (ff_cold; 27.7 tt, 19.0 ss_cold, 12.2 ss_hot, 49.6 ff_hot) | model, on the extracted OTA's output ripple |
| Temperature nonlinearity after a two-point trim, -40 to 125 C | at most 0.3 C | 0.150 C worst (ss_cold; 0.057 tt, 0.149 ss_hot, 0.147 ff_hot and ff_cold) | model |
| Model against extracted transistors, chop-averaged output (tt) | -0.36 to +0.36 mV (0.2 C) | +0.105 mV (model 535.52 mV, transistors 535.41 mV, 27 C) | model and transistors (bench agreement) |
| Residual input-referred offset, stretch | -30 to +30 uV | -34.0 uV: missed (30.6 uV with four cells drawn, design note 61) | as the offset row |
| Temperature nonlinearity after a two-point trim, stretch | at most 0.15 C | 0.150 C: missed at ss_cold by 0.0003 C, met at tt, ss_hot, ff_hot and ff_cold (design notes 61, 70) | model |
| Self-checking bench of the logic around the channel model: failed checks | 0 | 0 | chop_seq RTL with the model (Icarus) |
| Reset test in Icarus: outputs unknown after reset | 0 | 0 (RTL and synthesised netlist) | chop_seq RTL (Icarus) |
| Worst setup slack at the slow corner, 5 % derate | at least 0 ns | 24999 ns (50 us clock) | chop_seq through the kit's stock OpenROAD flow |
| Worst hold slack at the fast corner, 5 % derate | at least 0 ns | 0.125 ns | chop_seq through the kit's stock OpenROAD flow |
| Routing and DRC violations after the stock flow | 0 | 0 | chop_seq through the kit's stock OpenROAD flow |
| Filter-output ripple on the approach to the pseudo-resistor equilibrium from above, 0.63 mV OTA offset, 3.5 ms from release, ff_hot (project row, second review S1) | at most 90 uV | 30.5 uVpp, still falling by 2.5 % over the last 1 ms (OTA square wave 19.4 mVpp, against the model equation's 27.5 at ff_hot; released at 240 us by chop_seq; 29.8 uVpp and 18.85 mVpp at 8 ms with the release at 90 us from bench sources, design note 58) | transistors: all cells extracted, chop_seq in ngspice (bench ripple_eq) |
| Chopped OTA offset applied by that run, from a DC run of the ota with the same shift, ff_hot (project row) | at least 0.59 mV | 0.632 mV | transistors: extracted ota (bench ripple_eq) |
| Model against extracted transistors at -40 C and at 125 C, tt (project rows) | -0.36 to +0.36 mV | +0.075 mV at -40 C, +0.206 mV at 125 C (design note 56) | model and transistors (bench agreement) |
| Temperature transfer after a hold of six periods and the rerun reset sequence, tt (project row, second review S2) | -1 to +1 % | -0.452 % | transistors: all cells extracted, chop_seq in ngspice, hold from the bench's hold pin (bench channel_hold) |
| Temperature nonlinearity after a two-point trim at ff and 1.08 V, ff_hot's passives and temperature (project row; its stretch row 0.15 C) | at most 0.3 C | 0.146 C (stretch met) | model |
| Largest second difference of the model's dVBE table in 1 C steps (project row) | at most 1 uV | 0.209 uV worst (ss_cold and ss_hot) | extracted core (the model bench's core run) |
| Shift of the core's dVBE by the simulator options of any deck against the kit's default gmin, at tt, ss and ff, -40, 27 and 125 C (project row, design note 70) | -0.01 to +0.01 % | +0.0047 % worst (ss, -40 C: rshunt = 1e12 of the channel decks' options) | extracted reference and core (bench core_options) |
| Closed-loop gain against the drawn ratio 69/7, every one of 30 fixed-seed mismatch samples, tt (project row) | -1.5 to +1.5 % | -0.628 % worst (sample 27) | transistors: all cells extracted, chop_seq in ngspice (bench gain) |
| OTA phase margin, choppers held in either phase, every one of 5 fixed-seed mismatch samples, tt (project row) | at least 55 deg | 90.4 deg worst (sample 2) | transistors: all cells extracted, phases held (bench stability) |
| CMFB phase margin, choppers held in either phase, every one of 5 fixed-seed mismatch samples, tt (project row) | at least 55 deg | 77.8 deg worst (sample 4) | transistors: all cells extracted, phases held (bench stability) |

## The model

model/chopthermo.sv reads like its equations: v_ota = G(T) dVBE(T) + Voff(T), reached with the
closed loop's time constant after the release, plus the OTA output's ripple (the spike shape of
one period from a ccia run and the equilibrium square wave of the 3-sigma offset, A = Vos x GBW
x T/2, second review S1), then three real poles and the output loading. The logic in it is
rtl/chop_seq.sv as written. Parameters per corner, from the model bench's own block runs in the
sign-off run on commit 69e58c7 (all eight cells extracted; the ccia runs' chop average with
the lpf's charging extrapolated out, 133 to 228 uV of OTA output taken at the corners'
temperatures, design note 56; their clock and reset still from the bench, signoff/pending):

| corner | G at the corner's temperature | Voff | GBW (fc / beta) | equilibrium square wave | lowest filter pole | nonlinearity | ripple |
|---|---|---|---|---|---|---|---|
| tt (27 C) | 9.760 | -0.010 mV | 238.7 kHz | 23.6 mVpp | 762 Hz | 0.057 C | 27.7 uVpp |
| ss_cold (-40 C) | 9.741 | -0.018 mV | 222.5 kHz | 22.0 mVpp | 645 Hz | 0.150 C | 19.0 uVpp |
| ss_hot (125 C) | 9.737 | +0.101 mV | 189.0 kHz | 18.7 mVpp | 625 Hz | 0.149 C | 12.2 uVpp |
| ff_hot (125 C) | 9.780 | +0.055 mV | 277.8 kHz | 27.5 mVpp | 908 Hz | 0.147 C | 49.6 uVpp |
| ff_cold (-40 C) | 9.784 | -0.006 mV | 299.7 kHz | 29.7 mVpp | 936 Hz | 0.147 C | 62.1 uVpp |
| ff_hot at 1.08 V (125 C) | 9.775 | +0.060 mV | 267.9 kHz | 26.5 mVpp | 908 Hz | 0.146 C | 48.1 uVpp |

The equilibrium cannot be reached in a run at four corners (Rps x Ctot is 0.4 s and more), so
the model takes the square wave from the equation at every corner; the transistor run at ff_hot
(bench ripple_eq, 3.5 ms on the approach from above, design note 58) gave 19.4 mVpp against the
equation's 27.5 mVpp and 30.5 uVpp at the filter output against the model's 49.6 uVpp: the
equation bounds it. The nonlinearity is what is left of two bows set against each other: at
slow process and 1.08 V, G dips by about 0.04 % in the middle of the range (0.07 % before CHin's
wells went onto its inputs, design notes 59 and 61), and the core's dVBE, set past its own
flattest point, bows the other way by 0.11 C at tt (design notes 51, 61); at fast process G
falls nearly linearly with temperature (within 0.024 % of its mean), so the core's bow is what
is left there. The gain tables' largest deviation from their mean is 0.019 % at tt, 0.037 % at
ss and 0.024 % at ff (0.026 % at ff and 1.08 V), against the design budget of 0.03 %
(signoff/pending, ccia_gain_flat).

Each drawn cell also has its own configuration (signoff/ptat_ref.toml, bjt_core.toml,
nog.toml, chopper.toml, cap_array.toml, ota_core.toml, ota_cms.toml, lpf.toml) with zero DRC
errors, an LVS match and its rows on the cell alone; the README's table of the drawn cells
gives their figures from the same CI run.

## Sensitivity to the supply

Run: `signoff sim build/dev.toml dev_ds_channel --corner tt --at vdd=1.08,1.2,1.32` (commit
69e58c7; tag: all eight cells extracted). The channel at tt, 27 C, from a 10 us supply ramp,
rst_n released at 80 us (rst_bias and rst_ana together, from inverters on rst_n in place of
chop_seq), the output averaged over 2.5 to 2.7 ms (four whole periods, 2.42 to 2.62 ms after the
release: after ready's 46 periods, as in the channel bench).

| vdd | chop-averaged output | error against 10 (kT/q) ln 8 | supply current |
|---|---|---|---|
| 1.08 V | 535.288 mV | -0.476 % | 20.23 uA |
| 1.20 V | 535.416 mV | -0.452 % | 21.16 uA |
| 1.32 V | 535.516 mV | -0.433 % | 22.05 uA |

Supply sensitivity of the transfer: +0.95 mV/V, or +0.53 C/V at 1.792 mV/C (end points; the two
halves give 1.07 and 0.83 mV/V). Over the whole supply range the output moves by 0.23 mV
(0.13 C). The run does not separate the paths; the bipolar core's mirrors, whose VSD is
vdd - VBE, are the one the design budgets (VT / VA, L = 8 um). At 1.2 V the deck gives the
channel bench's figure (-0.452 % against -0.453 %), though it releases the analog part from
inverters and not through chop_seq.

## Sensitivity to the chopping frequency

Run: `signoff sim build/dev.toml dev_ds_channel --corner tt --at fch=16k,25k` and the 20 kHz
run above (commit 69e58c7; tag: all eight cells extracted). The same deck with the clock period
1/fch, rst_n released in the middle of a p1 half period, the output averaged over the whole
periods in the last 200 us before 2.7 ms (three at 16 kHz, four at 20 kHz, five at 25 kHz). The
window is set by time, not by ready's count: at 16 kHz ready's 46 periods would end 2.88 ms
after the release, after the run; the filter's settling (Start-up and ready) does not depend on
fch.

| fch | chop-averaged output | error against 10 (kT/q) ln 8 | supply current |
|---|---|---|---|
| 16 kHz | 536.529 mV | -0.245 % | 21.16 uA |
| 20 kHz | 535.416 mV | -0.452 % | 21.16 uA |
| 25 kHz | 534.024 mV | -0.711 % | 21.16 uA |

Chopping-frequency sensitivity of the transfer at tt, 27 C: -0.278 mV/kHz, or -0.155 C/kHz
(-0.052 % of the output per kHz), the same on both intervals (-1.113 mV from 16 to 20 kHz,
-1.392 mV from 20 to 25 kHz). The slope fits the loading of the core by the chopped input
capacitors: each half period Cin is recharged through the core's source resistance, an average
loss of 4 f Cin (re1 + re8), with re = VT / 2 uA = 12.9 kOhm on each side: 4 x 5.05 pF x 25.9 kOhm
= 0.052 % per kHz. Extrapolated to zero frequency the output would be 540.98 mV, 1.04 % higher
(the loss at 20 kHz is 1.03 % of that); the drawn ratio takes that loss in at 20 kHz. A clock held
within 1 % of 20 kHz keeps the transfer within 0.06 mV (0.03 C). The duty cycle was not varied.

## Output impedance and loading

Run: `signoff sim build/dev.toml dev_ds_zout --corner tt,ss_cold,ss_hot,ff_hot,ff_cold` (commit
f3a76fa with the deck as changed here; tag: schematic, as the lpf is not drawn). The lpf driven
as the channel drives it, from each OTA output through 3 kOhm (the OTA's open-loop output
impedance; the closed loop's is lower, and either is under 0.03 % of the filter's).

| corner | \|Zout\| differential, 1 Hz | \|Zout\| differential, 1 kHz (phase) | one output to vss, 1 Hz | \|H(20 kHz)\| with 2 pF loads |
|---|---|---|---|---|
| tt | 25.2 MOhm | 18.1 MOhm (-37 deg) | 12.6 MOhm | 0.874e-3 |
| ss_cold | 27.5 MOhm | 18.3 MOhm (-40 deg) | 13.7 MOhm | 0.529e-3 |
| ss_hot | 28.3 MOhm | 18.6 MOhm (-41 deg) | 14.1 MOhm | 0.483e-3 |
| ff_hot | 23.2 MOhm | 17.8 MOhm (-33 deg) | 11.6 MOhm | 1.47e-3 |
| ff_cold | 22.5 MOhm | 17.5 MOhm (-33 deg) | 11.2 MOhm | 1.61e-3 |

At low frequency the output is the filter's series resistance, 12.6 MOhm a leg at tt (1.12 +
2.93 + 8.55 MOhm), so the next stage must be a high-impedance input.

**Resistive load.** A resistance RL from each output to vss divides the output by
Zse / (Zse + RL), Zse the one-output impedance above (14.1 MOhm at ss_hot, the largest):

| gain error | RL from each output to vss, at least | R across the outputs, at least |
|---|---|---|
| 0.1 % | 14.1 GOhm | 28.3 GOhm |
| 0.01 % | 141 GOhm | 283 GOhm |

Untrimmed, a gain error e moves the reading by e x T, T in kelvin (0.1 % is 0.4 K at 125 C); the
two-point trim removes it as long as the load holds still. A switched-capacitor input that
samples with Cs at fs draws like a resistor of 1 / (fs Cs): for 0.1 % at ss_hot, fs Cs must stay
under 7e-11 S (1 pF sampled at 70 Hz). A delta-sigma converter behind this front end needs a
buffer or an input of that order.

**Capacitive load.** Extra capacitance on each output (beside the 2 pF of the specified load)
only lowers the ripple (the last pole moves down) but slows the settling after release. The
filter's response to the largest output step (0 to 713.5 mV, the output at 125 C) with cx more
on each output:

| corner | cx | \|H(20 kHz)\| | time to stay within 179 uV (0.1 C) | within 89.5 uV (0.05 C) | error 2.3 ms after the step (ready) |
|---|---|---|---|---|---|
| tt | 0 | 0.874e-3 | 1859 us | 2004 us | 22 uV (0.01 C) |
| tt | 1 pF | 0.797e-3 | 1941 us | 2092 us | 34 uV (0.02 C) |
| tt | 2 pF | 0.733e-3 | 2024 us | 2182 us | 53 uV (0.03 C) |
| tt | 5 pF | 0.589e-3 | 2289 us | 2468 us | 172 uV (0.10 C) |
| ss_cold | 0 | 0.529e-3 | 2200 us | 2371 us | 119 uV (0.07 C) |
| ss_hot | 0 | 0.483e-3 | 2268 us | 2444 us | 158 uV (0.09 C) |
| ss_hot | 2 pF | 0.409e-3 | 2451 us | 2642 us | 309 uV (0.17 C) |
| ff_hot | 0 | 1.47e-3 | 1561 us | 1683 us | 3 uV (0.00 C) |
| ff_hot | 2 pF | 1.22e-3 | 1715 us | 1849 us | 9 uV (0.00 C) |
| ff_hot | 5 pF | 0.969e-3 | 1961 us | 2115 us | 39 uV (0.02 C) |
| ff_cold | 0 | 1.61e-3 | 1515 us | 1633 us | 2 uV (0.00 C) |
| ff_cold | 2 pF | 1.33e-3 | 1664 us | 1793 us | 6 uV (0.00 C) |
| ff_cold | 5 pF | 1.06e-3 | 1903 us | 2052 us | 28 uV (0.02 C) |

The error column is from the same deck's figure err2p3_uv_cxN, added for ready's count of 46
periods (`signoff sim build/dev.toml dev_ds_zout --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`, on
commit f3a76fa with the deck as committed next; the other columns are the same in both runs).
(ss_cold and ff_cold are at -40 C, where the step is 418 mV: the errors there scale by 0.586, so
ss_cold leaves 70 uV, 0.04 C, at 2.3 ms.) Against ready's count of 2.3 ms after the analog
release (46 periods), to 0.1 C: at tt about 5 pF more per output (the 5 pF row stays within
0.1 C from 2289 us), at ff_hot about 9 pF (between the 5 pF row and the deck's 10 pF run, 2398
us), at ff_cold 10 pF and more (its 10 pF run leaves 198 uV, 116 uV scaled), at ss_cold about
2.5 pF (at -40 C: 140 uV with 2 pF, 350 uV with 5 pF, scaled), and at ss_hot a few tenths of a
picofarad: with the specified 2 pF alone it is 0.09 C from its final value at ready, and with
0.5 pF more it reaches 0.1 C at 2312 us, 12 us after ready (see Start-up and ready). For the
ripple, any extra capacitance helps; a next stage with less than the 2 pF a side raises
|H(20 kHz)| by up to the last section's share (about 27 % with no load at all, from 9.4 to
7.4 pF in the half circuit: an estimate, not run).

## Start-up and ready

After the supply ramp the PTAT reference settles within 50 us (specification table, bench
startup). rst_n low holds the array at zero differential charge; 4 clk periods after rst_n rises
chop_seq releases the analog blocks (the ota's gp, gn ties one period before the choppers, second
review S5), and 46 periods (2.3 ms at 20 kHz) after that release it raises ready: 2.5 ms after
rst_n rises. The loop's crossover is near 16 kHz, so after the release the output follows the
filter's step response (table above), which is about a hundred times slower. With the filter
before design note 57 a channel run agreed with the filter run of that time (benches/dev/
dev_channel_tail.sp at ss_hot, schematic, design note 24: the filter output's average still
moved by 44, 35 and 28 uV from one period to the next from 2.0 ms on, where that filter's step
response gave about 45 uV for the first of those periods); that channel run was not repeated
with the present filter.

ready's count was 34 periods in chop_seq's first cut, 40 after design note 44 and 44 with the
lpf of design note 57, whose resistors grew 1.14 times (slowest time constant 209 us at tt and
254 us at ss_hot, dev_lpf, schematic); 44 periods left 0.13 C at ss_hot by the filter run above,
so it is 46 now (design note 60). By that run (dev_ds_zout, the 0 to 713.5 mV step of 125 C,
2 pF per output; the loop's own settling after the release, tens of microseconds, is not in
it), 2.3 ms after the step the error is 22 uV (0.01 C) at tt, 3 and 2 uV at ff_hot and ff_cold,
70 uV (0.04 C) at ss_cold for its 418 mV step, and 158 uV (0.09 C) at ss_hot, which stays within
0.1 C from 2268 us (45.4 periods) and within 0.05 C from 2444 us. So ready comes after the
output is within 0.1 C of its final value after a full step from reset at every corner, with
32 us to spare at ss_hot.

## Noise (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the chopped
channel's noise is an estimate from .noise with the choppers held in p1 (rst low, every phase
static), not a simulation of the chopped circuit. Run: dev_noise at each corner (commit
f3a76fa; tag: chopper, cap_array, ota_core and ota_cms extracted, ptat_ref, bjt_core and lpf
schematic; the phases come from held sources, so there is no nog). The real reference and
bipolar core drive CHin; the loop closes through CHfb; the lpf and the 2 pF loads follow. A held
chopper leaves its switches fully on at VDS = 0; CHin's devices alone (sg13_lv_nmos 3u and
sg13_lv_pmos 6u, L = 0.13u) gave a positive channel noise there, 6.9 nV/rtHz each, of the order
of 4kT R_on (a scratch run at tt, not kept, not repeated).

| quantity | tt | ss_cold | ss_hot | ff_hot | ff_cold | note |
|---|---|---|---|---|---|---|
| closed-loop gain, held, at 200 Hz / 20 kHz | 9.85 / 6.10 | 9.86 / 5.93 | 9.85 / 5.33 | 9.77 / 6.48 | 9.85 / 6.77 | the loop's crossover is near 16 kHz |
| input-referred density at 1 kHz | 196 nV/rtHz | 131 | 218 | 815 | 239 | unchopped: the OTA's 1/f and the held loop's low-frequency noise are in it |
| input-referred density at 20 kHz | 69.6 nV/rtHz | 59.4 | 84.3 | 90.2 | 60.2 | chopping moves the amplifier's noise around the chopping frequency to baseband: this stands for the amplifier's baseband density in the chopped channel |
| the bipolar core's own dVBE density at 10 Hz / 1 kHz / 20 kHz | 273 / 35.0 / 22.8 nV/rtHz | 254 / 32.7 / 21.5 | 352 / 45.4 / 29.8 | 306 / 39.0 / 25.2 | 215 / 27.6 / 18.0 | chopped with the signal, so it stays at baseband, its 1/f included |
| the filter's noise bandwidth | 845 Hz | 714 | 692 | 1007 | 1039 | integral of \|H(f)/H(0)\|^2 |
| amplifier's part at the filter output | 18.9 uV rms | 14.6 | 20.4 | 26.9 | 18.2 | the 20 kHz density less the core's there (in power), x the gain at 200 Hz, over the noise bandwidth |
| core's part at the filter output | 22.5 uV rms | 20.5 | 28.4 | 25.5 | 18.2 | its density x the gain through the filter, 1 Hz to 1 MHz |
| the filter's own noise at its output | 28.4 uV rms | 24.2 | 31.6 | 34.0 | 26.0 | its resistors, 1 Hz to 1 MHz (about kT/C of the last section) |
| **output noise, chopped estimate** | **40.9 uV rms (23 mC)** | **34.9 (20 mC)** | **47.2 (26 mC)** | **50.3 (28 mC)** | **36.6 (20 mC)** | the three in power, 1 Hz to 1 MHz |
| output noise of the held (unchopped) loop | 1.62 mV rms | 0.88 | 1.74 | 8.64 | 2.20 | for contrast only: the OTA's 1/f and the pseudo-resistors' noise at low frequency, which chopping moves away |

Run: `signoff sim build/dev.toml dev_noise --corner tt,ss_cold,ss_hot,ff_hot,ff_cold`. Against
the run before the lpf's change (commit 44762df, four corners) the noise bandwidth fell by 1/1.14
with the poles (968 to 845 Hz at tt), the amplifier's part by its square root (20.2 to 18.9 uV),
the core's part, mostly its 1/f below the poles, by 2 % (22.9 to 22.5 uV), and the filter's own
noise, set by its capacitors, barely moved (28.6 to 28.4 uV).

The chopper moves the amplifier's offset and 1/f noise to the odd harmonics of the chopping
frequency and leaves the signal at baseband ("Chopper stabilization", course notes, title
translated, sections 2 and 3); the residual offset comes from the charge the switches release at
each edge ("Differential chopper, transmission gates", Key relations). The estimate leaves out
the wideband noise that the chopper's edges fold and the switches' sampled noise.

## What changed from the 65 nm CCIA, and why

The signal path is the capacitively-coupled chopper instrumentation amplifier carried from a
65 nm design (the specification, Statement of work). Four things changed:

1. **No DC servo loop.** In a CCIA for electrodes, the DC servo loop keeps the electrode's DC
   offset from saturating the amplifier. A dVBE source has no electrode offset: its DC difference is the signal itself, which a servo
   would remove. The array's charge is set instead by the reset (CHin and CHfb tie their outputs
   to their inputs, gp and gn sit at their bias: zero differential charge at release, design
   review R1), and the pseudo-resistors bleed it afterwards.
2. **A passive low-pass in place of the ripple-reduction loop.** Temperature moves slowly, so the
   band can be a few hundred hertz: a three-pole rppd and cap_cmim ladder, |H(20 kHz)| =
   0.874e-3 at tt, 1.47e-3 at ff_hot and 1.61e-3 at ff_cold (dev_ds_zout, schematic), takes out
   the chopping ripple with no loop to keep stable. Its cost is the output impedance (25 MOhm
   differential at tt, 28 MOhm at ss_hot) and a settling of about 2.3 ms, ready's count (Output
   impedance and loading; Start-up and ready). The ripple that is left at the pseudo-resistor
   equilibrium, the OTA offset times its GBW times T/2 (second review S1), is held down by the
   OTA's Miller capacitors (24 pF a side, GBW 189 to 300 kHz over the five corners: the model
   bench's closed-loop run, `signoff sim signoff/chopthermo.toml model --corner
   tt,ss_cold,ss_hot,ff_hot,ff_cold` on commit 253803f, drawn cells extracted).
3. **A transmission-gate input chopper.** The specification expected the inputs at 0.7 to 0.95 V,
   where the PMOS half conducts. The kit's npn13G2 at 2 uA sits lower (about 0.77 V at -40 C,
   0.67 V at 27 C, 0.56 V at 125 C), so CHin works at 0.45 to 0.8 V, around mid-supply, where
   both halves of each gate conduct weakly (design review R7). The transmission gate is still the
   right switch; it is sized for mid-supply at ss, cold: W = 3u/6u, 29 kOhm small-signal
   on-resistance at ss_cold with its n-well at vdd (its row allows 37 kOhm) and about 210 ns of
   settling (budget 250 ns). In CHin each PMOS sits in an n-well tied to the input it passes,
   which takes away its body effect: 9.0 kOhm at ss_cold (`signoff run signoff/chopper.toml`,
   ron_in_ss_max_kohm), and the on-resistance no longer peaks at 27 C, where it had bent the
   ccia's gain by 0.07 % at slow process and 1.08 V (design notes 59, 61).
4. **The drawn ratio 69/7 = 9.857, not 10.** The kit's npn13G2 has nf = 1.018, and its
   temperature coefficient of nf bends dVBE by 2.8 % over the range; the curvature correction in
   bjt_core takes the bend out (set past flat, against the ccia's gain dip: Transfer, above).
   The ratio was set when the unloaded core gave 1.0255 (kT/q) ln 8 at 27 C (tt, schematic:
   benches/dev/dev_core_sink.sp, doc/blocks.md): 10 / 1.0255 = 9.751, and the drawn ratio is
   1.1 % above that, which makes up the gain lost between the core and the output, mostly the
   core's loading by the chopped Cin, 4 f Cin (re1 + re8): about 1.03 % at 20 kHz by the
   chopping-frequency run above (0.278 mV/kHz x 20 kHz of the 540.98 mV extrapolated to zero
   frequency). In whole units of 73 fF, 69:7 was the count that put the transfer at tt and
   27 C on 10 (kT/q) ln 8 (design review R4). The core recentred in design note 61 gives 1.0202,
   so the transfer sits 0.44 to 0.51 % low at tt (specification table); the array is left as drawn
   (79:8 would move it by only +0.2 %). The gain row of the specification is judged against
   69/7.

The input loading term 4 f Cin (re1 + re8) grows with the chopping frequency: that is the main path of
the transfer's sensitivity to the clock (above).

## Files

blocks/ (one subcircuit each; ccia.sp, chopthermo_ana.sp and chopthermo.sp the levels above),
rtl/chop_seq.sv (the logic), model/ (the real-number model, its run over temperature and its
block runs), benches/ (the sign-off decks and command benches), benches/dev/ (development decks,
among them this datasheet's dev_ds_channel, dev_ds_zout, dev_noise and dev_core_mc), flow/ (the
stock OpenROAD flow's settings for chop_seq), layout/ (the drawn cells' KLayout scripts),
scripts/measure.py (the measurements), scripts/datasheet_plots.py (the curves, `make plots`),
doc/results.md (every figure of the last whole sign-off run), doc/blocks.md (the blocks'
derivations), doc/design-notes.md (each design failure, its cause and fix).
