"""nog: the non-overlapping two-phase generator (blocks/nog.sp), drawn with the kit's PCells.
Run: $PYTHON_EXE layout/nog.py build/gds/nog.gds

One row of columns, each an NMOS below and a PMOS above with one gate line through both. The A
half (p1, p1b) is the mirror image of the B half (p2, p2b) about the cell's axis x = 0, column
for column and wire for wire; outward from the axis each half holds

    input inverter | NOR3 (clock, feedback, rst) | two L = 6u delay inverters |
    sharpener S1 | driver O1 (p) | S2 | driver O2 (pb)

(the A half's input inverter is I0, clk to ckb; the B half's is I1, ckb to ck). The cross-coupled
feedback runs on Metal3: p1 from A's driver O1 to B's NOR, p2 from B's O1 to A's NOR, on two
tracks of the same length, one above the other; the shared lines (ckb, rst) on Metal3 across the
axis. A substrate tie runs under the whole NMOS row (vss) and an n-well tie over the PMOS row
(vdd): every device is within 4 um of a tie (LU.b 20 um).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Cell  # noqa: E402

# ---- plan in y (um)
YPT = 6.9            # PMOS actives' top edge (all aligned, so the sources reach the vdd rail alike)
YNB = 1.2            # NOR pull-down drains' Metal1 bus
YG = 2.0             # gate contact pads
TRACK = {"rst": 2.8, "ckb": 3.3, "p1": 3.8, "p2": 4.3, "pb": 4.8}   # Metal3 tracks
Y_VSS = (-2.0, -1.0)            # ptap strip and its Metal1 rail
Y_VDD = (YPT + 1.0, YPT + 2.0)  # ntap strip and its Metal1 rail
X0 = 0.8             # first column's active edge from the axis
GAP = 1.0            # between columns: the next gate pad 0.9 um from the drain line
M3W, M2W = 0.2, 0.2

# columns outward from the axis: (kind, gate net, drain net, wn, wp, l); nets in a half's own
# names, mapped per half below. kind "inv": drain line joins N and P drains; "nor1".."nor3": the
# NOR3's parallel NMOS (drains on the bus) and series PMOS (vdd - s1 - s2 - n)
COLS = [
    ("inv", "IN", "CK", 0.3, 0.6, 0.13),     # I0 / I1 (XI0N, XI0P / XI1N, XI1P)
    ("nor1", "CK", "n", 0.3, 0.9, 0.13),     # XA1N, XA1P / XB1N, XB1P
    ("nor2", "FB", "n", 0.3, 0.9, 0.13),     # XA2N, XA2P: feedback from the other phase
    ("nor3", "rst", "n", 0.3, 0.9, 0.13),    # XA3N, XA3P
    ("inv", "n", "d", 0.3, 0.6, 6.0),        # XDA1: long L, the dead time
    ("inv", "d", "x", 0.3, 0.6, 6.0),        # XDA2
    ("inv", "x", "u", 0.3, 0.6, 0.13),       # XSA1: sharpener
    ("inv", "u", "P", 0.6, 1.2, 0.13),       # XOA1: driver of p
    ("inv", "u", "w", 0.3, 0.6, 0.13),       # XSA2
    ("inv", "w", "PB", 0.6, 1.2, 0.13),      # XOA2: driver of pb
]
NETS = {-1: dict(IN="clk", CK="ckb", FB="p2", n="na", s1="sa1", s2="sa2", d="da", x="x1",
                 u="u1", w="w1", P="p1", PB="p1b", rst="rst"),
        +1: dict(IN="ckb", CK="ck", FB="p1", n="nb", s1="sb1", s2="sb2", d="db", x="x2",
                 u="u2", w="w2", P="p2", PB="p2b", rst="rst")}
XCOL = [X0]
for _k in COLS[:-1]:
    XCOL.append(round(XCOL[-1] + _k[5] + 0.68 + GAP, 3))
X_EDGE = XCOL[-1] + COLS[-1][5] + 0.68 + 1.0      # half width


class Half:
    """Draws in a half's own frame u >= 0 (outward from the axis); side -1 mirrors it to x < 0."""

    def __init__(self, c, side):
        self.c, self.s = c, side

    def box(self, layer, u1, y1, u2, y2):
        self.c.box(layer, self.s * u1, y1, self.s * u2, y2)

    def place(self, cell, u, y):
        if self.s > 0:
            self.c.place(cell, u, y)
        else:
            self.c.place(cell, -u, y, rot=180, mirror=True)

    def via(self, u, y, bottom, top):
        self.c.via(self.s * u, y, bottom, top)


def pad_u(i):
    """Gate pad centre of column i (half frame), left of its gate."""
    return XCOL[i] - 0.02


def drain_u(i):
    """Drain strap centre of column i (the PCell's right S/D strip)."""
    return XCOL[i] + COLS[i][5] + 0.53


