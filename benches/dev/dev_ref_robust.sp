dev_ref_robust: ptat_ref + bjt_core start-up under other supply shapes (1 us ramp, 1 ms ramp, brown-out 0.5 V dip, slow 0.4 V-step re-ramp)
VS1 v1 0 PWL(0 0 10u 0 11u {vdd})
VS2 v2 0 PWL(0 0 10u 0 1010u {vdd})
VS3 v3 0 PWL(0 0 10u 0 11u {vdd} 300u {vdd} 301u 0.5 400u 0.5 401u {vdd})
VS4 v4 0 PWL(0 0 10u 0 11u 0.4 300u 0.4 301u {vdd})
X1 v1 0 b1 ib1 ptat_ref
X1C v1 0 b1 e11 e18 bjt_core
X1L ib1 ib1 0 0 sg13_lv_nmos w=2u l=2u
X2 v2 0 b2 ib2 ptat_ref
X2C v2 0 b2 e21 e28 bjt_core
X2L ib2 ib2 0 0 sg13_lv_nmos w=2u l=2u
X3 v3 0 b3 ib3 ptat_ref
X3C v3 0 b3 e31 e38 bjt_core
X3L ib3 ib3 0 0 sg13_lv_nmos w=2u l=2u
X4 v4 0 b4 ib4 ptat_ref
X4C v4 0 b4 e41 e48 bjt_core
X4L ib4 ib4 0 0 sg13_lv_nmos w=2u l=2u
.options method=gear reltol=1e-4
.control
save v(e11) v(e18) v(e21) v(e28) v(e31) v(e38) v(e41) v(e48) v(v3) @n.x1.xs3.nsg13_lv_pmos[ids] @n.x1.xs2.nsg13_lv_nmos[ids]
tran 50n 1200u 0 200n
let np=length(time)
let d1=v(e11)[np-1]-v(e18)[np-1]
let d2=v(e21)[np-1]-v(e28)[np-1]
let d3=v(e31)[np-1]-v(e38)[np-1]
let d4=v(e41)[np-1]-v(e48)[np-1]
let vb3dip=v(e31)[2000]
let tdip=time[2000]
print d1 d2 d3 d4 v(e11)[np-1] v(e21)[np-1] v(e31)[np-1] v(e41)[np-1]
print @n.x1.xs3.nsg13_lv_pmos[ids][np-1] @n.x1.xs2.nsg13_lv_nmos[ids][np-1]
meas tran e3_dip find v(e31) at=390u
meas tran e4_low find v(e41) at=290u
meas tran e1_20u find v(e11) at=20u
meas tran e2_1015u find v(e21) at=1015u
meas tran e3_450u find v(e31) at=450u
meas tran e4_350u find v(e41) at=350u
echo "done = 1"
.endc
.end
