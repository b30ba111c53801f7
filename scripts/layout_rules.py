"""Layout-rule measurement on drawn GDS: latch-up distance and wide-metal spacing.

Run by KLayout's Python:  $PYTHON_EXE scripts/layout_rules.py GDS [GDS ...]

For every top cell of every file it prints one line per rule: the worst figure found and the
count of violations.  Exit 0 when every rule was evaluated and none is violated, 1 when any
rule is violated, 2 when a file is missing, is not GDS, holds an empty layout, or a rule could
not be evaluated.  Nothing is skipped silently.

Layer derivations, as in the kit's deck (libs.tech/klayout/tech/drc/ihp-sg13g2.drc, "COMMON
DERIVATIONS", layers from rule_decks/layers_def.drc), all on drawing layers, flattened:
    pwell   = extent - NWell(31/0) - PWell.block(46/21) - the 1 nm rim of DigiSub(60/0)
    nactiv  = Activ(1/0) - (pSD(14/0) + nSD.block(7/21))
    pactiv  = Activ(1/0) & pSD(14/0)
    ptap    = (pactiv & pwell) interacting Cont(6/0)   (the substrate tie: contacted)
    nact    = nactiv & pwell            (N+ outside an n-well, the kit's nact_fet)

The kit's deck takes any P+ outside an n-well as a tie; here only a P+ piece that carries a
contact counts, so a P+ ring that nothing ties (the fixed npn13G2's own, say) is no tie.
LU.b: every point of nact lies within 20 um (Euclidean) of ptap.  The figure is the largest
distance from any point of nact to the nearest ptap, found by bisection on
nact - (ptap (+) disc(d)), the disc a 512-gon inscribed in the circle (under 0.4 nm short at
20 um, so the figure is never low by more than the 1 nm grid).  This is stricter than the kit's
deck, which passes an N+ polygon when any part of it lies within about 20 um (octagon sizing).
A violation is one merged nact polygon with any part farther than 20 um.

Wide-metal spacing, the kit's derivation (rule_decks/beol/5_16_metal1.drc, 5_17_metaln.drc,
5_25_topmetal2.drc): wide = metal sized by -w/2 then +w/2 (the parts wider than w); the rule
is a separation check of metal against wide with a projection (parallel run) above the run
length.  Rows (kit names): M1.e, M1.f, M2.e..M5.e, M2.f..M5.f, TM2.bR.  The figure is the
smallest such spacing found within a search distance (2 x the limit, at least 1 um); a
violation is one edge pair under the limit.
"""
import math
import os
import sys

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"   # first record of every GDSII stream: HEADER, 2-byte int

L_ACTIV, L_PSD, L_NSD_BLOCK, L_CONT = (1, 0), (14, 0), (7, 21), (6, 0)
L_NWELL, L_PWELL_BLOCK, L_DIGISUB = (31, 0), (46, 21), (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B_UM = 20.0
DISC_N = 512

# (rule, metal, width above um, run above um, spacing at least um)
SPACING_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for _n in range(2, 6):
    SPACING_RULES += [("M%d.e" % _n, "Metal%d" % _n, 0.39, 1.0, 0.24),
                      ("M%d.f" % _n, "Metal%d" % _n, 10.0, 10.0, 0.60)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class Unreadable(Exception):
    pass


def load(path):
    """The layout in PATH, or Unreadable with the reason."""
    if not os.path.isfile(path):
        raise Unreadable("no such file")
    with open(path, "rb") as f:
        head = f.read(4)
    if head != GDS_HEADER:
        raise Unreadable("not a GDSII stream (first record is not HEADER)")
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:  # KLayout raises RuntimeError on a garbled stream
        raise Unreadable("GDS could not be read: %s" % str(e).splitlines()[0])
    tops = [c for c in ly.top_cells() if not c.bbox().empty()]
    if not tops:
        raise Unreadable("empty layout (no cell with shapes)")
    return ly, tops


def region(ly, cell, lnum_dt):
    li = ly.find_layer(*lnum_dt)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def disc(r):
    """A DISC_N-gon inscribed in the circle of radius r (dbu)."""
    return db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / DISC_N)),
                                round(r * math.sin(2 * math.pi * k / DISC_N)))
                       for k in range(DISC_N)])


def grown(ptap, r):
    return ptap if r <= 0 else (ptap.minkowski_sum(disc(r)) + ptap).merged()


