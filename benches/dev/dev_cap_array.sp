dev_cap_array: unit, Cin, Cfb and their ratio from small-signal charge (schematic)
* ---- options
.options reltol=1e-6
* ---- force: four copies, each with one port driven (1 V ac) and the plate it faces held at ac ground;
* the current through the held plate's source is j w C of that capacitor alone.
VX1 x1 0 dc 0.6 ac 1
VG1 g1 0 dc 0.6
XA1 x1 n1 n1 n1 g1 n1 0 cap_array   ; Cin p: xp -> gp
VN1 n1 0 dc 0.6
VX2 x2 0 dc 0.6 ac 1
VG2 g2 0 dc 0.6
XA2 n2 x2 n2 n2 n2 g2 0 cap_array   ; Cin n: xn -> gn
VN2 n2 0 dc 0.6
VX3 x3 0 dc 0.6 ac 1
VG3 g3 0 dc 0.6
XA3 n3 n3 x3 n3 n3 g3 0 cap_array   ; Cfb p: fp -> gn
VN3 n3 0 dc 0.6
VX4 x4 0 dc 0.6 ac 1
VG4 g4 0 dc 0.6
XA4 n4 n4 n4 x4 g4 n4 0 cap_array   ; Cfb n: fn -> gp
VN4 n4 0 dc 0.6
* ---- control
.control
ac lin 1 100k 100k
let w = 2*pi*100e3
let cin_p_pf = mag(i(VG1))/w*1e12
let cin_n_pf = mag(i(VG2))/w*1e12
let cfb_p_pf = mag(i(VG3))/w*1e12
let cfb_n_pf = mag(i(VG4))/w*1e12
let ratio_p = cin_p_pf/cfb_p_pf
let ratio_n = cin_n_pf/cfb_n_pf
let unit_ff = cfb_p_pf/7*1000
print cin_p_pf cin_n_pf cfb_p_pf cfb_n_pf ratio_p ratio_n unit_ff
.endc
.end
