"""scripts/layout_rules.py on small layouts with a known answer, drawn into a temporary folder
by KLayout's Python ($PYTHON_EXE): each rule just inside and just outside its limit, unequal
cases in both orders (the worst is reported), and files that must fail (missing, not GDS,
truncated, empty)."""
import json
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"
PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TM2 = (134, 0)

# draws cells of boxes given as JSON: {"cell": [[layer, datatype, x1, y1, x2, y2], ...], ...},
# then places [parent, child, dx, dy] instances
DRAW = """
import json, sys
import klayout.db as db
ly = db.Layout()
ly.dbu = 0.001
cells, insts = json.loads(sys.argv[2]), json.loads(sys.argv[3])
for name, boxes in cells.items():
    c = ly.create_cell(name)
    for l, d, x1, y1, x2, y2 in boxes:
        c.shapes(ly.layer(l, d)).insert(db.DBox(x1, y1, x2, y2))
for parent, child, dx, dy in insts:
    t = db.DTrans(0, False, dx, dy)
    ly.cell(parent).insert(db.DCellInstArray(ly.cell(child).cell_index(), t))
ly.write(sys.argv[1])
"""


def draw(tmp_path, name, cells, insts=()):
    """Write NAME.gds with CELLS {cell: [((layer, dt), x1, y1, x2, y2), ...]} and INSTS
    [(parent, child, dx, dy), ...]; returns its path."""
    script = tmp_path / "draw.py"
    script.write_text(DRAW)
    out = tmp_path / (name + ".gds")
    spec = {c: [[ld[0], ld[1], *xy] for ld, *xy in boxes] for c, boxes in cells.items()}
    subprocess.run([PY, str(script), str(out), json.dumps(spec), json.dumps(list(insts))],
                   check=True, capture_output=True)
    return out


def check(*paths):
    r = subprocess.run([PY, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def lu_b(text, cell=None):
    """(worst distance um, violations) of the LU.b line (of CELL, if given)."""
    if cell:
        text = text.split("cell %s\n" % cell, 1)[1]
    m = re.search(r"LU\.b +worst N\+ to substrate-tie distance ([\d.]+) um.*?, (\d+) violations",
                  text)
    assert m, text
    return float(m.group(1)), int(m.group(2))


def rule(text, name):
    """(worst spacing um or None, violations) of rule NAME's line."""
    m = re.search(r"^ +%s +(.*), (\d+) violations$" % re.escape(name), text, re.M)
    assert m, text
    w = re.match(r"worst spacing ([\d.]+) um", m.group(1))
    return (float(w.group(1)) if w else None), int(m.group(2))


def ptap(x1, y1, x2, y2, contact=True):
    """A substrate tie: P+ active, with one contact at its centre unless CONTACT is False."""
    xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)] + \
        ([(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)] if contact else [])


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


# ---- LU.b: N+ outside an n-well within 20 um of a substrate tie

@pytest.mark.parametrize("far, worst, nviol, rc", [(20.95, 19.95, 0, 0), (21.05, 20.05, 1, 1)])
def test_lub_edge_inside_and_outside(tmp_path, far, worst, nviol, rc):
    # tie 0..1, N+ from 10 to FAR at the same height: the far edge is FAR - 1 from the tie
    gds = draw(tmp_path, "lub", {"top": ptap(0, 0, 1, 1) + nplus(10, 0, far, 1)})
    code, out = check(gds)
    assert code == rc, out
    d, n = lu_b(out)
    assert d == pytest.approx(worst, abs=0.003) and n == nviol


