dev_chopper: transmission-gate on-resistance, clocks held straight (schematic)
* The reference cell's bench: p1 = vdd, p2 = 0, rst = 0; 10 uA drawn through inp -> outp while
* inp is swept 0.15..1.0 V; the other input at mid-supply.  Prints the worst on-resistance and
* the CHin settling estimate (R_on + 13 kOhm source) x 5 pF (budget 250 ns).
* 10 uA through a gate of tens of kOhm pulls outp down by hundreds of mV, which raises the NMOS
* half's gate drive and hides the mid-supply peak: a second copy draws 0.1 uA (drop < 20 mV) and
* gives the small-signal R_on that sets the settling; the settling figures use the larger of the two.
* ---- options
.options method=gear reltol=1e-4
* ---- force
VDD vdd 0 {vdd}
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {vdd}
VRST rst 0 0
VRSTB rstb 0 {vdd}
VIN inp 0 0.6
VINN inn 0 {vdd/2}
IDRAW outp 0 10u   ; 10 uA drawn out of outp: flows inp -> outp through the gate
* ---- DUT (outn floats on the open crossed gate's far side: loaded by 1 GOhm to mid-supply)
XDUT inp inn outp outn p1 p1b p2 p2b rst rstb vdd vdd 0 chopper
RLN outn inn 1g
XDUT2 inp inn outp2 outn2 p1 p1b p2 p2b rst rstb vdd vdd 0 chopper
IDRAW2 outp2 0 0.1u  ; small-signal copy: 0.1 uA
RLN2 outn2 inn 1g
* ---- control
.control
dc VIN 0.15 1.0 0.005
let ron = (v(inp)-v(outp))/10e-6
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
let rons = (v(inp)-v(outp2))/0.1e-6
meas dc ron_ss_max_ohm max rons
let rworst = max(ron_max_ohm, ron_ss_max_ohm)
let settle_ns = (rworst + 13e3)*5e-12*1e9
let settle_cfb_ns = (rworst + 3e3)*0.5e-12*1e9
print ron_max_ohm ron_min_ohm ron_ss_max_ohm settle_ns settle_cfb_ns
.endc
.end
