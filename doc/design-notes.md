# Design notes

Each design failure met while building chopthermo: what failed, the cause, the fix, and the run
that showed it fixed. Every figure here is a schematic figure (hand-written SPICE with estimated
wire loads). A run is named as `BENCH CORNER`, meaning
`signoff sim signoff/chopthermo.toml BENCH --corner CORNER`, or by the block's development deck
(benches/dev/dev_*.sp) run the same way through a configuration that lists that block.

## ptat_ref
1. **Leaker too strong.** The start-up's leaker with its gate on vdd (w=0.3u l=40u) drew 1.23 uA at
   tt, so ptat_ref took 4.16 uA against a budget of about 3. Cause: gate at vdd puts it in strong
   inversion. Fix: gate on vbp (near vdd only while the loop sits at zero) and l=100u. Run:
   startup tt, ptat_ref's own current 2.18 uA (leaker 0.18 uA; 0.09 at ss_cold, 0.24 at ff_hot).
2. **Unit current 46 % high.** R sized from VT ln 8 (220 squares) gave 1.46 uA at tt. Cause: the
   pair's dVGS is 80 mV, not 53.8 mV (the single NMOS is not deep in weak inversion, and DIBL acts
   between the sides). Fix: R = 308 squares (80 kOhm). Run: dev_ref_temp tt, 1.001 uA at 27 C.

## bjt_core
3. **dVBE bends with temperature.** dVBE / ((kT/q) ln 8) was 1.012, 1.024, 1.041 at -40, 27, 125 C
   at every corner: 1.11 C of nonlinearity after a two-point trim, and +/-1.4 % of transfer error
   with the best single gain (dev_ref_temp tt; the same on ideal sources, dev_ref_npn). Cause: the
   kit's npn13G2 has tnf = 1.5e-4/K, a T^2 term in dVBE that no fixed gain removes.
   - Attempt: a CTAT bleed from vbe8 (VBE8/Rb, 5.7 MOhm). It left 1.12 C: VBE/(R I) is linear in T,
     so it tilts dVBE and leaves the T^2 term (dev_core_ideal tt).
   - Attempt: reverse-mode diodes; they bend too (1.04 C; dev_core_ideal tt).
   - Fix: a sink npn13G2 (XQX) from vbe1, its base on a tap at (1 - 1/15) of vbe8: it takes one Q8
     unit's current times exp(-VBE8 / (15 nf VT)), which grows like T^3 and cancels the bend; the
     divider's own current (12 MOhm) is the bleed that removes the remaining tilt. Both parts are
     ratios of like devices, so the corners cancel. Run: dev_ref_temp: INL after trim 0.014 C (tt),
     0.044 C (ss), 0.039 C (ff); dVBE / ((kT/q) ln 8) = 1.0265, 1.0245, 1.0227 at tt.
   - A first divider of 10.7 MOhm left +/-0.26 % of tilt (bleed too large); 12.0 MOhm gives
     +/-0.18 % (dev_core_tune, dev_ref_temp).
4. **ngspice stopped in the chopped channel** ('timestep too small' on an npn13G2's thermal node:
   XQX about 18 us after release at tt, then XQ8H once XQX was calmed, then XQ1 with a series
   resistor in the loop). Cause: the kit's self-heating network (selft=1) at these low currents,
   kicked by Cin's charge at each chopper edge. Solver settings (gear order 2, looser abstol and
   vntol) moved the stop from 98 us to 415 us but did not remove it. Fix: the core's npn13G2 are
   simulated with selft=0. The neglected rise is rth x P = 17 mK on XQ1 (2 mK on each Q8 unit):
   about 30 uV of dVBE, 0.05 %, kept in the budget. Run: channel tt (-40, 27, 125 C) runs to 2.2 ms.

## nog
5. **Dead time too short.** Two L = 2u delay inverters gave 2.8 ns at tt (dev_nog tt). Fix: L = 6u:
   13.8 ns at tt, 13.9 to 23.2 ns over the corners (dev_nog).
6. **Slow edges.** With L = 6u, p1b taken straight off the slow chain node had 1.83 ns edges at
   ff_hot. Fix: a minimum-length sharpening inverter before both drivers (p = INV(u),
   pb = INV(INV(u))): 0.63 ns worst (dev_nog ss_hot).

## chopper
7. **Too narrow at ss_cold, mid-supply.** W = 0.6u/1.2u passed the reference cell's 10 uA
   on-resistance bench (29.6 kOhm) but settled with tau 446 ns in the clocked bench. Cause: 10 uA
   through tens of kOhm pulls the output down about 0.3 V and hides the mid-supply peak; the
   small-signal R_on was 235 kOhm. Fix: a 0.1 uA copy of the bench (the worse of the two counts)
   and W = 3u/6u: 29 kOhm, 210 ns at ss_cold (dev_chopper ss_cold; clocked tau 128 ns,
   dev_chopper_clk ss_cold).