@pytest.mark.parametrize("corner, nviol, rc", [(15.0, 0, 0), (15.2, 1, 1)])
def test_lub_is_euclidean(tmp_path, corner, nviol, rc):
    # far corner (c, c) from the tie's corner (1, 1): 19.80 um inside, 20.08 um outside
    # (a square metric would pass both, a Manhattan one fail both)
    gds = draw(tmp_path, "diag", {"top": ptap(0, 0, 1, 1) + nplus(10, 10, corner, corner)})
    code, out = check(gds)
    assert code == rc, out
    d, n = lu_b(out)
    assert d == pytest.approx((corner - 1) * 2 ** 0.5, abs=0.003) and n == nviol


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_lub_reports_the_worst_area(tmp_path, order):
    near, far = nplus(5, 0, 16, 1), nplus(5, 18, 6, 19)    # 15 um, and hypot(5, 18) = 18.68 um
    parts = near + far if order == "near first" else far + near
    gds = draw(tmp_path, "two", {"top": ptap(0, 0, 1, 1) + parts})
    code, out = check(gds)
    assert code == 0, out
    assert lu_b(out)[0] == pytest.approx((5 ** 2 + 18 ** 2) ** 0.5, abs=0.003)


@pytest.mark.parametrize("order", ["tie A first", "tie B first"])
def test_lub_nearest_of_two_ties(tmp_path, order):
    # N+ 0..30 between ties at both ends: its middle is the farthest point, 15 um from each
    a, b = ptap(-1, 0, 0, 1), ptap(30, 0, 31, 1)
    ties = a + b if order == "tie A first" else b + a
    gds = draw(tmp_path, "mid", {"top": ties + nplus(0.5, 0, 29.5, 1)})
    code, out = check(gds)
    assert code == 0, out
    assert lu_b(out)[0] == pytest.approx(15.0, abs=0.003)


def test_lub_ignores_n_plus_in_a_well_and_p_plus_in_a_well(tmp_path):
    # an ntap far off (in its n-well) is no N+ for LU.b; a P+ in an n-well next to the N+ is no tie
    gds = draw(tmp_path, "well", {"top": ptap(0, 0, 1, 1) + nplus(5, 0, 16, 1)
                                  + nplus(60, 0, 61, 1) + [(NWELL, 59, -1, 62, 2)]
                                  + ptap(17, 0, 18, 1) + [(NWELL, 16.5, -0.5, 18.5, 1.5)]})
    code, out = check(gds)
    assert code == 0, out
    assert lu_b(out) == (pytest.approx(15.0, abs=0.003), 0)


def test_lub_uncontacted_p_plus_is_no_tie(tmp_path):
    # a P+ piece with no contact beside the N+ (as the fixed npn13G2's own ring): the contacted
    # tie 25 um away is the nearest, so LU.b is violated
    gds = draw(tmp_path, "ring", {"top": ptap(0, 0, 1, 1) + ptap(24, 0, 25, 1, contact=False)
                                  + nplus(26, 0, 27, 1)})
    rc, out = check(gds)
    assert rc == 1
    assert lu_b(out) == (pytest.approx(26.0, abs=0.003), 1)


def test_lub_no_tie_fails(tmp_path):
    gds = draw(tmp_path, "notie", {"top": nplus(0, 0, 1, 1)})
    code, out = check(gds)
    assert code == 1 and "no substrate tie" in out, out


def test_lub_worst_per_cell(tmp_path):
    gds = draw(tmp_path, "cells", {"a": ptap(0, 0, 1, 1) + nplus(5, 0, 11, 1),
                                   "b": ptap(0, 0, 1, 1) + nplus(5, 0, 21.5, 1)})
    code, out = check(gds)
    assert code == 1, out
    assert lu_b(out, "a") == (pytest.approx(10.0, abs=0.003), 0)
    assert lu_b(out, "b") == (pytest.approx(20.5, abs=0.003), 1)


def test_lub_reads_through_the_hierarchy(tmp_path):
    # the tie and the N+ in two child cells, placed by the top cell: 18 um apart after placing
    gds = draw(tmp_path, "hier", {"top": [], "tie": ptap(0, 0, 1, 1), "dev": nplus(0, 0, 2, 1)},
               [("top", "tie", 0, 0), ("top", "dev", 17, 0)])
    code, out = check(gds)
    assert code == 0 and "cell top" in out and "cell dev" not in out, out
    assert lu_b(out, "top") == (pytest.approx(18.0, abs=0.003), 0)


