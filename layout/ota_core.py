"""ota_core drawn with the kit's PCells: $PYTHON_EXE layout/ota_core.py build/gds/ota_core.gds

Floor plan, bottom to top: three rows of second-stage loads (XN5/XN6 alternated, with XMB5 and the
NMOS cascodes), two rows of sinks (XN1/XN2, common centroid) with the NMOS bias and switches, two
PMOS rows (top sources, cascodes, pseudo-resistors and input pair; bias and switches), the
resistors with the small caps, and the six Miller caps mirror-symmetric about the cell's axis.
Between rows, routing channels: Metal2 drops from each pin, one Metal3 track per net, Metal4
risers joining a net's channels; each port is labelled on its Metal4 riser.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Cell  # noqa: E402

# quiet nets (inputs, bias lines) and loud ones (outputs, clocks, second-stage nodes): never on
# tracks within two lanes of each other in a channel
CLASS = dict([(n, "q") for n in "gp gn ibias vbp vcn vcp vbn2 vcmi vref cs nst nrcp cmd1 cmd2 cmt vcms".split()] +
             [(n, "l") for n in "outp outn p1 p1b p2 p2b rst rstb rst_bias o1a o1b mza mzb".split()])
PORTS = "vdd vss gp gn outp outn p1 p1b p2 p2b ibias rst rst_bias vcms".split()

GAP = 1.6          # between devices in a row: room for the gate pad and two drops
WELL_GAP = 3.0     # between n-wells of different nets
DROP = 0.6         # Metal2 drop pitch in a channel
TRACK = 0.9        # Metal3 track pitch
RISER = 1.0        # Metal4 riser pitch
MARGIN = 1.2       # channel edge to first track
SEG = 0.9          # rppd stripe gap, the PCell's ps (salicide block and EXTBlock spaced 0.5 um;
                   # below 0.8 um the PCell leaves pSD and EXTBlock notches)


def mos(t, wf, l, nf, d, g, s, name=""):
    return dict(k=t, wf=wf, l=l, nf=nf, d=d, g=g, s=s, name=name)


def res(w, lseg, nseg, a, b, name=""):
    """One bent rppd: NSEG stripes of LSEG um joined by NSEG - 1 bends (nseg even: both ends below)."""
    return dict(k="r", w=w, l=lseg, nf=nseg, a=a, b=b, name=name)


def cap(w, plus, minus, name=""):
    return dict(k="c", w=w, plus=plus, minus=minus, name=name)


N, P = "nmos", "pmos"


def dummy(t, wf, l, net):
    return mos(t, wf, l, 1, net, net, net, "dummy")


# ---- devices by row (LVS merges the parallel fingers and units drawn apart) ----
# second-stage loads XN5/XN6 (w=128u ng=32 each): eight units of 4 fingers each, alternated over
# three rows; their diode XMB5 (w=32u ng=8) in two units of 4 fingers
LOAD = {"a": mos(N, 4, 16, 4, "outp", "vbn2", "vss", "XN5"),
        "b": mos(N, 4, 16, 4, "outn", "vbn2", "vss", "XN6")}
ROW_N1 = [(None, [LOAD[c] for c in "abababa"])]
ROW_N2 = [(None, [LOAD[c] for c in "bababab"])]
ROW_N3 = [(None, [LOAD["a"], mos(N, 4, 16, 4, "vbn2", "vbn2", "vss", "XMB5"),
                  mos(N, 5, 8, 8, "o1a", "vcn", "ca", "XN3"),
                  mos(N, 5, 8, 8, "vcn", "vcn", "nst", "XMB2"),
                  mos(N, 5, 8, 8, "o1b", "vcn", "cb", "XN4"),
                  mos(N, 4, 16, 4, "vbn2", "vbn2", "vss", "XMB5"), LOAD["b"]])]
# sinks XN1/XN2 (w=28u l=32u ng=7): single 4 um fingers, common centroid over two rows, dummies
SINK = {"A": mos(N, 4, 32, 1, "fa", "ibias", "vss", "XN1"),
        "B": mos(N, 4, 32, 1, "fb", "ibias", "vss", "XN2")}
DSINK = dummy(N, 4, 32, "vss")
ROW_N4 = [(None, [DSINK] + [SINK[c] for c in "ABABABA"] + [DSINK] + [
    mos(N, 4, 16, 2, "ibias", "ibias", "vss", "XMB0"),
    mos(N, 4, 16, 2, "vbp", "ibias", "vss", "XMB1"),
    mos(N, 4, 16, 2, "cmt", "ibias", "vss", "XMC0"),
    mos(N, 4, 16, 1, "nst", "nst", "vss", "XMB6"),
    mos(N, 4, 16, 1, "vcp", "ibias", "vss", "XMB4"),
    mos(N, 2, 16, 1, "vcmi", "vcmi", "vss", "XMB3")])]
ROW_N5 = [(None, [DSINK] + [SINK[c] for c in "BABABAB"] + [DSINK] + [
    mos(N, 4, 2, 1, "cmd1", "vcms", "cmt", "XMC1"),
    mos(N, 4, 2, 1, "cmd2", "vref", "cmt", "XMC2"),
    mos(N, 1, 0.13, 1, "fa", "p1", "ca", "XS1"),
    mos(N, 1, 0.13, 1, "fa", "rst", "ca", "XR1"),
    mos(N, 1, 0.13, 1, "fa", "p2", "cb", "XS3"),
    mos(N, 1, 0.13, 1, "fb", "p2", "ca", "XS4"),
    mos(N, 1, 0.13, 1, "fb", "rst", "cb", "XR2"),
    mos(N, 1, 0.13, 1, "fb", "p1", "cb", "XS2"),
    mos(N, 0.3, 0.13, 1, "rstb", "rst", "vss", "XIRN"),
    mos(N, 0.3, 0.13, 1, "o1a", "rst", "o1b", "XRO1N"),
    mos(N, 0.3, 0.13, 1, "outp", "rst", "outn", "XRO2N"),
    mos(N, 0.3, 0.5, 1, "gp", "rst_bias", "vcmi", "XSRA"),
    mos(N, 0.3, 0.5, 1, "gn", "rst_bias", "vcmi", "XSRB")])]
# top sources XP5/XP6 (w=16u ng=2): single 8 um fingers, ABBA with dummies
TOP = {"A": mos(P, 8, 16, 1, "ta", "vbp", "vdd", "XP5"),
       "B": mos(P, 8, 16, 1, "tb", "vbp", "vdd", "XP6")}
# input pair XP1/XP2 (w=100u l=4u ng=10): single 10 um fingers, ABBA x5 with dummies, n-well at cs;
# beside it the pseudo-resistors in their n-well at vcmi, so gp, gn stay in one channel, away from
# the clock lines
PAIR = {"A": mos(P, 10, 4, 1, "fa", "gp", "cs", "XP1"),
        "B": mos(P, 10, 4, 1, "fb", "gn", "cs", "XP2")}
DPAIR = dummy(P, 10, 4, "cs")
ROW_P1 = [("vdd", [dummy(P, 8, 16, "vdd")] + [TOP[c] for c in "ABBA"] + [dummy(P, 8, 16, "vdd"),
           mos(P, 5, 8, 8, "o1a", "vcp", "da", "XP3"),
           mos(P, 5, 8, 8, "o1b", "vcp", "db", "XP4")]),
          ("vcmi", [mos(P, 0.3, 4, 1, "gp", "gp", "vcmi", "XPRA1"),
                    mos(P, 0.3, 4, 1, "vcmi", "vcmi", "gp", "XPRA2"),
                    mos(P, 0.3, 4, 1, "vcmi", "vcmi", "gn", "XPRB2"),
                    mos(P, 0.3, 4, 1, "gn", "gn", "vcmi", "XPRB1")]),
          ("cs", [DPAIR] + [PAIR[c] for c in "ABBAABBAABBAABBAABBA"] + [DPAIR])]
ROW_P2 = [("vdd", [
    mos(P, 8, 16, 4, "cs", "vbp", "vdd", "XPT0"),
    mos(P, 8, 16, 4, "vbp", "vbp", "vdd", "XPB0"),
    mos(P, 8, 16, 2, "vcn", "vbp", "vdd", "XPB1"),
    mos(P, 8, 16, 2, "vcmi", "vbp", "vdd", "XPB2"),
    mos(P, 8, 16, 2, "vbn2", "vbp", "vdd", "XPB4"),
    mos(P, 2, 2, 4, "cs", "cmd1", "vdd", "XPT1"),
    mos(P, 2, 2, 1, "cmd1", "cmd1", "vdd", "XPC1"),
    mos(P, 2, 2, 1, "cmd2", "cmd2", "vdd", "XPC2"),
    mos(P, 8, 4, 4, "outp", "o1a", "vdd", "XP7"),
    mos(P, 8, 4, 4, "outn", "o1b", "vdd", "XP8"),
    mos(P, 2, 0.13, 1, "da", "p1b", "ta", "XS5"),
    mos(P, 2, 0.13, 1, "da", "rstb", "ta", "XR5"),
    mos(P, 2, 0.13, 1, "db", "p2b", "ta", "XS7"),
    mos(P, 2, 0.13, 1, "da", "p2b", "tb", "XS8"),
    mos(P, 2, 0.13, 1, "db", "rstb", "tb", "XR6"),
    mos(P, 2, 0.13, 1, "db", "p1b", "tb", "XS6"),
    mos(P, 0.6, 0.13, 1, "rstb", "rst", "vdd", "XIRP"),
    mos(P, 0.6, 0.13, 1, "o1a", "rstb", "o1b", "XRO1P"),
    mos(P, 0.6, 0.13, 1, "outp", "rstb", "outn", "XRO2P"),
    mos(P, 5, 8, 8, "vcp", "vcp", "nrcp", "XPB3")])]
# resistors (even stripe counts: both ends at the bottom) and the small caps
ROW_R = [(None, [
    res(0.5, 38.615, 96, "vdd", "vref", "XRV1"),      # 96 stripes, 95 bends: leff 3844.5 um
    res(0.5, 40.7, 10, "vdd", "nrcp", "XRCP"),        # 10 stripes, 9 bends: leff 420.0 um
    cap(25.8, "vcmi", "vss", "XCM"),
    res(1.0, 27.26, 4, "o1a", "mza", "XRZA"),         # 4 stripes, 3 bends: leff 115.0 um; on the axis
    res(1.0, 27.26, 4, "mzb", "o1b", "XRZB"),         # XRZA mirrored
    cap(18.0, "vref", "vss", "XCV"),
    res(0.5, 38.615, 96, "vref", "vss", "XRV2")])]
ROW_R_AXIS = 3     # the axis falls between items 3 and 4 (XRZA | XRZB)
# Miller caps, three 73 um units a side, mirror-symmetric about the axis
ROW_C = [(None, [cap(73, "mza", "outp", "XCCA3"), cap(73, "mza", "outp", "XCCA2"),
                 cap(73, "mza", "outp", "XCCA"),
                 dict(cap(73, "mzb", "outn", "XCCB"), flip=True),
                 dict(cap(73, "mzb", "outn", "XCCB2"), flip=True),
                 dict(cap(73, "mzb", "outn", "XCCB3"), flip=True)])]
ROW_C_AXIS = 3

ROWS = [("n", ROW_N1, None), ("n", ROW_N2, None), ("n", ROW_N3, None), ("n", ROW_N4, None),
        ("n", ROW_N5, None),
        ("p", ROW_P1, None), ("p", ROW_P2, None), ("r", ROW_R, ROW_R_AXIS), ("r", ROW_C, ROW_C_AXIS)]


# ---- geometry of one item, relative to its origin (active or body at x = 0, y = 0) ----
def pitch(d):
    return d["l"] + 0.38


def span(d):
    """(left, right) of an item's footprint."""
    if d["k"] in (N, P):
        return -0.85, d["nf"] * pitch(d) + 0.3
    if d["k"] == "r":
        return -0.2, (d["nf"] - 1) * (d["w"] + SEG) + d["w"] + 0.2
    return -0.6, d["w"] + 0.6


