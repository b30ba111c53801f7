# How each block is sized

The derivations behind the block files in blocks/, kept here so that the netlists stay lean
(a short reason beside each device there). Figures are schematic figures from the runs named
beside them (benches/dev/ decks and sign-off benches, `signoff sim` at the corner named), unless
marked extracted; the drawn cells' extracted figures of the last sign-off run are in
doc/results.md.

## ptat_ref: the PTAT current reference

```
I = dVGS / R: XN1 (one unit) against XN2A..H (K = 8 units) with R = rppd in XN2's source.
In pure weak inversion with the bulks on vss, dVGS = VT ln K = 53.8 mV at 27 C; here XN1 runs
at gm/Id 23 (upper weak inversion) and XN2 sees 0.5 V more VDS (DIBL), so dVGS = 80 mV at
1 uA, n VT ln K with an effective n of 1.49, and R = 308 squares = 80 kOhm (tuned in
benches/dev/dev_ref_temp.sp at tt: 0.99 uA at 27 C).
Unit current, tt: 0.78 uA at -40 C, 1.00 uA at 27 C, 1.36 uA at 125 C (slightly above PTAT at
the hot end; rppd +0.02 %/K). Corners: 0.66 uA at ss_cold, 1.17 uA at ss_hot, 1.61 uA at ff_hot.
The absolute current sets bias only; dVBE depends on the mirror ratio alone.

Unit PMOS device (every PTAT mirror, here and in bjt_core, hangs on vbp):
  sg13_lv_pmos w=16u l=8u; one instance = one unit = 1 uA at 27 C.
  L = 8 um: VA >= 18 V at VSD 0.3 V (ss_cold), so VT/VA <= 0.15 %;
  W/L = 2: gm/Id 15 at tt, 17 at ss_cold (edge of weak inversion, IC about 1),
  VSG 0.44 V (tt) .. 0.48 V (ss_cold, 0.66 uA), VSD,sat about 0.1 V.

Start-up: XS1 (a unit copy on vbp) sources into su against the weak leaker XS2, whose gate is
on vbp. While the loop is at zero, vbp sits near vdd: XS1 is off, XS2 holds su at vss and XS3
injects into vn, which turns XN1 and XN2 on and pulls vbp down. Running, XS1 (1 uA available)
beats XS2 (0.09 uA at ss_cold .. 0.24 uA at ff_hot, its VGS now only vbp), su rises to within
10-30 mV of vdd and XS3 is off (0.18 nA at ff_hot, 1 fA at ss_cold).

Budget (tt, from benches/startup.sp): two branches 2 x 1 uA + leaker 0.18 uA = 2.18 uA
(about 3 uA allowed); the ibias output (1 uA, into the ota) comes on top.

Ports: vdd vss; vbp = PMOS gate line (output to bjt_core and used here); ibias = one unit
sourced into the ota's diode-connected NMOS bias input (0.22 - 0.5 V there, XP5 saturated
down to 0.6 V of VSD).
Drawn (layout/ptat_ref.py, 120.3 x 44.1 um; design note 65): the 3 x 3 NMOS centroid with XN1
in the middle and a dummy at each end of each row, in a ring of substrate ties; the PMOS row
D XS1 XP3 XP4 XP5 D in one n-well with XS3 beside it; the rppd as four 77 um stripes side by
side under the PMOS row; XS2 along the bottom tie. Extracted wiring against the estimates that
went: vbp 115 fF (20), vn 68 (5), vs 26 (5), su 18 (2), ibias 6 (20). Its own bench (`signoff
run signoff/ptat_ref.toml`, extracted): 1.001 uA at 27 C at tt (0.859 ss, 1.173 ff), slope
0.355 %/K at tt (0.358 ss, 0.362 ff; PTAT is 0.333 %/K).
```

## bjt_core: the 1:8 npn13G2 pair

