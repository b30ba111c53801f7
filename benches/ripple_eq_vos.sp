ripple_eq_vos: the chopped input offset that ripple_eq's threshold shift applies to the ota
* Run by benches/ripple_eq.py before the ripple run, on the same netlist and corner: the ota alone
* (ota_core and ota_cms) with its choppers held in p1, then in p2; a DC servo (bench equipment)
* sets gp - gn so that the output difference is zero. The chopped offset is the half sum of the
* two phases' gp - gn (the pair's offset has the same sign in both, as in benches/dev/dev_ota_vos.sp).
* Prints vos_base_mv (no shift), vos_shift_mv (every gp-side pair device shifted) and
* applied_vos_mv, the size of their difference.
* ---- include
.include blocks/ccia.sp
* ---- options
.options method=gear reltol=1e-4
* ---- force
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}
* one PTAT unit into ibias (0.78 uA at -40 C, 1 uA at 27 C, 1.33 uA at 125 C)
bib vddb ibias i = 1u*(temper+273.15)/300.15
vs1 s1 0 dc 1
bp1 p1 0 v = v(vdd)*v(s1)
bp1b p1b 0 v = v(vdd)*(1-v(s1))
bp2 p2 0 v = v(vdd)*(1-v(s1))
bp2b p2b 0 v = v(vdd)*v(s1)
vrst rst 0 dc 0
vks ks 0 dc 1
be e 0 v = v(outp)-v(outn)
rf e sf 1e12
cf sf 0 1
bgp gp 0 v = v(xdut.xcore.vcmi) - v(ks)*v(sf)
bgn gn 0 v = v(xdut.xcore.vcmi) + v(ks)*v(sf)
* ---- DUT: the ota, each output loaded by CHfb's Cfb and the lpf's first section, as in the loop
xdut vdd 0 gp gn outp outn p1 p1b p2 p2b ibias rst rst ota
rfbp outp fp 2.5k
rfbn outn fn 2.5k
xcfbp fp 0 cap_cmim w=18.26u l=18.26u
xcfbn fn 0 cap_cmim w=18.26u l=18.26u
* ---- probe
.save v(gp) v(gn) v(outp) v(outn)
* ---- control
.control
alter vs1 dc = 1
alter vks dc = 1
op
let g1 = v(gp) - v(gn)
set g1 = "$&g1"
alter vs1 dc = 0
alter vks dc = -1
op
let g2 = v(gp) - v(gn)
let vb = 1000*($g1 + g2)/2
set vb = "$&vb"
* @pair_shift xdut.xcore
alter vs1 dc = 1
alter vks dc = 1
op
let g1 = v(gp) - v(gn)
set g1 = "$&g1"
alter vs1 dc = 0
alter vks dc = -1
op
let g2 = v(gp) - v(gn)
let vs = 1000*($g1 + g2)/2
let va = abs(vs - $vb)
echo "vos_base_mv = $vb"
echo "vos_shift_mv = $&vs"
echo "applied_vos_mv = $&va"
.endc
.end