def vext(d):
    """(bottom, top) of an item's extent."""
    if d["k"] in (N, P):
        return -1.25, d["wf"] + 0.65
    if d["k"] == "r":
        return -0.65, d["l"] + d["w"] + 0.65
    return -4.1, d["w"] + 0.65


def pins(d, x0):
    """[(net, side, xlo, xhi, dy, layer)]: side -1 drops to the channel below, +1 rises above."""
    if d["k"] in (N, P):
        w = d["nf"] * pitch(d) + 0.3
        return [(d["g"], -1, x0 - 0.6, x0 - 0.6, -0.4, 2),
                (d["s"], -1, x0 + 0.2, x0 + w - 0.2, -1.05, 2),
                (d["d"], +1, x0 + 0.2, x0 + w + GAP - 0.6, d["wf"] + 0.45, 2)]  # bar may run on
    if d["k"] == "r":
        xb = x0 + (d["nf"] - 1) * (d["w"] + SEG) + d["w"] / 2
        return [(d["a"], -1, x0 + d["w"] / 2, x0 + d["w"] / 2, -0.28, 2),
                (d["b"], -1, xb, xb, -0.28, 2)]
    fm, fp = (0.75, 0.25) if d.get("flip") else (0.25, 0.75)
    xm, xp = round(x0 + fm * d["w"], 2), round(x0 + fp * d["w"], 2)
    return [(d["minus"], -1, xm, xm, -2.6, 4), (d["plus"], -1, xp, xp, -3.3, 4)]