```
Each side: two unit PMOS (ptat_ref's unit, sg13_lv_pmos w=16u l=8u, 1 uA at 27 C) in
parallel = 2 uA, into diode-connected npn13G2 (c = b, e = bn = vss), each unit its own
instance (the kit draws each instance's area, sigma 10 %, whatever its Nx; m copies share one
draw):
  vbe1: four npn13G2 (Nx=1) at 0.5 uA each;
  vbe8: thirty-two npn13G2 (Nx=1) at 62.5 nA each.
dVBE = vbe1 - vbe8 = nf (kT/q) ln 8 for the bare pair: (kT/q) ln 8 is 53.8 mV at 27 C and
179 uV/C, and nf = 1.018 makes it 54.7 mV; with the sink and the divider's bleed (below) the core
gives 1.0202 (kT/q) ln 8 at 27 C, tt (dev_core_sink). (Until design note 51 the pair was one unit
against eight, at four times these densities; the four-fold array is there for the curvature
sink's matching, below.)

Mirror: VSD = vdd - VBE, 0.34 V at 1.08 V and -40 C (VBE1 0.74 V, ss; dev deck), against
VSD,sat about 0.1 V; L = 8 um gives VA >= 18 V there, so the VSD difference between the sides
(dVBE) moves the current ratio by dVBE/VA <= 0.4 % and dVBE by VT/VA <= 0.15 % (budget 0.2 %).

Layout (layout/bjt_core.py, 172.4 x 229.3 um; design note 68):
  PMOS: D A B B A D (A = vbe1 side, B = vbe8 side, D dummies on vdd), gates on vbp;
  npn:  the kit's fixed npn13G2 cell (its generator's GDS fails the deck), 40 units in a
        10 x 4 array inside a ring of 32 dummies (12 x 6): Q1 X X Q1 over X Q1 Q1 X at the
        centre, so Q1 and the sink (X) are each centred in both axes, the 32 Q8 units around
        them, each its own instance (eight Nx=4 devices would give Q8 eight area draws, not
        32; the kit's sigma falls with the count of instances, not with Nx: design note 51);
        contacted substrate ties along the array's centre line and above and below it (LU.b
        11.1 um at worst);
  divider: 27 identical bent rppd units in three rows of nine, one chain; the tap's two units
        sit at one end of the block, not at its centroid (a gradient moves dVBE by under
        0.05 % by estimate, not simulated);
  extraction: selft=0 put back on every npn13G2 (scripts/mend_selft.py, design review R17).

Curvature correction: the kit's npn13G2 has tnf = 1.5e-4/K, so dVBE = nf(T) (kT/q) ln(8 I1/I8)
bends by +2.8 % from -40 to 125 C (1.11 C INL after a two-point trim). That is a T^2 term in dVBE;
it needs ln(I1/I8) to fall LINEARLY in T (about -3.6e-4/K). A plain CTAT bleed VBE8/Rb cannot do
it: VT x VBE8/(Rb I) is linear in T, so it tilts and offsets dVBE but leaves the T^2 term (ideal
check, benches/dev/dev_core_ideal.sp: ratio flat to +/-0.3 %, INL still 1.12 C).
Here four npn13G2 units XQXA..D, collectors on vbe1, bases on a tap of a divider across vbe8,
pull
  Ix = 4 (I8/32) exp(-a VBE8 / (nf VT)),  a = RT/(RT+RB) = 2/27
out of vbe1. VBE8 = Vg0' - cT makes Ix/I8 Arrhenius-like, exp(-a Vg0'/(nf VT)), and
T ln(1 - Ix/I1) cancels the T^2 term. Only ratios enter: the sink's units against the Q8 units
(same Is: hbt corners cancel), a from a resistor ratio of identical units (res corners cancel),
VBE8 itself.
a = 2/27 over-corrects the core on purpose: at the ss corners the ccia's closed-loop gain still
dips by 0.04 % between the ends and the middle of the range (0.07 % before CHin's wells went
onto its inputs, design note 61), which alone bows the output the other way; at tt and ff it
does not. The exponent was chosen among three tries as the least of the largest nonlinearity
over tt, ss, ff and ff at 1.08 V (design note 61); with it the sign-off run on commit 69e58c7
gives 0.057, 0.150, 0.147 and 0.146 C (model); note 51's a = 1/10 was set against the
larger dip, and a = 1/15, the least bow of the core alone, would leave the ss corners near
0.2 C. The core alone therefore bows by 0.11 C at tt and 0.15 C at ff after its own trim
(signoff/pending, core_alone_bow); that figure is not the one to judge it by.
The divider's own current VBE8/(RT+RB), about 0.04 uA at 27 C, is a CTAT bleed that takes out
the remaining 1/T tilt of dVBE/VT: 27 units of 634 kOhm (27 legs of 45 um) = 17.1 MOhm.
Tuning: benches/dev/dev_core_sink.sp (copies of the core with the sink's units, the tap and the
divider's length as parameters, at each corner).
Result (dev_core_sink, schematic): dVBE/((kT/q) ln 8) = 1.0202 at 27 C, tt.
Mismatch (make core-mismatch: 60 fixed-seed draws at tt, each trimmed on its own; design notes
51, 61): the channel's nonlinearity with the core's mismatch and the ccia's tt tables, |mean| +
3 sigma 0.243 C, worst draw 0.291 C, on commit 69e58c7 (design note 70; the single-unit sink
of before note 51: 0.483 C).
Costs: no extra supply current (Ix and the bleed come out of the two mirror outputs); 30 more
npn units than the core before design note 51 (one Q1, eight Q8 and one sink unit); the divider
about 0.023 mm2 at the folded device's own pitch.

Self-heating: every npn13G2 here is simulated with selft=0 (the kit's default is 1). At these
currents the rise is rth x P = 12 kK/W x 0.35 uW = 4 mK on each Q1 unit and under 1 mK on each
Q8 unit: -2 mV/K x 4 mK = 8 uV of dVBE, 0.015 % (0.01 C), below every figure here (with the
one-unit Q1 of before design note 51: 17 mK, 30 uV). With it on, ngspice
stops in the chopped channel ('timestep too small' on an npn13G2 thermal node, tt, about 18 us
after release; doc/design-notes.md), as the kit's self-heating network is known to do at low
current. The 8 uV term is kept in the budget, not in the simulation.
```

