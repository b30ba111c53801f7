.subckt ota_core vdd vss gp gn outp outn p1 p1b p2 p2b ibias rst rst_bias vcms
* ---- bias. ibias is the vbn line: NMOS mirror family, L = 16 um, 4 um fingers (the kit's VT
* moves with finger width), 2 uA/sq at tt. PMOS family: L = 16 um, 8 um fingers, 0.5 uA/sq. ----
XMB0 ibias ibias vss vss sg13_lv_nmos w=8u l=16u ng=2  ; diode for the 1 uA PTAT unit: 2 uA/sq, gm/ID ~ 14
XMB1 vbp ibias vss vss sg13_lv_nmos w=8u l=16u ng=2  ; 1 uA into the vbp diode (about 8 % high from DIBL at 0.6 V; only the 0.5 uA tops follow it, the CMFB takes up the 0.04 uA)
XPB0 vbp vbp vdd vdd sg13_lv_pmos w=32u l=16u ng=4  ; vbp diode: 1 uA at 0.5 uA/sq (low VDSsat for the top sources at 1.08 V, 125 C)
XPB1 vcn vbp vdd vdd sg13_lv_pmos w=16u l=16u ng=2  ; 0.5 uA into the vcn stack
XMB2 vcn vcn nst vss sg13_lv_nmos w=40u l=8u ng=8  ; vcn stack top: NMOS cascode replica (same size and current as XN3/XN4, same VGS)
XMB6 nst nst vss vss sg13_lv_nmos w=4u l=16u ng=1  ; vcn stack bottom at the mirror density: the sinks sit at VDS = VGS (0.28-0.33 V), VDSsat + 0.08 V at ss_hot
XMB4 vcp ibias vss vss sg13_lv_nmos w=4u l=16u ng=1  ; 0.5 uA out of the vcp replica
XPB3 vcp vcp nrcp vdd sg13_lv_pmos w=40u l=8u ng=8  ; PMOS cascode replica (same size and current as XP3/XP4), bulk at vdd like them
XRCP vdd nrcp vss rppd w=0.5u l=40.7u b=9 ps=0.9u  ; 218 kohm x 0.5 uA = 0.11 V at tt: the top sources' VSD, small enough to leave the PMOS cascode out of triode at ff_hot (design note 18; doc/blocks.md, ota); 10 stripes of 40.7 um, 9 bends: 420 um effective
XPB2 vcmi vbp vdd vdd sg13_lv_pmos w=16u l=16u ng=2  ; 0.5 uA into the input common-mode diode
XMB3 vcmi vcmi vss vss sg13_lv_nmos w=2u l=16u ng=1  ; vcmi = VGS at 4 uA/sq: ~0.34 V, keeps the tail >= 0.2 V VSD at ss_cold 1.08 V
XCM vcmi vss cap_cmim w=25.8u l=25.8u  ; 1 pF: holds vcmi against the reset switches' kick
XPB4 vbn2 vbp vdd vdd sg13_lv_pmos w=16u l=16u ng=2  ; 0.5 uA into the second-stage load diode
XMB5 vbn2 vbn2 vss vss sg13_lv_nmos w=32u l=16u ng=8  ; load line at 0.25 uA/sq: weak inversion, so the loads keep gain at the 0.15 V swing end at 125 C; drawn as two units of 4 fingers beside the loads (LVS merges them)

* ---- input: pseudo-resistors and reset switches to vcmi ----
XPRA1 gp gp vcmi vcmi sg13_lv_pmos w=0.3u l=4u ng=1  ; pseudo-resistor: anti-parallel diode PMOS, no floating mid node (design note 14); own n-well at vcmi, its junctions at zero bias: no well leakage into gp (design note 17); 1.8e8 ohm at ff_hot, > 1e12 ohm at ss_cold (dev_ota_leak)
XPRA2 vcmi vcmi gp vcmi sg13_lv_pmos w=0.3u l=4u ng=1  ; the other direction of the gp pseudo-resistor, same n-well
XPRB1 gn gn vcmi vcmi sg13_lv_pmos w=0.3u l=4u ng=1  ; gn pseudo-resistor, matched to the gp one
XPRB2 vcmi vcmi gn vcmi sg13_lv_pmos w=0.3u l=4u ng=1  ; the other direction of the gn pseudo-resistor
XSRA gp rst_bias vcmi vss sg13_lv_nmos w=0.3u l=0.5u ng=1  ; reset tie gp to vcmi: small, L = 0.5 um for low leakage when off
XSRB gn rst_bias vcmi vss sg13_lv_nmos w=0.3u l=0.5u ng=1  ; reset tie gn to vcmi, matched to XSRA so release charge is common mode

