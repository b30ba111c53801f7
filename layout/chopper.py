"""chopper: four transmission gates and two reset ties (blocks/chopper.sp), drawn with the kit's
PCells.  Run: $PYTHON_EXE layout/chopper.py build/gds/chopper.gds

Six columns, each one NMOS below and its PMOS above, mirrored about the middle:
    S4 | S1  R1 | R2  S3 | S2
    nwn  ------ nwp ------  nwn
    outp side   |   outn side
The PMOS halves sit in two n-wells (design note 61): nwp under the gates that pass inp (S1, R1,
R2, S3), nwn under those that pass inn (S4, S2), the two nwn wells joined by Metal2 above the
taps. The mirror maps outp onto outn, keeps inp, inn and rst where they are and swaps p1 with
p2, so the outp and outn sides see the same gates, straps and well ties; every clock line runs
the full width, so each couples equally into both sides. Wells of different nets stand 1.8 um
apart (NW.b1), hence the wider pitch where a well ends.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Cell  # noqa: E402

# ---- plan (um)
PITCH = 2.0                       # column pitch in a well: 0.81 um device, room for the via pads
PITCH_W = 3.4                     # across a well edge: 0.31 + 1.8 (NW.b1) + 0.31 + 0.81, rounded up
WN, WP = "3u", "6u"               # blocks/chopper.sp sizes, one finger each
YN0, YN1 = 0.0, 3.0               # NMOS active
YP0, YP1 = 6.6, 12.6              # PMOS active
Y_NWELL = 6.0                     # n-well bottom: 3 um above the NMOS active
TRK_W = 0.3                       # M2 track width (under the 0.39 um wide-metal rule)
Y_NCLK = {"p1": -1.3, "p2": -2.1, "rst": -2.9}      # NMOS gate lines, below the NMOS row
Y_PCLK = {"p1b": 14.0, "p2b": 14.8, "rstb": 15.6}   # PMOS gate lines, above the PMOS row
Y_SIG = {"out": 3.8, "inp": 4.6, "inn": 5.4}        # signal tracks between the rows
Y_VSS = (-5.0, -4.0)              # ptap strip and vss rail
Y_TAP = (16.6, 17.6)              # ntap strip and its Metal1 rail, one in each n-well
Y_NWN = 18.4                      # Metal2 joining the two nwn wells' rails
NW_ENC = 0.31                     # the PCell's NWell enclosure of its P+ active (NW.c)
TAP_IN = 0.7                      # a tie stops this short of a well edge that faces another well:
                                  # the tie PCell carries nBuLay, 3.2 um from another net's
                                  # (NBL.c) and 2.2 um from its NWell (NBL.d); wells stand 1.97 apart

# column: (name, left strap net, right strap net, n gate, p gate, well); mirror pairs (0,5) (1,4)
# (2,3)
COLS = [
    ("S4", "inn", "outp", "p2", "p2b", "nwn"),     # crossed n->p
    ("S1", "inp", "outp", "p1", "p1b", "nwp"),     # straight p
    ("R1", "inp", "outp", "rst", "rstb", "nwp"),   # reset tie outp-inp
    ("R2", "outn", "inp", "rst", "rstb", "nwp"),   # reset tie outn-inp
    ("S3", "outn", "inp", "p2", "p2b", "nwp"),     # crossed p->n
    ("S2", "outn", "inn", "p1", "p1b", "nwn"),     # straight n
]
# column x: PITCH inside a well, PITCH_W where the well changes
XCOL = [0.0]
for _i in range(1, len(COLS)):
    XCOL.append(XCOL[-1] + (PITCH if COLS[_i][5] == COLS[_i - 1][5] else PITCH_W))
# strap centres inside a 0.81 um one-finger device (the PCell's S/D Metal1 strips)
STRAP_L, STRAP_R = 0.15, 0.66
GATE_X = 0.405


def gate_contact(c, xg, y_edge, up):
    """Poly from the PCell's gate end to a contacted poly pad 0.22 um beyond it."""
    s = 1 if up else -1
    y_pad0 = y_edge + s * 0.22            # 0.4 um from the active edge (Gat.d, Cnt.f)
    y_pad1 = y_pad0 + s * 0.3
    c.box("GatPoly", xg - 0.065, y_edge, xg + 0.065, y_pad0)
    c.box("GatPoly", xg - 0.15, y_pad0, xg + 0.15, y_pad1)
    yc = (y_pad0 + y_pad1) / 2
    c.box("Cont", xg - 0.08, yc - 0.08, xg + 0.08, yc + 0.08)
    c.box("Metal1", xg - 0.13, yc - 0.13, xg + 0.13, yc + 0.13)
    return yc