## nog: the non-overlapping phase generator

```
p1 high while clk is high (straight), p2 while clk is low (crossed); p1b, p2b their complements
  for the PMOS halves.  rst high: p1 = p2 = 0, p1b = p2b = vdd (third input of each NOR).
Non-overlap: each NOR takes the other phase's final output p1 / p2 (after its buffers), so a
  phase cannot rise before the other has fallen at the loads; dead time = NOR + delay chain +
  output stage, set by two long-L inverters per chain (L = 6u), 5..50 ns at every corner.
Skew p vs pb: the slow chain output x is sharpened to u = INV(x); p = INV(u) and pb = INV(INV(u));
  the extra small inverter is the only skew (tens to hundreds of ps), far under a fifth of the
  dead time.
Loads per phase line: CHin and CHfb (2 NMOS 3u or 2 PMOS 6u gates each, ~35 fF) + the OTA's
  output chopper (~30 fF) + wire (15 fF), about 80 fF; 0.6u/1.2u output inverters give 10-90 %
  edges under 0.7 ns at every corner (benches/dev/dev_nog.sp).
Dead time (schematic, dev_nog): 13.8 ns tt, 13.9 ss_cold, 23.2 ss_hot, 16.5 ff_hot; the long-L
  chain's delay moves little over corners (mobility and overdrive trade against each other).
Drawn (layout/nog.py, 61.8 x 11.7 um): one row of columns, NMOS below and PMOS above each gate
  line; the A half (p1, p1b) the mirror image of the B half about the centre, the p1 and p2
  feedback on two Metal3 tracks of equal length (p1 6.0 fF against p2 5.6 fF extracted).
  Extracted, its own bench (clk and rst from sg13g2_buf_2, the three choppers' gates and 31 fF
  a phase): 14.3 ns tt, 14.5 ss_cold, 24.2 ss_hot, 17.0 ff_hot, 9.6 ff_cold, edges 0.33 to
  0.76 ns, p to pb skew at most 0.05 ns (`signoff run signoff/nog.toml`).
No static current: CMOS only; the average is C V f plus leakage: 16 nA at tt, 0.15 uA at ff_hot.
```

