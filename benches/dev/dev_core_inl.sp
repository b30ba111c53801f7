dev_core_inl: the core's nonlinearity after a two-point trim, over its mismatch (outside CI)
* ptat_ref and bjt_core alone, biased as in the channel (benches/model.py's core run,
* model/runs/core.sp, with the ota's bias input in reset), an operating point at each of 12
* temperatures from -40 to 125 C (15 C apart). A `dc temp` sweep was tried first: under
* mismatch it settled erratically in 5 of 30 samples (up to 11.9 C, where an operating point at
* each temperature gives 0.03 C; design note 43), so each temperature has its own operating point.
* The temperature read from dVBE through the line fixed at -40 and 125 C, less the true one,
* gives the nonlinearity of the core alone (the ccia's gain adds its own in the model bench).
* `make core-mismatch` runs it over 30 fixed-seed mismatch samples at tt (about 25 CPU
* minutes, too long for CI): the curvature sink XQX works against one Q8 unit, and the kit
* gives each npn13G2 an area sigma, so the figure goes into the datasheet as |mean| + 3 sigma,
* met or not.
* Prints:
*   inl_c    max |temperature read - temperature| over -40 to 125 C, in C
.include blocks/ccia.sp  ; the ota (ota_core + ota_cms)
VDD vdd 0 {vdd}
XREF vdd 0 vbp ibias ptat_ref
XCORE vdd 0 vbp vbe1 vbe8 bjt_core
XOTA vdd 0 gp gn outp outn 0 vdd 0 vdd ibias vdd vdd ota  ; the ota's real bias input, in reset
Cw_vbe1 vbe1 0 20f  ; the top level's wire-load estimates, as model/runs/core.sp (no DC effect;
Cw_vbe8 vbe8 0 20f  ; without them ngspice's temperature sweep settled erratically: design note 43)
.options reltol=1e-5 gmin=1e-10
.nodeset v(vbp)={vdd-0.44} v(ibias)=0.28
.control
* the trim points first, then the largest error over the ten between (set variables carry the
* values across the operating points' plots)
option temp=-40
op
let d = v(vbe1) - v(vbe8)
set dlo = "$&d"
option temp=125
op
let d = v(vbe1) - v(vbe8)
set dhi = "$&d"
set worst = 0
foreach t -25 -10 5 20 35 50 65 80 95 110
  option temp=$t
  op
  let d = v(vbe1) - v(vbe8)
  let e = abs(-40 + (d - $dlo)/($dhi - $dlo)*165 - $t)
  let w = $worst
  if e > w
    set worst = "$&e"
  end
end
echo "inl_c = $worst"
.endc
.end
