"""lpf: the output low-pass (blocks/lpf.sp), three RC sections a leg, drawn with the kit's PCells.
Run: $PYTHON_EXE layout/lpf.py build/gds/lpf.gds

The p leg fills the upper half and the n leg, its mirror image about y = 0, the lower half. Each
leg is one row of three bent rppd devices, one a section (R1, R2, R3 from left to right), their
heads facing the axis, so each join of the ladder is a Metal1 link between neighbouring heads.
The cap_cmim sit over the resistors of each half: over the p leg the five whose top plate (PLUS)
is on a p node (XC1A, XC1C, XC1E, XC2A, XC3A), over the n leg their images with the top plate on
the n node (XC1B, XC1D, XC1F, XC2B, XC3B), so the plates alternate as in the schematic and each
node sees the same plates. The channel between the halves holds a substrate tie on the axis
(vss, the resistors' body) and a Metal3 bus for each node, the p buses above the axis and the n
buses below. Each cap reaches its own half's bus from its top plate (TopMetal1 down to a via
stack) and the other half's bus from its bottom plate (a Metal5 riser across the axis); the
bottom-plate risers of a cap and of its image stand 2.5 um apart in x, the one place where the
two halves are not mirror images.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Cell  # noqa: E402

RW = 0.5                 # resistor width (schematic w)
PS = 0.9                 # gap between stripes: SalBlock and EXTBlock pitch rules (design notes 36, 41)
PITCH = RW + PS
# (name, l, b): blocks/lpf.sp, left to right
RES = [("R1", 53.95, 39), ("R2", 70.57, 79), ("R3", 87.205, 189)]
RGAP = 2.0               # poly gap between neighbouring resistors
YR = 7.0                 # resistors' origin (heads at YR - 0.28, facing the axis)
YHEAD = YR - 0.28
YCAP = YR + 1.5          # caps' MIM edge nearest the axis
TRK = {"a1": 5.0, "a2": 3.5, "out": 2.0}    # Metal3 bus centres, p side (the n side mirrored)
TRW = 0.5                # bus width
RISER = 1.0              # Metal5 bottom-plate riser width
TABW = 1.64              # TopMetal1 tab width (its minimum)
DX = 2.5                 # the n half's bottom-plate risers stand this far right of their images'
# caps over each half: (p half name, n half name, side, section, x of the MIM's left edge)
CAPS = [("XC1A", "XC1B", 71.0, "a1", 1.0),
        ("XC1C", "XC1D", 71.0, "a1", 75.0),
        ("XC1E", "XC1F", 50.2, "a1", 149.0),
        ("XC2A", "XC2B", 63.7, "a2", 202.0),
        ("XC3A", "XC3B", 35.1, "out", 399.0)]

# resistor x and head x
XRES, x = [], 0.0
for _n, _l, _b in RES:
    XRES.append(x)
    x += (_b + 1) * PITCH - PS + RGAP
WIDTH = x - RGAP


def head_l(i):
    return XRES[i] + RW / 2


def head_r(i):
    return XRES[i] + RES[i][2] * PITCH + RW / 2


# node joins: (node, x of its drop); inp at R1's left head
JOIN = {"a1": (head_r(0) + head_l(1)) / 2, "a2": (head_r(1) + head_l(2)) / 2, "out": head_r(2)}


class Half:
    """The p half (side +1, y > 0) or the n half, its mirror image (side -1)."""

    def __init__(self, c, side):
        self.c, self.s = c, side

    def box(self, layer, x1, y1, x2, y2):
        self.c.box(layer, x1, self.s * y1, x2, self.s * y2)

    def place(self, cell, x, y):
        if self.s > 0:
            self.c.place(cell, x, y)
        else:
            self.c.place(cell, x, -y, mirror=True)

    def via(self, x, y, bottom, top):
        self.c.via(x, self.s * y, bottom, top)


def pad(h, layer, x, y):
    """Minimum area (Mn.d) for a via stack's small intermediate pad."""
    h.box(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def draw_half(c, side, leg):
    h = Half(c, side)
    for i, (_n, l, b) in enumerate(RES):
        h.place(c.pcell("rppd", w="%gu" % RW, l="%gu" % l, b=str(b), ps="%gu" % PS), XRES[i], YR)
    # ---- ladder joins on Metal1 between neighbouring heads, each dropped to its bus
    for node, xj in JOIN.items():
        if node != "out":
            i = 0 if node == "a1" else 1
            h.box("Metal1", head_r(i) - 0.23, YHEAD - 0.15, head_l(i + 1) + 0.23, YHEAD + 0.15)
        yt = TRK[node]
        h.box("Metal1", xj - 0.15, yt, xj + 0.15, YHEAD)
        h.via(xj, yt, "Metal1", "Metal3")
        pad(h, "Metal2", xj, yt)
    # ---- input head: a Metal1 stub toward the channel, labelled
    xi = head_l(0)
    h.box("Metal1", xi - 0.23, YHEAD - 1.5, xi + 0.23, YHEAD)
    c.label("Metal1", xi, side * (YHEAD - 1.2), "in" + leg)
    # ---- caps and their plates: top plate to this half's bus, bottom plate to the other's
    ends = {n: [JOIN[n]] for n in TRK}
    for name_p, name_n, w, node, x0 in CAPS:
        h.place(c.pcell("cmim", w="%gu" % w, l="%gu" % w), x0, YCAP)
        yt = TRK[node]
        # top plate: TopMetal1 tab from inside the plate down to a stack on this half's bus
        xp = round(x0 + 0.75 * w, 2)
        h.box("TopMetal1", xp - TABW / 2, yt - 0.82, xp + TABW / 2, YCAP + 2.0)
        h.via(xp, yt, "Metal3", "TopMetal1")
        pad(h, "Metal4", xp, yt)
        # bottom plate: Metal5 riser from the plate across the axis to the other half's bus
        xn = round(x0 + 0.25 * w + (DX if side < 0 else 0.0), 2)
        h.box("Metal5", xn - RISER / 2, -yt - 0.3, xn + RISER / 2, YCAP)
        h.via(xn, -yt, "Metal3", "Metal5")
        pad(h, "Metal4", xn, -yt)
        ends[node].append(xp)
    return h, ends


def main(out):
    c = Cell("lpf")
    hp, ends_p = draw_half(c, +1, "p")
    hn, ends_n = draw_half(c, -1, "n")
    # ---- the buses: each node's from its join to every plate it reaches (its own half's top
    # plates, and the bottom-plate risers coming across from the other half)
    for name_p, name_n, w, node, x0 in CAPS:
        ends_p[node].append(round(x0 + 0.25 * w + DX, 2))      # the n half's risers onto p buses
        ends_n[node].append(round(x0 + 0.25 * w, 2))           # the p half's risers onto n buses
    for h, ends, leg in ((hp, ends_p, "p"), (hn, ends_n, "n")):
        for node, xs in ends.items():
            yt = TRK[node]
            h.box("Metal3", min(xs) - 0.9, yt - TRW / 2, max(xs) + 0.9, yt + TRW / 2)
        c.label("Metal3", JOIN["out"], h.s * TRK["out"], "out" + leg)
    # ---- substrate tie on the axis: the resistors' body (vss)
    c.place(c.pcell("ptap1", w="%gu" % round(WIDTH, 2), l="1u"), 0.0, -0.5)
    c.box("Metal1", 0.0, -0.5, WIDTH, 0.5)
    c.label("Metal1", WIDTH / 2, 0.0, "vss")
    c.write(out)
    bb = c.top.dbbox()
    print("lpf: %.1f x %.1f um, %.4f mm2" % (bb.width(), bb.height(), bb.width() * bb.height() * 1e-6))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lpf.gds")
