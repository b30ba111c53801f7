"""ota_cms: the OTA's CM sense, two 2 MOhm rppd from outp and outn to vcms and a 0.1 pF
cap_cmim across each.

Run: $PYTHON_EXE layout/ota_cms.py build/gds/ota_cms.gds
Each resistor is NSEG rppd segments in series (LVS merges series resistors into the
schematic's one device, l = NSEG x LSEG). The two are interleaved segment by segment,
A B A B ... (A: outp to vcms, B: outn to vcms): the drawing is mirror-symmetric about its
centre line with A and B exchanged, and both resistors see the same gradient. Their joins
share Metal1 and Metal2 alike. The caps sit below, mirror-symmetric, bottom plates
(Metal5) on the outputs, top plates (TopMetal1) tied to the vcms bus (Metal3). A row of
substrate ties (vss, the resistors' body) runs above the array.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from draw import Cell  # noqa: E402
import klayout.db as pya  # noqa: E402

RW = 0.5                  # resistor width, um (schematic w)
RL = 3846.0               # resistor length, um (schematic l: 7692 squares, 2 MOhm)
NSEG = 40                 # segments per resistor
LSEG = RL / NSEG          # 96.15 um each
PR = 1.5                  # segment pitch: SalBlock and EXTBlock gaps 0.6, head Metal1 gap 1.04
CW = 8.2                  # cap_cmim side (schematic w = l), 0.1 pF
NPOS = 2 * NSEG           # positions 0 .. 79; A at even, B at odd
XMID = ((NPOS - 1) * PR + RW) / 2   # mirror line

c = Cell("ota_cms")
seg = c.pcell("rppd", w="%gu" % RW, l="%gu" % LSEG)
cap = c.pcell("cmim", w="%gu" % CW, l="%gu" % CW)


def mir(x):
    return 2 * XMID - x


def raw(layer_no, x1, y1, x2, y2):
    c.top.shapes(c.ly.layer(layer_no, 0)).insert(pya.DBox(x1, y1, x2, y2))


def via1(x, y):
    c.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---- the segments; heads (Metal1 0.46 x 0.30) at y -0.43..-0.13 and LSEG+0.13..LSEG+0.43
for i in range(NPOS):
    c.place(seg, i * PR, 0)
HX = lambda i: i * PR + RW / 2                    # head centre x
YB, YT = -0.28, LSEG + 0.28                       # head centre y, bottom and top

# ---- series joins: A0 bottom is outp; A0-A2 at the top, A2-A4 at the bottom, ...; A78 bottom
# is vcms. B is the mirror image (B79 bottom outn, B1 bottom vcms). At each end one resistor's
# joins run on Metal1 next to the heads and the other's on Metal2 beyond them (Via1 on the
# head): A takes Metal1 at the top and Metal2 at the bottom, B the other way, so each resistor
# has as much of each layer and sees the same coupling.
for k in range(0, NPOS - 2, 2):                   # A's join between positions k and k+2, and B's image
    top = (k // 2) % 2 == 0
    yh = YT if top else YB
    s = 1 if top else -1
    inner = [HX(k), HX(k + 2)] if top else [mir(HX(k)), mir(HX(k + 2))]
    outer = [mir(HX(k)), mir(HX(k + 2))] if top else [HX(k), HX(k + 2)]
    y1, y2 = yh + s * 0.65, yh + s * 1.05         # Metal1 track beyond the heads
    for x in inner:
        c.box("Metal1", x - 0.23, yh, x + 0.23, y2)
    c.box("Metal1", min(inner) - 0.23, y1, max(inner) + 0.23, y2)
    y3, y4 = yh + s * 1.45, yh + s * 1.85         # Metal2 track beyond the Metal1 one
    for x in outer:
        via1(x, yh)
        c.box("Metal2", x - 0.23, yh - s * 0.3, x + 0.23, y4)   # via end cap 0.2 (M2.c1)
    c.box("Metal2", min(outer) - 0.23, y3, max(outer) + 0.23, y4)

# ---- ends: outp (A0), outn (B79) on Metal1 stubs down to the caps; vcms (A78, B1) to a Metal3 bus
YV = YB - 6.0                                     # vcms bus centre, 4 um beyond the joins (coupling)
for i in (NPOS - 2,):                             # A78, and its image B1
    for x in (HX(i), mir(HX(i))):
        c.box("Metal1", x - 0.23, YV - 0.4, x + 0.23, YB)
        c.via(x, YV, "Metal1", "Metal3", 1, 2)
        c.box("Metal2", x - 0.3, YV - 0.4, x + 0.3, YV + 0.4)      # min. area (M2.d)
c.box("Metal3", mir(HX(NPOS - 2)) - 0.5, YV - 0.5, HX(NPOS - 2) + 0.5, YV + 0.5)

# ---- caps below, mirror-symmetric: bottom plate (Metal5) on the output, top plate to vcms
YC = YV - 4.0 - CW                                # caps' MIM bottom edge
XC0 = HX(0) - CW / 2 + 6.0                        # cap A's MIM left edge, near outp's end
for x0, xout in ((XC0, HX(0)), (mir(XC0 + CW), mir(HX(0)))):
    c.place(cap, x0, YC)
    # output: Metal1 stub from the end head down past the vcms bus, up to Metal5 beside the plate
    ys = YC + CW / 2
    c.box("Metal1", xout - 0.23, ys - 0.4, xout + 0.23, YB)
    c.via(xout, ys, "Metal1", "Metal5", 1, 2)
    for m in ("Metal2", "Metal3", "Metal4"):                      # min. area (Mn.d)
        c.box(m, xout - 0.3, ys - 0.4, xout + 0.3, ys + 0.4)
    xa, xb = sorted((xout, x0 + CW / 2))
    c.box("Metal5", xa - 0.3, ys - 0.6, xb, ys + 0.6)
    # vcms: TopMetal1 tab up out of the top plate to a TopVia1 on a Metal5 island, down to Metal3
    xm = x0 + CW / 2
    yt = YC + CW
    c.box("TopMetal1", xm - 0.9, yt - 1.0, xm + 0.9, yt + 1.9)
    raw(125, xm - 0.21, yt + 1.05, xm + 0.21, yt + 1.47)
    c.box("Metal5", xm - 0.9, yt + 0.95, xm + 0.9, yt + 1.9)
    c.via(xm, yt + 1.45, "Metal3", "Metal5", 2, 2)
    c.box("Metal3", xm - 0.5, yt + 1.0, xm + 0.5, YV + 0.5)

# ---- substrate ties (vss) in a row above the array
YS = YT + 4.0
tap = c.pcell("ptap1", w="%gu" % ((NPOS - 1) * PR + RW), l="1u")
c.place(tap, 0, YS)

# ---- port labels
c.label("Metal1", HX(0), YB - 1.5, "outp")
c.label("Metal1", mir(HX(0)), YB - 1.5, "outn")
c.label("Metal3", XMID, YV, "vcms")
c.label("Metal1", XMID, YS + 0.5, "vss")

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(HERE), "build", "gds", "ota_cms.gds")
    c.write(out)
    print("ota_cms: 2 x %d segments of %.2f um, %d positions" % (NSEG, LSEG, NPOS))
