dev_ref_temp: ptat_ref + bjt_core over -40..125 C (DC, 1 C steps): PTAT current, dVBE against 1.018 (kT/q) ln 8,
* INL of dVBE after a two-point trim at -40 and 125 C (max and at -10/0/27/45/85/105 C), dVBE/((kT/q) ln 8) max/min over the sweep, and saturation margins VDS - VDS,sat at -40 C.
* At ss_cold this is 1.08 V, slow devices, wcs; -40 C is its first point. XS1 (start-up sense) is in triode by design.
VDD vdd 0 {vdd}
XREF vdd 0 vbp ibias ptat_ref
XCORE vdd 0 vbp vbe1 vbe8 bjt_core
VMI ibias ibn 0
XNL ibn ibn 0 0 sg13_lv_nmos w=2u l=2u  ; the ota's bias input stand-in
BTC tc 0 V=temper  ; run temperature in C
.options method=gear reltol=1e-4
.control
save v(tc) i(VMI) @q.xcore.xqxa.qnpn13g2[ic] @q.xcore.xqxb.qnpn13g2[ic] @q.xcore.xqxc.qnpn13g2[ic] @q.xcore.xqxd.qnpn13g2[ic] v(xcore.ctap) v(vbe1) v(vbe8) v(vbp) v(ibn) @n.xref.xp3.nsg13_lv_pmos[vds] @n.xref.xp3.nsg13_lv_pmos[vdss] @n.xref.xp4.nsg13_lv_pmos[vds] @n.xref.xp4.nsg13_lv_pmos[vdss] @n.xref.xp5.nsg13_lv_pmos[vds] @n.xref.xp5.nsg13_lv_pmos[vdss] @n.xref.xn1.nsg13_lv_nmos[vds] @n.xref.xn1.nsg13_lv_nmos[vdss] @n.xref.xn2a.nsg13_lv_nmos[vds] @n.xref.xn2a.nsg13_lv_nmos[vdss] @n.xcore.xma1.nsg13_lv_pmos[vds] @n.xcore.xma1.nsg13_lv_pmos[vdss] @n.xcore.xmb1.nsg13_lv_pmos[vds] @n.xcore.xmb1.nsg13_lv_pmos[vdss]
dc temp -40 125 1
let np=length(v(tc))
let tk=v(tc)+273.15
let dv=v(vbe1)-v(vbe8)
let pl=8.617333e-5*tk*log(8)
let err=(dv/(1.018*pl)-1)*100
let iu=i(VMI)*1e6
let tr=-40+(dv-dv[0])/(dv[np-1]-dv[0])*165
let inl_2pt_c=vecmax(abs(tr-v(tc)))
let rr=dv/pl
* the sink is four units (XQXA..D, design note 51): its current is their sum
let fx=(@q.xcore.xqxa.qnpn13g2[ic]+@q.xcore.xqxb.qnpn13g2[ic]+@q.xcore.xqxc.qnpn13g2[ic]+@q.xcore.xqxd.qnpn13g2[ic])/(2*i(VMI))*100
let ix_frac_m40_pct=fx[0]
let ix_frac_27_pct=fx[67]
let ix_frac_125_pct=fx[np-1]
let tap_drop_27_mv=(v(vbe8)[67]-v(xcore.ctap)[67])*1e3
let ratio_max=vecmax(rr)
let ratio_min=vecmin(rr)
let flat_pct=(ratio_max-ratio_min)/rr[67]*50
let ex=tr-v(tc)
let inl_m10_c=ex[30]
let inl_0_c=ex[40]
let inl_27_c=ex[67]
let inl_45_c=ex[85]
let inl_85_c=ex[125]
let inl_105_c=ex[145]
let i_m40_ua=iu[0]
let i_27_ua=iu[67]
let i_125_ua=iu[np-1]
let dvbe_27_mv=dv[67]*1e3
let dvbe_err_m40_pct=err[0]
let dvbe_err_27_pct=err[67]
let dvbe_err_125_pct=err[np-1]
let dvbe_over_pl_m40=dv[0]/pl[0]
let dvbe_over_pl_27=dv[67]/pl[67]
let dvbe_over_pl_125=dv[np-1]/pl[np-1]
let vibias_m40_mv=v(ibn)[0]*1e3
let vibias_125_mv=v(ibn)[np-1]*1e3
let m=abs(@n.xref.xp3.nsg13_lv_pmos[vds])-abs(@n.xref.xp3.nsg13_lv_pmos[vdss])
let sat_xp3_m40_mv=m[0]*1e3
let m=abs(@n.xref.xp4.nsg13_lv_pmos[vds])-abs(@n.xref.xp4.nsg13_lv_pmos[vdss])
let sat_xp4_m40_mv=m[0]*1e3
let m=abs(@n.xref.xp5.nsg13_lv_pmos[vds])-abs(@n.xref.xp5.nsg13_lv_pmos[vdss])
let sat_xp5_m40_mv=m[0]*1e3
let m=abs(@n.xref.xn1.nsg13_lv_nmos[vds])-abs(@n.xref.xn1.nsg13_lv_nmos[vdss])
let sat_xn1_m40_mv=m[0]*1e3
let m=abs(@n.xref.xn2a.nsg13_lv_nmos[vds])-abs(@n.xref.xn2a.nsg13_lv_nmos[vdss])
let sat_xn2a_m40_mv=m[0]*1e3
let m=abs(@n.xcore.xma1.nsg13_lv_pmos[vds])-abs(@n.xcore.xma1.nsg13_lv_pmos[vdss])
let sat_xma1_m40_mv=m[0]*1e3
let m=abs(@n.xcore.xmb1.nsg13_lv_pmos[vds])-abs(@n.xcore.xmb1.nsg13_lv_pmos[vdss])
let sat_xmb1_m40_mv=m[0]*1e3
echo "i_m40_ua = $&i_m40_ua"
echo "i_27_ua = $&i_27_ua"
echo "i_125_ua = $&i_125_ua"
echo "dvbe_27_mv = $&dvbe_27_mv"
echo "dvbe_err_m40_pct = $&dvbe_err_m40_pct"
echo "dvbe_err_27_pct = $&dvbe_err_27_pct"
echo "dvbe_err_125_pct = $&dvbe_err_125_pct"
echo "dvbe_over_pl_m40 = $&dvbe_over_pl_m40"
echo "dvbe_over_pl_27 = $&dvbe_over_pl_27"
echo "dvbe_over_pl_125 = $&dvbe_over_pl_125"
echo "inl_2pt_c = $&inl_2pt_c"
echo "ix_frac_m40_pct = $&ix_frac_m40_pct"
echo "ix_frac_27_pct = $&ix_frac_27_pct"
echo "ix_frac_125_pct = $&ix_frac_125_pct"
echo "tap_drop_27_mv = $&tap_drop_27_mv"
echo "ratio_max = $&ratio_max"
echo "ratio_min = $&ratio_min"
echo "flat_pm_pct = $&flat_pct"
echo "inl_m10_c = $&inl_m10_c"
echo "inl_0_c = $&inl_0_c"
echo "inl_27_c = $&inl_27_c"
echo "inl_45_c = $&inl_45_c"
echo "inl_85_c = $&inl_85_c"
echo "inl_105_c = $&inl_105_c"
echo "vibias_m40_mv = $&vibias_m40_mv"
echo "vibias_125_mv = $&vibias_125_mv"
echo "sat_xp3_m40_mv = $&sat_xp3_m40_mv"
echo "sat_xp4_m40_mv = $&sat_xp4_m40_mv"
echo "sat_xp5_m40_mv = $&sat_xp5_m40_mv"
echo "sat_xn1_m40_mv = $&sat_xn1_m40_mv"
echo "sat_xn2a_m40_mv = $&sat_xn2a_m40_mv"
echo "sat_xma1_m40_mv = $&sat_xma1_m40_mv"
echo "sat_xmb1_m40_mv = $&sat_xmb1_m40_mv"
wrdata tsweep.txt v(tc) dv iu v(vbe1)
.endc
.end
