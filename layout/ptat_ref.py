"""ptat_ref: the weak-inversion beta multiplier (blocks/ptat_ref.sp), drawn with the kit's PCells.
Run: $PYTHON_EXE layout/ptat_ref.py build/gds/ptat_ref.gds

Floor plan (x to the right, y up):
    left: the NMOS pair in a ring of substrate ties | Metal3 trunks vs vn vbp | right: the PMOS
    row in its n-well, and under it the PTAT rppd, XR1..XR4 as four 77 um stripes side by side,
    folded (joined end to end); along the bottom, the 100 um leaker XS2 over a substrate tie (vss)
The NMOS pair is a 3 x 3 common centroid of unit devices, XN1 in the middle and XN2A..H around
it, all drawn the same way round (source left); a dummy at each end of each row gives the edge
units the same poly neighbours as the inner ones (the gate-length direction, where etch and
stress see the neighbours; along the width the 8 um fingers need none). The PMOS units share one
n-well: D XS1 XP3 XP4 XP5 D, XP3 and XP4 (the 1:1 mirror that sets the loop) at the centre, then
the start-up injector XS3. The four rppd pieces are in series, so only their sum counts: no
piece is matched to another, and the stripes need no dummies. Each row of devices has its gate
bar (Metal1) below it and its drain stubs (Metal1) rising into a channel of Metal2 tracks above
it; Metal3 trunks join the channels. Every device is drawn as the schematic writes it (unit
PCells, one per instance).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Cell  # noqa: E402

# ---- plan (um)
NW, NL = 8.0, 4.0            # NMOS unit w, l
PW, PL = 16.0, 8.0           # PMOS unit w, l
PXN, PYN = 6.2, 12.4         # NMOS array pitch: 1.5 um between units, a channel of 4 tracks above each row
XA0, YA0 = 2.4, 7.0          # NMOS array's first active
RING = (0.0, 4.0, 35.2, 44.0)    # substrate-tie ring around the NMOS array (outer edges)
XG = 33.0                    # the NMOS rows' gate vias, between the array and the ring
TRUNK = {"vs": 36.4, "vn": 37.4, "vbp": 38.4, "su": 119.6}   # Metal3 trunks, x
PXP, XP0, YP = 10.4, 41.0, 15.5  # PMOS row pitch, first active, active bottom
XS3X = 104.0                 # start-up injector XS3, in the PMOS well
XR0, YR0, RP = 41.0, 4.5, 2.0    # rppd stripes: left end, lowest stripe, pitch (SalBlock gap 0.6)
RL = 77.0                    # each piece's length (schematic l)
YS2 = 2.0                    # XS2's active
TRK0, TRK = 0.7, 0.6         # first track above a row's active top, track pitch
W = 120.2                    # cell width

# NMOS rows, bottom to top: D dummy, A one of XN2A..H (source vs, drain vbp), B XN1 (vss, vn)
NROWS = ["DAAAD", "DABAD", "DAAAD"]
NNET = {"A": ("vs", "vbp"), "B": ("vss", "vn")}          # source, drain
NTRK = {"vs": 0, "vbp": 1, "vn": 2, "vss": 3}            # track in the channel above the row
# PMOS row: (name, drain net, track); sources on vdd, gates on vbp
PCOLS = [("D", None, None), ("XS1", "su", 1), ("XP3", "vn", 3), ("XP4", "vbp", 2),
         ("XP5", "ibias", 0), ("D", None, None)]
PTRK_END = {"ibias": 109.8, "su": TRUNK["su"], "vbp": TRUNK["vbp"], "vn": TRUNK["vn"]}

c = Cell("ptat_ref")
taps = {n: [] for n in TRUNK}                            # y of every via on each trunk


def stack(x, y, bottom, top):
    """A via stack with its intermediate pads grown to the minimum metal area (Mn.d)."""
    c.via(x, y, bottom, top)
    names = ["Metal1", "Metal2", "Metal3", "Metal4"]
    for m in names[names.index(bottom) + 1:names.index(top)]:
        c.box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def to_trunk(net, y, bottom="Metal2"):
    stack(TRUNK[net], y, bottom, "Metal3")
    taps[net].append(y)


def gate_contacts(x0, l, y_edge, up):
    """Poly beyond the gate end and a row of contacts (0.52 um from active) for a Metal1 bar."""
    s = 1 if up else -1
    y1, y2 = y_edge + s * 0.18, y_edge + s * 0.95
    c.box("GatPoly", x0 + 0.34, y1, x0 + 0.34 + l, y2)
    yc = y_edge + s * 0.6
    n = int((l - 0.3) // 1.0) + 1
    for i in range(n):
        xc = x0 + 0.34 + l / 2 + (i - (n - 1) / 2) * 1.0
        c.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
    return yc


def track(ch_y, k):
    return ch_y + TRK0 + k * TRK


def stub(x, y0, yt):
    """Metal1 from a drain or source strip up to its track, Via1 there."""
    c.box("Metal1", x - 0.08, y0, x + 0.08, yt + 0.1)
    c.via(x, yt, "Metal1", "Metal2")


def hline(layer, x1, x2, y, w=0.3):
    c.box(layer, min(x1, x2) - 0.15, y - w / 2, max(x1, x2) + 0.15, y + w / 2)


def vline(layer, x, y1, y2, w=0.3):
    c.box(layer, x - w / 2, min(y1, y2) - 0.15, x + w / 2, max(y1, y2) + 0.15)


def ptap(x1, y1, x2, y2):
    """A substrate tie filling the box (the PCell's long side along the box's long side)."""
    wx, wy = round(x2 - x1, 3), round(y2 - y1, 3)
    if wx >= wy:
        c.place(c.pcell("ptap1", w="%gu" % wx, l="%gu" % wy), x1, y1)
    else:
        c.place(c.pcell("ptap1", w="%gu" % wy, l="%gu" % wx), x2, y1, rot=90)
    c.box("Metal1", x1, y1, x2, y2)


# ---- substrate tie along the bottom (vss port) and the ring around the NMOS array
ptap(0.0, 0.0, W, 1.0)
x1, y1, x2, y2 = RING
ptap(x1, y1, x2, y1 + 1.0)
ptap(x1, y2 - 1.0, x2, y2)
ptap(x1, y1 + 1.0, x1 + 1.0, y2 - 1.0)
ptap(x2 - 1.0, y1 + 1.0, x2, y2 - 1.0)
c.box("Metal1", 0.1, 0.5, 0.9, y1 + 0.5)                 # ring to the bottom tie

# ---- XS2: w=0.3u l=100u, gate on vbp through a poly tab under the vbp trunk
c.place(c.pcell("nmos", w="0.3u", l="100u", ng="1"), 2.0, YS2)
xt = TRUNK["vbp"]
c.box("GatPoly", xt - 0.25, YS2 + 0.48, xt + 0.25, YS2 + 1.3)
c.box("Cont", xt - 0.08, YS2 + 0.92, xt + 0.08, YS2 + 1.08)
c.box("Metal1", xt - 0.18, YS2 + 0.82, xt + 0.18, YS2 + 1.18)
to_trunk("vbp", YS2 + 1.0, "Metal1")
c.box("Metal1", 2.07, 0.5, 2.23, YS2 + 0.3)               # source to the tie (vss)
xd = 2.0 + 100.68
c.box("Metal1", xd - 0.16, YS2, TRUNK["su"] + 0.2, YS2 + 0.3)   # drain (su) out to the su trunk
to_trunk("su", YS2 + 0.15, "Metal1")

# ---- the PTAT rppd: four pieces of w=1u l=77u, stripe k at y YR0 + k RP; XR4 (k = 0) .. XR1 (k = 3).
# Folded: XR1 vs (left) - r1 (right) - XR2 - r2 (left) - XR3 - r3 (right) - XR4 - vss (left).
res = c.pcell("rppd", w="1u", l="%gu" % RL)
YK = [YR0 + k * RP for k in range(4)]
for y in YK:
    c.place(res, XR0 + RL, y, rot=90)                    # body x XR0..XR0+RL, heads beyond each end
XL, XRR = XR0 - 0.28, XR0 + RL + 0.28                    # head centres
for a, b, x in ((3, 2, XRR), (2, 1, XL), (1, 0, XRR)):
    xo = x - 0.32 if x == XL else x + 0.32
    c.box("Metal1", min(x - 0.15, xo), YK[b] + 0.02, max(x + 0.15, xo), YK[a] + 0.98)
# vs end (XR1, left) along Metal1 to the vs trunk; vss end (XR4, left) down to the tie
yv = YK[3] + 0.5
c.box("Metal1", TRUNK["vs"] - 0.15, yv - 0.15, XL + 0.15, yv + 0.15)
to_trunk("vs", yv, "Metal1")
c.box("Metal1", XL - 0.15, 0.5, XL + 0.15, YK[0] + 0.5)

# ---- NMOS array
nmos = c.pcell("nmos", w="%gu" % NW, l="%gu" % NL, ng="1")
tr_y = {}                                                # (row, net) -> (track y, [x min, x max])
for r, row in enumerate(NROWS):
    ya = YA0 + r * PYN
    for i, k in enumerate(row):
        xa = XA0 + i * PXN
        c.place(nmos, xa, ya)
        if k == "D":                                     # dummy: gate, source, drain on vss
            yc = gate_contacts(xa, NL, ya + NW, up=True)
            xo = x1 + 0.5 if i == 0 else x2 - 0.5
            c.box("Metal1", min(xa + 0.07, xo), yc - 0.15, max(xa + 4.61, xo), yc + 0.15)
            c.box("Metal1", xa + 0.07, ya + NW - 0.1, xa + 0.23, yc)
            c.box("Metal1", xa + 4.45, ya + NW - 0.1, xa + 4.61, yc)
            continue
        gate_contacts(xa, NL, ya, up=False)
        for xs, net in ((xa + 0.15, NNET[k][0]), (xa + 4.53, NNET[k][1])):
            ty = track(ya + NW, NTRK[net])
            stub(xs, ya + NW - 0.1, ty)
            lo, hi = tr_y.get((r, net), (ty, [xs, xs]))[1]
            tr_y[(r, net)] = (ty, [min(lo, xs), max(hi, xs)])
    # gate bar (vn): under the three active units, to a via beside the array, Metal2 to the vn trunk
    yg = ya - 0.6
    c.box("Metal1", XA0 + PXN + 0.3, yg - 0.15, XG + 0.15, yg + 0.15)
    c.via(XG, yg, "Metal1", "Metal2")
    hline("Metal2", XG, TRUNK["vn"], yg)
    to_trunk("vn", yg)
# the channels' tracks: vs, vbp, vn to their trunks; vss (XN1's source) left to the ring
for (r, net), (ty, (lo, hi)) in tr_y.items():
    if net == "vss":
        hline("Metal2", x1 + 0.5, hi, ty)
        c.via(x1 + 0.5, ty, "Metal1", "Metal2")
    else:
        hline("Metal2", lo, TRUNK[net], ty)
        to_trunk(net, ty)

# ---- PMOS row in one n-well (vdd), ties below and above
pmos = c.pcell("pmos", w="%gu" % PW, l="%gu" % PL, ng="1")
YT_BOT, YT_TOP = YP - 2.5, YP + PW + 4.0                 # the two n-well ties (1 um tall)
ptrk = {}
for i, (name, net, k) in enumerate(PCOLS):
    xa = XP0 + i * PXP
    c.place(pmos, xa, YP)
    c.box("Metal1", xa + 0.07, YP + PW - 0.1, xa + 0.23, YT_TOP + 0.1)   # source up to the top tie
    if name == "D":                                      # dummy: all on vdd, both ties
        yc = gate_contacts(xa, PL, YP + PW, up=True)
        c.box("Metal1", xa + 0.07, yc - 0.15, xa + 8.61, yc + 0.15)
        for xs in (xa + 0.15, xa + 8.53):
            c.box("Metal1", xs - 0.08, YT_BOT + 0.9, xs + 0.08, YT_TOP + 0.1)
        continue
    gate_contacts(xa, PL, YP, up=False)
    ty = track(YP + PW, k)
    stub(xa + 8.53, YP + PW - 0.1, ty)
    ptrk[net] = (ty, xa + 8.53)
    if name == "XP4":                                    # the diode: drain strip down to the gate bar
        c.box("Metal1", xa + 8.45, YP - 0.6, xa + 8.61, YP + 0.1)
yg = YP - 0.6
c.box("Metal1", XP0 + PXP + 0.3, yg - 0.15, XP0 + 4 * PXP + 8.4, yg + 0.15)   # vbp gate bar
# XS3 (w=0.5u l=4u): source vdd, drain vn, gate su (bar out to the su trunk)
c.place(c.pcell("pmos", w="0.5u", l="4u", ng="1"), XS3X, YP)
c.box("Metal1", XS3X + 0.07, YP + 0.4, XS3X + 0.23, YT_TOP + 0.1)
ty = track(YP + PW, 3)
stub(XS3X + 4.53, YP + 0.4, ty)
ptrk["vn"] = (ty, XS3X + 4.53)
gate_contacts(XS3X, 4.0, YP, up=False)
c.box("Metal1", XS3X + 0.3, yg - 0.15, TRUNK["su"] + 0.2, yg + 0.15)
to_trunk("su", yg, "Metal1")
# tracks: vn and vbp left to their trunks, su right to its trunk, ibias right to the port
for net, (ty, xs) in ptrk.items():
    hline("Metal2", xs, PTRK_END[net], ty)
    if net != "ibias":
        to_trunk(net, ty)
for y in (YT_BOT, YT_TOP):
    c.place(c.pcell("ntap1", w="%gu" % round(XS3X + 4.68 - XP0, 3), l="1u"), XP0, y)
    c.box("Metal1", XP0 + 0.03, y + 0.03, XS3X + 4.65, y + 0.97)
c.box("NWell", XP0 - 1.0, YT_BOT - 0.4, XS3X + 5.7, YT_TOP + 1.4)

# ---- trunks (Metal3), each from its lowest via to its highest
for net, ys in taps.items():
    vline("Metal3", TRUNK[net], min(ys), max(ys))

# ---- port labels
c.label("Metal1", W / 2, 0.5, "vss")
c.label("Metal1", XP0 + 20.0, YT_TOP + 0.5, "vdd")
c.label("Metal3", TRUNK["vbp"], (min(taps["vbp"]) + max(taps["vbp"])) / 2, "vbp")
c.label("Metal2", PTRK_END["ibias"], ptrk["ibias"][0], "ibias")

if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ptat_ref.gds"
    c.write(out)
    bb = c.top.dbbox()
    print("ptat_ref: %.1f x %.1f um" % (bb.width(), bb.height()))
