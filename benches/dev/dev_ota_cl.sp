dev_ota_cl: ota closed loop with Cin 5 pF and Cfb 0.5 pF, choppers held in p1 and p2; Middlebrook loop gain, differential and common mode
* Dev bench (schematic). Choppers held statically: p1 (p1=vdd, p1b=0, p2=0, p2b=vdd) or p2.
* Loop around the ota as in the ccia: Cin from xp to gp and xn to gn; Cfb from fp to gn and fn to
* gp; the feedback chopper held: p1 fp = outp side, fn = outn side; p2 crossed (bench resistors of
* the TG's on-resistance, 2.5 kohm, stand for CHfb held in one phase). Input side: xp, xn at a DC
* level through 30 kohm (CHin on-resistance plus the core's re). Loads on each output: CHfb into
* Cfb, the lpf input (1 Mohm rppd, then 20 pF cap_cmim across the pair), 20 fF of wire.
* DC: a bench-only servo sets gp, gn through 1e15 H inductors (open to AC): gp, gn common mode at
* the ota's vcmi, the output difference at a target (0, or the swing ends +/-0.78 V); servo gain
* 0.01 (with A0 ~ 1e4..1e5 the target is met within 0.2 %), a stiffer servo fails the op when parked.
*
* Differential loop: broken at the ota outputs (a = ota side, b = load side). Voltage injection:
* vzp = +1/2, vzn = -1/2 in series, Tv = -vd(a)/vd(b). Current injection: izp = +1/2 into bp,
* izn = -1/2 into bn, Ti = -id(a)/id(b), id = current from a to b. T = (Tv Ti - 1)/(Tv + Ti + 2).
* Common-mode loop: broken inside the ota at vcms (between ota_cms and ota_core, which is why the
* sense is its own subcircuit): a = sense side (ota_cms output), b = core input; same formulas.
* With the CMFB broken, the output CM feeds back positively through Cfb, the pair's common source
* and the tail's output conductance, so T_cm has a right-half-plane pole near 1 Hz; the margin at
* the crossover is still the CMFB loop's (the closed loop is stable: the CMFB gain dominates).
* Crossovers are the last 0 dB crossings: with the pseudo-resistors at 1.8e8 ohm (ff_hot) the
* feedback factor falls below ~100 Hz, and T crosses 0 dB a second time near 0.1 Hz.
* Prints per case (p1, p2; z = outputs at zero, hi/lo = parked at +/-0.78 V differential):
*   pm_deg, fc_hz (loop crossover), gm_db (gain margin), cmfb_pm_deg, cmfb_fc_hz,
*   beta (v(gp)-v(gn) over v(fp)-v(fn) at 10 kHz with the loop broken: Cfb/(Cin+Cfb+Cp), so it
*   holds the pair's Cgg and the wiring; dev_ota_ol prints Cp itself as cp_ff),
*   a0_db (ota gain at 0.1 Hz in the loop's operating point).

* ---- options ----
.options method=gear reltol=1e-4 rshunt=1e15 itl1=500

* ---- force ----
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
bib vddb ibias i = 1u*(temper+273.15)/300.15
vs1 s1 0 dc 1
bp1 p1 0 v = v(vdd)*v(s1)
bp1b p1b 0 v = v(vdd)*(1-v(s1))
bp2 p2 0 v = v(vdd)*(1-v(s1))
bp2b p2b 0 v = v(vdd)*v(s1)
vrst rst 0 dc 0
* input side of Cin: the core's DC level through CHin and the core's re
vxin xin 0 dc 0.6
rxp xin xp 30k
rxn xin xn 30k

* ---- DUT: ota_core and ota_cms as in ota, with the CM loop break at vcms ----
xcore vdd 0 gp gn ap an p1 p1b p2 p2b ibias rst rst vcmsb ota_core
xcms ap an vcmsa 0 ota_cms
vzc vcmsa vcmsb dc 0 ac 0
izc 0 vcmsb dc 0 ac 0

* ---- differential break at the outputs ----
vzp ap bp dc 0 ac 0
vzn an bn dc 0 ac 0 180
izp 0 bp dc 0 ac 0
izn 0 bn dc 0 ac 0 180

* ---- the loop: CHfb held (2.5 kohm), Cfb, Cin ----
rfpp bp fp r = 2.5k
rfnn bn fn r = 2.5k
rfpn bp fn r = 1e15
rfnp bn fp r = 1e15
xcfbp fp gn cap_cmim w=18.26u l=18.26u
xcfbn fn gp cap_cmim w=18.26u l=18.26u
xcinp gp xp cap_cmim w=57.7u l=57.7u
xcinn gn xn cap_cmim w=57.7u l=57.7u
cwfp fp 0 10f
cwfn fn 0 10f
* lpf input: first series rppd, then its cap across the pair
xrlp bp l1p 0 rppd w=0.5u l=1923u
xrln bn l1n 0 rppd w=0.5u l=1923u
xclf l1p l1n cap_cmim w=115u l=115u
cwp bp 0 20f
cwn bn 0 20f

* ---- bench-only DC servo (open to AC through 1e15 H) ----
vks ks 0 dc 0.01
vtg tg 0 dc 0
be e 0 v = v(ap)-v(an)-v(tg)
rf e sf 1e6
cf sf 0 1e-9
bgp gpx 0 v = v(xcore.vcmi) - v(ks)*v(sf)
bgn gnx 0 v = v(xcore.vcmi) + v(ks)*v(sf)
lsp gpx gp 1e15
lsn gnx gn 1e15

* ---- probe ----
.save v(ap) v(an) v(bp) v(bn) v(gp) v(gn) v(fp) v(fn) v(vcmsa) v(vcmsb) i(vzp) i(vzn) i(vzc)

* ---- control ----
.control
foreach ph 1 2
  if $ph = 1
    alter vs1 dc = 1
    alter vks dc = 0.01
    alter rfpp r = 2.5k
    alter rfnn r = 2.5k
    alter rfpn r = 1e15
    alter rfnp r = 1e15
  else
    alter vs1 dc = 0
    alter vks dc = -0.01
    alter rfpp r = 1e15
    alter rfnn r = 1e15
    alter rfpn r = 2.5k
    alter rfnp r = 2.5k
  end
  foreach cs 0 1 2
    if $cs = 0
      alter vtg dc = 0
      set sfx = z
    end
    if $cs = 1
      alter vtg dc = 0.78
      set sfx = hi
    end
    if $cs = 2
      alter vtg dc = -0.78
      set sfx = lo
    end
    * -- differential: voltage injection --
    alter vzp acmag = 0.5
    alter vzn acmag = 0.5
    alter izp acmag = 0
    alter izn acmag = 0
    alter vzc acmag = 0
    alter izc acmag = 0
    ac dec 20 0.1 1e8
    let tv = -(v(ap)-v(an))/(v(bp)-v(bn))
    let aol = 3 - 2*$ph
    let ad = aol*(v(ap)-v(an))/(v(gp)-v(gn))
    let bfb = (v(gp)-v(gn))/(v(fp)-v(fn))
    set vplot = $curplot
    * -- differential: current injection --
    alter vzp acmag = 0
    alter vzn acmag = 0
    alter izp acmag = 0.5
    alter izn acmag = 0.5
    ac dec 20 0.1 1e8
    let ti = -(i(vzp)-i(vzn))/(i(vzp)-i(vzn)+1)
    let tt = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    let tdb = db(tt)
    let tph = 180/pi*cph(tt)
    let addb = db({$vplot}.ad)
    let bmag = mag({$vplot}.bfb)
    meas ac fc when tdb=0 cross=last
    meas ac phc find tph at=fc
    meas ac f180 when tph=-180
    meas ac gmr find tdb at=f180
    meas ac a0 find addb at=0.1
    meas ac bt find bmag at=1e4
    * phase normalised into [-360, 0): negative feedback in band reads -90, whatever cph's start
    let pmv = 180 + phc - 360*floor(phc/360) - 360
    let gmv = -gmr
    echo "pm_deg_p{$ph}_$sfx = $&pmv"
    echo "fc_hz_p{$ph}_$sfx = $&fc"
    echo "gm_db_p{$ph}_$sfx = $&gmv"
    echo "beta_p{$ph}_$sfx = $&bt"
    echo "a0_db_p{$ph}_$sfx = $&a0"
    * -- common mode: voltage injection at vcms --
    alter izp acmag = 0
    alter izn acmag = 0
    alter vzc acmag = 1
    ac dec 20 0.1 1e8
    let tvc = -v(vcmsa)/v(vcmsb)
    set cplot = $curplot
    * -- common mode: current injection at vcms --
    alter vzc acmag = 0
    alter izc acmag = 1
    ac dec 20 0.1 1e8
    let tic = -i(vzc)/(i(vzc)+1)
    let tc = ({$cplot}.tvc*tic - 1)/({$cplot}.tvc + tic + 2)
    let tcdb = db(tc)
    let tcph = 180/pi*cph(tc)
    meas ac fcc when tcdb=0 cross=last
    meas ac phcc find tcph at=fcc
    let cpmv = 180 + phcc - 360*floor(phcc/360) - 360
    echo "cmfb_pm_deg_p{$ph}_$sfx = $&cpmv"
    echo "cmfb_fc_hz_p{$ph}_$sfx = $&fcc"
    alter izc acmag = 0
  end
end
.endc
.end
