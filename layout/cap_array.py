"""cap_array: the CCIA's Cin and Cfb units in a common centroid inside a ring of dummy units.

Run: $PYTHON_EXE layout/cap_array.py build/gds/cap_array.gds
The count and the unit come from scripts/gen_cap_array.py (the committed ratio.inc), so the
drawn array is the committed schematic.

Plan, in unit positions (row r, column c), columns alternating top-plate net gp, gn:
  gp columns hold Cin p (xp -> gp) and Cfb n (fn -> gp): the ratio that gp sees is counted
  in the same columns; gn columns hold Cin n (xn -> gn) and Cfb p (fp -> gn).
  The whole drawing has 180-degree point symmetry with the nets swapped (xp<->xn, fp<->fn,
  gp<->gn): every shape of one side is drawn with its image, so any coupling from fp into gn
  equals that from fn into gp.
Top plates (TopMetal1) reach TopMetal2 strips over their columns (TopVia2); gp strips run up to
the gp bus, gn strips down to the gn bus. Bottom plates (Metal5) drop by Via4 onto Metal4
tracks under their row, joined by Metal3 buses outside the ring: xp and fp on the left, xn and
fn on the right. Under each unit the Metal5 bottom plate shields its tracks from the top plates.
Dummies: both plates on vss (the top plate by a TopMetal1 tab and TopVia1 on its own Metal5,
outward), Metal5 of the ring merged into one vss ring, tied to substrate taps at the corners.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from draw import Cell  # noqa: E402
import gen_cap_array as gen  # noqa: E402

NIN, NFB = gen.committed_count(ROOT)
W = gen.W                 # unit MIM side, um (the schematic's w = l)
P = 8.5                   # unit pitch: Metal5 plates W + 1.2 apart by 0.37 (M5.e 0.24), top plates by 2.2 (TM1.b 1.64)
TP = 0.315                # the PCell's TopMetal1 inset in the MIM
STRIP = 3.0               # TopMetal2 strip width over a column (TM2.a 2.0)
TRACK = 0.6               # Metal4 track width under a row
BUSW = 1.0                # Metal3 bus width


def plan(nin, nfb):
    """Columns N (even), rows M, and the Cfb n positions (r, c) in the gp columns."""
    ngrp = nin + nfb
    ks = [k for k in range(1, ngrp + 1) if ngrp % k == 0]
    k = min(ks, key=lambda k: abs(math.log(2 * k / (ngrp / k))))   # squarest array
    ncol, nrow = 2 * k, ngrp // k
    gpc = list(range(0, ncol, 2))
    tx, ty = sum(gpc) / k, (nrow - 1) / 2       # centroid of the gp columns
    chosen = []

    def spread(cands):
        return min((math.hypot(r - a, c - b) for r, c in cands for a, b in chosen), default=99)

    def xerr(cands):
        xs = [c for _, c in chosen + cands]
        return abs(sum(xs) / len(xs) - tx)

    left = nfb
    if left % 2 and nrow % 2:                   # the odd unit on the centre row, nearest the centre
        chosen.append((nrow // 2, min(gpc, key=lambda c: (abs(c - tx), c))))
        left -= 1
    while left >= 2:                            # pairs mirrored about the centre row
        pairs = [[(r, c), (nrow - 1 - r, c)] for r in range(nrow // 2) for c in gpc
                 if (r, c) not in chosen]
        best = max(pairs, key=lambda p: (round(spread(p) - 4 * xerr(p), 6), -p[0][0], -p[0][1]))
        chosen += best
        left -= 2
    if left:                                    # an even row count: the odd unit where it errs least
        cands = [[(r, c)] for r in range(nrow) for c in gpc if (r, c) not in chosen]
        chosen += min(cands, key=lambda p: (round(xerr(p), 6), -spread(p)))
    return ncol, nrow, sorted(chosen)


N, M, DN = plan(NIN, NFB)
CX = ((N - 1) * P + W) / 2     # centre of the point symmetry
CY = ((M - 1) * P + W) / 2
SWAP = {"xp": "xn", "xn": "xp", "fp": "fn", "fn": "fp", "gp": "gn", "gn": "gp", "vss": "vss"}

c = Cell("cap_array")
unit = c.pcell("cmim", w="%gu" % W, l="%gu" % W)


def rot(x, y):
    return 2 * CX - x, 2 * CY - y


def sym(layer, x1, y1, x2, y2):
    """A box and its image under the point symmetry (the other side's net)."""
    c.box(layer, x1, y1, x2, y2)
    a, b = rot(x1, y1)
    d, e = rot(x2, y2)
    c.box(layer, a, b, d, e)


def sym_raw(layer_no, x1, y1, x2, y2):
    """As sym(), for layers that draw.py does not name (TopVia1 125)."""
    import klayout.db as pya
    li = c.ly.layer(layer_no, 0)
    for (a, b), (d, e) in (((x1, y1), (x2, y2)), (rot(x1, y1), rot(x2, y2))):
        c.top.shapes(li).insert(pya.DBox(min(a, d), min(b, e), max(a, d), max(b, e)))


def vias(layer, xc, yc, nx, ny, size, space):
    """An nx x ny via array centred on (xc, yc), with its image."""
    pitch = size + space
    for i in range(nx):
        for j in range(ny):
            x = xc + (i - (nx - 1) / 2) * pitch
            y = yc + (j - (ny - 1) / 2) * pitch
            sym(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ---- the units: Cin and Cfb of the p side (its image is the n side), then the dummy ring
DP = set(DN)                                     # fn -> gp
kind = {}
for r in range(M):
    for col in range(0, N, 2):                   # gp columns; their images are the gn columns
        kind[(r, col)] = "fn" if (r, col) in DP else "xp"
for (r, col), net in list(kind.items()):
    kind[(M - 1 - r, N - 1 - col)] = SWAP[net]
for (r, col) in kind:
    c.place(unit, col * P, r * P)
ring = [(r, col) for r in range(-1, M + 1) for col in range(-1, N + 1)
        if r in (-1, M) or col in (-1, N)]
for (r, col) in ring:
    c.place(unit, col * P, r * P)

# ---- top plates: two TopVia2 per unit onto the column's TopMetal2 strip
XC = lambda col: col * P + W / 2
YC = lambda r: r * P + W / 2
for r in range(M):
    for col in range(0, N, 2):
        for dy in (-1.0, 1.0):
            vias("TopVia2", XC(col), YC(r) + dy, 1, 1, 0.9, 1.06)
GPB = (M * P + W + 2.0, M * P + W + 5.0)         # gp bus, above the ring (gn bus: its image)
for col in range(0, N, 2):
    sym("TopMetal2", XC(col) - STRIP / 2, TP, XC(col) + STRIP / 2, GPB[1])
sym("TopMetal2", XC(0) - STRIP / 2, GPB[0], XC(N - 2) + STRIP / 2, GPB[1])

# ---- bottom plates: Metal4 tracks under each row, symmetric about the row's centre line
TY = {"xp": 2.4, "fn": 0.8}                      # offsets from the row centre (xn -2.4, fp -0.8)
XPB = (-P - 6.0, -P - 6.0 + BUSW)                # xp bus, left (xn: its image, right)
FPB = (-P - 4.0, -P - 4.0 + BUSW)                # fp bus, left; fn on the right is its image
FNB = tuple(sorted(2 * CX - x for x in FPB))
for r in range(M):
    for net in ("xp", "fn"):
        cols = [col for col in range(0, N, 2) if kind[(r, col)] == net]
        if not cols:
            continue
        y = YC(r) + TY[net]
        if net == "xp":
            sym("Metal4", XPB[0], y - TRACK / 2, XC(N - 1) + 1.0, y + TRACK / 2)
            vias("Via3", (XPB[0] + XPB[1]) / 2, y, 2, 1, 0.19, 0.22)
        else:
            sym("Metal4", XC(0) - 1.0, y - TRACK / 2, FNB[1], y + TRACK / 2)
            vias("Via3", (FNB[0] + FNB[1]) / 2, y, 2, 1, 0.19, 0.22)
        for col in cols:
            vias("Via4", XC(col), y, 3, 1, 0.19, 0.22)
rows_fn = [r for r in range(M) if any(kind[(r, col)] == "fn" for col in range(0, N, 2))]
sym("Metal3", XPB[0], YC(0) + TY["xp"] - 0.5, XPB[1], YC(M - 1) + TY["xp"] + 0.5)
sym("Metal3", FNB[0], YC(min(rows_fn)) + TY["fn"] - 0.5, FNB[1], YC(max(rows_fn)) + TY["fn"] + 0.5)

# ---- dummy ring: merged Metal5 (vss), each top plate tied by an outward TopMetal1 tab
E = 0.6                                          # the PCell's Metal5 enclosure of the MIM
sym("Metal5", -P - E, M * P - E, N * P + W + E, M * P + W + E)              # top row (bottom: image)
sym("Metal5", -P - E, -P - E, -P + W + E, M * P + W + E)                    # left column (right: image)
for col in range(-1, N + 1):                     # top row, tabs up (bottom row: images, down)
    x, y = XC(col), M * P + W
    sym("Metal5", x - 0.9, y - 0.1, x + 0.9, y + 1.02)
    sym("TopMetal1", x - 0.9, y - 1.0, x + 0.9, y + 1.34)
    sym_raw(125, x - 0.21, y + 0.5, x + 0.21, y + 0.92)
for r in range(M):                               # left column, tabs left (right column: images)
    x, y = -P, YC(r)
    sym("Metal5", x - 1.02, y - 0.9, x + 0.1, y + 0.9)
    sym("TopMetal1", x - 1.34, y - 0.9, x + 1.0, y + 0.9)
    sym_raw(125, x - 0.92, y - 0.21, x - 0.5, y + 0.21)

# ---- substrate ties at the corners, on the vss ring through a via stack
tap = c.pcell("ptap1", w="2u", l="2u")
for (x, y) in ((-P - 3.0, YC(M)), rot(-P - 3.0, YC(M))):
    c.place(tap, x - 1.0, y - 1.0)
    c.via(x, y, "Metal1", "Metal5", 2, 2)
sym("Metal5", -P - 3.8, YC(M) - 0.8, -P - E + 0.1, YC(M) + 0.8)

# ---- port labels
c.label("Metal3", (XPB[0] + XPB[1]) / 2, YC(0) + TY["xp"], "xp")
c.label("Metal3", *rot((XPB[0] + XPB[1]) / 2, YC(0) + TY["xp"]), "xn")
c.label("Metal3", (FNB[0] + FNB[1]) / 2, YC(min(rows_fn)) + TY["fn"], "fn")
c.label("Metal3", *rot((FNB[0] + FNB[1]) / 2, YC(min(rows_fn)) + TY["fn"]), "fp")
c.label("TopMetal2", XC(0), (GPB[0] + GPB[1]) / 2, "gp")
c.label("TopMetal2", *rot(XC(0), (GPB[0] + GPB[1]) / 2), "gn")
c.label("Metal5", -P + W / 2, YC(M), "vss")

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "cap_array.gds")
    c.write(out)
    ain = [(r, col) for (r, col), net in kind.items() if net == "xp"]
    mean = lambda ps: (sum(p[1] for p in ps) / len(ps), sum(p[0] for p in ps) / len(ps))
    (ax, ay), (dx, dy) = mean(ain), mean(DN)
    print("cap_array: %d:%d, %d x %d units in a ring of %d dummies; Cfb n at %s; centroids "
          "Cin p (%.3f, %.3f), Cfb n (%.3f, %.3f) columns, rows (n side: their images)"
          % (NIN, NFB, N, M, len(ring), DN, ax, ay, dx, dy))