## chopper: CHin and CHfb

```
One cell for both: four transmission gates (straight on p1: inp->outp, inn->outn; crossed on p2:
  inp->outn, inn->outp) and two reset ties, each gate sg13_lv_nmos 3u and sg13_lv_pmos 6u at the
  minimum L = 0.13u (the reference cell): PMOS twice the NMOS width, least R_on for the least
  channel charge.
Ports: inp inn outp outn p1 p1b p2 p2b rst rstb nwp nwn vss. The PMOS halves sit in two n-wells:
  nwp under the four gates that pass inp (both reset ties among them), nwn under the two that
  pass inn. CHin ties nwp to vinp and nwn to vinn, so no PMOS of CHin has a body effect; CHfb
  ties both to vdd, since its outputs swing up to 0.7 V against each other and a drain would
  forward-bias into a well held at the other input (design note 61). (The architecture's port
  list gives this cell vdd in place of nwp and nwn.)
Why the wells: at slow process and 1.08 V the core's levels (0.74/0.70 V cold, 0.65/0.60 V at
  27 C, 0.51/0.44 V hot) cross the gate's weak region near mid-supply, and each chop edge charges
  Cin through the gate and the core, so the gain lost follows the two gates' R_on (about 1e-7 of
  gain an Ohm, design note 59). With the wells at vdd the pair sums 3.9/9.1/4.8 kOhm at
  -40/27/125 C, a dip of 0.073 % at 27 C; with each well on its input, 2.6/4.5/3.5 kOhm.
Settling budget (CHin): (R_on + 13 kOhm) x 5 pF < 250 ns over 0.15 to 1.0 V at every corner,
  13 kOhm being the core's source resistance (re = VT / 2 uA a side) and 5 pF Cin: R_on < 37 kOhm.
Worst place: ss_cold (1.08 V, -40 C) at mid-supply, where both halves sit below threshold. There
  the small-signal R_on is 29 kOhm at W = 3u, 210 ns (schematic, benches/dev/dev_chopper.sp, its
  0.1 uA copy of the reference cell's bench); 2.5u gives 37 kOhm (251 ns). Extracted: 29.1 kOhm,
  210 ns (signoff run signoff/chopper.toml, 2026-12-24 09:07).
  W = 0.6u looked fine on the reference cell's 10 uA bench alone (29.6 kOhm) but is 235 kOhm
  small-signal (1.24 us): 10 uA through tens of kOhm pulls the output down about 0.3 V and hides
  the mid-supply peak (design note 7).
Charge per edge: about W L Cox Vov / 2 = 1.7 fC, 0.3 mV on Cin = 5 pF, so the residual offset
  2 f tau dV_spike stays far under 1 uV even at 10 % spike mismatch.
CHfb drives Cfb (0.5 pF) from the OTA's outputs and settles in under 20 ns.
Reset (rst high, rstb its complement; the nog holds p1 = p2 = 0, so the four gates are open):
  two more gates of the switches' size tie outp and outn both to inp. The outputs are shorted
  together (no differential charge on the array at release) and sit at the input's level (the
  plates' common mode does not step at release). A short of the outputs alone let them drift to
  0.15 V in reset and lifted gp, gn by 0.45 V at release (design note 8). Two equal gates at
  equal voltages release equal charge, so their release kick is common mode.
```

