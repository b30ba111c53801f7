"""scripts/mend_selft.py puts selft=0 on every npn13G2 of an extracted netlist and on nothing
else, leaves out the npn13G2 whose four terminals are one net (shorted dummies) and nothing
else; a netlist with no npn13G2 is refused (design review R17)."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mend_selft"


def mend(tmp_path, case):
    out = tmp_path / "out.spice"
    p = subprocess.run([sys.executable, str(ROOT / "scripts" / "mend_selft.py"),
                        str(CASES / case), str(out)], capture_output=True, text=True)
    return p, (out.read_text().splitlines() if out.exists() else [])


def test_every_npn13g2_gets_selft_0(tmp_path):
    p, lines = mend(tmp_path, "core.spice")
    assert p.returncode == 0, p.stderr
    assert "selft=0 on 4 npn13G2" in p.stdout
    assert "X1 vbe8 vbe8 vss vss npn13g2 nx=1 selft=0" in lines
    # an existing selft=1 is taken out, not left beside the new one
    assert "X2 vbe1 vbe1 vss vss npn13G2 nx=1 selft=0" in lines
    # continuation lines joined, the spaced 'selft = 1' taken out too
    assert "X3 vbe1 ctap vss vss npn13g2 nx=1 selft=0" in lines
    assert not any(l.startswith("+") for l in lines)


def test_nothing_else_changes(tmp_path):
    p, lines = mend(tmp_path, "core.spice")
    src = (CASES / "core.spice").read_text().splitlines()
    for l in src:
        if l.split() and l.split()[0] in ("X0", "X4", "X5", "Cw0", ".subckt", ".ends", "*"):
            assert l in lines
    # another HBT (npn13G2V) is not the core's device: left as it is
    assert "X4 vbe8 vbe8 vss vss npn13G2V nx=1 le=0.9u" in lines
    assert sum("selft" in l for l in lines) == 4


def test_shorted_dummies_left_out(tmp_path):
    p, lines = mend(tmp_path, "core.spice")
    assert "2 shorted npn13G2 left out" in p.stdout
    # all four terminals on vss (in either case, continuation joined): left out
    assert not any(l.split()[:1] in (["X6"], ["X7"]) for l in lines)
    # a substrate on another net is no shorted dummy: kept, and mended
    assert "X8 vss vss vss vdd npn13g2 nx=1 selft=0" in lines


def test_no_npn_is_refused(tmp_path):
    p, lines = mend(tmp_path, "no_npn.spice")
    assert p.returncode == 1
    assert "no npn13G2" in p.stderr
    assert lines == []


def test_missing_input_is_refused(tmp_path):
    p, lines = mend(tmp_path, "does_not_exist.spice")
    assert p.returncode == 2
    assert lines == []
