"""benches/core_options.py: which decks' options it reads, and the words it takes out for the
run at the kit's default gmin (tests/cases/core_options/: small project trees). The ngspice runs
themselves are the sign-off's (row core_options_dvbe); nothing here simulates."""
import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_options"


def load():
    sys.path.insert(0, str(ROOT / "model"))
    spec = importlib.util.spec_from_file_location("core_options", ROOT / "benches" / "core_options.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_option_sets_and_names():
    mod = load()
    mod.ROOT = str(CASES / "good")
    sets = mod.option_sets()
    assert sets == {
        "benches/include/options.inc": ["method=gear", "reltol=1e-4", "rshunt=1e12", "gmin=1e-10"],
        "model/runs/core.sp": ["reltol=1e-6", "GMIN=1e-11"],
        "benches/cells/lpf.sp": ["reltol=1e-6", "abstol=1e-15"],
        "benches/dev/dev_lpf.sp": ["reltol=1e-6"],
    }
    assert [mod.key(r) for r in sets] == ["options", "core", "cell_lpf", "dev_lpf"]


def test_conductance_words_taken_out():
    mod = load()
    words = ["method=gear", "reltol=1e-4", "rshunt=1e12", "GMIN=1e-10", "gshunt=1e-12"]
    assert [w for w in words if not mod.CONDUCTANCE.match(w)] == ["method=gear", "reltol=1e-4"]


def test_gmin_in_a_control_section_fails(capsys):
    mod = load()
    mod.ROOT = str(CASES / "control_gmin")
    with pytest.raises(SystemExit) as e:
        mod.option_sets()
    assert e.value.code == 1
    assert "benches/bad.sp sets a conductance option" in capsys.readouterr().out