def place_rows():
    """x of every item; the MOS rows start at x = 0, the top two rows are centred on the axis."""
    placed = []
    for kind, groups, axis in ROWS:
        items, x = [], 0.0
        for gi, (well, devs) in enumerate(groups):
            if gi:
                x += WELL_GAP
            g0 = x
            for d in devs:
                lo, hi = span(d)
                items.append((d, x - lo, well))
                x += hi - lo + (GAP if d["k"] in (N, P) else 2.0)
        placed.append([kind, groups, axis, items])
    width = max(it[-1][1] + span(it[-1][0])[1] for k, g, a, it in placed if k in "np")
    axis_x = round(width / 2, 1)
    for row in placed:
        if row[2] is not None:
            its = row[3]
            a, b = its[row[2] - 1], its[row[2]]
            mid = (a[1] + span(a[0])[1] + b[1] + span(b[0])[0]) / 2
            row[3] = [(d, round(x + axis_x - mid, 3), w) for d, x, w in its]
    for row in placed:
        row[3] = [(d, round(x, 3), w) for d, x, w in row[3]]
    return placed, axis_x


def group_spans(items):
    """[(well, x1, x2)] of each group of a row (consecutive items with one well net)."""
    out = []
    for d, x, well in items:
        lo, hi = span(d)
        if out and out[-1][0] == well and out[-1][3] == id(well) and x + lo - out[-1][2] < WELL_GAP:
            out[-1][2] = x + hi
        else:
            out.append([well, x + lo, x + hi, id(well)])
    return [(w, a, b) for w, a, b, _ in out]


