dev_core_grid: npn13G2 1:8 pairs on ideal PTAT currents; Arrhenius correction: Qx (one unit) sinks from vbe1, its base on a divider tap of vbe8
BTC tc 0 V=temper
.param i0=2u
BIg01 0 g01 I={i0}*(temper+273.15)/300.15
BIg08 0 g08 I={i0}*(temper+273.15)/300.15
Rg0T g08 g0t 200000.0
Rg0B g0t 0 3800000.0
Xg0X g01 g0t 0 0 npn13G2
Xg01 g01 g01 0 0 npn13G2
Xg08A g08 g08 0 0 npn13G2
Xg08B g08 g08 0 0 npn13G2
Xg08C g08 g08 0 0 npn13G2
Xg08D g08 g08 0 0 npn13G2
Xg08E g08 g08 0 0 npn13G2
Xg08F g08 g08 0 0 npn13G2
Xg08G g08 g08 0 0 npn13G2
Xg08H g08 g08 0 0 npn13G2
BIg11 0 g11 I={i0}*(temper+273.15)/300.15
BIg18 0 g18 I={i0}*(temper+273.15)/300.15
Rg1T g18 g1t 300000.0
Rg1B g1t 0 5700000.0
Xg1X g11 g1t 0 0 npn13G2
Xg11 g11 g11 0 0 npn13G2
Xg18A g18 g18 0 0 npn13G2
Xg18B g18 g18 0 0 npn13G2
Xg18C g18 g18 0 0 npn13G2
Xg18D g18 g18 0 0 npn13G2
Xg18E g18 g18 0 0 npn13G2
Xg18F g18 g18 0 0 npn13G2
Xg18G g18 g18 0 0 npn13G2
Xg18H g18 g18 0 0 npn13G2
BIg21 0 g21 I={i0}*(temper+273.15)/300.15
BIg28 0 g28 I={i0}*(temper+273.15)/300.15
Rg2T g28 g2t 500000.0
Rg2B g2t 0 9500000.0
Xg2X g21 g2t 0 0 npn13G2
Xg21 g21 g21 0 0 npn13G2
Xg28A g28 g28 0 0 npn13G2
Xg28B g28 g28 0 0 npn13G2
Xg28C g28 g28 0 0 npn13G2
Xg28D g28 g28 0 0 npn13G2
Xg28E g28 g28 0 0 npn13G2
Xg28F g28 g28 0 0 npn13G2
Xg28G g28 g28 0 0 npn13G2
Xg28H g28 g28 0 0 npn13G2
BIg31 0 g31 I={i0}*(temper+273.15)/300.15
BIg38 0 g38 I={i0}*(temper+273.15)/300.15
Rg3T g38 g3t 750000.0
Rg3B g3t 0 14250000.0
Xg3X g31 g3t 0 0 npn13G2
Xg31 g31 g31 0 0 npn13G2
Xg38A g38 g38 0 0 npn13G2
Xg38B g38 g38 0 0 npn13G2
Xg38C g38 g38 0 0 npn13G2
Xg38D g38 g38 0 0 npn13G2
Xg38E g38 g38 0 0 npn13G2
Xg38F g38 g38 0 0 npn13G2
Xg38G g38 g38 0 0 npn13G2
Xg38H g38 g38 0 0 npn13G2
BIg41 0 g41 I={i0}*(temper+273.15)/300.15
BIg48 0 g48 I={i0}*(temper+273.15)/300.15
Rg4T g48 g4t 220000.0
Rg4B g4t 0 3780000.0
Xg4X g41 g4t 0 0 npn13G2
Xg41 g41 g41 0 0 npn13G2
Xg48A g48 g48 0 0 npn13G2
Xg48B g48 g48 0 0 npn13G2
Xg48C g48 g48 0 0 npn13G2
Xg48D g48 g48 0 0 npn13G2
Xg48E g48 g48 0 0 npn13G2
Xg48F g48 g48 0 0 npn13G2
Xg48G g48 g48 0 0 npn13G2
Xg48H g48 g48 0 0 npn13G2
BIg51 0 g51 I={i0}*(temper+273.15)/300.15
BIg58 0 g58 I={i0}*(temper+273.15)/300.15
Rg5T g58 g5t 330000.0
Rg5B g5t 0 5670000.0
Xg5X g51 g5t 0 0 npn13G2
Xg51 g51 g51 0 0 npn13G2
Xg58A g58 g58 0 0 npn13G2
Xg58B g58 g58 0 0 npn13G2
Xg58C g58 g58 0 0 npn13G2
Xg58D g58 g58 0 0 npn13G2
Xg58E g58 g58 0 0 npn13G2
Xg58F g58 g58 0 0 npn13G2
Xg58G g58 g58 0 0 npn13G2
Xg58H g58 g58 0 0 npn13G2
BIg61 0 g61 I={i0}*(temper+273.15)/300.15
BIg68 0 g68 I={i0}*(temper+273.15)/300.15
Rg6T g68 g6t 550000.0
Rg6B g6t 0 9450000.0
Xg6X g61 g6t 0 0 npn13G2
Xg61 g61 g61 0 0 npn13G2
Xg68A g68 g68 0 0 npn13G2
Xg68B g68 g68 0 0 npn13G2
Xg68C g68 g68 0 0 npn13G2
Xg68D g68 g68 0 0 npn13G2
Xg68E g68 g68 0 0 npn13G2
Xg68F g68 g68 0 0 npn13G2
Xg68G g68 g68 0 0 npn13G2
Xg68H g68 g68 0 0 npn13G2
BIg71 0 g71 I={i0}*(temper+273.15)/300.15
BIg78 0 g78 I={i0}*(temper+273.15)/300.15
Rg7T g78 g7t 825000.0
Rg7B g7t 0 14175000.0
Xg7X g71 g7t 0 0 npn13G2
Xg71 g71 g71 0 0 npn13G2
Xg78A g78 g78 0 0 npn13G2
Xg78B g78 g78 0 0 npn13G2
Xg78C g78 g78 0 0 npn13G2
Xg78D g78 g78 0 0 npn13G2
Xg78E g78 g78 0 0 npn13G2
Xg78F g78 g78 0 0 npn13G2
Xg78G g78 g78 0 0 npn13G2
Xg78H g78 g78 0 0 npn13G2
BIg81 0 g81 I={i0}*(temper+273.15)/300.15
BIg88 0 g88 I={i0}*(temper+273.15)/300.15
Rg8T g88 g8t 240000.0
Rg8B g8t 0 3760000.0
Xg8X g81 g8t 0 0 npn13G2
Xg81 g81 g81 0 0 npn13G2
Xg88A g88 g88 0 0 npn13G2
Xg88B g88 g88 0 0 npn13G2
Xg88C g88 g88 0 0 npn13G2
Xg88D g88 g88 0 0 npn13G2
Xg88E g88 g88 0 0 npn13G2
Xg88F g88 g88 0 0 npn13G2
Xg88G g88 g88 0 0 npn13G2
Xg88H g88 g88 0 0 npn13G2
BIg91 0 g91 I={i0}*(temper+273.15)/300.15
BIg98 0 g98 I={i0}*(temper+273.15)/300.15
Rg9T g98 g9t 360000.0
Rg9B g9t 0 5640000.0
Xg9X g91 g9t 0 0 npn13G2
Xg91 g91 g91 0 0 npn13G2
Xg98A g98 g98 0 0 npn13G2
Xg98B g98 g98 0 0 npn13G2
Xg98C g98 g98 0 0 npn13G2
Xg98D g98 g98 0 0 npn13G2
Xg98E g98 g98 0 0 npn13G2
Xg98F g98 g98 0 0 npn13G2
Xg98G g98 g98 0 0 npn13G2
Xg98H g98 g98 0 0 npn13G2
BIg101 0 g101 I={i0}*(temper+273.15)/300.15
BIg108 0 g108 I={i0}*(temper+273.15)/300.15
Rg10T g108 g10t 600000.0
Rg10B g10t 0 9400000.0
Xg10X g101 g10t 0 0 npn13G2
Xg101 g101 g101 0 0 npn13G2
Xg108A g108 g108 0 0 npn13G2
Xg108B g108 g108 0 0 npn13G2
Xg108C g108 g108 0 0 npn13G2
Xg108D g108 g108 0 0 npn13G2
Xg108E g108 g108 0 0 npn13G2
Xg108F g108 g108 0 0 npn13G2
Xg108G g108 g108 0 0 npn13G2
Xg108H g108 g108 0 0 npn13G2
BIg111 0 g111 I={i0}*(temper+273.15)/300.15
BIg118 0 g118 I={i0}*(temper+273.15)/300.15
Rg11T g118 g11t 900000.0
Rg11B g11t 0 14100000.0
Xg11X g111 g11t 0 0 npn13G2
Xg111 g111 g111 0 0 npn13G2
Xg118A g118 g118 0 0 npn13G2
Xg118B g118 g118 0 0 npn13G2
Xg118C g118 g118 0 0 npn13G2
Xg118D g118 g118 0 0 npn13G2
Xg118E g118 g118 0 0 npn13G2
Xg118F g118 g118 0 0 npn13G2
Xg118G g118 g118 0 0 npn13G2
Xg118H g118 g118 0 0 npn13G2
BIg121 0 g121 I={i0}*(temper+273.15)/300.15
BIg128 0 g128 I={i0}*(temper+273.15)/300.15
Rg12T g128 g12t 260000.0
Rg12B g12t 0 3740000.0
Xg12X g121 g12t 0 0 npn13G2
Xg121 g121 g121 0 0 npn13G2
Xg128A g128 g128 0 0 npn13G2
Xg128B g128 g128 0 0 npn13G2
Xg128C g128 g128 0 0 npn13G2
Xg128D g128 g128 0 0 npn13G2
Xg128E g128 g128 0 0 npn13G2
Xg128F g128 g128 0 0 npn13G2
Xg128G g128 g128 0 0 npn13G2
Xg128H g128 g128 0 0 npn13G2
BIg131 0 g131 I={i0}*(temper+273.15)/300.15
BIg138 0 g138 I={i0}*(temper+273.15)/300.15
Rg13T g138 g13t 390000.0
Rg13B g13t 0 5610000.0
Xg13X g131 g13t 0 0 npn13G2
Xg131 g131 g131 0 0 npn13G2
Xg138A g138 g138 0 0 npn13G2
Xg138B g138 g138 0 0 npn13G2
Xg138C g138 g138 0 0 npn13G2
Xg138D g138 g138 0 0 npn13G2
Xg138E g138 g138 0 0 npn13G2
Xg138F g138 g138 0 0 npn13G2
Xg138G g138 g138 0 0 npn13G2
Xg138H g138 g138 0 0 npn13G2
BIg141 0 g141 I={i0}*(temper+273.15)/300.15
BIg148 0 g148 I={i0}*(temper+273.15)/300.15
Rg14T g148 g14t 650000.0
Rg14B g14t 0 9350000.0
Xg14X g141 g14t 0 0 npn13G2
Xg141 g141 g141 0 0 npn13G2
Xg148A g148 g148 0 0 npn13G2
Xg148B g148 g148 0 0 npn13G2
Xg148C g148 g148 0 0 npn13G2
Xg148D g148 g148 0 0 npn13G2
Xg148E g148 g148 0 0 npn13G2
Xg148F g148 g148 0 0 npn13G2
Xg148G g148 g148 0 0 npn13G2
Xg148H g148 g148 0 0 npn13G2
BIg151 0 g151 I={i0}*(temper+273.15)/300.15
BIg158 0 g158 I={i0}*(temper+273.15)/300.15
Rg15T g158 g15t 975000.0
Rg15B g15t 0 14025000.0
Xg15X g151 g15t 0 0 npn13G2
Xg151 g151 g151 0 0 npn13G2
Xg158A g158 g158 0 0 npn13G2
Xg158B g158 g158 0 0 npn13G2
Xg158C g158 g158 0 0 npn13G2
Xg158D g158 g158 0 0 npn13G2
Xg158E g158 g158 0 0 npn13G2
Xg158F g158 g158 0 0 npn13G2
Xg158G g158 g158 0 0 npn13G2
Xg158H g158 g158 0 0 npn13G2
BIg161 0 g161 I={i0}*(temper+273.15)/300.15
BIg168 0 g168 I={i0}*(temper+273.15)/300.15
Rg16T g168 g16t 280000.0
Rg16B g16t 0 3719999.9999999995
Xg16X g161 g16t 0 0 npn13G2
Xg161 g161 g161 0 0 npn13G2
Xg168A g168 g168 0 0 npn13G2
Xg168B g168 g168 0 0 npn13G2
Xg168C g168 g168 0 0 npn13G2
Xg168D g168 g168 0 0 npn13G2
Xg168E g168 g168 0 0 npn13G2
Xg168F g168 g168 0 0 npn13G2
Xg168G g168 g168 0 0 npn13G2
Xg168H g168 g168 0 0 npn13G2
BIg171 0 g171 I={i0}*(temper+273.15)/300.15
BIg178 0 g178 I={i0}*(temper+273.15)/300.15
Rg17T g178 g17t 420000.00000000006
Rg17B g17t 0 5580000.0
Xg17X g171 g17t 0 0 npn13G2
Xg171 g171 g171 0 0 npn13G2
Xg178A g178 g178 0 0 npn13G2
Xg178B g178 g178 0 0 npn13G2
Xg178C g178 g178 0 0 npn13G2
Xg178D g178 g178 0 0 npn13G2
Xg178E g178 g178 0 0 npn13G2
Xg178F g178 g178 0 0 npn13G2
Xg178G g178 g178 0 0 npn13G2
Xg178H g178 g178 0 0 npn13G2
BIg181 0 g181 I={i0}*(temper+273.15)/300.15
BIg188 0 g188 I={i0}*(temper+273.15)/300.15
Rg18T g188 g18t 700000.0000000001
Rg18B g18t 0 9300000.0
Xg18X g181 g18t 0 0 npn13G2
Xg181 g181 g181 0 0 npn13G2
Xg188A g188 g188 0 0 npn13G2
Xg188B g188 g188 0 0 npn13G2
Xg188C g188 g188 0 0 npn13G2
Xg188D g188 g188 0 0 npn13G2
Xg188E g188 g188 0 0 npn13G2
Xg188F g188 g188 0 0 npn13G2
Xg188G g188 g188 0 0 npn13G2
Xg188H g188 g188 0 0 npn13G2
BIg191 0 g191 I={i0}*(temper+273.15)/300.15
BIg198 0 g198 I={i0}*(temper+273.15)/300.15
Rg19T g198 g19t 1050000.0
Rg19B g19t 0 13949999.999999998
Xg19X g191 g19t 0 0 npn13G2
Xg191 g191 g191 0 0 npn13G2
Xg198A g198 g198 0 0 npn13G2
Xg198B g198 g198 0 0 npn13G2
Xg198C g198 g198 0 0 npn13G2
Xg198D g198 g198 0 0 npn13G2
Xg198E g198 g198 0 0 npn13G2
Xg198F g198 g198 0 0 npn13G2
Xg198G g198 g198 0 0 npn13G2
Xg198H g198 g198 0 0 npn13G2
.options method=gear reltol=1e-4
.control
save v(tc) v(g01) v(g08) v(g11) v(g18) v(g21) v(g28) v(g31) v(g38) v(g41) v(g48) v(g51) v(g58) v(g61) v(g68) v(g71) v(g78) v(g81) v(g88) v(g91) v(g98) v(g101) v(g108) v(g111) v(g118) v(g121) v(g128) v(g131) v(g138) v(g141) v(g148) v(g151) v(g158) v(g161) v(g168) v(g171) v(g178) v(g181) v(g188) v(g191) v(g198)
dc temp -40 125 1
let np=length(v(tc))
let pl=8.617333e-5*(v(tc)+273.15)*log(8)
foreach s g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 g16 g17 g18 g19
  let dv=v({$s}1)-v({$s}8)
  let rr=dv/pl
  let tr=-40+(dv-dv[0])/(dv[np-1]-dv[0])*165
  let inl=vecmax(abs(tr-v(tc)))
  let r0=rr[0]/rr[67]
  let r125=rr[np-1]/rr[67]
  let rmax=vecmax(rr)/rr[67]
  let rmin=vecmin(rr)/rr[67]
  let r27=rr[67]
  echo "$s: r27 = $&r27 m40 = $&r0 125 = $&r125 max $&rmax min $&rmin inl_c = $&inl"
end
.endc
.end
