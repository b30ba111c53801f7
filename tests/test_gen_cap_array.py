"""The committed cap_array.sp and ratio.inc are what scripts/gen_cap_array.py writes for the
count they state, so the ratio the benches divide by is the drawn one."""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
GEN = ROOT / "scripts" / "gen_cap_array.py"


def committed_count():
    text = (ROOT / "benches" / "include" / "ratio.inc").read_text()
    m = re.search(r"cin_units=(\d+) cfb_units=(\d+)", text)
    assert m, "ratio.inc has no unit counts"
    return int(m.group(1)), int(m.group(2))


def test_committed_files_are_generated(tmp_path):
    nin, nfb = committed_count()
    subprocess.run([sys.executable, str(GEN), str(nin), str(nfb), "--root", str(tmp_path)],
                   check=True, capture_output=True)
    for rel in ("blocks/cap_array.sp", "benches/include/ratio.inc"):
        assert (tmp_path / rel).read_text() == (ROOT / rel).read_text(), rel


def test_unit_counts_in_the_array(tmp_path):
    subprocess.run([sys.executable, str(GEN), "59", "6", "--root", str(tmp_path)],
                   check=True, capture_output=True)
    sp = (tmp_path / "blocks" / "cap_array.sp").read_text()
    lines = [l for l in sp.splitlines() if l.startswith("X")]
    count = lambda tag: sum(1 for l in lines if l.startswith("X" + tag))
    assert (count("CINP"), count("CINN"), count("CFBP"), count("CFBN")) == (59, 59, 6, 6)
    # top plates (the first node, PLUS) on the virtual grounds
    assert all(l.split()[1] in ("gp", "gn") for l in lines)
    # negative feedback: Cfb from fp to gn and from fn to gp
    assert all(l.split()[1:3] == ["gn", "fp"] for l in lines if l.startswith("XCFBP"))
    assert all(l.split()[1:3] == ["gp", "fn"] for l in lines if l.startswith("XCFBN"))


def test_ports_and_no_wire_loads(tmp_path):
    subprocess.run([sys.executable, str(GEN), "69", "7", "--root", str(tmp_path)],
                   check=True, capture_output=True)
    sp = (tmp_path / "blocks" / "cap_array.sp").read_text()
    assert ".subckt cap_array xp xn fp fn gp gn vss" in sp.splitlines()
    # drawn: the extraction gives the wiring capacitance, so no estimate is left
    assert not [l for l in sp.splitlines() if l.startswith("C")]