* ---- reset state = the running state's bias (rst high; the nog holds p1 = p2 = 0 then) ----
* Switches beside XS1, XS2, XS5, XS6 keep the straight path closed, so the fold current has a path
* and the CMFB holds the outputs' common mode at vdd/2; o1a-o1b and outp-outn are shorted, so no
* differential charge sits on the Miller caps (design note 16; doc/blocks.md, ota).
XIRP rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; rst complement for the PMOS reset switches: minimum size, drives about 15 fF
XIRN rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum size; the 2:1 PMOS sets its threshold near vdd/2
XR1 fa rst ca vss sg13_lv_nmos w=1u l=0.13u ng=1  ; reset: straight path fa -> ca, as XS1 (static in running: no chopping charge)
XR2 fb rst cb vss sg13_lv_nmos w=1u l=0.13u ng=1  ; reset: straight path fb -> cb, matched to XR1
XR5 ta rstb da vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; reset: straight path ta -> da, as XS5
XR6 tb rstb db vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; reset: straight path tb -> db, matched to XR5
XRO1N o1a rst o1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; reset: o1a-o1b short, carries only the offset current (tens of nA); minimum size, ~1 fF on the Miller nodes
XRO1P o1a rstb o1b vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; PMOS half: o1 sits at vdd - VSG2 (0.7-1.0 V), where the NMOS half is weak
XRO2N outp rst outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; reset: outp-outn short, zero differential output at release; minimum size
XRO2P outp rstb outn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; PMOS half: the outputs sit at vdd/2, both halves conduct