def main(out):
    c = Cell("chopper")
    nmos = c.pcell("nmos", w=WN, l="0.13u", ng="1")
    pmos = c.pcell("pmos", w=WP, l="0.13u", ng="1")
    x_end = XCOL[-1] + 0.81
    x_lo, x_hi = -0.6, x_end + 0.6
    span = {}                             # net -> [x min, x max] of its vias on its track

    for i, (_, nl, nr, gn, gp, _w) in enumerate(COLS):
        x = XCOL[i]
        c.place(nmos, x, YN0)
        c.place(pmos, x, YP0)
        # ---- source/drain straps: NMOS strip to PMOS strip, one net each
        for xs, net in ((x + STRAP_L, nl), (x + STRAP_R, nr)):
            c.box("Metal1", xs - 0.08, YN0, xs + 0.08, YP1)
            trk = "out" if net.startswith("out") else net
            c.via(xs, Y_SIG[trk], "Metal1", "Metal2")
            lo, hi = span.get(net, (xs, xs))
            span[net] = (min(lo, xs), max(hi, xs))
        # ---- gates: NMOS down to its clock line, PMOS up to its complement
        xg = x + GATE_X
        yc = gate_contact(c, xg, YN0 - 0.18, up=False)
        c.box("Metal1", xg - 0.1, Y_NCLK[gn], xg + 0.1, yc)
        c.via(xg, Y_NCLK[gn], "Metal1", "Metal2")
        yc = gate_contact(c, xg, YP1 + 0.18, up=True)
        c.box("Metal1", xg - 0.1, yc, xg + 0.1, Y_PCLK[gp])
        c.via(xg, Y_PCLK[gp], "Metal1", "Metal2")

    # ---- clock lines, full width (equal on both halves)
    for net, y in list(Y_NCLK.items()) + list(Y_PCLK.items()):
        c.box("Metal2", x_lo, y - TRK_W / 2, x_hi, y + TRK_W / 2)
        c.label("Metal2", x_lo + 0.2, y, net)
    # ---- signal tracks: outp and outn split at the mirror line; inp and inn over one
    # symmetric span so each couples equally into both halves
    for net in ("outp", "outn"):
        lo, hi = span[net]
        c.box("Metal2", lo - 0.145, Y_SIG["out"] - TRK_W / 2, hi + 0.145, Y_SIG["out"] + TRK_W / 2)
        c.label("Metal2", (lo + hi) / 2, Y_SIG["out"], net)
    lo = min(span["inp"][0], span["inn"][0]) - 0.145
    hi = max(span["inp"][1], span["inn"][1]) + 0.145
    for net in ("inp", "inn"):
        c.box("Metal2", lo, Y_SIG[net] - TRK_W / 2, hi, Y_SIG[net] + TRK_W / 2)
        c.label("Metal2", lo + 0.2, Y_SIG[net], net)

    # ---- substrate tie and vss rail: under 6 um from every NMOS (LU.b 20 um)
    wtap = round(x_hi - x_lo, 2)
    c.place(c.pcell("ptap1", w="%gu" % wtap, l="1u"), x_lo, Y_VSS[0])
    c.box("Metal1", x_lo, Y_VSS[0], x_hi, Y_VSS[1])
    c.label("Metal1", x_lo + 0.5, (Y_VSS[0] + Y_VSS[1]) / 2, "vss")
    # ---- n-wells, each with its tie and Metal1 rail: runs of columns on the same well; the
    # outer wells reach the cell's edges, the inner ones end at their PMOS's own enclosure
    runs = []
    for i, col in enumerate(COLS):
        if runs and runs[-1][0] == col[5]:
            runs[-1][2] = i
        else:
            runs.append([col[5], i, i])
    rails = {}
    for k, (net, i0, i1) in enumerate(runs):
        w0 = x_lo - 0.24 if k == 0 else XCOL[i0] - NW_ENC
        w1 = x_hi + 0.24 if k == len(runs) - 1 else XCOL[i1] + 0.81 + NW_ENC
        t0 = round(w0 + 0.24 + (TAP_IN if k > 0 else 0), 3)
        t1 = round(w1 - 0.24 - (TAP_IN if k < len(runs) - 1 else 0), 3)
        c.place(c.pcell("ntap1", w="%gu" % round(t1 - t0, 2), l="1u"), t0, Y_TAP[0])
        c.box("Metal1", t0, Y_TAP[0], t1, Y_TAP[1])
        c.box("NWell", w0, Y_NWELL, w1, Y_TAP[1] + 0.24)
        rails.setdefault(net, []).append((t0, t1))
    (t0, t1), = rails["nwp"]
    c.label("Metal1", (t0 + t1) / 2, (Y_TAP[0] + Y_TAP[1]) / 2, "nwp")
    # the two nwn rails joined by Metal2 above the taps, over the nwp rail
    xs = [(a + b) / 2 for a, b in rails["nwn"]]
    for xv in xs:
        c.box("Metal1", xv - 0.15, Y_TAP[1], xv + 0.15, Y_NWN)
        c.via(xv, Y_NWN, "Metal1", "Metal2")
    c.box("Metal2", min(xs) - 0.145, Y_NWN - TRK_W / 2, max(xs) + 0.145, Y_NWN + TRK_W / 2)
    c.label("Metal2", (min(xs) + max(xs)) / 2, Y_NWN, "nwn")
    c.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/chopper.gds")