## cap_array: the input and feedback capacitors

```
Cin/Cfb = 69/7 = 9.857 in whole units of one cap_cmim, w = l = 6.93u: 1.5 fF/um2 x 48.0 um2 +
  40 aF/um x 27.7 um = 73.1 fF. The same unit everywhere, so the ratio is a count and perimeter
  and edge effects cancel; every unit its own instance, so a mismatch run draws each unit on its
  own, as the drawn array will.
Cin = 69 units = 5.05 pF a side, Cfb = 7 units = 0.51 pF a side: beta = Cfb / (Cin + Cfb + Cp)
  >= 1/17 with Cp the input pair's capacitance (the extracted array adds 96 fF between gp and gn,
  about 3 % off beta: design note 34).
Ratio: chosen when the core gave 1.0255 (kT/q) ln 8 at 27 C, tt, so 10 / 1.0255 = 9.751; the
  chopped Cin loads the core by 4 f Cin (re1 + re8), about 1.03 % at 20 kHz (the datasheet's
  chopping-frequency run, extrapolated to zero frequency), which asks about 9.85. 69:7 is the
  whole-unit count chosen among 59:6, 69:7, 79:8 and 128:13 (design review R4); the gain row is
  judged against 69/7. The core recentred in design note 61 gives 1.0202, so the transfer sits
  about 0.5 % lower (-0.44 to -0.51 % at tt, sign-off run on commit 69e58c7); the array is left
  as drawn, the next count up (79:8, 9.875) moving it by only +0.2 %.
Top plates (PLUS) on gp, gn: the virtual grounds see the quiet top plate; the bottom plates'
  substrate parasitic hangs on the driven nets xp, xn, fp, fn, where it does not enter beta.
Cfb from fp to gn and from fn to gp: negative feedback around the OTA.
Drawn (layout/cap_array.py): common centroid of the 2 x 76 units in a ring of dummy units with
  both plates on vss (LVS drops shorted dummies, so the netlist does not list them).
The netlist and benches/include/ratio.inc are written together by scripts/gen_cap_array.py from
  one count (`python3 scripts/gen_cap_array.py NIN NFB`).
```

## ota (ota_core and ota_cms): the chopped two-stage OTA