# ---- wide-metal spacing

def pair(layer, width, space, run, y0=0.0, narrow=0.2):
    """A wide line (WIDTH) and a narrow neighbour at SPACE above it, parallel over RUN."""
    return [(layer, 0, y0, run, y0 + width), (layer, 0, y0 + width + space, run,
                                             y0 + width + space + narrow)]


@pytest.mark.parametrize("space, nviol, rc", [(0.23, 0, 0), (0.21, 1, 1)])
def test_m1e_space(tmp_path, space, nviol, rc):
    gds = draw(tmp_path, "m1e", {"top": pair(M[1], 0.5, space, 2.0)})
    code, out = check(gds)
    assert code == rc, out
    assert rule(out, "M1.e") == (pytest.approx(space, abs=1e-4), nviol)


@pytest.mark.parametrize("width, nviol", [(0.30, 0), (0.31, 1)])
def test_m1e_width_threshold(tmp_path, width, nviol):
    # wider than 0.3 um: exactly 0.3 is not wide
    gds = draw(tmp_path, "m1w", {"top": pair(M[1], width, 0.20, 2.0)})
    code, out = check(gds)
    assert code == (1 if nviol else 0), out
    assert rule(out, "M1.e")[1] == nviol


@pytest.mark.parametrize("run, nviol", [(1.0, 0), (1.05, 1)])
def test_m1e_run_threshold(tmp_path, run, nviol):
    # a parallel run above 1 um: exactly 1 um is not checked
    gds = draw(tmp_path, "m1r", {"top": pair(M[1], 0.5, 0.20, run)})
    code, out = check(gds)
    assert code == (1 if nviol else 0), out
    assert rule(out, "M1.e")[1] == nviol


@pytest.mark.parametrize("n", [2, 3, 4, 5])
@pytest.mark.parametrize("space, nviol", [(0.25, 0), (0.23, 1)])
def test_mne_space(tmp_path, n, space, nviol):
    gds = draw(tmp_path, "m%de" % n, {"top": pair(M[n], 0.4, space, 2.0)})
    code, out = check(gds)
    assert code == (1 if nviol else 0), out
    assert rule(out, "M%d.e" % n) == (pytest.approx(space, abs=1e-4), nviol)


@pytest.mark.parametrize("n, limit", [(1, 0.22), (5, 0.24)])
@pytest.mark.parametrize("delta, nviol", [(0.01, 0), (-0.01, 1)])
def test_two_wide_lines_face_each_other(tmp_path, n, limit, delta, nviol):
    # both lines wide: each one's own wide part must not hide the other from the check (a
    # 0.37 um gap between two wide Metal5 plates of the drawn cap_array went unreported so)
    space = round(limit + delta, 3)
    gds = draw(tmp_path, "ww%d" % n, {"top": pair(M[n], 0.5, space, 2.0, narrow=0.5)})
    code, out = check(gds)
    assert code == (1 if nviol else 0), out
    assert rule(out, "M%d.e" % n) == (pytest.approx(space, abs=1e-4), nviol)


@pytest.mark.parametrize("width, nviol", [(0.39, 0), (0.40, 1)])
def test_m2e_width_threshold(tmp_path, width, nviol):
    gds = draw(tmp_path, "m2w", {"top": pair(M[2], width, 0.22, 2.0)})
    code, out = check(gds)
    assert code == (1 if nviol else 0), out
    assert rule(out, "M2.e")[1] == nviol


