cap_array: Cin/Cfb as the loop sees it, from small-signal charge at held virtual grounds
* Each copy drives one bottom-plate net with 1 V ac and holds every other port at ac ground;
* the current into the gp and gn sources is j w C of all that couples the driven net into each.
* The loop drives xp, xn and fp, fn differentially, so each virtual ground sees
*   Cin(gp) = C(xp,gp) - C(xn,gp)   Cfb(gp) = C(fn,gp) - C(fp,gp)
*   Cin(gn) = C(xn,gn) - C(xp,gn)   Cfb(gn) = C(fp,gn) - C(fn,gn)
* and the cross terms (fp into gp, fn into gn) subtract from Cfb.
.include benches/include/ratio.inc
.options reltol=1e-6
.csparam gdrawn_cs={gdrawn}
.csparam cfb_cs={cfb_units}
* ---- one copy per driven net; gp, gn held by their own sources
VX1 d1 0 dc 0.6 ac 1
XA1 d1 n1 n1 n1 gp1 gn1 vss cap_array    ; xp driven
VP1 gp1 0 dc 0.6
VN1 gn1 0 dc 0.6
VO1 n1 0 dc 0.6
VX2 d2 0 dc 0.6 ac 1
XA2 n2 d2 n2 n2 gp2 gn2 vss cap_array    ; xn driven
VP2 gp2 0 dc 0.6
VN2 gn2 0 dc 0.6
VO2 n2 0 dc 0.6
VX3 d3 0 dc 0.6 ac 1
XA3 n3 n3 d3 n3 gp3 gn3 vss cap_array    ; fp driven
VP3 gp3 0 dc 0.6
VN3 gn3 0 dc 0.6
VO3 n3 0 dc 0.6
VX4 d4 0 dc 0.6 ac 1
XA4 n4 n4 n4 d4 gp4 gn4 vss cap_array    ; fn driven
VP4 gp4 0 dc 0.6
VN4 gn4 0 dc 0.6
VO4 n4 0 dc 0.6
Vss vss 0 0
.control
ac lin 1 100k 100k
let w = 2*pi*100e3
* capacitance in fF from the imaginary part of each held source's current
let c_xp_gp = imag(i(VP1))/w*1e15
let c_xp_gn = imag(i(VN1))/w*1e15
let c_xn_gp = imag(i(VP2))/w*1e15
let c_xn_gn = imag(i(VN2))/w*1e15
let c_fp_gp = imag(i(VP3))/w*1e15
let c_fp_gn = imag(i(VN3))/w*1e15
let c_fn_gp = imag(i(VP4))/w*1e15
let c_fn_gn = imag(i(VN4))/w*1e15
let ratio_gp = (c_xp_gp - c_xn_gp)/(c_fn_gp - c_fp_gp)
let ratio_gn = (c_xn_gn - c_xp_gn)/(c_fp_gn - c_fn_gn)
let err_gp = (ratio_gp/gdrawn_cs - 1)*100
let err_gn = (ratio_gn/gdrawn_cs - 1)*100
let ratio_err_pct = err_gp
if abs(err_gn) > abs(err_gp)
  let ratio_err_pct = err_gn
end
* the symmetry of the feedback couplings: fp into gn against fn into gp, and the cross terms
let cfb_asym_ff = c_fp_gn - c_fn_gp
let cross_asym_ff = c_fp_gp - c_fn_gn
let unit_ff = c_fn_gp/cfb_cs
echo "c_xp_gp_ff = $&c_xp_gp"
echo "c_xn_gn_ff = $&c_xn_gn"
echo "c_xn_gp_ff = $&c_xn_gp"
echo "c_xp_gn_ff = $&c_xp_gn"
echo "c_fp_gn_ff = $&c_fp_gn"
echo "c_fn_gp_ff = $&c_fn_gp"
echo "c_fp_gp_ff = $&c_fp_gp"
echo "c_fn_gn_ff = $&c_fn_gn"
echo "cfb_asym_ff = $&cfb_asym_ff"
echo "cross_asym_ff = $&cross_asym_ff"
echo "unit_ff = $&unit_ff"
echo "ratio_gp = $&ratio_gp"
echo "ratio_gn = $&ratio_gn"
echo "err_gp_pct = $&err_gp"
echo "err_gn_pct = $&err_gn"
echo "ratio_err_pct = $&ratio_err_pct"
.endc
.end
