dev_ref_npn: npn13G2 1:8 pair with ideal PTAT currents over temperature: dVBE against 1.018 (kT/q) ln 8
BTC tc 0 V=temper
BI1 0 q1 I=2u*(temper+273.15)/300.15
BI8 0 q8 I=2u*(temper+273.15)/300.15
XQ1 q1 q1 0 0 npn13G2
XQ8A q8 q8 0 0 npn13G2
XQ8B q8 q8 0 0 npn13G2
XQ8C q8 q8 0 0 npn13G2
XQ8D q8 q8 0 0 npn13G2
XQ8E q8 q8 0 0 npn13G2
XQ8F q8 q8 0 0 npn13G2
XQ8G q8 q8 0 0 npn13G2
XQ8H q8 q8 0 0 npn13G2
BJ1 0 p1 I=1u*(temper+273.15)/300.15
BJ8 0 p8 I=1u*(temper+273.15)/300.15
XP1 p1 p1 0 0 npn13G2
XP8A p8 p8 0 0 npn13G2
XP8B p8 p8 0 0 npn13G2
XP8C p8 p8 0 0 npn13G2
XP8D p8 p8 0 0 npn13G2
XP8E p8 p8 0 0 npn13G2
XP8F p8 p8 0 0 npn13G2
XP8G p8 p8 0 0 npn13G2
XP8H p8 p8 0 0 npn13G2
.options method=gear reltol=1e-4
.control
dc temp -40 125 5
let tk=v(tc)+273.15
let dvi=1.018*8.617333e-5*tk*log(8)
let err=((v(q1)-v(q8))/dvi-1)*100
let errh=((v(p1)-v(p8))/dvi-1)*100
print v(tc) v(q1) err errh
let e_m40_pct=err[0]
let e_125_pct=err[length(err)-1]
echo "err_m40_pct = $&e_m40_pct"
echo "err_125_pct = $&e_125_pct"
.endc
.end
