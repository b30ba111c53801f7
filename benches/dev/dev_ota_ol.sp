dev_ota_ol: ota open loop, choppers held in p1 and in p2, outputs at zero and parked at the swing ends
.include blocks/ccia.sp  ; the ota (ota_core + ota_cms) is defined there, the level above the cells
* Dev bench (schematic). The operating point is held by a bench-only DC servo: the output
* difference, less a target, through 1e12 ohm into 1 F (pole at 1.6e-13 Hz), fed back to gp/gn
* with the sign of the held phase; the AC loop is open. Input common mode = the ota's own vcmi.
* Prints per case (p1, p2; z = outputs at zero, hi/lo = outputs parked at +/-0.78 V differential):
*   a0_db, a1_db (first stage, to o1a-o1b), gbw_hz, pm_ol_deg (unity-gain crossover of A),
*   cp_ff (differential input capacitance of each of gp, gn to AC ground at 10 kHz),
*   idd_ua (ota vdd pin, average of a static transient; the 1 uA ibias unit is the reference's).

* ---- options ----
.options method=gear reltol=1e-4

* ---- force ----
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
* one PTAT unit sourced into ibias (0.78 uA at -40 C, 1 uA at 27 C, 1.33 uA at 125 C)
bib vddb ibias i = 1u*(temper+273.15)/300.15
* held phases: s1 = 1 -> p1 (straight), s1 = 0 -> p2 (crossed); rst low
vs1 s1 0 dc 1
bp1 p1 0 v = v(vdd)*v(s1)
bp1b p1b 0 v = v(vdd)*(1-v(s1))
bp2 p2 0 v = v(vdd)*(1-v(s1))
bp2b p2b 0 v = v(vdd)*v(s1)
vrst rst 0 dc 0
* servo: sign ks = +1 in p1, -1 in p2; target vtg for the output difference
vks ks 0 dc 1
vtg tg 0 dc 0
be e 0 v = v(outp)-v(outn)-v(tg)
rf e sf 1e12
cf sf 0 1
bgp gpx 0 v = v(xdut.xcore.vcmi) - v(ks)*v(sf)
bgn gnx 0 v = v(xdut.xcore.vcmi) + v(ks)*v(sf)
vacp gp gpx dc 0 ac 0.5
vacn gn gnx dc 0 ac 0.5 180

* ---- DUT ----
xdut vdd 0 gp gn outp outn p1 p1b p2 p2b ibias rst rst ota
* each output's next stage, as in the loop: CHfb on-resistance into Cfb, the lpf's first rppd into its cap
rfbp outp fp 2.5k
rfbn outn fn 2.5k
xcfbp fp 0 cap_cmim w=18.26u l=18.26u
xcfbn fn 0 cap_cmim w=18.26u l=18.26u
xrlp outp l1p 0 rppd w=0.5u l=1923u
xrln outn l1n 0 rppd w=0.5u l=1923u
xclf l1p l1n cap_cmim w=115u l=115u
cwp outp 0 20f
cwn outn 0 20f

* ---- probe ----
.save v(outp) v(outn) v(gp) v(gn) v(xdut.xcore.o1a) v(xdut.xcore.o1b) i(vacp) i(vsup)

* ---- control ----
.control
foreach ph 1 2
  if $ph = 1
    alter vs1 dc = 1
    alter vks dc = 1
  else
    alter vs1 dc = 0
    alter vks dc = -1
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
    ac dec 20 1e-3 1e8
    let sg = 3 - 2*$ph
    let ad = sg*(v(outp)-v(outn))/(v(gp)-v(gn))
    let a1 = (v(xdut.xcore.o1a)-v(xdut.xcore.o1b))/(v(gp)-v(gn))
    let addb = db(ad)
    let a1db = db(a1)
    let adph = 180/pi*cph(ad)
    meas ac a0 find addb at=1e-3
    meas ac a1m find a1db at=1e-3
    meas ac fu when addb=0
    meas ac phu find adph at=fu
    let cpv = abs(imag(i(vacp)))/(2*pi*frequency*0.5)
    meas ac cpf find cpv at=1e4
    let pmv = 180 + phu
    let cpff = cpf*1e15
    echo "a0_db_p{$ph}_$sfx = $&a0"
    echo "a1_db_p{$ph}_$sfx = $&a1m"
    echo "gbw_hz_p{$ph}_$sfx = $&fu"
    echo "pm_ol_deg_p{$ph}_$sfx = $&pmv"
    echo "cp_ff_p{$ph}_$sfx = $&cpff"
    op
    let vop = v(outp)
    let von = v(outn)
    echo "vout_p{$ph}_$sfx: outp $&vop outn $&von"
  end
end

* operating point at p1, outputs at zero, and the supply current from a static transient
alter vs1 dc = 1
alter vks dc = 1
alter vtg dc = 0
op
print v(xdut.xcore.vcmi) v(xdut.xcore.cs) v(xdut.xcore.fa) v(xdut.xcore.ca) v(xdut.xcore.o1a) v(xdut.xcore.da) v(xdut.xcore.ta) v(xdut.xcore.vcn) v(xdut.xcore.vcp) v(xdut.xcore.vbp) v(xdut.ibias) v(xdut.xcore.cmd1) v(xdut.xcore.cmt) v(xdut.vcms) v(xdut.xcore.vref) v(outp) v(outn)
tran 50n 20u
meas tran iddavg avg i(vsup) from=10u to=20u
let idd_ua = -iddavg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
