dev_ota_leak: currents into the ota's input node gp from each device on it, at the corner
* Dev bench (schematic), device level. gp is held by a source at vg; each device on gp has its
* own copy and its own source, so each current is read alone (current INTO gp, amperes):
*   ig_pair   gate current of one pair device (w=100u l=4u ng=10; source and n-well at cs held
*             0.3 V above the gate, near its running VSG, drain at 0.27 V like the fold node)
*   ips_*     pseudo-resistor (anti-parallel diode PMOS to vcmi), current into gp at gp = vcmi,
*             and its small-signal resistance rps_* there; bulk at vdd (now), and variants
*   isw       the off reset switch (NMOS gp-vcmi, gate at 0)
* vcmi = 0.35 V (its running value at every corner within 25 mV); vg swept around it.
.options method=gear reltol=1e-4 abstol=1e-16 itl1=500 rshunt=1e16
.param vcm=0.35
vsup vdd 0 {vdd}
vcmi vcmi 0 {vcm}
* ---- pair device: gate at vg1 (source vg1s), cs from a PTAT current
vgp1 gp1 0 {vcm}
vcs cs 0 {vcm+0.3}
vfa fa 0 0.27
XP1 fa gp1 cs cs sg13_lv_pmos w=100u l=4u ng=10
* ---- pseudo-resistor now: bulk at vdd
vg2 gp2 0 {vcm}
XPRA1 gp2 gp2 vcmi vdd sg13_lv_pmos w=0.3u l=4u ng=1
XPRA2 vcmi vcmi gp2 vdd sg13_lv_pmos w=0.3u l=4u ng=1
* ---- variant b: bulk at vcmi (no body effect, no junction bias)
vg3 gp3 0 {vcm}
XPRB1 gp3 gp3 vcmi vcmi sg13_lv_pmos w=0.3u l=4u ng=1
XPRB2 vcmi vcmi gp3 vcmi sg13_lv_pmos w=0.3u l=4u ng=1
* ---- variant c: bulk at vdd, series pair of long devices (gate-source tied, off): kept simple
vg4 gp4 0 {vcm}
XPRC1 gp4 vdd vcmi vdd sg13_lv_pmos w=0.3u l=4u ng=1
* ---- off reset switch
vg5 gp5 0 {vcm}
XSRA gp5 0 vcmi 0 sg13_lv_nmos w=0.3u l=0.5u ng=1
.control
op
let ig_pair = i(vgp1)
let ips_vdd = i(vg2)
let ips_vcmi = i(vg3)
let ioff_pmos = i(vg4)
let isw = i(vg5)
print v(cs)
echo "ig_pair = $&ig_pair"
echo "ips_vdd = $&ips_vdd"
echo "ips_vcmi = $&ips_vcmi"
echo "ioff_pmos = $&ioff_pmos"
echo "isw = $&isw"
dc vg2 0.30 0.40 0.005
let r2 = -1/deriv(i(vg2))
meas dc rps_vdd find r2 at=0.35
meas dc i2m find i(vg2) at=0.30
meas dc i2p find i(vg2) at=0.40
echo "rps_vdd = $&rps_vdd"
echo "ips_vdd_m50 = $&i2m"
echo "ips_vdd_p50 = $&i2p"
dc vg3 0.30 0.40 0.005
let r3 = -1/deriv(i(vg3))
meas dc rps_vcmi find r3 at=0.35
echo "rps_vcmi = $&rps_vcmi"
dc vgp1 0.25 0.45 0.05
print i(vgp1) v(cs)
.endc
.end