@pytest.mark.parametrize("width, run, space, nviol", [
    (10.5, 10.5, 0.62, 0),     # both above 10 um, just inside 0.6 um
    (10.5, 10.5, 0.58, 1),     # just outside
    (10.5, 10.0, 0.58, 0),     # run not above 10 um: only 0.24 um applies
    (10.0, 10.5, 0.58, 0),     # width not above 10 um
])
def test_m3f_space(tmp_path, width, run, space, nviol):
    gds = draw(tmp_path, "m3f", {"top": pair(M[3], width, space, run)})
    code, out = check(gds)
    assert code == (1 if nviol else 0), out
    assert rule(out, "M3.f")[1] == nviol
    assert rule(out, "M3.e") == (pytest.approx(space, abs=1e-4), 0)


@pytest.mark.parametrize("run, space, nviol", [(51, 5.1, 0), (51, 4.9, 1), (50, 4.9, 0)])
def test_tm2_space(tmp_path, run, space, nviol):
    gds = draw(tmp_path, "tm2", {"top": pair(TM2, 6.0, space, run, narrow=2.0)})
    code, out = check(gds)
    assert code == (1 if nviol else 0), out
    w, n = rule(out, "TM2.bR")
    assert n == nviol and (w == pytest.approx(space, abs=1e-4) if run > 50 else True)


@pytest.mark.parametrize("order", ["close first", "close last"])
def test_spacing_reports_the_worst_pair(tmp_path, order):
    a = pair(M[2], 0.5, 0.30, 2.0, y0=0.0)
    b = pair(M[2], 0.5, 0.26, 2.0, y0=5.0)
    gds = draw(tmp_path, "m2two", {"top": b + a if order == "close first" else a + b})
    code, out = check(gds)
    assert code == 0, out
    assert rule(out, "M2.e") == (pytest.approx(0.26, abs=1e-4), 0)


def test_spacing_between_child_cells(tmp_path):
    # a wide line in one child and a narrow one in another, 0.2 um apart only once placed
    gds = draw(tmp_path, "m1hier", {"top": [], "wide": [(M[1], 0, 0, 2.0, 0.5)],
                                    "thin": [(M[1], 0, 0, 2.0, 0.2)]},
               [("top", "wide", 0, 0), ("top", "thin", 0, 0.7)])
    code, out = check(gds)
    assert code == 1, out
    assert rule(out, "M1.e") == (pytest.approx(0.2, abs=1e-4), 1)


def test_spacing_counts_each_violation(tmp_path):
    boxes = pair(M[2], 0.5, 0.22, 2.0, y0=0.0) + pair(M[2], 0.5, 0.23, 2.0, y0=5.0) \
        + pair(M[2], 0.5, 0.30, 2.0, y0=10.0)
    gds = draw(tmp_path, "m2three", {"top": boxes})
    code, out = check(gds)
    assert code == 1, out
    assert rule(out, "M2.e") == (pytest.approx(0.22, abs=1e-4), 2)


# ---- files that must fail, never pass silently

def test_missing_file_fails(tmp_path):
    code, out = check(tmp_path / "nothing.gds")
    assert code != 0 and "no such file" in out, out


def test_not_gds_fails(tmp_path):
    bad = tmp_path / "garbled.gds"
    bad.write_bytes(b"this is not a GDSII stream\n" * 20)
    code, out = check(bad)
    assert code != 0 and "not a GDSII stream" in out, out


def test_truncated_gds_fails(tmp_path):
    good = draw(tmp_path, "whole", {"top": pair(M[1], 0.5, 0.3, 2.0)})
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good.read_bytes()[:60])
    code, out = check(cut)
    assert code != 0 and "ERROR" in out, out


def test_empty_layout_fails(tmp_path):
    gds = draw(tmp_path, "empty", {"top": []})
    code, out = check(gds)
    assert code != 0 and "empty layout" in out, out


def test_one_bad_file_fails_the_run(tmp_path):
    good = draw(tmp_path, "good", {"top": ptap(0, 0, 1, 1) + nplus(5, 0, 6, 1)})
    code, out = check(good, tmp_path / "missing.gds")
    assert code != 0 and "PASS" not in out.splitlines()[-1], out


def test_no_argument_fails():
    code, out = check()
    assert code != 0 and "usage" in out, out