def build(out):
    c = Cell("ota_core")
    rows, axis_x = place_rows()
    nch = len(rows) + 1
    ch_pins = [[] for _ in range(nch)]          # per channel: [net, x, row, dy, layer]
    m4_used = []                                 # Metal4 columns (x, net)
    # ---- pins to drops ----
    for r, (kind, groups, axis, items) in enumerate(rows):
        for d, x, well in items:
            if d.get("name") == "dummy":
                pass
            for net, side, lo, hi, dy, lay in pins(d, x):
                ch = r if side < 0 else r + 1
                ch_pins[ch].append([net, lo, hi, r, dy, lay])
        if kind in "np":
            for well, x1, x2 in group_spans(items):
                net = "vss" if kind == "n" else well
                ch_pins[r].append([net, x1 + 0.5, x2 - 0.5, r, -2.05 if kind == "n" else -2.1, 2])
    drops = [[] for _ in range(nch)]            # [net, x, row, dy, layer]
    for ch in range(nch):
        used = []
        order = sorted(ch_pins[ch], key=lambda p: p[2] - p[1])
        for net, lo, hi, r, dy, lay in order:
            if lay == 4:
                m4_used.append((lo, net))
                drops[ch].append([net, lo, r, dy, lay])
                continue
            mid = (lo + hi - (GAP - 0.4)) / 2 if dy > 0 and lay == 2 and hi > lo else (lo + hi) / 2
            cands = sorted({round(lo + 0.05 * i, 2) for i in range(int((hi - lo) / 0.05) + 1)} | {hi},
                           key=lambda v: abs(v - mid))
            for xv in cands:
                if all(abs(xv - u) >= DROP for u in used):
                    break
            else:
                sys.exit("ota_core.py: no room for a drop of %s in channel %d at %.2f..%.2f" % (net, ch, lo, hi))
            used.append(xv)
            drops[ch].append([net, xv, r, dy, lay])
    # ---- risers: nets of several channels, and every port (labelled on it), near their drops ----
    chans = {}
    for ch in range(nch):
        for p in drops[ch]:
            chans.setdefault(p[0], set()).add(ch)
    risers = {}
    for net in sorted(chans, key=lambda n: (n not in PORTS, n)):
        if net not in PORTS and len(chans[net]) < 2:
            continue
        xs = sorted(p[1] for ch in chans[net] for p in drops[ch] if p[0] == net)
        xv = round(xs[len(xs) // 2])
        taken = [u for u, _ in m4_used] + list(risers.values())
        for i in range(4000):
            cand = xv + (i + 1) // 2 * RISER / 2 * (1 if i % 2 else -1)
            if all(abs(cand - u) >= RISER for u in taken):
                xv = cand
                break
        risers[net] = xv
    # ---- tracks: left-edge packing per channel; a loud net never on a lane beside a quiet one ----
    tracks = [{} for _ in range(nch)]           # net -> (track index, x1, x2)
    for ch in range(nch):
        iv = {}
        for p in drops[ch]:
            iv.setdefault(p[0], []).append(p[1])
        for net in iv:
            if net in risers:
                iv[net].append(risers[net])
        lanes = []                              # per lane: [(x1, x2, net)]

        def clash(t, x1, x2, net):
            for u in (t - 2, t - 1, t + 1, t + 2):
                if 0 <= u < len(lanes):
                    for a1, a2, n2 in lanes[u]:
                        if a1 < x2 + 2 and x1 < a2 + 2 and {CLASS.get(net), CLASS.get(n2)} == {"q", "l"}:
                            return True
            return False
        for net, xs in sorted(iv.items(), key=lambda kv: min(kv[1])):
            x1, x2 = min(xs) - 0.4, max(xs) + 0.4
            t = 0
            while True:
                if t == len(lanes):
                    lanes.append([])
                if all(x1 > b2 + 0.6 or x2 < b1 - 0.6 for b1, b2, _ in lanes[t]) and not clash(t, x1, x2, net):
                    break
                t += 1
            lanes[t].append((x1, x2, net))
            tracks[ch][net] = (t, x1, x2)
    # ---- rows and channels in y ----
    ch_y, row_y, y = [], [], 0.0
    for ch in range(nch):
        nt = 1 + max([t for t, _, _ in tracks[ch].values()] + [0])
        h = max(3.0, 2 * MARGIN + (nt - 1) * TRACK)
        ch_y.append(y + MARGIN)
        y += h
        if ch < len(rows):
            items = rows[ch][3]
            if rows[ch][0] in "np":
                bot, top = -3.0, max(d["wf"] for d, _, _ in items) + 1.0
            else:
                bot = min(vext(d)[0] for d, _, _ in items)
                top = max(vext(d)[1] for d, _, _ in items)
            row_y.append(y - bot)
            y += top - bot
    height = y
    # ---- draw the rows ----
    for r, (kind, groups, axis, items) in enumerate(rows):
        y0 = row_y[r]
        for d, x, well in items:
            if d["k"] in (N, P):
                xd = [p[1] for p in drops[r + 1] if p[2] == r and p[3] > 0 and x < p[1] < x + span(d)[1] + GAP]
                draw_mos(c, d, x, y0, max(xd) if xd else x)
            elif d["k"] == "r":
                draw_res(c, d, x, y0)
            else:
                draw_cap(c, d, x, y0)
        if kind in "np":
            for well, x1, x2 in group_spans(items):
                L = round(x2 - x1, 2)
                if kind == "n":
                    c.place(c.pcell("ptap1", w="%gu" % L, l="0.78u"), x1, y0 - 2.4)
                else:
                    c.place(c.pcell("ntap1", w="%gu" % L, l="1u"), x1, y0 - 2.6)
                    wtop = y0 + max(d["wf"] for d, xx, ww in items if x1 <= xx <= x2) + 0.5
                    c.box("NWell", x1 - 1.0, y0 - 2.95, x2 + 1.0, wtop)
    # ---- draw drops, tracks, risers ----
    net_ys = {}
    for ch in range(nch):
        for net, (t, x1, x2) in tracks[ch].items():
            ty = ch_y[ch] + t * TRACK
            c.box("Metal3", x1, ty - 0.15, x2, ty + 0.15)
            net_ys.setdefault(net, []).append(ty)
            if net in risers:
                c.via(risers[net], ty, "Metal3", "Metal4")
        for net, x, r, dy, lay in drops[ch]:
            ty = ch_y[ch] + tracks[ch][net][0] * TRACK
            py = row_y[r] + dy
            if lay == 2:
                c.via(x, py, "Metal1", "Metal2")
                c.box("Metal2", x - 0.1, min(py, ty) - 0.1, x + 0.1, max(py, ty) + 0.1)
                c.via(x, ty, "Metal2", "Metal3")
            else:
                c.box("Metal4", x - 0.15, ty - 0.1, x + 0.15, py + 0.1)
                c.via(x, ty, "Metal3", "Metal4")
    for net, x in risers.items():
        ys = net_ys[net]
        y1, y2 = min(ys), max(ys)
        if net in PORTS:
            y2 = max(y2, y1 + 2.0)
            c.label("Metal4", x, y2 - 0.2, net)
        c.box("Metal4", x - 0.15, y1 - 0.1, x + 0.15, y2 + 0.1)
    c.write(out)
    bb = c.top.dbbox()
    print("ota_core: %.1f x %.1f um, axis at x = %.1f" % (bb.width(), bb.height(), axis_x))


def draw_mos(c, d, x0, y0, xd):
    t, wf, l, nf = d["k"], d["wf"], d["l"], d["nf"]
    pt, w = pitch(d), nf * pitch(d) + 0.3
    c.place(c.pcell(t, w="%gu" % round(wf * nf, 3), l="%gu" % l, ng=str(nf)), x0, y0)
    for i in range(nf + 1):
        sx = x0 + 0.07 + i * pt
        if i % 2 == 0:
            c.box("Metal1", sx, y0 - 1.2, sx + 0.16, y0 + 0.1)
        else:
            c.box("Metal1", sx, y0 + wf - 0.1, sx + 0.16, y0 + wf + 0.6)
    c.box("Metal1", x0 + 0.07, y0 - 1.2, x0 + w - 0.07, y0 - 0.9)          # source bar
    if nf == 1:
        c.box("Metal1", x0 + w - 0.23, y0 + wf - 0.1, x0 + w - 0.07, y0 + wf + 0.6)
    c.box("Metal1", x0 + 0.07, y0 + wf + 0.3, max(x0 + w - 0.07, xd + 0.15), y0 + wf + 0.6)  # drain bar
    for i in range(nf):
        gx = x0 + 0.34 + i * pt
        c.box("GatPoly", gx, y0 - 0.3, gx + l, y0 - 0.1)
    c.box("GatPoly", x0 - 0.75, y0 - 0.55, x0 + 0.34 + (nf - 1) * pt + l, y0 - 0.25)
    c.box("Cont", x0 - 0.68, y0 - 0.48, x0 - 0.52, y0 - 0.32)
    c.box("Metal1", x0 - 0.8, y0 - 0.6, x0 - 0.4, y0 - 0.2)


def draw_res(c, d, x0, y0):
    c.place(c.pcell("rppd", w="%gu" % d["w"], l="%gu" % d["l"], b=str(d["nf"] - 1),
                    ps="%gu" % SEG), x0, y0)


def draw_cap(c, d, x0, y0):
    w = d["w"]
    c.place(c.pcell("cmim", w="%gu" % w, l="%gu" % w), x0, y0)
    fm, fp = (0.75, 0.25) if d.get("flip") else (0.25, 0.75)
    xm, xp = round(x0 + fm * w, 2), round(x0 + fp * w, 2)
    c.box("Metal5", xm - 0.5, y0 - 2.9, xm + 0.5, y0 - 0.3)        # bottom plate tab (MINUS)
    c.via(xm, y0 - 2.6, "Metal4", "Metal5")
    c.box("TopMetal1", xp - 1.0, y0 - 4.05, xp + 1.0, y0 + 1.0)      # top plate tab (PLUS)
    c.via(xp, y0 - 3.3, "Metal4", "TopMetal1")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota_core.gds")
