dev_core_ideal: npn13G2 1:8 pairs on ideal PTAT currents (2 uA each side at 27 C): what shapes cancel the tnf bend
* A: forward diodes (c=b), baseline
* B: forward, CTAT bleed vbe8 -> vss, ideal 5.7 MOhm (the first candidate)
* C: forward, ideal super-PTAT injection into vbe8: 0.105 x 2 uA x (T/T0)^2
* D: reverse-mode diodes (c=vss, b=e): the base-collector junction, nr = 1.01 (no tnr in the kit's VBIC card)
BTC tc 0 V=temper
.param i0=2u
BIA1 0 a1 I={i0}*(temper+273.15)/300.15
BIA8 0 a8 I={i0}*(temper+273.15)/300.15
XA1 a1 a1 0 0 npn13G2
XA8A a8 a8 0 0 npn13G2
XA8B a8 a8 0 0 npn13G2
XA8C a8 a8 0 0 npn13G2
XA8D a8 a8 0 0 npn13G2
XA8E a8 a8 0 0 npn13G2
XA8F a8 a8 0 0 npn13G2
XA8G a8 a8 0 0 npn13G2
XA8H a8 a8 0 0 npn13G2
BIB1 0 b1 I={i0}*(temper+273.15)/300.15
BIB8 0 b8 I={i0}*(temper+273.15)/300.15
RBL b8 0 5.7Meg
XB1 b1 b1 0 0 npn13G2
XB8A b8 b8 0 0 npn13G2
XB8B b8 b8 0 0 npn13G2
XB8C b8 b8 0 0 npn13G2
XB8D b8 b8 0 0 npn13G2
XB8E b8 b8 0 0 npn13G2
XB8F b8 b8 0 0 npn13G2
XB8G b8 b8 0 0 npn13G2
XB8H b8 b8 0 0 npn13G2
BIC1 0 c1 I={i0}*(temper+273.15)/300.15
BIC8 0 c8 I={i0}*(temper+273.15)/300.15*(1+0.105*(temper+273.15)/300.15)
XC1 c1 c1 0 0 npn13G2
XC8A c8 c8 0 0 npn13G2
XC8B c8 c8 0 0 npn13G2
XC8C c8 c8 0 0 npn13G2
XC8D c8 c8 0 0 npn13G2
XC8E c8 c8 0 0 npn13G2
XC8F c8 c8 0 0 npn13G2
XC8G c8 c8 0 0 npn13G2
XC8H c8 c8 0 0 npn13G2
BID1 0 d1 I={i0}*(temper+273.15)/300.15
BID8 0 d8 I={i0}*(temper+273.15)/300.15
XD1 0 d1 d1 0 npn13G2
XD8A 0 d8 d8 0 npn13G2
XD8B 0 d8 d8 0 npn13G2
XD8C 0 d8 d8 0 npn13G2
XD8D 0 d8 d8 0 npn13G2
XD8E 0 d8 d8 0 npn13G2
XD8F 0 d8 d8 0 npn13G2
XD8G 0 d8 d8 0 npn13G2
XD8H 0 d8 d8 0 npn13G2
BIe01 0 e01 I={i0}*(temper+273.15)/300.15
BIe08 0 e08 I={i0}*(temper+273.15)/300.15
Re0T e08 e0t 360000.0
Re0B e0t 0 5640000.0
Xe0X e01 e0t 0 0 npn13G2
Xe01 e01 e01 0 0 npn13G2
Xe08A e08 e08 0 0 npn13G2
Xe08B e08 e08 0 0 npn13G2
Xe08C e08 e08 0 0 npn13G2
Xe08D e08 e08 0 0 npn13G2
Xe08E e08 e08 0 0 npn13G2
Xe08F e08 e08 0 0 npn13G2
Xe08G e08 e08 0 0 npn13G2
Xe08H e08 e08 0 0 npn13G2
BIe11 0 e11 I={i0}*(temper+273.15)/300.15
BIe18 0 e18 I={i0}*(temper+273.15)/300.15
Re1T e18 e1t 390000.0
Re1B e1t 0 5610000.0
Xe1X e11 e1t 0 0 npn13G2
Xe11 e11 e11 0 0 npn13G2
Xe18A e18 e18 0 0 npn13G2
Xe18B e18 e18 0 0 npn13G2
Xe18C e18 e18 0 0 npn13G2
Xe18D e18 e18 0 0 npn13G2
Xe18E e18 e18 0 0 npn13G2
Xe18F e18 e18 0 0 npn13G2
Xe18G e18 e18 0 0 npn13G2
Xe18H e18 e18 0 0 npn13G2
BIe21 0 e21 I={i0}*(temper+273.15)/300.15
BIe28 0 e28 I={i0}*(temper+273.15)/300.15
Re2T e28 e2t 420000.00000000006
Re2B e2t 0 5580000.0
Xe2X e21 e2t 0 0 npn13G2
Xe21 e21 e21 0 0 npn13G2
Xe28A e28 e28 0 0 npn13G2
Xe28B e28 e28 0 0 npn13G2
Xe28C e28 e28 0 0 npn13G2
Xe28D e28 e28 0 0 npn13G2
Xe28E e28 e28 0 0 npn13G2
Xe28F e28 e28 0 0 npn13G2
Xe28G e28 e28 0 0 npn13G2
Xe28H e28 e28 0 0 npn13G2
BIe31 0 e31 I={i0}*(temper+273.15)/300.15
BIe38 0 e38 I={i0}*(temper+273.15)/300.15
Re3T e38 e3t 65000000000.0
Re3B e3t 0 935000000000.0
Xe3X e31 e3t 0 0 npn13G2
Xe31 e31 e31 0 0 npn13G2
Xe38A e38 e38 0 0 npn13G2
Xe38B e38 e38 0 0 npn13G2
Xe38C e38 e38 0 0 npn13G2
Xe38D e38 e38 0 0 npn13G2
Xe38E e38 e38 0 0 npn13G2
Xe38F e38 e38 0 0 npn13G2
Xe38G e38 e38 0 0 npn13G2
Xe38H e38 e38 0 0 npn13G2
.options method=gear reltol=1e-4
.control
save v(tc) v(e01) v(e08) v(e11) v(e18) v(e21) v(e28) v(e31) v(e38) v(a1) v(a8) v(b1) v(b8) v(c1) v(c8) v(d1) v(d8)
dc temp -40 125 1
let np=length(v(tc))
let pl=8.617333e-5*(v(tc)+273.15)*log(8)
foreach s a b c d e0 e1 e2 e3
  let dv=v({$s}1)-v({$s}8)
  let rr=dv/pl
  let tr=-40+(dv-dv[0])/(dv[np-1]-dv[0])*165
  let inl=vecmax(abs(tr-v(tc)))
  let r0=rr[0]
  let r27=rr[67]
  let r125=rr[np-1]
  let rmax=vecmax(rr)
  let rmin=vecmin(rr)
  echo "$s: ratio_m40 = $&r0 ratio_27 = $&r27 ratio_125 = $&r125 max $&rmax min $&rmin inl_c = $&inl"
end
.endc
.end