```
First stage: folded cascode, PMOS input pair (gp, gn). Output chopper at the cascode sources:
NMOS switches between the fold nodes (fa, fb) and the NMOS cascode sources (ca, cb), PMOS
switches between the top current sources (ta, tb) and the PMOS cascode sources (da, db), so
the pair, the sinks and the top sources are all chopped. p1 high: straight, p2 high: crossed.
Sign: p1 -> v(outp)-v(outn) = +A (v(gp)-v(gn)); p2 -> -A.
Second stage: PMOS common source per side, NMOS load from the bias line, Miller cap (cap_cmim)
with an rppd nulling resistor in series (Rz 30 kOhm, about 1.3/gm2 with gm2 45 uS at tt: the
Miller zero moved into the left half plane). Cc = 24 pF a side holds GBW to 189 to 300 kHz over
the five corners (the model bench's closed-loop run, sign-off run of commit 0f48c84), so the
offset ripple at the pseudo-resistor equilibrium stays within the ripple limit (second review
S1; bench ripple_eq; below).
CMFB (continuous time, to vdd/2): rppd sense (ota_cms) -> NMOS pair against an rppd vdd/2
divider -> PMOS diode mirrored into a controlled part of the input-pair tail. The tail is common
to both sides, so the control element adds no differential offset.
Bias: the ibias port takes one PTAT unit current (1 uA at 27 C) into a diode NMOS; every
current is a ratio of it. gp, gn: PMOS pseudo-resistors to vcmi (own n-well at vcmi), switched
to vcmi while rst_bias is high (XSRA, XSRB; rst_bias falls one clock period before rst, second
review S5).
Reset (rst high; the nog holds p1 = p2 = 0): the ota keeps its running bias. The first stage's
straight path is closed by rst switches beside the p1 chopper switches, so the CMFB loop stays
closed (outputs' common mode at vdd/2), and o1a-o1b and outp-outn are shorted (no differential
charge on the Miller caps); rstb comes from a small inverter here. At release the outputs' common
mode moves < 0.3 mV (dev_ota_chan, tt, ss_hot, ss_cold, ff_hot). Without these switches, with
every chopper switch open in reset, the fold current had nowhere to go: the CMFB drove the tail
to its maximum, fa, fb and cs rose to 1.09 V, the pair went into strong inversion (about 2 pC of
channel charge), and at release that charge fell onto gp, gn (-0.39 V, dev_ota_chan tt; design
note 16).

Top sources' VSD (XRCP): 218 kOhm x 0.5 uA = 0.11 V at tt (0.14 V ff_hot, 0.16 V ss_hot). The
PMOS cascode gets VSG2 less this, and VSG2 is least at ff_hot (0.33 V): a drop of 0.18 V
(360 kOhm) left it 0.10 V, in triode, A1 59.4 dB; 0.11 V gives A1 61.5 dB at ff_hot, 71.5 dB at
tt, and the swing-end A0 at ss_hot stays 86.6 dB (dev_ota_ol; design note 18).
Pseudo-resistors (XPRA1..XPRB2): anti-parallel diode-connected PMOS with no mid node (the series
form's floating mid node gave no operating point at ss_cold, design note 14), in their own
n-well at vcmi, so their p+ junctions sit at zero bias: with the bulk at vdd, 59 pA of junction
leakage into gp at ff_hot and the pair's 90 pA of gate current moved gp by 33 mV/ms (design
note 17). 1.8e8 Ohm at ff_hot, > 1e12 Ohm at ss_cold (dev_ota_leak).
Miller capacitors (XCCA..XCCB3): the OTA-output ripple at the pseudo-resistor equilibrium is
Vos x GBW x 25 us (GBW in rad/s; second review S1). With Cc = 8 pF (GBW about 0.75 MHz) and a
0.63 mV offset the filter output at ff_hot reached 140 uVpp at 6 ms and was still rising, about
200 uVpp by extrapolation, against the ripple row's 90 uVpp (dev_ripple_eq); with 24 pF a side,
three 8 pF cap_cmim units, GBW = gm1/(2 pi Cc) is about 0.25 MHz at tt (design note 25).

The CM sense is its own subcircuit (ota_cms) so a bench can break the CMFB loop at vcms by
Middlebrook's method; ota (ota_core plus ota_cms) is the block, and a bench that breaks the
CMFB loop lists ota_core and ota_cms as cells as well.

Budget at tt (1 uA in ibias): first stage 4 uA (tail 1 fixed + 2 CMFB-controlled, top sources
2 x 0.5), second stage 4 uA (2 x 2; 2 x 2.6 by DIBL in XMB5), bias and CMFB 4.3 uA (vbp 1,
vcn 0.5, vcp 0.5, vcmi 0.5, vbn2 0.5, CMFB tail 1, divider 0.3): 14 uA at the vdd pin
(dev_ota_ol, tt, schematic).
```

## lpf: the output low-pass

