"""bjt_core: the 1:8 npn13G2 pair with its curvature sink, the PMOS mirror units and the
divider (blocks/bjt_core.sp).  Run: $PYTHON_EXE layout/bjt_core.py build/gds/bjt_core.gds

Floor plan, top to bottom:
    PMOS mirror row   D A B B A D  (A: vbe1, B: vbe8, D: dummy on vdd), n-well and its tie above
    substrate tie
    npn13G2 array     12 x 6: a ring of dummies round 10 x 4 units; Q8 round the centre block
                            X Q1 Q1 X     (row 3)       Q1 and the sink X each centred in
                      substrate tie on the axis       both axes, and Q8's 32 round them
                            Q1 X X Q1     (row 2)
    substrate tie
    divider           27 rppd units (w=0.5u l=45u b=26) in three rows of nine, one chain,
                      joined head to head on Metal1; vbe8 enters at the top left, and the
                      sink's bases take the tap between the second and third units
    substrate tie
The npn13G2 is the kit's fixed cell from sg13g2_pr.gds (the generator's GDS fails the DRC deck),
placed once per instance; a dummy has its collector, base and emitter on vss, so LVS drops it
as a shorted dummy. Each array row has its emitter bar (vss, Metal2) through the emitters,
and Metal2 tracks for the bases and collectors: vbe1 above the emitters, vbe8 and ctap below.
Every track runs to vertical Metal3 buses on both sides of the array (vss, vbe8, vbe1, ctap
outward), so the two sides are mirror images and vbe1 and vbe8 reach both buses alike.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Cell  # noqa: E402
import klayout.db as pya  # noqa: E402

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ---- the divider node that the sink's bases take (blocks/bjt_core.sp: XQXA..XQXD base ctap)
SINK_BASE = "ctap"

# ---- npn array (um); the fixed cell's origin is the emitter's centre, its box
# -3.35..3.35 x -3.33..3.78; base Metal1 strip at y -1.26..-1.02, collector at 1.01..1.25
PX, PY = 7.2, 7.8                 # pitch: 0.5 and 0.69 um between the cells' pSD boxes
G_MID = 2.0                       # on the array's axis, between rows 2 and 3: a substrate tie
NCOL, NROW = 12, 6                # with the dummy ring
PLAN = {2: "QXXQ", 3: "XQQX"}     # centre block, columns 4..7 (Q: Q1, X: sink); else Q8
Y_VBE1, Y_VBE8, Y_CTAP = 2.3, -2.3, -2.95   # Metal2 tracks in a row, from the emitter centre
TRK = 0.3                         # Metal2 track width
XS = 1.4                          # base-collector strap (Metal1) centre, right of the emitter
BUS_W = 0.5                       # Metal3 bus width
BUSES = ["vss", "vbe8", "vbe1", "ctap"]     # inner to outer, each side
BUS_X0, BUS_P = 44.0, 1.2         # first bus 0.8 um beyond the dummy ring's pSD, pitch

# ---- PMOS mirror row
W_P, L_P = 16.0, 8.0              # blocks/bjt_core.sp unit, one finger
MIR = ["D", "A", "B", "B", "A", "D"]
MIR_NET = {"A": "vbe1", "B": "vbe8"}
GAP = 1.6                         # between devices (gate pad and the dummies' straps)
Y_P = 52.0                        # PMOS active bottom
Y_PV1, Y_PV8 = Y_P - 2.1, Y_P - 2.8   # drain tracks (Metal2) under the row

# ---- divider
RW, RL, RB = 0.5, 45.0, 26        # rppd unit, as in the schematic
RPS = 0.18                        # stripe gap: the kit's minimum, under 0.4 um so the PCell draws
                                  # an even b whole (its contacts pushed out of the stripes)
DP = 19.2                         # unit pitch: body 18.18 um, SalBlock gap 0.62 um (Sal.b 0.42)
DH = 50.0                         # row pitch: body 46.43 um, heads 0.43 and pSD 0.61 um each end
NPR = 9                           # units per row
NODES = ["vbe8", "rt1", "ctap"] + ["rb%d" % i for i in range(1, 25)] + ["vss"]   # chain nodes
Y_TIE = -5.6                      # substrate tie between the array and the divider (bottom edge)
# LU.b (20 um from each N+ to a contacted tie): the collectors' N+ are 3 to 11 um from the ties
# below the array, on its axis and above it; the fixed cell's own p+ ring has no contacts
Y_FEED8, Y_FEED = -6.6, -7.4      # Metal4 feeds of vbe8 and of the sink's bases
Y_D2 = Y_FEED - 1.6 - 0.86 - 46.43   # top divider row's body bottom


def main(out):
    c = Cell("bjt_core")

    # ---- the kit's fixed npn13G2, copied into this layout
    kit = pya.Layout()
    kit.read(KIT_GDS)
    npn = c.ly.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))

    metals = ["Metal1", "Metal2", "Metal3", "Metal4"]

    def via(x, y, a, b):
        """The kit's via stack, its inner pads grown to the minimum metal area (Mn.d, 0.144 um2)."""
        c.via(x, y, a, b)
        for m in metals[metals.index(a) + 1:metals.index(b)]:
            c.box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def hbar(layer, x1, x2, y, w):
        c.box(layer, x1, y - w / 2, x2, y + w / 2)

    def vbar(layer, x, y1, y2, w):
        c.box(layer, x - w / 2, y1, x + w / 2, y2)

    bus_x = {}
    for k, net in enumerate(BUSES):
        bus_x[net] = (-(BUS_X0 + k * BUS_P), BUS_X0 + k * BUS_P)
    bus_y = {(net, s): [] for net in BUSES for s in (0, 1)}   # y of every tap, left and right

    def tap(net, y, sides=(0, 1)):
        for s in sides:
            bus_y[(net, s)].append(y)

    # ---- npn array
    for j in range(NROW):
        y0 = j * PY + (G_MID if j >= NROW // 2 else 0.0)
        for i in range(NCOL):
            x0 = (i - (NCOL - 1) / 2) * PX
            c.place(npn, x0, y0)
            kind = "D" if i in (0, NCOL - 1) or j in (0, NROW - 1) else "8"
            if j in PLAN and 4 <= i <= 7:
                kind = PLAN[j][i - 4]
            xs = x0 + XS
            # base and collector strips out to the strap column
            c.box("Metal1", x0 + 0.9, y0 - 1.26, xs + 0.15, y0 - 1.02)
            c.box("Metal1", x0 + 0.9, y0 + 1.01, xs + 0.15, y0 + 1.25)
            if kind == "D":                   # dummy: collector, base and emitter on vss
                vbar("Metal1", xs, y0 - 1.26, y0 + 1.25, 0.3)
                via(xs, y0, "Metal1", "Metal2")
            elif kind == "8":                 # Q8 unit, diode on vbe8 (track below)
                vbar("Metal1", xs, y0 + Y_VBE8 - 0.15, y0 + 1.25, 0.3)
                via(xs, y0 + Y_VBE8, "Metal1", "Metal2")
            elif kind == "Q":                 # Q1 unit, diode on vbe1 (track above)
                vbar("Metal1", xs, y0 - 1.26, y0 + Y_VBE1 + 0.15, 0.3)
                via(xs, y0 + Y_VBE1, "Metal1", "Metal2")
            else:                             # sink: collector on vbe1, base on ctap
                vbar("Metal1", xs, y0 + 1.01, y0 + Y_VBE1 + 0.15, 0.3)
                via(xs, y0 + Y_VBE1, "Metal1", "Metal2")
                vbar("Metal1", xs, y0 + Y_CTAP - 0.15, y0 - 1.02, 0.3)
                via(xs, y0 + Y_CTAP, "Metal1", "Metal2")
        # ---- this row's tracks, to the buses on both sides
        tracks = [("vss", 0.0)]
        if 1 <= j <= NROW - 2:
            tracks.append(("vbe8", Y_VBE8))
        if j in PLAN:
            tracks += [("vbe1", Y_VBE1), ("ctap", Y_CTAP)]
        for net, dy in tracks:
            xl, xr = bus_x[net]
            w = 0.6 if net == "vss" else TRK
            hbar("Metal2", xl - 0.15, xr + 0.15, y0 + dy, w)
            for xb in (xl, xr):
                via(xb, y0 + dy, "Metal2", "Metal3")
            tap(net, y0 + dy)

    # ---- PMOS mirror row: draws the kit's pmos as layout/ota_core.py does (gate pad at the
    # left below the active, bottom bar on the left strip, top bar on the right strip); here
    # the bottom bar is the drain (vbe1 or vbe8) and the top bar the source on vdd
    pmos = c.pcell("pmos", w="%gu" % W_P, l="%gu" % L_P, ng="1")
    wdev = L_P + 0.38 + 0.3                    # active 8.68 um
    step = wdev + 0.85 + GAP
    x_first = -((len(MIR) - 1) * step + 0.85 + wdev) / 2 + 0.85   # the row centred on the array
    xs_p = [x_first + k * step for k in range(len(MIR))]
    y_top = Y_P + W_P + 0.3                    # top bar bottom
    for kind, x0 in zip(MIR, xs_p):
        c.place(pmos, x0, Y_P)
        c.box("Metal1", x0 + 0.07, Y_P - 1.2, x0 + 0.23, Y_P + 0.1)           # left strip down
        c.box("Metal1", x0 + wdev - 0.23, Y_P + W_P - 0.1, x0 + wdev - 0.07, y_top + 0.3)
        c.box("Metal1", x0 + 0.07, Y_P - 1.2, x0 + wdev - 0.07, Y_P - 0.9)    # bottom bar
        c.box("Metal1", x0 + 0.07, y_top, x0 + wdev - 0.07, y_top + 0.3)      # top bar (vdd)
        c.box("GatPoly", x0 + 0.34, Y_P - 0.3, x0 + 0.34 + L_P, Y_P - 0.1)
        c.box("GatPoly", x0 - 0.75, Y_P - 0.55, x0 + 0.34 + L_P, Y_P - 0.25)
        c.box("Cont", x0 - 0.68, Y_P - 0.48, x0 - 0.52, Y_P - 0.32)
        c.box("Metal1", x0 - 0.8, Y_P - 0.6, x0 - 0.4, Y_P - 0.2)             # gate pad
        if kind == "D":
            # dummy: gate up the left side to the top bar, bottom bar up the right side
            c.box("Metal1", x0 - 0.8, Y_P - 0.6, x0 - 0.5, y_top + 0.3)
            c.box("Metal1", x0 - 0.8, y_top, x0 + 0.07, y_top + 0.3)
            c.box("Metal1", x0 + wdev + 0.2, Y_P - 1.2, x0 + wdev + 0.5, y_top + 0.3)
            c.box("Metal1", x0 + wdev - 0.07, Y_P - 1.2, x0 + wdev + 0.5, Y_P - 0.9)
            c.box("Metal1", x0 + wdev - 0.07, y_top, x0 + wdev + 0.5, y_top + 0.3)
        else:
            via(x0 - 0.6, Y_P - 0.4, "Metal1", "Metal2")                      # gate on vbp
            yd = Y_PV1 if MIR_NET[kind] == "vbe1" else Y_PV8
            xd = x0 + wdev / 2
            vbar("Metal1", xd, yd - 0.15, Y_P - 0.9, 0.3)                       # drain drop
            via(xd, yd, "Metal1", "Metal2")
    # vbp line through the gate pads (Metal2), the drain tracks to the buses
    hbar("Metal2", xs_p[1] - 0.8, xs_p[-2] - 0.4, Y_P - 0.4, TRK)
    for net, yd in (("vbe1", Y_PV1), ("vbe8", Y_PV8)):
        xl, xr = bus_x[net]
        hbar("Metal2", xl - 0.15, xr + 0.15, yd, TRK)
        for xb in (xl, xr):
            via(xb, yd, "Metal2", "Metal3")
        tap(net, yd)
    # n-well tie above the row, joined to each top bar
    x_nw0, x_nw1 = xs_p[0] - 1.6, xs_p[-1] + wdev + 1.3
    y_tap = y_top + 1.2
    c.place(c.pcell("ntap1", w="%gu" % round(x_nw1 - x_nw0 - 1.0, 2), l="1u"), x_nw0 + 0.5, y_tap)
    for x0 in xs_p:
        c.box("Metal1", x0 + 0.07, y_top, x0 + wdev - 0.07, y_tap + 0.5)
    c.box("NWell", x_nw0, Y_P - 1.0, x_nw1, y_tap + 1.24)

    # ---- divider: 27 units in three rows of nine, one chain from vbe8 (top row, left) down to
    # vss (bottom row, right); each unit's two heads are at opposite ends (27 stripes), so the
    # units alternate in orientation and each join is head to head
    unit = c.pcell("rppd", w="%gu" % RW, l="%gu" % RL, b=str(RB), ps="%gu" % RPS)
    body = pya.DBox(0, 0, 18.18, 46.43)        # the PCell's PolyRes box
    pins0 = (pya.DPoint(0.25, -0.28), pya.DPoint(17.93, 46.71))   # PLUS (bottom left), MINUS
    x_d0 = -((NPR - 1) * DP + 18.18) / 2        # centred under the array
    heads = []                                 # (entry, exit) point of each unit, chain order
    entry_top = True
    for k in range(27):
        r = k // NPR                           # 0: top row
        p = k % NPR if r % 2 == 0 else NPR - 1 - k % NPR
        right = r % 2 == 0                     # this row's chain runs to the right
        rot, mir = {(True, False): (0, False), (True, True): (0, True),
                    (False, False): (2, True), (False, True): (2, False)}[(right, entry_top)]
        t0 = pya.DTrans(rot, mir, 0, 0)
        bb = body.transformed(t0)
        sx, sy = x_d0 + p * DP, Y_D2 - r * DH
        t = pya.DTrans(sx - bb.left, sy - bb.bottom) * t0
        c.top.insert(pya.DCellInstArray(unit.cell_index(), t))
        heads.append((t * pins0[0], t * pins0[1]))
        if k % NPR != NPR - 1:                 # the next unit starts on the side this one ends
            entry_top = not entry_top
    node_at = {NODES[0]: heads[0][0], NODES[-1]: heads[-1][1]}
    for k in range(1, 27):                     # join unit k-1's exit to unit k's entry
        a, b = heads[k - 1][1], heads[k][0]
        c.box("Metal1", min(a.x, b.x) - 0.23, min(a.y, b.y) - 0.15,
              max(a.x, b.x) + 0.23, max(a.y, b.y) + 0.15)
        node_at[NODES[k]] = pya.DPoint((a.x + b.x) / 2, (a.y + b.y) / 2)

    # ---- substrate ties (vss): across the middle of and above the array, as wide as it; below
    # the array and below the divider, as wide as the divider
    xd0, xd1 = x_d0 - 0.3, x_d0 + (NPR - 1) * DP + 18.18 + 0.3
    xa1 = bus_x["vss"][1] + 0.4
    y_bot = Y_D2 - 2 * DH - 0.61 - 1.6
    y_mid = (NROW // 2 - 1) * PY + 3.78 + 0.5            # 0.5 um over row 2's pSD
    y_up = (NROW - 1) * PY + G_MID + 3.78 + 0.5           # 0.5 um over the top row's
    for yt, x_t0, x_t1 in ((Y_TIE, xd0, xd1), (y_mid, -xa1, xa1), (y_up, -xa1, xa1), (y_bot, xd0, xd1)):
        c.place(c.pcell("ptap1", w="%gu" % round(x_t1 - x_t0, 2), l="1u"), x_t0, yt)
        for xb in bus_x["vss"]:
            via(xb, yt + 0.5, "Metal1", "Metal3")
        tap("vss", yt + 0.5)
    e = node_at["vss"]                         # the chain's end down to the bottom tie
    vbar("Metal1", e.x, y_bot + 0.5, e.y, 0.46)

    # ---- feeds into the divider, each an L on Metal4 from its left bus: vbe8 to the chain's top
    # end, the sink's bases (the lower track) to the node SINK_BASE
    for net, node, yf in (("vbe8", "vbe8", Y_FEED8), ("ctap", SINK_BASE, Y_FEED)):
        xb, pt = bus_x[net][0], node_at[node]
        via(xb, yf, "Metal3", "Metal4")
        tap(net, yf, (0,))
        hbar("Metal4", min(xb, pt.x) - 0.15, max(xb, pt.x) + 0.15, yf, TRK)
        vbar("Metal4", pt.x, pt.y - 0.15, yf + 0.15, TRK)
        via(pt.x, pt.y, "Metal1", "Metal4")

    # ---- buses: each from its lowest tap to its highest, on both sides
    for net in BUSES:
        for s, xb in enumerate(bus_x[net]):
            ys = bus_y[(net, s)]
            vbar("Metal3", xb, min(ys) - 0.25, max(ys) + 0.25, BUS_W)

    # ---- port labels, in the top cell
    c.label("Metal3", bus_x["vbe1"][0], Y_PV1, "vbe1")
    c.label("Metal3", bus_x["vbe8"][0], Y_PV8, "vbe8")
    c.label("Metal2", xs_p[1], Y_P - 0.4, "vbp")
    c.label("Metal1", 0.0, y_tap + 0.5, "vdd")
    c.label("Metal1", 0.0, Y_TIE + 0.5, "vss")
    c.write(out)
    bb = c.top.dbbox()
    print("bjt_core: %.1f x %.1f um; sink's bases on %s" % (bb.width(), bb.height(), SINK_BASE))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bjt_core.gds")