def lu_b(ly, cell):
    """(worst distance um or None, violations, where, note) for rule LU.b."""
    dbu = ly.dbu
    extent = db.Region(cell.bbox())
    digisub = region(ly, cell, L_DIGISUB)
    pwell = extent - region(ly, cell, L_NWELL) - region(ly, cell, L_PWELL_BLOCK) \
        - (digisub - digisub.sized(-1))
    activ = region(ly, cell, L_ACTIV)
    psd = region(ly, cell, L_PSD)
    nact = ((activ - (psd + region(ly, cell, L_NSD_BLOCK))) & pwell).merged()
    ptap = ((activ & psd) & pwell).merged().interacting(region(ly, cell, L_CONT))
    if nact.is_empty():
        return None, 0, None, "no N+ area outside an n-well"
    if ptap.is_empty():
        return math.inf, nact.count(), nact.bbox().center(), "no substrate tie"
    limit = round(LU_B_UM / dbu)
    far = nact - grown(ptap, limit)
    violations = nact.interacting(far).count() if not far.is_empty() else 0
    # bisection on the grown radius (dbu): lo leaves some N+ uncovered, hi covers all
    lo = 0
    b = (nact + ptap).bbox()
    hi = int(math.hypot(b.width(), b.height())) + 2
    while (nact - grown(ptap, hi)).is_empty() is False:
        hi *= 2
    where = None
    while hi - lo > 1:
        mid = (lo + hi) // 2
        rest = nact - grown(ptap, mid)
        if rest.is_empty():
            hi = mid
        else:
            lo, where = mid, rest.bbox().center()
    return hi * dbu, violations, where, ""


def pairs(edge_pairs):
    """The number of distinct places: where both lines are wide, the check of metal against its
    wide part finds each gap from both sides (shielding off, so that neither line's own wide part
    hides the other), and the two findings are one violation."""
    seen = set()
    for ep in edge_pairs.each():
        a, b = ep.first, ep.second
        ka = tuple(sorted([(a.p1.x, a.p1.y), (a.p2.x, a.p2.y)]))
        kb = tuple(sorted([(b.p1.x, b.p1.y), (b.p2.x, b.p2.y)]))
        seen.add(tuple(sorted([ka, kb])))
    return len(seen)


def spacing(ly, cell, metal, width, run, space):
    """(worst spacing um or None, violations, note) for one wide-metal spacing rule."""
    dbu = ly.dbu
    m = region(ly, cell, METALS[metal])
    if m.is_empty():
        return None, 0, "no %s" % metal
    half = round(width / 2 / dbu)
    wide = m.sized(-half).sized(half)
    if wide.is_empty():
        return None, 0, "no %s wider than %g um" % (metal, width)
    minproj = round(run / dbu) + 1                  # run above the limit, as the kit's +0.001
    d_rule = round(space / dbu)
    d_search = round(max(2 * space, 1.0) / dbu)

    def check(d):
        return m.separation_check(wide, d, False, db.Region.Euclidian, None, minproj, None, False)

    bad = pairs(check(d_rule))
    found = check(d_search)
    dists = [ep.distance() for ep in found.each()]
    if bad and not dists:
        raise RuntimeError("violations at %g um but none found within %g um" %
                           (space, d_search * dbu))
    if not dists:
        return None, 0, "none closer than %g um" % (d_search * dbu)
    return min(dists) * dbu, bad, ""


def check_cell(ly, cell, out):
    """Print every rule's line for CELL; returns (violations, errors)."""
    nviol = nerr = 0
    out("  cell %s" % cell.name)
    try:
        worst, n, where, note = lu_b(ly, cell)
        if worst is None:
            out("    LU.b    %s: nothing to measure, 0 violations" % note)
        elif math.isinf(worst):
            out("    LU.b    %s: every N+ area too far (at most %g um), %d violations"
                % (note, LU_B_UM, n))
        else:
            at = "" if where is None else " at (%.3f, %.3f)" % (where.x * ly.dbu,
                                                                where.y * ly.dbu)
            out("    LU.b    worst N+ to substrate-tie distance %.3f um%s (at most %g um), "
                "%d violations" % (worst, at, LU_B_UM, n))
        nviol += n
    except Exception as e:
        out("    LU.b    ERROR: could not evaluate: %s" % e)
        nerr += 1
    for rule, metal, width, run, space in SPACING_RULES:
        cond = "%s wider than %g um, run above %g um" % (metal, width, run)
        try:
            worst, n, note = spacing(ly, cell, metal, width, run, space)
            fig = note if worst is None else "worst spacing %.3f um" % worst
            out("    %-7s %s (at least %g um; %s), %d violations" % (rule, fig, space, cond, n))
            nviol += n
        except Exception as e:
            out("    %-7s ERROR: could not evaluate: %s" % (rule, e))
            nerr += 1
    return nviol, nerr


def main(argv):
    if not argv:
        print("usage: layout_rules.py GDS [GDS ...]", file=sys.stderr)
        return 2
    nviol = nerr = 0
    for path in argv:
        print(path)
        try:
            ly, tops = load(path)
        except Unreadable as e:
            print("  ERROR: %s" % e)
            nerr += 1
            continue
        for cell in tops:
            v, e = check_cell(ly, cell, print)
            nviol += v
            nerr += e
    if nerr:
        print("layout_rules: FAIL, %d rule(s) or file(s) could not be evaluated, %d violations"
              % (nerr, nviol))
        return 2
    if nviol:
        print("layout_rules: FAIL, %d violations" % nviol)
        return 1
    print("layout_rules: PASS, every rule evaluated, 0 violations")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