```
Ports: inp inn (OTA outputs, a few kOhm), outp outn (to the next stage, 2 pF each to vss), vss.
Ripple budget: |H(20 kHz)| <= 2.5e-3 at ff_hot (rppd and cap_cmim at bcs, 125 C).
  |H(20k)| ~ 1 / (w^3 R1 R2 R3 C1 C2 C3), so the product of the section time constants
  sets it: about (71 us)^3 at tt, since at ff_hot each R C falls by about 0.82.
Impedance rises section by section (R x2.6, x2.9; C /3, /3.3) so the sections load each other
  little and the slowest pole stays near 0.8 kHz (tau about 210 us at tt), not the 0.4 kHz of
  three equal sections of the same area.
Area (estimate before drawing): rppd w=0.5u at a pitch of w+0.18u plus heads, about 0.37 um2
  per square: 2 x 12.6 MOhm (1.12 + 2.93 + 8.55 MOhm a leg, each rppd 1.14 times its first
  length: design note 57) = about 97,000 squares = 35,900 um2; cap_cmim 53.8 pF at 1.5 fF/um2 =
  35,800 um2; about 0.072 mm2 side by side (the MIM may be stacked over the poly resistors).
Drawn (layout/lpf.py, 436.1 x 189.8 um, 0.083 mm2): each leg one row of three bent rppd, one
  device a section, heads facing the axis; the n leg the p leg's mirror image; the ten cap_cmim
  over the resistors, the five with the top plate on p over the p leg; the PCell's stripe pitch
  is 1.4 um at the least, so the stripes alone take 0.069 mm2. The rppd lines carry ps=0.9u (the
  PCell's) with l shortened to keep each leff (design note 66). Extracted, its own bench
  (`signoff run signoff/lpf.toml`): lowest pole 762 Hz tt, 625 Hz ss_hot, 935 Hz ff_cold.
Schematic figures (benches/dev/dev_lpf.sp, design note 57): tt f3dB 675 Hz, |H(20k)| 0.874e-3,
  tau_slow 209 us; ss_hot tau 254 us. The filter's step from zero to the 125 C output stays
  within 0.1 C from 2.27 ms at ss_hot (benches/dev/dev_ds_zout.sp), which sets ready's count.
Each differential capacitor is split into two halves with opposite top plates (PLUS on p,
  PLUS on n) so both legs see the same bottom-plate parasitic (no CM-to-DM conversion).
rppd bn on vss.  Sizes: leff = (b+1) l + 0.727u b at w = 0.5u; R = 260 ohm/sq * leff / 0.506u.
```

## chop_seq: the sequencing logic

```
Synthesisable SystemVerilog (rtl/chop_seq.sv). Its outputs drive chopthermo_ana:
  chop      clk passed to the nog (p1 while high, p2 while low), held at hold_ph while hold is
            high; its source switches only where it cannot cut a phase short;
  rst_bias  the ota's gp, gn ties; falls one clock period before rst_ana (second review S5);
  rst_ana   the nog's phases, CHin's and CHfb's reset ties and the ota's reset state;
  ready     high once the output is within 0.1 C of its final value after the release (the
            filter's step at every corner); dropped at once by hold itself.
RST_PERIODS = 4: rst_ana stays high for 4 rising clk edges after rst_n rises (200 us at 20 kHz,
  past the reference's 50 us start-up bound); two of them are the release synchroniser.
rst_bias and rst_ana are registered on the falling clk edge, so the analog release comes at a
  falling edge and the first phase after it is a whole p2.
SETTLE = 46: ready 46 periods (2.3 ms) after rst_ana falls, set by the filter's step response
  at ss_hot, its slowest corner: within 0.1 C from 2.27 ms (design notes 44, 57, 60); 2.5 ms
  from rst_n rising.
hold and hold_ph pass two-flop synchronisers; when hold falls the whole reset sequence runs
  again before ready is counted anew (second review S2). Every flop has the asynchronous
  active-low reset rst_n.
The stock OpenROAD flow makes 74 of the kit's standard cells (848 MOS) of it; it is judged in
  Icarus on the RTL and on the synthesised netlist (logic bench) and by the flow's timing. Its
  cells are not in the transistor channel (design note 45); the decks run its RTL inside ngspice
  (d_cosim with Icarus) and its outputs drive chopthermo_ana through the kit's sg13g2_buf_2 and
  sg13g2_buf_4 on transistors (benches/include/chop_seq.inc, design note 64). Its own supply
  current, from the flow's power report: 33.7 nA at typical.
```