8. **The reset short left the array's common mode floating.** With CHin and CHfb only shorting
   their outputs together in reset, xp, xn, fp, fn drifted to 0.15 V, and at release they jumped
   to 0.65 V (the core) and 0.9 V (the ota's outputs): gp, gn stepped up by 0.45 V common mode and
   sat at 0.52 V for milliseconds, far above the pair's bias (channel tt, waveforms of gp, xp, fp).
   Fix: in reset each chopper ties both outputs to its inp through two equal transmission gates:
   zero differential charge as before, and the running common mode at release.

30. **The chopper's clocked bench never ran** (drawn-core round). With the reference cell's clocked
   bench (20 kHz into 100 kOhm and 1 pF to 0.6 V, crossed over straight) as a deck of its own
   and no row on it, `signoff run` passed it over ('not run, as no row uses them'). Fix: both of
   the reference cell's benches in one deck, benches/cells/chopper.sp, so the ratio is printed
   beside the on-resistance row at every corner (`signoff run signoff/chopper.toml` of 09:07,
   extracted: crossed over straight -1.000000 at every corner; worst small-signal R_on
   29.1 kOhm at ss_cold, 210 ns of settling, against 37 kOhm).

## ota
9. **Finger width moves VT.** One 100 um PMOS finger carried ten times less current than ten
   10 um fingers (the kit's model moves VT strongly with finger width; NMOS by 2x from 5 to
   40 um). Fix: equal finger widths within each mirror family.
10. **Output CM 40 mV low at tt**, CMFB pair saturated: mirror ratios off by 10 % (finger widths,
   DIBL). Fix: equal fingers, the CMFB-controlled share of the tail raised to 2/3 (dev_ota_ol tt:
   outputs 0.599 V).
11. **A1 62 dB at tt**: top sources at the triode edge and the kit's NMOS VA of 3 to 5 V even at
   L = 16 um. Fix: sinks L = 32 um at 2 uA, branch current 0.5 uA, cascodes L = 8 um, a resistor
   drop for the top sources' VSD (dev_ota_ol tt: 72 dB).
12. **ss_hot: both cascodes in triode, A1 51 dB.** Cause: a cascode bias made of PTAT current times
   rppd grew 1.46x at ss_hot. Fix: vcn from a diode stack (the sinks' VDS = their own VGS), the vcp
   drop cut to 0.18 V (dev_ota_ol ss_hot: 66 dB).
13. **ss_hot A0 at the swing ends 78 dB**: output devices in moderate inversion in triode 0.15 V
   from the rails. Fix: a weak-inversion second stage with its own load line (dev_ota_ol ss_hot:
   86.6 dB at the ends).
14. **No operating point at ss_cold**: the series pseudo-resistor's mid node floats. Fix:
   anti-parallel diode PMOS with no mid node (dev_ota_ol ss_cold converges).
15. **Bias dead state at ss_cold** in the reset transient: a cascode took its gate from a line that
   itself came from vbp. Fix: that cascode removed (dev_ota_rst ss_cold recovers).

16. **Reset left the first stage with no path.** With every output-chopper switch open in reset,
   the fold current had nowhere to go; the CMFB (its loop open) drove the tail to its maximum, the
   pair's source rose to 1.09 V and the pair went into strong inversion; at release its channel
   charge put -0.39 V on gp, gn (channel tt, old ota). Fix: switches on rst beside the straight
   NMOS and PMOS chopper switches (rstb from an inverter inside the ota) keep the straight path
   closed in reset, and small gates short o1a to o1b and outp to outn, so the CMFB holds the
   outputs at vdd/2 with no differential charge on the Miller caps (dev_ota_chan tt: output CM step
   at release -0.09 mV; gp, gn step -19 to -33 mV over the corners, from CHin's tie to vbe1).
17. **gp, gn drifted up 33 mV/ms at ff_hot** from the pseudo-resistors' junction leakage (n-well at
   vdd, 59 pA) and the pair's gate current. Fix: the pseudo-resistors' n-well at vcmi (dev_ota_chan
   ff_hot over 2.2 ms: settles 7 mV above vcmi).
18. **A1 59.4 dB at ff_hot**: the PMOS cascode in triode, the top sources' resistor drop growing with
   temperature while the driver's VSG shrinks. Fix: that drop cut from 0.18 V to 0.11 V (XRCP
   420 um): dev_ota_ol ff_hot 61.5 to 62.6 dB, ss_hot swing-end A0 still 86.6 dB.

## Benches
19. **The CMFB loop was not broken by common-mode injection at the outputs**: the CM sense sits on
   the driving side of that break, so it measured only the weak outer CM path. Fix: the ota is
   ota_core plus ota_cms, and the stability bench breaks the CMFB loop at the sense node vcms.
20. **No operating point in the stability bench** with a current-mode servo into the pseudo-
   resistors and with a 1 GOhm voltage servo (Newton failed through the pseudo-resistors'
   exponential law). Fix: gp, gn set at DC from the ota's own vcmi through 1e15 H, the servo gain
   0.01, rshunt = 1e15 (stability tt converges in every case).
21. **Phase margin printed as 421 deg for the CMFB loop.** With the CMFB loop broken, the output CM
   feeds back positively through Cfb and the pair's source (a right-half-plane pole near 1 Hz), so
   the unwrapped phase starts at +116 deg. Fix: the crossover phase wrapped into (-180, 180] and
   the margin taken as its distance from 180 (stability tt: 61.3 deg, as the ota's own bench).
22. **The loop gain crossed 0 dB twice at ff_hot**: with the pseudo-resistors at 1.8e8 Ohm there,
   the feedback factor falls off below about 120 Hz and the loop gain crosses 0 dB again near
   0.1 Hz; the first crossing gave PM -90 deg (dev_ota_cl ff_hot). Fix: the crossover is the last
   0 dB crossing (cross=last).
23. **ngspice stopped at clock edges in some runs** ('timestep too small' at a rising clk edge, on
   the core's XQ1 or on vdd): channel at ss_cold, at tt -40 C and 27 C, offset samples 1, 5, 21,
   gain at tt. Each stop is repeatable, but moves with any change of step, method or circuit, so
   no single failing run tells a fix from luck; every candidate was held to all the failing runs
   at once. What did not hold: tstep 100 ns (moved the stops), rerunning a stopped transient with
   another step inside the deck (signoff voids a run whose log holds any ngspice error), 100 pF
   of supply decoupling, 2 pF on vbe1 and vbe8, a clock made by inverters from a sine (no
   breakpoints; the gain run still stopped, at non-edge times), itl4 = 100, rshunt = 1e14 or 1e13,
   the trapezoidal method, looser abstol. Gear with rshunt = 1e12, gmin = 1e-11, abstol 1e-12 and
   vntol 1e-6 let the failing runs of that day finish, but the next full sign-off still stopped
   in other runs, so it was not a fix.
   - Attempt that held: the clock's PULSE source written as the same waveform in a repeating PWL
     whose period wraps in the middle of the low phase (benches/include/force.inc). With PULSE
     the stops were reproduced on 2026-12-24 at rising edges 15 us + k x 50 us (channel tt 27 C at
     1.315 ms, tt -40 C at 1.165 ms, same options); with the PWL form every run of the full
     `signoff run signoff/chopthermo.toml` of 2026-12-24 05:59 finished. The cause is suspected to
     lie in ngspice's breakpoints on a PULSE source; the ngspice source was not read far enough to
     confirm it. Options kept: gear, reltol 1e-4, abstol 1e-12, vntol 1e-6, rshunt 1e12,
     gmin 1e-10 (benches/channel.inc gives their effect on the figures). The supply's 100 pF was
     kept as the bench's decoupling. This is still a numerics fragility that a later change of
     circuit may upset: the first sign is a row 'not measured' with this message.

24. **The channel's out_ripple_uvpp at the ss corners is mostly settling, not ripple.** The
   channel bench printed 56 uVpp at ss_hot and 26 at ss_cold against 5 to 9 at tt and ff_hot
   (signoff run of 2026-12-24 07:04). Per whole period from 2.0 to 2.2 ms at ss_hot the filter
   output's average still moved by 44, 35 and 28 uV (a tail of about 0.2 ms), while the peak to
   peak within a period fell from 49 to 25 uV, no more than that drift (dev_channel_tail ss_hot).
   The figure has no row (the ripple row is the model's); it is left as printed, and the README
   says what it holds. The transfer average over 2.0 to 2.2 ms moves by about 0.01 % with it.

## ccia (the closed loop)
25. **Ripple at the pseudo-resistor equilibrium over the limit** (second review S1). The
   pseudo-resistors pull the average of gp - gn to zero while the loop holds it at the OTA's
   offset, so charge builds on the array (time constant Rps x Ctot, about 1.3 ms at ff_hot) until
   the spikes after each chop edge average to the offset: an OTA-output ripple of about
   Vos x GBW x 25 us (GBW in rad/s), not the plan's 2 Vos / beta. With Cc = 8 pF (GBW about
   0.75 MHz) and a 0.63 mV offset on one pair device, the filter output at ff_hot reached
   86 uVpp at 2 ms and 140 uVpp at 6 ms, still rising (about 200 uVpp by extrapolation), against
   the ripple limit of 90 uVpp; the channel bench (zero offset, 2.2 ms) never showed it
   (dev_ripple_eq ff_hot). Fix: Cc = 24 pF per side (three 8 pF cap_cmim units), GBW = fc / beta
   = 238 kHz at tt, 277 kHz at ff_hot, 221 kHz at ss_cold, 185 kHz at ss_hot (stability at each
   corner, 2026-12-24). With it: 38.9, 42.4, 43.7, 44.3, 44.6 uVpp at 2 to 6 ms (dev_ripple_eq
   ff_hot); the row ripple_equilibrium (bench ripple_eq, 8 ms at ff_hot) holds it at 90 uVpp. The
   slower loop cost nothing measured: phase margin 90.7 deg and CMFB phase margin 79.7 deg at tt
   (79.4 at ff_hot, was 59.1), gain error -0.61 % at ss_hot, transfer +0.46 % at tt -40 C,
   offset 24 uV (|mean| + 3 sigma, 30 samples) at tt; each OTA side gains 16000 um2 of cap_cmim.
   A first measure of the OTA's square wave in ripple_eq, the average of (outp - outn) times
   the phase's sign over whole periods, gave about 23 mV in windows ending at 2 to 5 ms and
   10 mV in the window ending at the run's end (dev_ripple_eq ff_hot); the 0.65 Vpp edge glitch
   entering it by its sampled area is the suspected cause, not confirmed. Fix: ripple_eq takes
   the difference of the last 10 us of a p1 and a p2 half period, after the spikes have decayed
   (19.1 mV at 8 ms). The loop's crossover (16 kHz at tt) is below the chopping frequency: the signal is DC at the
   OTA output (its chopper sits at the cascode sources), so only the offset's square wave and the
   edge spikes need the loop's speed.
26. **The OTA's offset before chopping, 3 sigma, is over the plan's 0.5 mV.** The 0.63 mV used
   by ripple_eq was a hand estimate (pair 400 um2 per device, sinks and top sources referred to
   the pair). A mismatch run of the OTA alone (dev_ota_vos tt, 30 fixed-seed samples, DC servo on
   gp - gn) gives a chopped offset of sigma 0.198 mV, 3 sigma 0.59 mV, and a residual (unchopped)
   part of sigma 7.4 uV. 0.63 mV stays the bench's offset, as it covers the simulated 3 sigma;
   the budget of 0.5 mV is not met and was left as it is (the offset row, 100 uV after chopping,
   is met at 24 uV).

## The drawn core
31. **ota_cms: LVS found 21 rppd against 2, and the extracted sense error was 360 mV.** At the
   bottom end, resistor B's Metal2 joins were drawn on the far side of their Via1, so every B
   join was open and vcms sat on outp; the same slip gave 38 M2.c1 (via end cap) errors. Fix:
   each join reaches 0.3 um over its via at both ends (layout/ota_cms.py; `signoff run
   signoff/ota_cms.toml`, extracted: LVS match, sense error -0.0002 mV at every corner).
32. **ota_cms: minimum metal area (M2.d, M3.d, M4.d) at the via stacks.** The kit's via_stack
   with 1 x 2 cuts draws intermediate pads under 0.144 um2. Fix: those metals padded at each stack.
33. **ota_cms: the first extracted layout turned a polarity swap of the outputs into a 0.40 mV
   CM glitch.** Resistor A's joins were all on Metal1 and B's all on Metal2, with the vcms bus
   2.5 um away, so the two mirror-image halves coupled differently into vcms. Fix: each resistor
   uses Metal1 at one end and Metal2 at the other, and the bus moved 3 um farther out
   (dm_to_cm_mv 0.016 mV, extracted, tt).
34. **cap_array: gp-gn coupling 96 fF, not the 3 fF estimate.** The extraction gives 96 fF
   between the virtual grounds, mostly the adjacent TopMetal2 strips and top plates (and gp-xp
   41 fF, gp-vss 30 fF, xp-vss 125 fF): about 0.19 pF of differential load on gp, gn, beta about
   3 % lower than with the estimate. The cap_array's own ratio row is met (+0.045 % at tt,
   extracted; fp->gn equals fn->gp, 516.162 fF, at every corner); the closed-loop rows are
   judged with it in the loop.
35. **The project's spacing measurement missed gaps between two wide lines.** scripts/layout_rules.py
   checked metal against its wide part with shielding on, so each line's own wide copy hid the
   other: a legal 0.37 um gap between two wide Metal5 plates of cap_array went unreported, and a
   violation of the same shape would have been missed. Fix: shielding off, each gap counted once
   (tests/test_layout_rules.py, test_two_wide_lines_face_each_other: 0.21 and 0.23 um caught).

36. **ota_core: the rppd PCell's SegmentSpacing is the segment pitch, not the gap.** A pitch of
   w + 0.7 um failed EXTB.b (0.31 um) and Sal.b (0.42 um), 109 errors each. Fix: pitch w + 0.9 um.
   Segments of 40.062 um put the resistor ends off the 5 nm grid (Offgrid on seven layers): 40.06 um
   (96 x 40.06 = 3845.8 um, -0.006 %). (`signoff run signoff/ota_core.toml --only drc`.)
37. **ota_core: XN3 and XN4 left out of the script's device lists.** LVS counted 25 NMOS in the
   layout against 27 in the schematic, with ca, cb and o1a unmatched. Fix: added to the third
   load row (LVS match).
38. **ota_core: the outputs coupled into the inputs** (extracted, first routing). With the port
   risers on one edge and tracks packed freely: outp to gn 26.4 fF, outn to gn 19.4 fF, outn to
   ibias 31.3 fF, gp to gn 50 fF. Fix: risers near their pins, the pseudo-resistors beside the
   pair, loud and quiet nets never within two tracks of each other: gp to outp 1.7 fF, gn to outn
   0.35 fF, gp to gn 1.6 fF, outn to ibias 1.3 fF (extracted). The 1.7 fF on gp-outp is not matched
   by gn-outn; it is about 0.3 % of Cfb.

## Benches (the drawn core's round)
27. **No operating point in the stability bench at a crossing.** At ff, 1.32 V, -40 C with
   best-case passives (the crossing x_ff_cold_hi of signoff/include/crossings.toml) the first case
   (p1 held, outputs at mid swing) found no operating point: every node NaN after gmin and source
   stepping, 'Transient op failed, timestep too small'; the deck then printed `pm_deg =` with no
   number. Each of three changes let it converge (looser abstol and vntol, no rshunt, or a first
   guess); the kept fix is a first guess at the operating point (.nodeset of outp, outn at vdd/2,
   vbp at vdd - 0.44 V, ibias at 0.28 V: bench equipment, no solution moves), and the deck now
   stops with an error instead of printing an empty figure (`signoff sim build/crossings.toml
   stability --corner x_ff_cold_hi`, schematic: PM 90.8 deg, CMFB PM 78.2 deg).
28. **The ripple run set its offset on one device by name** (design review R13). Once the input
   pair is drawn as several extracted devices, a shift on one of k is an offset of 0.63/k mV.
   Fix: ripple_eq is a command bench (benches/ripple_eq.py) that finds every MOS of ota_core with
   its gate on gp and its source on cs in the netlist the sign-off gives, shifts each, and prints
   the chopped offset applied, from a DC run of the ota with the same shift
   (benches/ripple_eq_vos.sp); the row ripple_equilibrium_offset holds it to 0.59 mV
   (`signoff sim signoff/chopthermo.toml ripple_eq --corner ff_hot`, schematic, one device:
   applied 0.632 mV, filter-output ripple 44.9 uVpp).
29. **The start-up bench loaded ibias with a stand-in NMOS diode.** It now loads it with the ota
   itself (ota_core and ota_cms), held in reset with every phase low as the channel holds it
   before rst_n rises (`signoff sim signoff/chopthermo.toml startup --corner tt`, schematic:
   settles in 1.17 us, ibias 1.001 uA).
39. **The extracted ota_core made the closed-loop decks too slow for the sign-off.** With all four
   drawn cells extracted in the loop, the start-up bench (15 us) took 232 s with ngspice's default
   sparse solver and 15 s with KLU, the same figures either way; with KLU one channel run at tt
   still took about 11 CPU minutes and the stability bench 9 minutes, where its crossover measure
   (fc, phc) found nothing. Cause: the long rppd chains drawn as serial segments (the vref divider's
   2 x 96, XRCP's 10, the nulling resistors' 2 x 4), each an extracted device with its own
   coupling capacitors. Kept: ota_core is judged extracted in its own configuration
   (signoff/ota_core.toml), and the closed-loop decks hold its schematic with the extracted
   chopper, cap_array and ota_cms (signoff/pending, extracted_ota_in_loop). Way out, not yet
   tried: the long chains as few bent rppd devices, then the loop timed again.
40. **The stability bench's first guess failed at another crossing.** With the guess of note 27
   (both outputs at vdd/2), the case p2 held, parked at -0.72 V differential found no operating
   point at ss, 1.08 V, -40 C, best-case passives (x_ss_cold_bcs; 'Transient op failed, timestep
   too small'); the bench stopped with an error and printed no figure, as it should. Cause: the
   guess put the outputs 0.36 V from where the servo parks them, at 0.18 and 0.90 V on a 1.08 V
   supply. Fix: the guess follows the case, outp at vdd/2 + vpark/2 and outn at vdd/2 - vpark/2
   (`signoff sim build/crossings/chopthermo_stability_x_ss_cold_bcs.toml stability --corner
   x_ss_cold_bcs`, schematic: all six cases, PM 90.05 deg, CMFB PM 77.02 deg; x_ff_cold_hi still
   PM 90.76, CMFB PM 76.90).
41. **ota_core in the loop, attempt 1: the long resistors as bent rppd devices.** The vref divider
   (2 x 96 stripes), XRCP (10) and the nulling resistors (2 x 4) are now each one rppd PCell with
   b bends (ps 0.9 um, the former segment gap; the schematic gives l per stripe, b and ps, and the
   kit's model adds the bends to leff: 3844.5, 420.0 and 115.0 um). Magic extracts each as one
   device, and the extracted ota_core fell from 447 devices and 2,086 coupling capacitors to 242
   and 460 (zero DRC errors, LVS match, A0 92.85 dB at ff_hot, 103.56 dB best). Two slips of the
   kit's PCell on the way: an even b (odd stripe count) and a ps under 0.8 um end in Python errors
   or pSD/EXTBlock notches (pSD.b, EXTB.b), so b is odd and ps 0.9 um. A slip of the script's own: XRZB
   kept its old 28.75 um stripes, and LVS caught it (L 117.74 in the schematic, 123.7 drawn);
   fixed to 27.26 um like XRZA. With ota_core extracted in
   the loop (`signoff sim signoff/chopthermo.toml BENCH --corner tt`, every drawn cell extracted):
   channel error +0.011 % at 27 C, +0.252 % at -40 C, -0.144 % at 125 C, 21.16 uA, about 230 CPU s
   a run against about 80 s with the schematic ota_core; stability PM 90.37 deg, CMFB PM 77.84 deg,
   crossover 15.8 kHz (found in every case now), 5 mismatch samples 90.33 and 77.72 deg at worst.
   ota_core's layout key is back in signoff/chopthermo.toml. The whole `signoff run
   signoff/chopthermo.toml` then took 1380 s on 8 cores (691 s with the schematic ota_core), its
   longest run the 8 ms ripple_eq transient at ff_hot (about 15 minutes of its 25); `make test`
   about 25 minutes in all (commit a40eef8). KLU instead of the default sparse solver saved only
   7 % on the four channel runs at tt (847 against 915 CPU s) and moved the printed output ripple
   by about 1.7 uVpp, so the default solver stays. The crossings with ota_core extracted
   (doc/crossings.md, commit 1fafdc0): 60 of 60 runs, PM 89.75 deg and CMFB PM 75.77 deg at worst.

## The model, the logic and the datasheet's runs
42. **A ccia block run of the model stopped on the core's npn13G2 at 0 C.** The model bench's ccia
   run at tt, 0 C, inputs straight, stopped at 3.35 us, in the supply ramp ('Timestep too small',
   trouble with xcore.xq1), and again when run by hand; the same deck ran with a largest step of
   0.5 us, with the trapezoidal method, or at 0.01 C. Cause: the npn13G2 convergence trap of the
   earlier channel runs (notes on the clock's PWL form and the options), met here at another
   temperature. Fix: model/blockruns.py runs such a deck once more with the largest step at
   0.5 us, keeps the first log (run_try1.log), and the model bench prints retried_runs. The
   ccia table went from five temperatures to three (-40, 27, 125 C, interpolated quadratically):
   with the five-point tables of tt and ss_hot, a four-point subset (-40, 27, 70, 125 C) moved
   the nonlinearity by 0.002 C and the three-point one by 0.006 C (tt 0.1125 against 0.1064 C,
   ss_hot 0.217 against 0.223 C), and each run costs about a CPU minute with the drawn cells
   extracted (note 50). The runs release at 30 us and end at 350 us: the chop average of the
   ccia output over 170 to 320 us after the release still falls by about 0.01 % a period
   (538.09 mV at 27 C against 537.91 mV in the channel bench at 2.3 ms), which puts the model
   about 0.2 mV above the channel, within the agreement row's 0.36 mV.
43. **The core's temperature sweep settled erratically without its wire loads.** A deck of
   ptat_ref and bjt_core swept from -40 to 125 C by `dc temp` gave dVBE 0.18 to 0.50 mV below the
   model bench's core run from -25 C up, in an irregular pattern (nonlinearity 3.24 C), until the
   two 20 fF wire-load estimates on vbe1 and vbe8 were added; with them the two agree to the last
   digit (0.0168 C). Capacitors have no DC effect, so the cause is the sweep's convergence (the
   node order changes the Newton path), not the circuit; not traced further. Fix: benches/
   core_inl.sp carries the same two capacitors as model/runs/core.sp. The planted fault's case
   was run on the same core deck: with XQX's base on rb13 (the divider's bottom end) the core's
   dVBE alone bows by 1.09 C after the two-point trim, against 0.017 C as drawn.
44. **ready rose before the output had settled at the slow corners.** With chop_seq's first count,
   34 periods (1.7 ms) after the analog release, the filter's step was still 0.63 mV (0.35 C)
   from its final value at ss_hot and 0.16 C at ss_cold (the datasheet's filter run,
   benches/dev/dev_ds_zout.sp): its slowest time constant is about 220 us there (the model
   bench's lpf fit: lowest pole 0.72 kHz at ss_hot, 0.87 kHz at tt), not the 88 us of the plan.
   Fix: SETTLE = 40 periods (2.0 ms, 9 time constants, 0.045 C); the channel benches average over
   the four periods after ready, at 2.29 to 2.49 ms.
45. **The logic's standard cells in the transistor channel: three attempts, left open.** The
   flow's routed chop_seq is 74 cells and 848 MOS beside the analog channel's devices (design
   review R12). Attempt 1 (the logic alone, the 1 kOhm clock source): every option set tried
   (gear and trap, reltol, rshunt, cshunt, itl4) stopped with 'timestep too small' at a clock
   edge between 0.2 and 1.6 ms; with a largest step of 1 us the runs that went on gave wrong
   sequences. Attempt 2 (the whole channel with the cells, blocks/chopthermo.sp, at tt): all four
   runs stopped, at 90.0 us (the first falling clock edge after rst_n, on the core's npn13G2) at
   -40 and 27 C and at 1.065 ms at 125 C, after 8 minutes; a largest step of 0.5 us, maxord=2 and
   the trapezoidal method each stopped at the same 90 us. Attempt 3 (the logic alone, ideal
   clock, largest step 20 ns): correct through 0.6 ms but 6.5 minutes for it (about 33 minutes
   for a channel's 3 ms, extrapolated); with 200 ns, 3 ms in 9 minutes, but ready came 36
   periods after the release where Icarus gives 34 on the same routed netlist. So the channel
   decks drive the analog channel (blocks/chopthermo_ana.sp) with chop_seq's sequence from bench
   sources (benches/include/dut_ana.inc), the logic itself is judged in Icarus (logic bench, on
   the RTL and the synthesised netlist) and by the flow; the cells in the channel stay in
   signoff/pending.
46. **The model read none of its parameters and still ran.** The first model run printed 5.0 mV at
   27 C: Icarus compared the parameter names, held in a string inside an automatic function, as
   zero-width vectors ('VVP ERROR: %cmp/u operand width mismatch'), matched none, and ran on the
   design values; vvp exits 0 after such errors. Fix: the names are compared at module scope,
   a table without its pair stops the run, and the bench fails on any ERROR, FATAL or 'sorry' in
   Icarus's output. Three more slips of the model's first cut: a typed string parameter could not
   be set with iverilog -P ('Unable to bind variable'); the spike table's 200 slots of 250 ns
   gave two or three 100 ns model steps a slot, and with the floor of a rounded product the table
   lost its zero average (0.04 mV at 27 C); and the corner's own temperature was recorded after
   the 125 C point with 1.5 ms of settling, 8 of the filter's slowest time constants, which left
   0.05 mV of the step. Fixed with 250 slots of two steps and half a step of margin, steps half a
   step away from the clock's edges, and 2.5 ms of settling at every point (model at 27 C then
   538.049 mV, the ccia runs' 538.05).
47. **The logic's first cuts (chop_seq, run in Icarus).** The bench's flops never reset, as
   `rst_n = 0` in a declaration makes no falling edge at time 0 (set in an initial block); chop
   was held up to four periods late when the hold switch used only the last hold stage (now the
   last two); the bench overrode RST_PERIODS and SETTLE and so hid a wrong default (it now
   instantiates the defaults and checks them against its constants); the reset test on the
   synthesised netlist was all X, as Icarus refuses the kit's cell Verilog ('sorry: ifnone with an
   edge-sensitive path') and the timing blocks' delayed_* wires were left undriven once removed (a
   generated copy ties each to its pin); openroad 26Q2 crashed (signal 11) in
   sta::max_fanout_violation_count, replaced by report_check_types -max_fanout -violators.
48. **Datasheet runs: two bench slips.** benches/dev/dev_ds_zout.sp first printed half the
   differential output impedance (it injected +/-0.5 A for a 1 A test), and signoff refused it at
   the corners because it never used {vdd} (the input common mode is now vdd/2).
49. **The core's nonlinearity over mismatch is over the nonlinearity limit.** `make core-mismatch`
   (benches/dev/dev_core_inl.sp: ptat_ref and bjt_core alone, an operating point at 12
   temperatures, each sample trimmed at -40 and 125 C; 30 fixed-seed samples at tt, schematic)
   gave a mean of 0.136 C, sigma 0.136 C, |mean| + 3 sigma 0.54 C, worst sample 0.71 C, against
   0.3 C (nominal 0.017 C). Sample 3 gave no figure: its operating point failed at one
   temperature ('Transient op failed, timestep too small'). Cause, by the plan's analysis: the
   curvature sink XQX is one npn13G2 unit working against one Q8 unit, each with the kit's
   area sigma, so the sink's current, and with it the correction, moves by tens of percent from
   sample to sample. The fix the plan names, a sink of several units against as many Q8 units,
   also moves the divider's tap and so the whole transfer; it was not tried in this round. The
   figure stood in signoff/pending (core_inl_mismatch) and in the datasheet until note 51,
   whose deck replaced dev_core_inl.sp.
50. **The first whole sign-off with the model and the logic took 2253 s, past CI's 30 minutes.**
   `signoff run signoff/chopthermo.toml` on commit 94a5994: spec 1665 s, faults 587 s. The spec
   phase was CPU-bound (about 13,000 CPU seconds on 8 cores: gain 2,335, channel 1,940, the
   model's block runs about 2,900 with two threads a corner, stability 1,528, offset 1,284,
   ripple_eq 1,029), and ripple_eq, the longest single run, started only 10.5 minutes in (the
   sign-off starts the benches in the configuration's order). In the faults phase the planted
   curvature fault ran the model bench at every corner, two corners at a time. Fixes: the
   longest benches first in signoff/chopthermo.toml; the model's closed-loop run with its two
   mid-swing cases only (of six); four threads a corner; the ccia runs 480 us to 400 us (commit
   e1dbeec: clean-clone `make test` 1785 s, chopthermo 1723 s: spec 1465 s, faults 257 s), then
   three table temperatures and runs of 350 us released at 30 us (note 42).
51. **The core's nonlinearity over mismatch: three tries at the curvature sink (note 49).**
   Diagnosis first (benches/dev/dev_core_sink.sp, copies of the core at tt, schematic): the
   single-unit sink with its area 10 % up moved the core's trimmed error from 0.018 C to
   0.136 C, Q1 10 % up to 0.073 C, one Q8 unit 10 % up to 0.022 C; without the sink the core
   bows by 1.08 C. The sink carries a 1 C correction on one kit instance whose area has a 10 %
   sigma; the kit's sigma does not fall with Nx, only with the count of instances. A new deck,
   benches/dev/dev_core_mc.sp, puts 30 copies of ptat_ref and the core (each with the ota's
   bias diode as its load) in one run, so one fixed-seed run gives 30 independent draws in
   about a minute (dev_core_inl.sp took 54 s a sample with dynamic gmin stepping at every
   temperature and stopped at one; it is gone). `make core-mismatch` runs it twice (60 draws)
   and benches/dev/core_mc_summary.py puts each draw through the ccia's gain and offset tables
   of the model bench at tt, as the model does. On the shipped core it gave 0.467 C |mean| +
   3 sigma for the core alone (0.54 C in note 49's 29 samples) and 0.483 C for the channel.
   - Attempt 1: a sink of several units against as many Q8 units at the same current, the tap
     lowered to hold the sink's share (ns = 4, 8 with the divider's tap at 0.26 to 0.35 of
     VBE8 from the top; ns = 2 at 0.12): the exponent grows with a, the shape no longer
     matches: the core alone, nominal, still bowed by 0.25 C (ns = 4) and 0.31 C (ns = 8) at
     the last taps tried, with r27 1.2 % up (by estimate, transfer_typ would have moved from
     +0.25 % to about +1.45 %, over its 1 %). Dropped before any mismatch run.
   - Attempt 2: the whole pair at four times the count and the same currents (Q1 four units,
     Q8 32, the sink four units, all separate instances), so every density falls by four and
     the sink's share stays (it grows by 4^a, about 10 %); a = 1/15, divider 15 units of 54
     legs (19.1 MOhm), the least bow of the core alone (0.060 C at tt, 0.097 C at ss and
     ff). Over mismatch the core alone gave |mean| + 3 sigma 0.185 C (60 draws), but the model
     bench at ss_cold missed its row: 0.324 C (0.217 C with the shipped core), as did ss_hot
     (0.324 C). The ccia's gain dips about 0.08 % between the ends and the middle of the
     range, which alone bows the output by about 0.2 C at ss; the core's own S-shaped residue
     at the ss corners now added to it.
   - Attempt 3 (kept): the same four-fold pair, the core set to bow against the ccia: a =
     1/10, 10 units of 72 legs (1.69 MOhm each, 16.9 MOhm). Chosen by putting each candidate's
     dVBE at 12 temperatures (dev_core_sink at each corner) through the model bench's gain and
     offset tables of that corner: tt 0.045 C, ss 0.194 C, ff_hot 0.154 C, where the shipped
     core gave 0.103, 0.324 (with these tables) and 0.017 C; r27 1.0255 (1.0249 before), so
     the transfer holds. The model bench at tt gave 0.050 C (0.109 C for the shipped core in
     the same session). `make core-mismatch`: the core alone 0.375 C |mean| + 3 sigma (mean
     0.175 C: its nominal bow is now deliberate), the channel with the core's mismatch 0.221 C
     |mean| + 3 sigma (mean 0.084 C, sigma 0.046 C, worst 0.204 C of 60 draws), within the
     nonlinearity row's 0.3 C. The mismatch is sampled at tt only, as the kit and the
     sign-off sample it; the ss corners' nominal 0.19 C plus the tt spread is not a figure
     of any run.
52. **CI time: the gain bench shortened.** The last clean-clone CI before the core of note 51
   took 1771 s of the 1800 s that issue 7 allows, and the four-fold core adds devices to every
   transistor-level channel run (its nodes also settle more slowly at start-up). The gain bench
   (31 runs at tt: nominal and 30 mismatch samples) held each input step for 300 us and
   averaged four chop periods; its error settles well inside that. Now each step lasts 200 us
   and the average covers two whole periods (vo1 over 180-280 us, vo2 over 380-480 us, a run
   of 480 us instead of 680 us, about 29 % less simulated time). Run of
   `signoff sim signoff/chopthermo.toml gain --corner tt` (schematic, this session) against
   doc/results.md's figures from the 680 us deck: nominal -0.5888 % (was -0.5879 %), worst
   sample 3 at -0.6601 % (was -0.6607 %), over all 31 runs the error moved by at most 0.0064
   points (sample 11), 0.0018 on average. The rows' limits are +-1.5 %.
53. **The model's core run: a glitch at ff_hot from the solver's tolerance.** With the core of
   note 51 the model bench at ff_hot gave 0.500 C, over the nonlinearity row's 0.3 C, where the
   candidate's estimate was 0.154 C. The dVBE table (params.txt of that run) carried a step of
   12 uV between -30 and -25 C on an otherwise smooth curve (0.6 C in the trimmed error; vbe1
   alone was smooth). Cause: model/runs/core.sp solved at reltol 1e-5, 7 uV on each 0.7 V base
   node, and dVBE is their difference; the DC sweep's first points converged to one side of
   that band, the rest to the other. Fix: reltol 1e-6 in the core run (and in the dev decks
   dev_core_sink and dev_core_mc). The same deck at ff_hot then bows smoothly (0.205 C for the
   core alone); at tt it matches the 1e-5 run to 1 mC at every point. A tighter vntol (1e-8)
   was tried and is worse: the sweep no longer converges at each point and the table is noise
   of about 1 C. Model bench after the fix (schematic, signoff sim ... model, one corner each,
   this session): tt 0.051 C, ss_cold 0.187 C, ss_hot 0.187 C, ff_hot 0.158 C (limit 0.3 C;
   with the core before note 51: 0.109, 0.217, 0.217, 0.023 C).
54. **The offset's stretch row after the new core: another set of draws.** The clean clone's
   CI on commit 44762df gave the offset row |mean| + 3 sigma 33.7 uV (limit 100 uV, met) and so
   missed the stretch row's 30 uV, where the same bench had given 24.5 uV with the core before
   note 51. The bench puts both CHin inputs on vbe1 of the real core, so the core's own
   mismatch cannot make a differential input there. The same bench at tt with the old
   blocks/bjt_core.sp (commit 500253b) in a copy of the tree, this session, gave 24.5 uV again;
   per sample, the two runs' offsets do not correlate (correlation -0.10 over the 30 samples;
   sample 1: +1.5 uV against +17.6 uV) and the sigma went from 7.9 to 11.2 uV with the mean
   near zero in both. Reading: the mismatch draws of the kit are taken device by device, so the
   core's 30 more bipolar devices and 5 fewer resistors ahead of the ccia in the bench give the
   ota, the chopper and the array another set of draws; with 30 samples a sigma is known to
   about 13 % (one sigma), and 7.9 against 11.2 uV is two such sets about 2.4 of those apart.
   This reading was not proved by a run with the core's draws held; no attempt was made on the
   stretch row, which gates nothing.

## The whole specified range (ff_cold, the supply's low end at fast)
55. **The model's dVBE table sat on another DC solution at ff and 1.08 V.** The model bench at
   ff_hot with vdd 1.08 V (`signoff sim signoff/chopthermo.toml model --corner ff_hot --at
   vdd=1.08`, drawn cells extracted, core schematic, on commit 4fbf9aa) printed inl_c 0.527 C
   against the 0.3 C limit, and its ccia gain table g_v read 9.7806, 9.7572, 9.7627 at -40, 27,
   125 C: a 0.24 % sag, where ff at 1.32 V is flat. The core run's DC sweep in 5 C steps
   (model/runs/core.sp) carried a step of 125 uV between -30 and -25 C (second differences
   +125.2 and -125.4 uV there, under 2.1 uV everywhere else); the same deck swept in 1 C steps is
   smooth (largest second difference 0.295 uV) and lies 125 uV lower from -25 C upwards. The gain
   table divides the ccia's output by this dVBE, so the step became the sag: g at 27 C came out
   0.22 % low. Cause: the sweep's Newton path (each point starts from the last) landed on a
   neighbouring solution within the tolerance band of two 0.7 V nodes whose difference is the
   figure (the kind of slip of note 53), not the circuit. Fix: the core run sweeps in 1 C steps
   (22 s of one core), model/blockruns.py prints the sweep's largest second difference
   (dvbe_d2_uv) and refuses a sweep above 1 uV, so a table that is not smooth fails the bench
   and never becomes a nonlinearity; the model gets every fifth point. Project row
   dvbe_table_smooth holds the figure at every corner. The same bench after the fix: g_v 9.7806,
   9.7783, 9.7772 (flat within 0.035 % end to end), inl_c 0.149 C, dvbe_d2_uv 0.295 uV. So the
   ccia's gain does not bend at ff and 1.08 V; the 'sag' of design review D2 was this table.
56. **The model stood 0.13 to 0.32 mV above the channel: the ccia runs were not settled.** The
   agreement bench at tt (`signoff sim signoff/chopthermo.toml agreement --corner tt`, drawn cells
   extracted, commit 1734053) printed diff_mv +0.134, +0.192, +0.323 at -40, 27, 125 C (limit
   0.36, aim 0.15). The ccia block runs (model/runs/ccia.sp) take the chop average over 200 to
   350 us; the same decks run to 1.5 ms at ss_cold fall by 0.026 % of the gain from that window
   to the end at all three temperatures (single-period steps with a ratio of about 0.6, then
   0.74, a period), and the same deck with the lpf replaced by 1 GOhm is settled within 8 uV of
   1.08 V by 215 us: the lpf, charging from zero through its first leg, loads the OTA. Tries:
   1. A fit of the single-period averages with the lpf's own three poles (from the lpf run at the
      corner's temperature): off by 1 to 36 % of the settling, as the poles at the run's
      temperature differ and the fast terms are not the lpf's alone. Dropped.
   2. The lpf started at its final state (.ic on its nodes): the run then settled to another
      chop average altogether (gain 0.11 % higher, intercept 0.078 against 0.013 mV at ss_cold,
      27 C): with the supply at zero at the .ic, the start-up differs, and at ss the charge on
      gp, gn stays where the start-up left it (Rps above 1e12 Ohm). A block run must start as
      the channel starts. Dropped.
   3. Aitken's extrapolation of the single-period averages ending at 215, 265 and 315 us (the
      run keeps its length): at ss_cold it leaves 30 to 54 uV of the 110 to 210 uV (about a quarter).
   Fix: 3, in model/blockruns.py (settled_average): a step under 3 uV is taken as settled; a
   ratio outside 0 to 0.9 fails the bench; the model and agreement benches print what it took
   (ccia_settle_uv, largest of the runs) and the largest ratio. After it (`signoff sim ...
   agreement --corner tt`): diff_mv +0.079, +0.116, +0.223 mV; model bench at the five corners:
   ccia_settle_uv 77 to 154 uV, ratio 0.57 to 0.61, inl_c 0.049 (tt), 0.186 (ss_cold), 0.183
   (ss_hot), 0.162 (ff_hot, ff_cold), 0.153 at ff and 1.08 V (0.149 before). The aim of 0.15 mV
   is met at -40 and 27 C, not at 125 C; what is left there is not separated (the extrapolation's
   quarter is about 0.06 mV; the intercept at 125 C drifts as the pseudo-resistors leak, and the
   channel averages 2.2 ms later than the block run).
57. **The ripple missed at ff_cold; the lpf's resistors 1.14 times longer, ready 44 periods.**
   With ff_cold in the lock, the model bench there (`signoff sim signoff/chopthermo.toml model
   --corner ff_cold`, drawn cells extracted, commit 4fbf9aa's lpf) printed ripple_uvpp 92.0 uVpp
   against 90: the OTA's GBW is highest fast and cold (299 kHz against 277 kHz at ff_hot), so is
   the equilibrium square wave a_sq = Vos GBW T/2 (29.6 mVpp). Split by harmonics from that run's
   parameters (params.txt): the square wave's fundamental is 18.8 mV against the spike table's
   0.5 mV, and through |H(20 kHz)| = 2.39e-3 it is 46 of the 46 uV peak at the output; the
   spikes' second harmonic adds under 1 uV. So the figure follows the filter's attenuation at
   20 kHz and the GBW alone. The OTA's Cc sets the GBW but sits in a drawn cell; the filter is the
   ripple's own guard and still a schematic, so the filter changed: every rppd of blocks/lpf.sp
   1.14 times its length (same bends: 1.12, 2.93, 8.55 MOhm a leg, by an operating point of
   each, typical), which scales the three poles down by 1.14 and |H(20 kHz)| by 0.67
   (benches/dev/dev_lpf.sp at tt: 0.874e-3, was 1.30e-3). A three-pole ladder buys attenuation
   only with a lower first pole: moving the resistance into the last section alone (R3 x 1.45)
   gave the same attenuation for 5 % less settling residual at 2 ms in a hand model of the
   ladder, at 30 % more output resistance, so all three stay in proportion. Model bench at
   ff_cold after the change: ripple_uvpp 62.5 uVpp (70 the design aim, 90 the limit), inl_c
   0.158 C. The cost is settling: the slowest time constant is 209 us at tt and 254 us at ss_hot
   (dev_lpf), where chop_seq's 40 periods would leave about 0.18 C of the 125 C step at ready;
   SETTLE is now 44 periods (2.2 ms, 8.7 time constants at ss_hot, about 0.08 C), and the
   channel decks average after ready at 2.49 ms (tstop 2.7 ms, the hold case 3.45 ms). The
   output resistance rises from 22 to 25 MOhm differential.
58. **CI time: the equilibrium run on the approach, 3.5 ms in place of 8.** The first sign-off
   with five corners (`signoff run signoff/chopthermo.toml` on commit 1734053, other runs beside
   it) took 1684 s in its spec phase: ripple_eq, one thread for about 750 s, began 900 s in,
   after every locked row's runs, and ended the phase. Two tries to shorten it:
   1. A stretched clock (chop held in p2, p1, p2 for fitted times, then free) on the assumption
      that the pseudo-resistors' charge S follows one state, m = a + c S, so that a fit of two
      windows gives the stretch that lands on the equilibrium. The first fit at ff_hot gave c > 0:
      the stretch moved the average of gp - gn towards the equilibrium while S moved away from
      it, so the charge is not the only slow state and the fit has no ground. Dropped.
   2. The deck as it was, 8 ms, with the ripple, the OTA's square wave and the average of gp - gn
      printed over the two periods before each 0.5 ms mark (run at ff_hot on commit 1734053 with
      that print added). The square wave falls without turning: 26.7, 23.5, 21.7, 20.6, 20.0,
      19.6, 19.4 mVpp at 0.5 to 3.5 ms, 18.9 at 5 ms, 18.85 at 8 ms; gp - gn goes from +56 to
      -134 uV at 3.5 ms and -143 uV at 8 ms; the filter output's ripple, once the filter has
      settled from reset (2 ms), falls from 31.4 uVpp at 2.5 ms to 30.5 at 3.5 ms, 29.9 at 5 ms
      and 29.8 at 8 ms. So the equilibrium is approached from above, and the ripple at 3.5 ms
      bounds the equilibrium's, 2.3 % high.
   Fix: benches/ripple_eq.sp ends at 3.5 ms and holds the figure over 3.4 to 3.5 ms; it prints the
   ripple's and the square wave's change over the last 1 ms and gives no figure when either grew
   (an approach from below would make the figure a lower bound), and it prints the 0.5 ms marks in
   its log. At ff_hot (`signoff sim signoff/chopthermo.toml ripple_eq --corner ff_hot`, drawn
   cells extracted): out_ripple_uvpp 30.5, ripple_growth_pct -3.1, ota_sq_growth_pct -2.7,
   out_drift_uv -0.3; about 260 s of one core in place of about 750. The project's rows now put
   the longest single runs first (signoff/chopthermo.toml), so the run starts with the first of
   them. The clean clone's CI on commit 1458c22 (five corners) then took 1442 s in make test:
   chopthermo 1392 s, spec 1132 s, faults 259 s; in the faults phase the curvature fault's five
   model benches ran two at a time, each with four block runs at once. Two more cuts, with the
   same figures: the ccia block runs end at 320 us in place of 350 (the extrapolation of note 56
   reads periods up to 315 us; `signoff sim signoff/chopthermo.toml model --corner tt` gives
   inl_c, gain, ripple as before, ccia_settle_uv now against 165 to 315 us), and the model bench
   starts its nine block runs at once (70 s for two model benches side by side at tt, 224 CPU-s
   each, against about 266). The clean clone's CI on commit 832809d: make test 1345 s,
   chopthermo 1294 s (spec 1069 s, faults 225 s).
59. **What bends the ccia's gain at slow process and 1.08 V: CHin's on-resistance.** The model's
   gain table at ss_cold (ss, 1.08 V, wcs) reads 9.7418, 9.7339, 9.7404 at -40, 27, 125 C over
   200 to 350 us (a dip of 0.073 % at 27 C; settled 1.5 ms runs dip the same), where ss at
   1.32 V rises by 0.05 % and ff is flat (note 55). Fifteen variants of the six ccia block runs
   at ss_cold's models (copies of model/runs/ccia.sp with the extracted cells, 350 us, not
   committed) gave, as dip at 27 C against the mean of the ends and span over the three:
   baseline -0.073 % (span 0.080 %); ideal vbe1, vbe8 sources in place of the core -0.108 %
   (the core's 13 kOhm dilutes the term, so the core's loading is not the cause); CHin as ideal
   100 Ohm switches -0.029 %; CHfb ideal -0.061 %; ideal switches carrying the real gate's
   small-signal on-resistance at each passed level -0.071 % (within 0.007 % of the baseline at
   every temperature, so at this size the effect is the on-resistance, not charge injection);
   the same deck at 1.20 V -0.049 %, at 1.32 V -0.019 %. The chopper's gate (3u/6u, L 0.13u)
   has its largest on-resistance at a passed level near 0.55 V at 1.08 V: the two inputs' gates
   sum to 3.9, 9.05, 4.8 kOhm at -40, 27, 125 C (vbe1 and vbe8 are 0.74/0.70 V cold, 0.65/0.60 V
   at 27 C, 0.51/0.44 V hot), and each chop edge charges Cin through them and the core, an area
   lost from the chop average of about 1e-7 of gain an Ohm. CHfb, which passes vdd/2 at the same
   peak (27.5 kOhm cold), adds a smaller term of the other sign. Tries at a mend, each the six
   runs at 1.08 V: the chopper cell at twice the width (6u/12u, both choppers; the extracted cell
   scaled, its wiring kept) dip -0.043 %, span 0.045 %, largest deviation from the mean 0.029 %
   (0.019 % at 1.32 V); at four times the width -0.086 % (CHin alone at 4x -0.091 %; the nog's
   drivers 4x as well changed nothing): worse, not explained (the wide, weakly conducting gates'
   charge and junction capacitance on the Cin side are a guess, no run separated them). The 2x
   cell meets the +-0.03 % budget read as the deviation from the mean, not as a span; it costs
   twice the phases' load (the nog's edges), 0.11 mV more output offset at 125 C, and an unknown
   share in the offset under mismatch, and it is a drawn cell to redraw and extract. Not adopted
   here: the rows hold (nonlinearity 0.186 C at ss_cold against 0.3), the stretch row
   (0.15 C) misses at ss_cold, ss_hot, ff_hot and ff_cold (0.153 to 0.186 C). Open, with the
   measure that removes the cause rather than halving it: a CHin whose conductance does not
   follow the passed level (a bootstrapped NMOS switch), sized small given the 4x result; or the
   term's own scale, f Cin (chopping at 10 kHz or a smaller array, at the cost of ripple or noise).
   Not run: other corners than ss at 1.08, 1.20 and 1.32 V, mismatch, a drawn 2x cell.
60. **ready came before the output was within 0.1 C at ss_hot; two runs that could not start.**
   - ready: design note 57 put 44 periods at about 0.08 C at ss_hot from the slowest time
     constant alone. The filter's step itself (`signoff sim build/dev.toml dev_ds_zout --corner
     tt,ss_cold,ss_hot,ff_hot,ff_cold`, schematic lpf, 0 to 713.5 mV, 2 pF a side, on commit
     f3a76fa) stays within 0.1 C only from 2268 us at ss_hot, and 2.2 ms after the step leaves
     233 uV (0.13 C): the three-pole ladder's step starts later than one pole's. Fix: SETTLE 46
     (rtl/chop_seq.sv, tb/chop_seq_tb.sv; `make logic` 0 failures, 0 unknowns): 2.3 ms, 158 uV
     (0.09 C) at ss_hot, 32 us to spare, and 4 + 46 periods from rst_n is 2.5 ms, the wake-up
     budget of the power-down to come (architecture, last section). The channel decks follow
     (benches/channel.inc settle 46; ready at 2.59 ms, tstop 2.8 ms; the hold case 3.34 and
     3.55 ms). dev_ds_zout prints the error at 2.3 ms as well (err2p3_uv_cxN).
   - `make crossings` with the model bench (run of 2026-12-25 06:31 on commit 253803f): the
     model bench at x_sf (sf, 1.2 V, 27 C) printed no figure: the core run's first point, -42 C,
     found no operating point (gmin and source stepping failed, then the transient op: 'trouble
     with xcore.xq1a'); started at -40, -41 or -43 C the same deck ran. Fix: model/runs/core.sp's
     .nodeset also holds vbe1 and vbe8 near their cold values (0.74, 0.69 V); the core run then
     converges at x_sf and at the five corners, with tables within 0.03 uV of before and the
     same largest second differences.
   - In the same run dev_ref_temp printed its figures but ngspice reported errors at every
     crossing: the deck still read the sink's current from one device, xqx, which design note 51
     made four (xqxa to xqxd). Fix: the deck sums the four.
61. **CHin's PMOS wells on their own inputs, and the core recentred (design note 59's mend).**
   - Cause, again (note 59): at slow process and 1.08 V the gate's R_on peaks near 0.55 V, and
     the core's levels cross that peak at 27 C. Both halves are weak there, and the PMOS half is
     weaker still for its body effect: its n-well sat at vdd, 0.4 to 0.6 V above the level it
     passes. A DC deck of one gate (3u/6u, ss, 1.08 V; scratch deck, not committed) gives the
     two inputs' gates as a sum 3.9, 9.1, 4.8 kOhm at -40, 27, 125 C with the well at vdd and
     2.6, 4.5, 3.5 kOhm with the well on the passed input: the peak falls from 4.7 kOhm above
     the ends' mean to 1.5 kOhm.
   - Fix: the chopper's PMOS halves sit in two n-wells, nwp under the gates that pass inp and
     nwn under those that pass inn; CHin ties them to vinp and vinn, CHfb to vdd (its outputs
     swing 0.7 V apart, so a drain would forward-bias into a well held at the other input). The
     cell's ports become inp inn outp outn p1 p1b p2 p2b rst rstb nwp nwn vss (vdd goes; the
     architecture's port list still names it). layout/chopper.py orders the columns S4 | S1 R1
     R2 S3 | S2 so that each well is one run of columns, 3.4 um pitch across a well edge (NW.b1,
     1.8 um between wells of different nets); the wells' ties stop 0.7 um short of an edge that
     faces another well, as the tie PCell's nBuLay must stand 3.2 um from another net's (NBL.c)
     and 2.2 um from its NWell (NBL.d): the first draw failed those two rules. `signoff run
     signoff/chopper.toml`: DRC, LVS and extraction pass; worst small-signal R_on 29.06 kOhm at
     ss_cold with the wells at vdd (the row, as CHfb) and 9.03 kOhm wired as CHin
     (ron_in_ss_max_kohm); 15.3 x 23.6 um (12.5 x 22.9 before).
   - Tries, the six ccia block runs at ss_cold (note 59's scratch set, 200 to 350 us), as dip
     at 27 C, span and largest deviation from the mean: baseline -0.073, 0.080, 0.049 %; wells
     on the inputs -0.038, 0.050, 0.025 %; the same at twice the width (CHin only) -0.025,
     0.041, 0.024 % (not taken: twice the phases' load for 0.001 %); CHin ideal -0.029, 0.036,
     0.019 %, so little of the R_on term is left.
   - The model bench's gain tables (`signoff sim signoff/chopthermo.toml model --corner C`,
     drawn cells extracted; before: the clean clone's CI on 04daf9f), -40, 27, 125 C, as largest
     deviation from the mean: tt 0.013 -> 0.017 %, ss 0.049 -> 0.032 %, ff 0.016 -> 0.022 %, ff
     at 1.08 V 0.020 -> 0.023 % (after: with the recentred core below, whose source impedance
     enters the gain; with the core of note 51, ss gave 0.025 %). The dip at 27 C at ss fell
     from -0.073 to -0.038 %. What is left at ss is mostly a tilt (9.7404, 9.7348, 9.7367), the
     CHfb term of note 59 (its gate passes vdd/2, at the peak, 27.5 kOhm cold), which the
     two-point trim takes out; the budget's +-0.03 % is missed there by 0.002 % (signoff/pending,
     ccia_gain_flat). The ccia's intercept at 125 C fell from about 0.21 to 0.09 mV (tt, ss) and
     from 0.18 to 0.06 mV (ff).
   - The core, recentred: with the gain's dip halved, note 51's a = 1/10 over-corrects. The
     model bench with the new chopper and the old core: nonlinearity tt 0.101, ss_cold 0.079,
     ff_hot 0.198, ff at 1.08 V 0.198 C. Candidates from benches/dev/dev_core_sink.sp at each
     corner put through those tables (scratch script; it reproduced the model bench's figures
     within 0.007 C): a = 1/11 to 1/15 and between; the least of the largest was near a = 1/13.6.
     Three tries with the model bench at tt, ss_cold, ff_hot and ff at 1.08 V:
     1. a = 2/27 (27 units of 27 legs, two on top): 0.063, 0.142, 0.153, 0.149 C (kept);
     2. a = 3/41 (25 units and a piece of 9 legs below): 0.057, 0.150, 0.147, 0.144 C;
     3. a = 54/736 (a piece of 7 legs): 0.058 and 0.148 C at tt and ss_cold; at ff_hot the core
        run's 1 C sweep refused its table (largest second difference 151 uV at -40 C; 1.1 uV at
        ff and 1.08 V): from -39 C upwards the sweep continued on a second DC solution, 0.15 mV
        of dVBE above the operating points at -40, 27 and 125 C, in which every rppd of the
        divider leaks about 0.1 nA into its substrate terminal (the divider's steps grow from
        21 to 23 mV up the string). The same ratio in two resistors did the same (117 uV); 2/27
        and the old divider swept smoothly from the same deck, and at 1e-11 or 1e-12 of gmin
        (not used: the clocked benches run the npn13G2 at 1e-10, benches/include/options.inc)
        so did 54/736. The table's check (note 55) refused it, as it should.
     a = 2/27 keeps equal units. dVBE / ((kT/q) ln 8) at 27 C, tt falls from 1.0255 to 1.0202,
     so the transfer moves by about -0.5 % (the model bench at tt: error_pct -0.30 %, the
     drawn ratio left as it is). The nonlinearity stretch (0.15 C) is missed at ff_hot by
     0.003 C after these three tries (signoff/pending); the row, 0.3 C, holds with 0.15 C to
     spare at every corner. `make core-mismatch` on commit 1d8d592 (60 fixed-seed draws at tt,
     the ccia's tables of `make bench B=model C=tt` on the same tree): the channel's
     nonlinearity with the core's mismatch |mean| + 3 sigma 0.218 C (mean 0.098 C, sigma
     0.040 C, worst 0.204 C; 0.220 C before), the core alone 0.308 C (mean 0.124 C).
62. **CI time: the stability bench's operating points.** The clean clone's CI on 04daf9f took
   1731 s of make test, over the 1,500 s budget (note 58's margin did not cover a host 1.4 to
   1.5 times slower). The stability bench (5 corners and 5 mismatch samples in the spec phase,
   and the model bench's closed-loop run at each of its corners) ran 24 ac analyses a run, and
   each recomputes the operating point from scratch: Newton failed its 500 iterations in all 24
   and dynamic gmin stepping took about 1,300 more, 4 to 5 s an ac run, 120 to 150 CPU-s a run.
   ngspice cannot carry an operating point from one ac to the next (every ac solves it again;
   `noopac` acts on linear circuits only). Fix (benches/stability.sp): the ota's own nodes join
   the first guess (.nodeset), set from the last operating point before each case (a pair of
   halves at its mean, as the halves swap between the parked cases); the deck solves one op on
   the circuit as loaded and one at the end of each case. Newton then converges in 25 to 91
   iterations an ac; only the very first op at ss_cold still steps gmin. The set is the one that
   converged in every run tried: the first stage's nodes alone stepped gmin in every case at the
   crossing ss, 1.08 V, -40 C, best-case passives; vcmi held as well (it also sets gp, gn
   through the servo) stepped gmin at ss_hot; guesses on the servo's nodes made Newton fail
   (6,500 iterations). Runs by hand of the decks that `signoff sim` wrote, old and new side by
   side: 126 to 153 CPU-s became 19 to 26 CPU-s at each of the five corners and tt sample 1,
   every printed figure within 0.0001 deg and 0.005 % (the five corners with five samples each,
   and the crossings x_ss_cold_bcs and x_ff_hot_lo by hand); `signoff sim signoff/chopthermo.toml
   stability --corner tt,ss_cold,ss_hot,ff_cold` on the tree of commit 4606c01 with the change
   printed the same figures as the full sign-off run before it to 1e-6.
63. **The model bench at the crossing x_sf: the core run's sweep found no table.** `make
   crossings` on commit 63f578d gave 54 of 55 runs; the model bench at x_sf (sf, 1.2 V) printed
   no figure: the core run's temperature sweep, upwards from -42 C, jumped by about 10 mV of dVBE
   from point to point from -39 C on (largest second difference 1.24e4 uV; 'singular matrix' at
   the ota's sense nodes and failed gmin steps in the log), and the table's check refused it.
   The same deck with the divider of before design note 61 swept smoothly (0.151 uV), as did
   the new one swept downwards from 125 C (0.179 uV), whose values equal fresh operating points
   at -40, 27 and 125 C within 1e-8 V. With note 61's other finding (the upward sweep at ff_hot
   continuing on a second solution with the tap at 54/736), the cold end is where the
   continuation goes astray. Fix: model/runs/core.sp sweeps downwards from 127 C, the two
   lead-in points above 125 C dropped (model/blockruns.py turns the table round), with the
   pair's first guess near its 127 C values. The new deck run by hand on the headers and cells
   that the sign-off wrote for the five corners, ff_hot at 1.08 V and the five crossings at
   both supplies (16 runs): largest second difference 0.14 to 0.21 uV everywhere, each table
   within 0.03 uV of the upward one where that was smooth (0.47 uV at the ss corners, where
   the upward sweep's first points carried note 55's small offset; 0.44 uV at x_fs, 1.08 V).

## The logic in the loop, and the rest of the channel drawn
64. **chop_seq inside ngspice (design note 45's stand-in gone from the channel decks).** The decks
   ran the channel from bench sources in chop_seq's order (benches/include/dut_ana.inc). Now
   chop_seq's RTL runs in Icarus inside ngspice through XSPICE's d_cosim ("ivlng"; `make cosim`
   compiles it with a timescale, which the RTL lacks): clk, rst_n, hold and hold_ph enter through
   adc_bridge at vdd/2, and chop, rst_ana, rst_bias and ready leave through dac_bridge into the
   kit's sg13g2_buf_2 (chop, rst_bias, ready) and sg13g2_buf_4 (rst_ana, which fans out to the nog,
   both choppers, the ota and the rstb inverter) on transistors, each bridge's level taken to the
   supply as it stands (benches/include/chop_seq.inc). The channel, channel_hold and ripple_eq
   decks include it through benches/include/dut.inc, offset and gain through
   benches/include/seq_run.inc; the agreement bench's channel run is the channel deck. Four things
   met on the way. (a) With an XSPICE 'A' device in the circuit ngspice lowers trtol from 7 to 1
   for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"): the channel at tt and its
   three temperatures took 29.6 CPU-minutes (`signoff sim signoff/chopthermo.toml channel --corner
   tt` on the tree of 3d06c26 without its xtrtol line), about twice what it took from bench
   sources. Fix: `set xtrtol=7` (first before each transient of the four decks; since 7efe2c2
   once, in the configuration's spice init, which every run reads), which keeps the analog
   part's time-step control as it was; channel_hold then took 300 CPU-s (332 s in the CI on
   1d6207a). (b) The
   agreement bench writes its own decks (model/blockruns.py): the compiled logic is found by path
   ($ROOT, which signoff fills in for its decks), so run_deck now writes the project's includes out
   in place with $ROOT filled in, as signoff does; the kit's cell SPICE comes from the
   configuration's spice.include, as the command bench's sourcepath holds only the project (the
   first agreement run stopped on "Could not find include file sg13g2_stdcell.spice"). (c) chop_seq
   releases the analog part no earlier than its fourth rising clk edge after rst_n, 3.5 to 4.5
   periods: offset and gain, which released at 80 us from rst_n's inverters, now take rst_n at 40
   us (the reference has settled 25 us after the ramp), rst_bias falls at 190 us and rst_ana at 240
   us, and every window moves by 160 us (runs of 640 us in place of 480); ripple_eq takes rst_n at
   40 us too (release at 240 us in place of 90.2 us) and keeps its 3.5 ms end, whose approach from
   above the deck still checks. Figures at tt (`signoff sim ... --corner tt`, schematic ptat_ref
   and bjt_core): transfer -0.2459, -0.3186, -0.4264 % at -40, 27, 125 C (CI on 1d6207a: -0.2473,
   -0.3198, -0.4274), supply 21.162 uA (21.16), the four buffers' current included; channel_hold
   -0.319 %, hold shift 3.68 mV (3.77); agreement +0.074, +0.108, +0.210 mV (the same to 1 uV);
   gain error -0.568 % with nog and lpf extracted (-0.576); offset -1.45 uV with no mismatch. (d)
   The ripple_eq bench writes its decks itself too (benches/ripple_eq.py): its first run with
   chop_seq found no compiled file, and d_cosim only warned ("mismatched XSPICE/co-simulator input
   counts: 4/0") and ran with its outputs stuck low; the deck's own check refused the run (the
   ripple grew over the last 1 ms). Fix: ripple_eq.py writes its decks through the same inline
   step; that warning is now an error in both deck writers, and gain, offset and ripple_eq print no
   figure unless rst_ana fell at 240 us. ripple_eq then at ff_hot (`signoff sim ... ripple_eq
   --corner ff_hot`, nog, lpf and ptat_ref extracted): 30.49 uVpp, approach from above (-2.2 % over
   the last 1 ms), 0.632 mV applied, 367 CPU-s; gain error at ss_hot -0.726 % (-0.732 in the CI on
   1d6207a). The logic's own supply current, from the flow's report_power (flow/sta.tcl; the clock
   at 20 kHz, rst_n, hold and hold_ph still; `python3 benches/flow.py /tmp/flowtest` on 3d06c26's
   tree): 33.7 nA at typical (1.2 V, 25 C), 81.7 nA slow (1.08 V, 125 C), 48.2 nA fast (1.32 V, -40
   C). Not moved to chop_seq: the model bench's ccia block runs (model/runs/ccia.sp, released at 30
   us in p1), which the same release would lengthen from 320 us to 480 us or more, about 2,100
   CPU-s over the five corners, ff at 1.08 V and the agreement (their 36 runs took about 103 CPU-s
   each in the CI on 1d6207a), and whose settling extrapolation (design note 56) would have to be
   taken again (signoff/pending).
65. **ptat_ref: Metal1 slots at the corners of the substrate-tie ring (M1.b, 4 errors).** The ptap1
   PCell's Metal1 stops 0.03 um inside its Activ, so where two ties abut at a corner of the ring
   their Metal1 was 0.06 um apart. Fix: each tie's Metal1 drawn over its whole box, so the ring is
   one piece of Metal1 (`signoff run signoff/ptat_ref.toml --only drc,lvs`: 0 errors, LVS match).
   Drawn, the reference's nets carry more wiring than the estimates that went: vbp 115 fF (20
   estimated), vn 68 (5), vs 26 (5), su 18 (2), ibias 6 (20); its DC figures moved by under 0.01 %
   and its start-up at tt by 0.1 us (1.51 us extracted, 1.41 schematic, the cell's own bench).
66. **lpf: the schematic's rppd had the model's default ps (0.18 um); the PCell draws 0.9 um.** The
   kit's model counts each bend as (2 weff/kappa + ps) of length, and the extraction takes the
   drawn ps = 0.9u. Drawn with the first cut's l, each leg would have come out 1.3 % (R1), 1.0 %
   (R2) and 0.8 % (R3) longer than design note 57's, moving the poles and eating into ready's 32 us
   margin at ss_hot (note 60). ps cannot be smaller (SalBlock and EXTBlock rules, notes 36, 41).
   Fix: ps=0.9u on the six rppd lines and each l shortened by 0.72 b/(b+1) um (54.65 to 53.95,
   71.28 to 70.57, 87.92 to 87.205 um), so leff is unchanged within 0.003 % (`signoff sim
   signoff/lpf.toml lpf --corner ss_hot --schematic`: tau 253.9 us; note 57: 254 us). The drawn lpf
   is 436.1 x 189.8 um, 0.083 mm2, some 18 % over the architecture's 0.07 mm2: the rppd stripes
   alone take 0.069 mm2 at the narrowest pitch the PCell allows (1.4 um).
67. **lpf bench: ngspice's pz found no usable poles.** `pz inp inn outp outn vol pol` on the lpf
   gave 74 poles, some in the right half-plane, then stopped with "incomplete CKTunsetup()". Fix:
   benches/cells/lpf.sp fits 1/H = 1 + a1 s + a2 s^2 + a3 s^3 from the AC run at 100 Hz, 500 Hz and
   1 kHz and takes the smallest root by Newton's method: at tt tau 208.2 us on the schematic,
   against dev_lpf's transient fit of 209 us.
68. **bjt_core drawn: three failures met, and its row's window.** (a) Minimum metal area at via
   stacks: the first DRC run gave 6 x M2.d and 1 x M3.d; the kit's via_stack from Metal1 to Metal3
   or Metal4 draws its inner pads at 0.29 x 0.2 um, under 0.144 um2. Fix: the script grows the
   inner pads to 0.4 x 0.4 um, as note 32 did (`signoff run signoff/bjt_core.toml --only drc`: 0
   errors). (b) LU.b read low: the first drawing had substrate ties only below the array and below
   the divider, and `make rules` printed 2.1 um, because scripts/layout_rules.py took the fixed
   npn13G2's own P+ ring, which carries no contact, as a tie (as the kit's deck does); with
   contacted ties only the top row's collectors were about 45 um from one. Fix: ties along the
   array's centre line (a 2 um gap between rows 2 and 3, the centroid kept) and above it, and the
   script now counts only a P+ piece that carries a contact (a test case in
   tests/test_layout_rules.py): 11.1 um at worst (`make rules`; every other drawn cell's figure
   unchanged). (c) The extraction loses selft=0 (design review R17): Magic writes each npn13G2 with
   nx only, so the kit's default selft=1 returns. Fix: scripts/mend_selft.py writes
   build/extracted_mended/bjt_core.spice with selft=0 on every npn13G2 (the 32 shorted dummies are
   left out since design note 69), other lines unchanged, and both configurations simulate it
   (`extracted`; it still matches the schematic). `signoff extract` refuses a configuration whose
   `extracted` file does not exist yet, so bjt_core.toml gives the path as a [vars] entry that the
   Makefile's rule empties for its own extraction. At DC the row moves little (1.01997 unmended,
   1.02005 mended, tt); the hazard is design note 4's stop in the transient, which the channel
   decks at every corner now run on the mended core. The row, dVBE / ((kT/q) ln 8) at 27 C at the
   five corners, has its window centred on the figure that the drawn ratio 69/7 corrects, 10 (1 +
   L) / (69/7) = 1.02494 with the input loading L = 1.03 % as a divider, and as wide as the tt
   transfer budget, +-0.5 %: 1.01982 to 1.03007. The window was first written with the first-order
   form 10 / ((69/7)(1 - L)) = 1.0251 and its lower edge rounded up to 1.0200; after the
   schematic's run at the five corners showed 1.01987 at ff, it was rewritten with the exact
   divider form, which moves the lower edge by 0.012 % and decides whether ff passes: both forms
   come from the same budget, and the record says which was written first. Figures (`signoff run
   signoff/bjt_core.toml`, extracted): 1.02005 tt, 1.02032 ss, 1.01987 ff (0.005 % inside). The
   core thus sits 0.48 % below the ratio's centre at tt, as design note 61 recentred it without
   redrawing 69/7; the channel's transfer (-0.32 to -0.43 % at tt) shows it.
69. **CI time with all eight cells extracted and chop_seq in the decks.** The clean clone's CI on
   8bd4d13 passed every configuration but took 1504 s of `make test` (chopthermo 1454 s: spec 1201
   s, faults 253 s), over the 1,500 s. Against the CI on 1d6207a (spec 951 s) the runs' own times
   (file times of each run's deck and log, under CI's load) grew most in the start-up bench (5
   runs, 677 to 1245 s in all), the channel (1845 to 2307 s), gain (1180 to 1413 s, the runs 640 us
   long now) and offset (1081 to 1350 s); the spec phase keeps all eight cores busy to its end, so
   its time follows the CPU time. The drawn core's extraction holds the array's 32 dummy npn13G2
   (all four terminals on vss), and ngspice evaluates each HICUM device at every step. Fix:
   scripts/mend_selft.py leaves out the npn13G2 whose four terminals are one net (LVS drops them
   too; bjt_core's configuration still passes LVS on the mended netlist, and with no node of their
   own but vss they change no equation): the start-up bench at tt, both netlists side by side on an
   idle machine, 86.3 against 77.0 CPU-s with every printed figure the same (`signoff sim
   signoff/chopthermo.toml startup --corner tt`). The clean clone's CI on d26e533 with it took
   1444 s (spec 1183 s, faults 210 s): within the 1,500 s, but by less than the spread between
   runs (1199 to 1345 s for one tree before). Second fix: the start-up bench's largest step, 20 ns
   over its 150 us, became 100 ns; settle_us is resolved to a step, a fiftieth of a percent of the
   row's 50 us, and moved from 1.17 to 1.13 us at tt, 0.45 to 0.47 at ss_cold and 1.65 to 1.60 at
   ff_cold, with iref, the core's current, dVBE and the supply current the same to the printed
   digit (`signoff sim signoff/chopthermo.toml startup --corner tt,ss_cold,ff_cold`: three runs
   in 61 CPU-s, about a quarter of what they took). The clean clone's CI on 6368b35 with both: 1351
   s of make test (spec 1094 s, faults 213 s), every printed figure but settle_us the same as on
   d26e533.

## The figures at the kit's default gmin
70. **The benches' gmin = 1e-10 lifted the core's dVBE by 0.09 to 0.23 %.** benches/include/
   options.inc (channel, channel_hold, offset, gain, ripple_eq, the model's ccia block runs and
   dev_ds_channel) and model/runs/core.sp (the model's dVBE table) set gmin = 1e-10, kept since
   design note 23 as part of the option set that let the clocked runs finish (the repeating PWL
   clock was the fix that held). ngspice puts gmin across each junction of its built-in devices,
   here every npn13G2 unit; the 32 units on vbe8 carry 62.5 nA each, so the added conductance
   takes a share of their current, vbe8 falls and dVBE rises. options.inc's comment had put the
   effect at about -0.03 % from the 0.25 to 2 uA of the other branches; no bench ran the core
   with and without the option, so nothing showed it.
   - The row first (benches/core_options.py, row core_options_dvbe): ptat_ref and bjt_core,
     extracted, an operating point with each deck's own .options lines and again with gmin,
     gshunt and rshunt taken out, at tt, ss_cold and ff_hot and at -40, 27 and 125 C, held within
     0.01 %. On commit 38ef6b5 it printed +0.202, +0.143, +0.091 % at tt (-40, 27, 125 C) for
     options.inc and +0.197, +0.140, +0.085 % for the core run's line: missed.
   - Fix: gmin is the kit's default (ngspice's 1e-12) in options.inc, model/runs/core.sp and the
     two dev decks that copied the core run's line (dev_core_mc, dev_core_sink). rshunt = 1e12
     stays in options.inc (it holds gp, gn in common mode): the row gives 0.0042 % at tt, -40 C
     and 0.0047 % at ss, -40 C, its worst.
   - The clocked runs without it: the whole `signoff run signoff/chopthermo.toml` on the tree of
     commit 69e58c7 (2026-12-26 04:01) finished every run with no ngspice error and passed. Run
     time, old and new trees started together (`signoff sim`, user CPU time): channel at tt (four
     runs) 1595 against 1590 CPU-s, ripple_eq at ff_hot 570 against 585 CPU-s. That whole run
     took 1871 s (spec 1564 s, faults 306 s, the faults phase beside these timing runs); the
     start-up bench, which never had gmin, took 69 CPU-s at tt, ss_cold and ff_cold where design
     note 69 recorded 61.
   - What moved (that run, all eight cells extracted, against the CI on 6368b35): transfer at tt
     -0.436 / -0.453 / -0.510 % at -40 / 27 / 125 C (was -0.241 / -0.314 / -0.425); at the
     corners ss_cold -0.583 %
     (-0.355), ss_hot -0.657 % (-0.558), ff_hot -0.374 % (-0.301), ff_cold -0.286 % (-0.120); the
     hold row -0.452 % (-0.313); the model's nonlinearity tt 0.057 C (0.067), ss_cold 0.150
     (0.144), ss_hot 0.149 (0.143), ff_hot and ff_cold 0.147 (0.158), ff at 1.08 V 0.146 (0.155);
     the model's dVBE at 27 C, tt 54.87 mV (54.95). The model and the channel moved together:
     agreement +0.075 / +0.105 / +0.206 mV (+0.074 / +0.105 / +0.206). The ccia's gain tables
     hardly moved (ss 9.7415, 9.7353, 9.7367: 0.037 % flat). Every row stays met; the
     nonlinearity's stretch now misses at ss_cold alone, by 0.0003 C (signoff/pending). The
     schematic core of dev_core_sink moved by 0.008 % only (r27 1.02025 to 1.02017; its bow
     0.111 to 0.109 C at tt): that deck writes the core with m= copies, one device a branch,
     where the drawn core has an instance a unit (not studied further).
   - Datasheet sensitivities, rerun on 69e58c7 (dev_ds_channel, tt, 27 C, all eight cells
     extracted): supply +0.95 mV/V (535.29 / 535.42 / 535.52 mV at 1.08 / 1.2 / 1.32 V),
     chopping frequency -0.278 mV/kHz (536.53 / 535.42 / 534.02 mV at 16 / 20 / 25 kHz).
   - `make core-mismatch` (60 draws of the schematic core, through the ccia's tt tables of `make
     bench B=model C=tt` on the same tree): on 69e58c7 the channel gives |mean| + 3 sigma
     0.243 C (mean 0.101, sigma 0.047, worst draw 0.291 C), the core alone 0.329 C. The same
     commands on 38ef6b5 (gmin = 1e-10) gave 0.259 C (worst draw 0.304 C, over the row's
     0.3 C) and 0.346 C. The figure the documents gave, 0.218 C (worst 0.204 C), was from commit
     1d8d592, before the last four cells were drawn; it had not been rerun since, and what moved
     it between 1d8d592 and 38ef6b5 was not separated.
   - `make crossings` on 98af489: the model's nonlinearity is 0.146 C at most (x_ff_hot_lo, 0.155
     before), so the stretch is met at every crossing; the other blocks' figures are as before,
     the drawn core's own row still missed at three crossings (bjt_core_ratio_crossings: its
     cell bench never set gmin).
   - CI time: a clean clone's `.ci/run` on commit 82cad99 took 2352 s of make test (chopthermo
     2291 s: spec 1928 s, faults 363 s), over the 1,500 s. A clean clone of 580293f, the commit
     before this change, run the same way on the same machine right after, took 2267 s (spec
     1854 s, faults 344 s), where its own CI had taken 1274 s. So the change adds little (nine
     core_options runs of 5 to 10 s each on two threads, and within 3 % on the runs timed above); the
     machine is slower, and not steadily (the start-up bench's three runs: 69 CPU-s in one run,
     88 CPU-s in another 80 minutes later, 61 in design note 69). signoff/pending, ci_time.
