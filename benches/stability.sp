stability: OTA and CMFB phase margin in the closed loop, choppers held in p1 and in p2
* Middlebrook's method (series voltage and shunt current injection, T = (Tv Ti - 1)/(Tv + Ti + 2)):
*   differential loop: broken at the ota's outputs, between the ota (with its CM sense and the
*   lpf it drives) and CHfb;
*   CMFB loop: broken at the ota's CM sense node vcms, between ota_cms and ota_core.
* Each held phase with the outputs at mid-swing and parked at both swing ends (design reviews
* R3 and R6). Prints, once per case: pm_deg (differential loop), cmfb_pm_deg (CMFB loop),
* beta (the feedback factor v(gp,gn)/v(fbp,fbn) at 10 kHz, the pair's capacitance included) and
* a0_db (the ota's differential gain v(outp,outn)/v(gp,gn) at 1 Hz).
* The circuit is ccia as blocks/ccia.sp wires it (ccia_net and the ota's two parts, ota_core and
* ota_cms), opened at the two break points.
* ---- include
.include blocks/ccia.sp
* ---- options
.options method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8 rshunt=1e15 itl1=500
* ---- parameters: ph = 1 holds p1 (straight), 0 holds p2 (crossed); vpark = differential
* output the operating-point servo parks at; pol follows the ota's sign in the held phase
.param ph=1 vpark=0
.param pol={2*ph-1}
* ---- force
Vdd vdd 0 {vdd}
Vss vss 0 0
Vp1  p1s  0 {ph*vdd}
Vp1b p1bs 0 {(1-ph)*vdd}
Vp2  p2s  0 {(1-ph)*vdd}
Vp2b p2bs 0 {ph*vdd}
Rp1  p1s  p1  1k   ; phase lines held through a driver's impedance
Rp1b p1bs p1b 1k
Rp2  p2s  p2  1k
Rp2b p2bs p2b 1k
Vrst rst 0 0       ; running: reset low
Vrstb rstb 0 {vdd}
* the bipolar core as a source: common mode near the core's, 13 kOhm a side (VT / 2 uA)
Bvcm vcm 0 V=0.645-1.6m*(temper-27)
Rsp vcm vinp 13k
Rsn vcm vinn 13k
* ---- DUT: the reference for the ota bias, the ccia, the lpf and the next stage
XREF vdd vss vbp ibias ptat_ref
XNET vss vdd vinp vinn fbp fbn gp gn p1 p1b p2 p2b rst rstb ccia_net
XOTC vdd vss gp gn outp outn p1 p1b p2 p2b ibias rst rst vcmc ota_core
XOTS outp outn vcms vss ota_cms
XLPF outp outn voutp voutn vss lpf
Cl_p voutp vss 2p
Cl_n voutn vss 2p
* ---- probes: series voltage and shunt current injection at the loop break (Middlebrook)
Vzp fbp outp dc 0 ac 0
Vzn fbn outn dc 0 ac 0
Izp 0 outp dc 0 ac 0
Izn 0 outn dc 0 ac 0
Vzc vcmc vcms dc 0 ac 0
Izc 0 vcms dc 0 ac 0
* operating-point servo (bench equipment): integrates the differential output error into sf and
* sets gp, gn at DC to the ota's own input bias vcmi -/+ 10 mV/V x sf through 1e15 H, so the
* outputs sit at vpark at DC while gp, gn are free at 1 Hz and above (6e15 Ohm at 1 Hz)
Berr e 0 V=v(outp)-v(outn)-vpark
Rsrv e sf 1e6
Csrv sf 0 1n
Bgp gpx 0 V=v(xotc.vcmi) - pol*0.01*v(sf)
Bgn gnx 0 V=v(xotc.vcmi) + pol*0.01*v(sf)
Lsp gpx gp 1e15
Lsn gnx gn 1e15
* a first guess for Newton at the operating point (bench equipment: it moves no solution), with
* the outputs at the case's parked difference. Without it the operating point failed at the
* crossing ff, 1.32 V, -40 C, best-case passives, and with both outputs guessed at vdd/2 it failed
* at ss, 1.08 V, -40 C, best-case passives, p2 held, parked at -0.72 V (design notes 27, 40)
.nodeset v(outp)={vdd/2+vpark/2} v(outn)={vdd/2-vpark/2} v(vbp)={vdd-0.44} v(ibias)=0.28
* the ota's own nodes in the guess too (bench equipment, as above), at the last operating point
* (the control section sets each g_, a pair of halves at its mean). Each ac finds the operating
* point from scratch: with the lines above alone, Newton failed its 500 iterations in all 24 and
* gmin stepping took about 1,300 more, 4-5 s an ac run; with these it converges in 20-90. The
* set matters: the first stage's nodes alone failed in every case at ss, 1.08 V, -40 C, best-case
* passives, until the CMFB amplifier's and the bias lines' were held too; vcmi held as well (it
* also sets gp, gn through the servo) failed at ss_hot, so it is left free, as are the servo's
* nodes (set by sources: guessed, Newton took 6,500 iterations). The values below guess only the
* first op (near tt; where they fail, that op steps gmin).
.param g_o1={vdd-0.41} g_cs=0.68 g_f=0.29 g_c=0.29 g_t={vdd-0.12} g_d={vdd-0.12}
.param g_cmd1={vdd-0.43} g_cmd2={vdd-0.43} g_cmt=0.35 g_vcn=0.47 g_vcp={vdd-0.49} g_nst=0.28
.param g_nrcp={vdd-0.12} g_vbn2=0.18 g_vbp={vdd-0.44}
.nodeset v(xotc.o1a)={g_o1} v(xotc.o1b)={g_o1} v(xotc.cs)={g_cs} v(xotc.fa)={g_f} v(xotc.fb)={g_f}
.nodeset v(xotc.ca)={g_c} v(xotc.cb)={g_c} v(xotc.ta)={g_t} v(xotc.tb)={g_t} v(xotc.da)={g_d}
.nodeset v(xotc.db)={g_d} v(xotc.cmd1)={g_cmd1} v(xotc.cmd2)={g_cmd2} v(xotc.cmt)={g_cmt}
.nodeset v(xotc.vcn)={g_vcn} v(xotc.vcp)={g_vcp} v(xotc.nst)={g_nst} v(xotc.nrcp)={g_nrcp}
.nodeset v(xotc.vbn2)={g_vbn2} v(xotc.vbp)={g_vbp}
* ---- control
.control
set units=degrees
* the circuit as loaded is the first case (p1 held, mid swing): its operating point is the first
* case's guess
op
foreach phv 1 0
  foreach park 0 0.72 -0.72
    * the guess from the last operating point (each case ends with its own); a pair at its mean,
    * since the halves swap between the parked cases
    foreach nd o1 f c t d
      let gv = (v(xotc.{$nd}a)+v(xotc.{$nd}b))/2
      alterparam g_$nd = $&gv
    end
    foreach nd cs cmd1 cmd2 cmt vcn vcp nst nrcp vbn2 vbp
      let gv = v(xotc.$nd)
      alterparam g_$nd = $&gv
    end
    alterparam ph = $phv
    alterparam vpark = $park
    reset
    * 1: differential voltage injection
    alter vzp acmag=0.5
    alter vzn acmag=-0.5
    ac dec 20 1 1g
    set pl_vd = $curplot
    let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
    let gb = abs((v(gp)-v(gn))/(v(fbp)-v(fbn)))
    let ga = abs((v(outp)-v(outn))/(v(gp)-v(gn)))
    meas ac beta find gb at=10k
    meas ac a0 find ga at=1
    let a0_db = db(a0)
    set beta_v = "$&beta"
    set a0_v = "$&a0_db"
    * 2: differential current injection
    alter vzp acmag=0
    alter vzn acmag=0
    alter izp acmag=0.5
    alter izn acmag=-0.5
    ac dec 20 1 1g
    let iy = -(i(vzp)-i(vzn))
    let ti = -(iy-1)/iy
    let tv = {$pl_vd}.tv
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = cph(t)
    meas ac fc when tdb=0 cross=last
    meas ac phc find tph at=fc
    * the crossover phase wrapped into (-180, 180]; the margin is its distance from -180 or 180
    let phw = phc-360*floor((phc+180)/360)
    let pm_deg = 180-abs(phw)
    set pm_v = "$&pm_deg"
    set fc_v = "$&fc"
    * 3: CMFB loop, voltage injection at vcms
    alter izp acmag=0
    alter izn acmag=0
    alter vzc acmag=1
    ac dec 20 1 1g
    set pl_vc = $curplot
    let tv = -v(vcms)/v(vcmc)
    * 4: CMFB loop, current injection at vcms
    alter vzc acmag=0
    alter izc acmag=1
    ac dec 20 1 1g
    let iy = -i(vzc)
    let ti = -(iy-1)/iy
    let tv = {$pl_vc}.tv
    let t = (tv*ti-1)/(tv+ti+2)
    let tdb = db(t)
    let tph = cph(t)
    meas ac fcc when tdb=0 cross=last
    meas ac phcc find tph at=fcc
    let phw = phcc-360*floor((phcc+180)/360)
    let cmfb_pm_deg = 180-abs(phw)
    set cmpm_v = "$&cmfb_pm_deg"
    alter izc acmag=0
    * a case whose operating point or measure failed prints no figure: an empty value is no figure
    foreach fig "$pm_v" "$cmpm_v" "$beta_v" "$a0_v" "$fc_v"
      strcmp nofig "$fig" ""
      if $nofig = 0
        echo "error: p$phv held, parked at $park V: a figure has no value (operating point or measure failed)"
        quit 1
      end
    end
    echo "case: p$phv held (1: p1, 0: p2), outputs parked at $park V differential"
    echo "pm_deg = $pm_v"
    echo "cmfb_pm_deg = $cmpm_v"
    echo "beta = $beta_v"
    echo "a0_db = $a0_v"
    echo "fc_hz = $fc_v"
    unset pm_v cmpm_v beta_v a0_v fc_v
    destroy all
    * the case's operating point: the next case's guess
    op
  end
end
.endc
.end
