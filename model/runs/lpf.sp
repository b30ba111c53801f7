model block run: the lpf's response with its corner passives and the next stage's load
* The lpf driven differentially about mid-supply from the OTA's outputs (a low impedance: the
* closed loop's output resistance is a few ohms below the filter band), each output loaded by
* the next stage's 2 pF. benches/model.py fits three real poles to H = v(voutp, voutn) / v(inp,
* inn) (an RC ladder has no finite zeros: 1/H is a cubic in s) and reads the DC resistance
* from the output side (rout.txt).
VCM cm 0 {vdd/2}
VIP inp cm DC 0 AC 0.5
VIN inn cm DC 0 AC -0.5
XLPF inp inn voutp voutn 0 lpf
Cl_p voutp 0 2p   ; the next stage's input
Cl_n voutn 0 2p
IRO voutn voutp DC 0  ; test current for the output resistance (0 in the AC run)
.control
ac dec 20 10 1meg
let h = (v(voutp) - v(voutn)) / (v(inp) - v(inn))
let hr = real(h)
let hi = imag(h)
wrdata lpf_h.txt hr hi
* output resistance: 1 uA differential into the outputs with the inputs held, DC
alter IRO dc=1u
op
let rout = (v(voutp) - v(voutn)) / 1u
echo "rout = $&rout"
.endc
.end
