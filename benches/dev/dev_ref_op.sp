dev_ref_op: ptat_ref operating point by transient, internal nodes and device currents
VSUP vdd 0 PWL(0 0 1u 0 11u {vdd})
XREF vdd 0 vbp ibias ptat_ref
XCORE vdd 0 vbp vbe1 vbe8 bjt_core
XNL ibias ibias 0 0 sg13_lv_nmos w=2u l=2u
.options method=gear reltol=1e-4
.control
save all @n.xref.xs3.nsg13_lv_pmos[ids] @n.xref.xs2.nsg13_lv_nmos[ids] @n.xref.xs1.nsg13_lv_pmos[ids] @n.xref.xp3.nsg13_lv_pmos[ids] @n.xref.xp4.nsg13_lv_pmos[ids]
tran 10n 60u 0 50n
let np=length(time)
print v(vbp)[np-1] v(xref.vn)[np-1] v(xref.vs)[np-1] v(xref.su)[np-1] v(ibias)[np-1]
print @n.xref.xs3.nsg13_lv_pmos[ids][np-1] @n.xref.xs2.nsg13_lv_nmos[ids][np-1] @n.xref.xs1.nsg13_lv_pmos[ids][np-1] @n.xref.xp3.nsg13_lv_pmos[ids][np-1] @n.xref.xp4.nsg13_lv_pmos[ids][np-1]
echo "done = 1"
.endc
.end