def draw_half(c, side):
    h = Half(c, side)
    for i, (kind, g, d, wn, wp, l) in enumerate(COLS):
        x = XCOL[i]
        h.place(c.pcell("nmos", w="%gu" % wn, l="%gu" % l, ng="1"), x, 0.0)
        h.place(c.pcell("pmos", w="%gu" % wp, l="%gu" % l, ng="1"), x, YPT - wp)
        # gate line through both devices, and its contact pad in the channel between them
        h.box("GatPoly", x + 0.34, wn, x + 0.34 + l, YPT - wp)
        h.box("GatPoly", x - 0.17, YG - 0.15, x + 0.34 + l, YG + 0.15)
        h.box("Cont", x - 0.10, YG - 0.08, x + 0.06, YG + 0.08)
        h.box("Metal1", x - 0.18, YG - 0.16, x + 0.14, YG + 0.16)
        # NMOS source to the vss rail, always
        h.box("Metal1", x + 0.07, Y_VSS[1] - 0.1, x + 0.23, 0.1)
        xd = drain_u(i)
        if kind == "inv":
            h.box("Metal1", x + 0.07, YPT - 0.1, x + 0.23, Y_VDD[0] + 0.1)      # PMOS source to vdd
            h.box("Metal1", xd - 0.08, 0.0, xd + 0.08, YPT)                     # drain line
        else:
            # NOR3: NMOS drains up to the bus; PMOS in series along the row
            h.box("Metal1", xd - 0.08, 0.0, xd + 0.08, YNB + 0.1)
            if kind == "nor1":
                h.box("Metal1", x + 0.07, YPT - 0.1, x + 0.23, Y_VDD[0] + 0.1)
            else:                                                              # from the previous PMOS
                xp = drain_u(i - 1)
                h.box("Metal1", xp - 0.08, YPT - 0.55, x + 0.23, YPT - 0.35)
            if kind == "nor3":
                h.box("Metal1", xd - 0.08, 0.0, xd + 0.08, YPT)                 # the NOR's output n
                h.box("Metal1", drain_u(1) - 0.08, YNB - 0.1, xd + 0.08, YNB + 0.1)
        # jumper from the previous column's drain line when it drives this gate
        if i > 0 and COLS[i - 1][0] in ("inv", "nor3") and COLS[i - 1][2] == g:
            h.box("Metal1", drain_u(i - 1) - 0.08, YG - 0.1, x, YG + 0.1)
    # u also drives S2, two columns on: Metal2 over O1's drain line
    for i in (7, 8):
        h.via(pad_u(i), YG, "Metal1", "Metal2")
    h.box("Metal2", pad_u(7) - 0.145, YG - 0.1, pad_u(8) + 0.145, YG + 0.1)
    return h


def stub(h, u, y_to, y_from=YG):
    """Metal2 from a gate pad (Via1) up to a Metal3 track (Via2)."""
    h.via(u, y_from, "Metal1", "Metal2")
    h.box("Metal2", u - M2W / 2, y_from - 0.1, u + M2W / 2, y_to + 0.1)
    h.via(u, y_to, "Metal2", "Metal3")


def drain_tap(h, i, y):
    """Metal1 drain line up to a Metal3 track; Metal2 padded to its minimum area (M2.d)."""
    u = drain_u(i)
    h.via(u, y, "Metal1", "Metal3")
    h.box("Metal2", u - 0.145, y - 0.26, u + 0.145, y + 0.26)


def track(c, y, x1, x2, net=None, lx=None):
    c.box("Metal3", min(x1, x2), y - M3W / 2, max(x1, x2), y + M3W / 2)
    if net:
        c.label("Metal3", lx, y, net)


def main(out):
    c = Cell("nog")
    ha, hb = draw_half(c, -1), draw_half(c, +1)
    w = X_EDGE
    # ---- rails and ties over the whole width
    c.place(c.pcell("ptap1", w="%gu" % round(2 * w, 3), l="1u"), -w, Y_VSS[0])
    c.box("Metal1", -w, Y_VSS[0], w, Y_VSS[1])
    c.place(c.pcell("ntap1", w="%gu" % round(2 * w, 3), l="1u"), -w, Y_VDD[0])
    c.box("Metal1", -w, Y_VDD[0], w, Y_VDD[1])
    c.box("NWell", -w - 0.24, YPT - 1.2 - 0.4, w + 0.24, Y_VDD[1] + 0.24)
    c.label("Metal1", 0.0, sum(Y_VSS) / 2, "vss")
    c.label("Metal1", 0.0, sum(Y_VDD) / 2, "vdd")
    # ---- the feedback, mirror images: p1 from A's driver to B's NOR, p2 from B's to A's; each
    # also runs out to its own edge as the port
    yt = TRACK["p1"]
    drain_tap(ha, 7, yt)
    stub(hb, pad_u(2), yt)
    track(c, yt, -w, pad_u(2) + 0.145, "p1", -w + 0.3)
    yt = TRACK["p2"]
    drain_tap(hb, 7, yt)
    stub(ha, pad_u(2), yt)
    track(c, yt, w, -pad_u(2) - 0.145, "p2", w - 0.3)
    # ---- p1b and p2b to their edges
    yt = TRACK["pb"]
    drain_tap(ha, 9, yt)
    drain_tap(hb, 9, yt)
    track(c, yt, -w, -drain_u(9) + 0.145, "p1b", -w + 0.3)
    track(c, yt, w, drain_u(9) - 0.145, "p2b", w - 0.3)
    # ---- rst to both NORs
    yt = TRACK["rst"]
    stub(ha, pad_u(3), yt)
    stub(hb, pad_u(3), yt)
    track(c, yt, -pad_u(3) - 0.145, pad_u(3) + 0.145, "rst", 0.0)
    # ---- ckb from I0 (A, column 0's drain, joined to A's NOR on Metal1) to I1's gate (B)
    yt = TRACK["ckb"]
    stub(ha, pad_u(1), yt)
    stub(hb, pad_u(0), yt)
    track(c, yt, -pad_u(1) - 0.145, pad_u(0) + 0.145)
    # ---- clk into I0's gate: Metal2 straight up past the vdd rail
    ytop = Y_VDD[1] + 0.8
    ha.via(pad_u(0), YG, "Metal1", "Metal2")
    ha.box("Metal2", pad_u(0) - M2W / 2, YG - 0.1, pad_u(0) + M2W / 2, ytop)
    c.label("Metal2", -pad_u(0), ytop - 0.2, "clk")
    c.write(out)
    bb = c.top.dbbox()
    print("nog: %.2f x %.2f um" % (bb.width(), bb.height()))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/nog.gds")