* ---- first stage: PMOS pair, tail, sinks, chopper, cascodes, top sources ----
XPT0 cs vbp vdd vdd sg13_lv_pmos w=32u l=16u ng=4  ; fixed tail 1 uA
XPT1 cs cmd1 vdd vdd sg13_lv_pmos w=8u l=2u ng=4  ; CMFB-controlled tail 2 uA (4 x XPC1, range 0..4 uA); short L keeps the CMFB pole high
XP1 fa gp cs cs sg13_lv_pmos w=100u l=4u ng=10  ; pair 400 um2: sigma dVT = 0.16 mV; Cgg ~ 1.8 pF keeps beta >= 1/17; 0.06 uA/sq weak inversion; drawn as 10 single fingers, ABBA with XP2 and a dummy at each end (LVS merges them)
XP2 fb gn cs cs sg13_lv_pmos w=100u l=4u ng=10  ; pair, own n-well tied to cs (no body effect: headroom at ss_cold); drawn as 10 single fingers, ABBA with XP1
XN1 fa ibias vss vss sg13_lv_nmos w=28u l=32u ng=7  ; sink 2 uA = pair half 1.5 + branch 0.5 (L = 32 um copies 15 % more than L = 16 um, so 7 fingers, not 8); the kit's NMOS VA (~4 V) sets A1: long L, low current; 900 um2; drawn as 7 single fingers, common centroid with XN2 over two rows, dummies at the ends (LVS merges them)
XN2 fb ibias vss vss sg13_lv_nmos w=28u l=32u ng=7  ; sink 2 uA, matched to XN1 (chopped); drawn as 7 single fingers, common centroid with XN1
XS1 fa p1 ca vss sg13_lv_nmos w=1u l=0.13u ng=1  ; chopper straight: small, ~3 kohm << 1/gm of the cascode (40 kohm)
XS2 fb p1 cb vss sg13_lv_nmos w=1u l=0.13u ng=1  ; chopper straight
XS3 fa p2 cb vss sg13_lv_nmos w=1u l=0.13u ng=1  ; chopper crossed
XS4 fb p2 ca vss sg13_lv_nmos w=1u l=0.13u ng=1  ; chopper crossed
XN3 o1a vcn ca vss sg13_lv_nmos w=40u l=8u ng=8  ; NMOS cascode 0.5 uA at 0.1 uA/sq: weak inversion; L = 8 um for gm ro ~ 40 (its pole ~ 3 MHz, far above the loop's 16 kHz crossover)
XN4 o1b vcn cb vss sg13_lv_nmos w=40u l=8u ng=8  ; NMOS cascode, as XN3
XP3 o1a vcp da vdd sg13_lv_pmos w=40u l=8u ng=8  ; PMOS cascode 0.5 uA, weak inversion
XP4 o1b vcp db vdd sg13_lv_pmos w=40u l=8u ng=8  ; PMOS cascode, as XP3
XS5 ta p1b da vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; chopper straight (PMOS, on while p1b low)
XS6 tb p1b db vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; chopper straight
XS7 ta p2b db vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; chopper crossed
XS8 tb p2b da vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; chopper crossed
XP5 ta vbp vdd vdd sg13_lv_pmos w=16u l=16u ng=2  ; top source 0.5 uA at 0.5 uA/sq, long L (chopped); drawn as 2 single fingers, ABBA with XP6, dummies at the ends (LVS merges them)
XP6 tb vbp vdd vdd sg13_lv_pmos w=16u l=16u ng=2  ; top source, matched to XP5; drawn as 2 single fingers, ABBA with XP5

* ---- second stage: PMOS common source, NMOS load, Miller compensation ----
XP7 outp o1a vdd vdd sg13_lv_pmos w=32u l=4u ng=4  ; 2 uA at 0.25 uA/sq: weak inversion for gain at the 0.93 V end; VSG ~ 0.41 V (tt) keeps o1 inside the cascodes' limits; gm2 ~ 45 uS
XP8 outn o1b vdd vdd sg13_lv_pmos w=32u l=4u ng=4  ; as XP7
XN5 outp vbn2 vss vss sg13_lv_nmos w=128u l=16u ng=32  ; load 2 uA (4 x XMB5): weak inversion for the 0.15 V end, L = 16 um for A2; drawn as 8 units of 4 fingers alternated with XN6 over three rows (LVS merges them)
XN6 outn vbn2 vss vss sg13_lv_nmos w=128u l=16u ng=32  ; as XN5; drawn as 8 units of 4 fingers, alternated with XN5
XRZA o1a mza vss rppd w=1u l=27.26u b=3 ps=0.9u  ; Rz 30 kohm ~ 1.3/gm2 (gm2 45 uS at tt): moves the Miller zero into the left half plane; 4 stripes, 3 bends: 115 um effective; mirrored by XRZB about the cell's axis
XRZB o1b mzb vss rppd w=1u l=27.26u b=3 ps=0.9u  ; as XRZA, drawn mirrored
XCCA mza outp cap_cmim w=73u l=73u  ; Cc 24 pF in three 8 pF units: GBW = gm1/(2 pi Cc) ~ 0.25 MHz at tt, low enough that the offset's ripple at the pseudo-resistor equilibrium, Vos x GBW x 25 us, stays within the ripple row (design note 25; doc/blocks.md, ota)
XCCA2 mza outp cap_cmim w=73u l=73u  ; Cc unit 2 of 3
XCCA3 mza outp cap_cmim w=73u l=73u  ; Cc unit 3 of 3
XCCB mzb outn cap_cmim w=73u l=73u  ; as XCCA
XCCB2 mzb outn cap_cmim w=73u l=73u  ; as XCCA2
XCCB3 mzb outn cap_cmim w=73u l=73u  ; as XCCA3

* ---- CMFB amplifier: NMOS pair, vcms against vref = vdd/2 ----
XRV1 vdd vref vss rppd w=0.5u l=38.615u b=95 ps=0.9u  ; 2 Mohm: vref = vdd/2 exactly, 0.3 uA at 1.2 V; 96 stripes, 95 bends: 3844.5 um effective
XRV2 vref vss vss rppd w=0.5u l=38.615u b=95 ps=0.9u  ; 2 Mohm, matched to XRV1
XCV vref vss cap_cmim w=18u l=18u  ; 0.5 pF: filters supply noise on vref
XMC0 cmt ibias vss vss sg13_lv_nmos w=8u l=16u ng=2  ; CMFB tail 1 uA
XMC1 cmd1 vcms cmt vss sg13_lv_nmos w=4u l=2u ng=1  ; sense side, 0.5 uA weak inversion: gm ~ 12 uS
XMC2 cmd2 vref cmt vss sg13_lv_nmos w=4u l=2u ng=1  ; reference side
XPC1 cmd1 cmd1 vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; diode, mirrored x4 into XPT1; small gate area puts its pole > 10 MHz
XPC2 cmd2 cmd2 vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; diode, balances the pair

.ends ota_core
