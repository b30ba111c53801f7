"""scripts/measure.py: each function on a signal whose answer is known in closed form, with
uneven sampling like ngspice's time steps, the worst or the extreme placed first and last, and
the inputs that must raise (or make the command line exit non-zero).

The waveforms are generated here (fixed seeds); the small tables read from files are in
tests/cases/measure/ (its README lists them).
"""
import math
import pathlib
import random
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
SCRIPT = ROOT / "scripts" / "measure.py"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402


# ---- generated signals

def uneven_pwl(corners, seed, extra=5):
    """Samples of the piecewise-linear wave through CORNERS [(t, v), ...]: every corner, plus
    0 to EXTRA random times inside each segment (so the trapezoid rule is exact on it)."""
    rng = random.Random(seed)
    t, v = [], []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        inside = sorted(rng.uniform(t0, t1) for _ in range(rng.randint(0, extra)))
        for x in [t0] + inside:
            if t and x <= t[-1]:
                continue
            t.append(x)
            v.append(v0 + (v1 - v0) * (x - t0) / (t1 - t0))
    t.append(corners[-1][0])
    v.append(corners[-1][1])
    return t, v


# a chopped output: an asymmetric trapezoidal square wave (duty 0.3, +1 mV / -0.6 mV, 0.5 us
# edges) at 20 kHz on a DC of 0.5 V drifting by 10 V/s
PERIOD = 50e-6
HIGH, LOW, DUTY, EDGE = 1e-3, -0.6e-3, 0.3, 0.5e-6
DC, DRIFT = 0.5, 10.0
# its mean over one period, by the areas of its four segments
SQ_MEAN = ((DUTY * PERIOD - EDGE) * HIGH + 2 * EDGE * (HIGH + LOW) / 2
           + (PERIOD - DUTY * PERIOD - EDGE) * LOW) / PERIOD


def chopped(t_stop, t_first=0.0, seed=1):
    """The chopped output from T_FIRST to T_STOP (a T_STOP inside a period ends it there)."""
    def sq(x):
        ph = (x - 0.0) % PERIOD
        if ph < EDGE:
            return LOW + (HIGH - LOW) * ph / EDGE
        if ph < DUTY * PERIOD:
            return HIGH
        if ph < DUTY * PERIOD + EDGE:
            return HIGH + (LOW - HIGH) * (ph - DUTY * PERIOD) / EDGE
        return LOW
    times = []
    k = math.floor(t_first / PERIOD)
    while k * PERIOD < t_stop:
        for ph in (0.0, EDGE, DUTY * PERIOD, DUTY * PERIOD + EDGE):
            x = k * PERIOD + ph
            if t_first < x < t_stop:
                times.append(x)
        k += 1
    times = [t_first] + times + [t_stop]
    corners = [(x, DC + DRIFT * x + sq(x)) for x in times]
    return uneven_pwl(corners, seed)


def chop_expected(a, b):
    """The exact average of the chopped output over whole periods [A, B]."""
    return DC + DRIFT * (a + b) / 2 + SQ_MEAN


def test_chopped_signal_has_the_means_it_is_built_on():
    assert SQ_MEAN == pytest.approx(-0.12e-3, rel=1e-12)
    t, v = chopped(1.03e-3)
    assert all(b > a for a, b in zip(t, t[1:]))
    steps = [b - a for a, b in zip(t, t[1:])]
    assert max(steps) > 10 * min(steps)  # uneven, as ngspice's steps are


# ---- read_columns

def test_read_columns_wrdata_pairs_with_header():
    cols = measure.read_columns(CASES / "wrdata_pairs.txt")
    assert len(cols) == 4
    assert cols[0] == [0.0, 1e-6, 2.5e-6]
    assert cols[1] == [0.1, 0.2, 0.25]
    assert cols[3] == [0.0, 1.2, 1.2]
    x, ys = measure.wrdata_vectors(cols)
    assert x == cols[0] and ys == [cols[1], cols[3]]


def test_read_columns_comma_separated_with_ncols():
    cols = measure.read_columns(CASES / "comma.csv", ncols=2)
    assert cols == [[-40.0, 42.5, 125.0], [0.42, 0.5676, 0.7155]]


def test_read_columns_wrong_ncols_raises():
    with pytest.raises(ValueError, match="line 2"):
        measure.read_columns(CASES / "comma.csv", ncols=3)


@pytest.mark.parametrize("name, line, what", [
    ("garbled.txt", 3, "not a number: 'x3'"), ("ragged.txt", 2, "3 fields where 2"),
    ("nan.txt", 2, "NaN"), ("header_late.txt", 3, "not a number: 't'"),
    ("blank_between.txt", 2, "blank line")])
def test_read_columns_bad_line_raises_naming_it(name, line, what):
    with pytest.raises(ValueError, match="line %d: %s" % (line, what)):
        measure.read_columns(CASES / name)


@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt"])
def test_read_columns_no_row_raises(name):
    with pytest.raises(ValueError, match="no row"):
        measure.read_columns(CASES / name)


def test_read_columns_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "none.txt")


def test_wrdata_vectors_rejects_odd_columns_and_other_scales():
    with pytest.raises(ValueError):
        measure.wrdata_vectors([[0.0, 1.0], [1.0, 2.0], [0.0, 1.0]])
    with pytest.raises(ValueError):
        measure.wrdata_vectors([[0.0, 1.0], [1.0, 2.0], [0.0, 1.5], [3.0, 4.0]])


# ---- chop_average

def test_chop_average_default_window_ends_at_the_last_sample():
    t, v = chopped(1.03e-3)  # 20.6 periods: the window is the last 20, from 30 us
    assert measure.chop_window(t, PERIOD) == (pytest.approx(0.03e-3), 1.03e-3, 20)
    got = measure.chop_average(t, v, PERIOD)
    assert got == pytest.approx(chop_expected(0.03e-3, 1.03e-3), abs=1e-12)
    # a window from the first sample instead would be 0.3 mV low, half periods 0.1 mV off
    assert abs(got - chop_expected(0.0, 1.0e-3)) > 0.29e-3


def test_chop_average_given_end_and_count_mid_period():
    t, v = chopped(1.03e-3, seed=2)
    t_end = 0.7137e-3
    got = measure.chop_average(t, v, PERIOD, t_end=t_end, periods=3)
    assert got == pytest.approx(chop_expected(t_end - 3 * PERIOD, t_end), abs=1e-12)
    got = measure.chop_average(t, v, PERIOD, t_end=t_end)
    n = 14  # whole periods in 713.7 us
    assert measure.chop_window(t, PERIOD, t_end)[2] == n
    assert got == pytest.approx(chop_expected(t_end - n * PERIOD, t_end), abs=1e-12)


def test_chop_average_record_of_exactly_whole_periods():
    t, v = chopped(1.05e-3, t_first=0.0, seed=3)  # 1.05e-3 / 50e-6 is 20.999999999999996
    assert 1.05e-3 / PERIOD < 21
    assert measure.chop_window(t, PERIOD)[2] == 21
    assert measure.chop_average(t, v, PERIOD) == pytest.approx(chop_expected(0.0, 1.05e-3),
                                                               abs=1e-12)


def test_chop_average_one_and_two_periods():
    # with the drift, one period and two periods before the same end differ by 0.25 mV
    t, v = chopped(1.03e-3)
    for n in (1, 2):
        got = measure.chop_average(t, v, PERIOD, t_end=0.9871e-3, periods=n)
        assert got == pytest.approx(chop_expected(0.9871e-3 - n * PERIOD, 0.9871e-3), abs=1e-12)


@pytest.mark.parametrize("kwargs", [dict(t_end=0.04e-3), dict(periods=21),
                                    dict(t_end=2e-3), dict(periods=0), dict(periods=2.0)])
def test_chop_average_window_that_does_not_fit_raises(kwargs):
    t, v = chopped(1.03e-3)
    with pytest.raises(ValueError):
        measure.chop_average(t, v, PERIOD, **kwargs)


def test_chop_average_short_record_raises():
    t, v = chopped(0.9 * PERIOD)
    with pytest.raises(ValueError, match="not one whole period"):
        measure.chop_average(t, v, PERIOD)


def test_chop_average_bad_time_or_lengths_raise():
    t, v = chopped(0.2e-3)
    with pytest.raises(ValueError, match="lengths differ"):
        measure.chop_average(t, v[:-1], PERIOD)
    bad = list(t)
    bad[10] = bad[9]
    with pytest.raises(ValueError, match="strictly increasing"):
        measure.chop_average(bad, v, PERIOD)
    with pytest.raises(ValueError, match="strictly increasing"):
        measure.chop_average(t[::-1], v[::-1], PERIOD)
    with pytest.raises(ValueError):
        measure.chop_average([], [], PERIOD)
    with pytest.raises(ValueError):
        measure.chop_average(t, v, 0.0)


# ---- peak_to_peak

def triangle():
    """A triangle from -1 (t = 0, 1, 2) to +3 (t = 0.5, 1.5), sampled unevenly."""
    corners = [(0.0, -1.0), (0.5, 3.0), (1.0, -1.0), (1.5, 3.0), (2.0, -1.0)]
    return uneven_pwl(corners, seed=4, extra=3)


@pytest.mark.parametrize("t0, t1, p2p", [
    (0.0, 2.0, 4.0),     # whole record
    (0.4, 1.1, 4.0),     # the maximum before the minimum
    (0.9, 1.6, 4.0),     # the minimum before the maximum
    (0.1, 0.3, 1.6),     # rising slope: both extremes at the interpolated ends, min first
    (0.6, 0.8, 1.6),     # falling slope: max first
    (0.45, 0.8, 2.4),    # a peak inside, the minimum at the far end
    (0.95, 1.1, 0.8),    # a valley inside, the maximum at the far end
])
def test_peak_to_peak_of_a_triangle(t0, t1, p2p):
    t, v = triangle()
    assert measure.peak_to_peak(t, v, t0, t1) == pytest.approx(p2p, abs=1e-12)


def test_peak_to_peak_bad_window_raises():
    t, v = triangle()
    for t0, t1 in [(0.5, 0.5), (0.8, 0.2), (-0.1, 1.0), (1.0, 2.1)]:
        with pytest.raises(ValueError):
            measure.peak_to_peak(t, v, t0, t1)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, v[:-1], 0.0, 1.0)


# ---- settling_time

TAU, T_STEP, V_FINAL = 2e-6, 10e-6, 1.2


def first_order(sign=+1, seed=5, n=3000, t_stop=60e-6, glitch=None):
    """V_FINAL (1 - SIGN exp(-(t - T_STEP) / TAU)) from T_STEP on, 0 (or 2 V_FINAL) before;
    random times, plus the corners of a triangular GLITCH (t_start, t_peak, t_end, height)."""
    rng = random.Random(seed)
    times = sorted({rng.uniform(0.0, t_stop) for _ in range(n)} | {0.0, T_STEP, t_stop})
    if glitch:
        times = sorted(set(times) | set(glitch[:3]))

    def f(x):
        y = V_FINAL * (1 - sign * math.exp(-(x - T_STEP) / TAU)) if x >= T_STEP else (
            V_FINAL * (1 - sign))
        if glitch and glitch[0] <= x <= glitch[2]:
            a, p, b, h = glitch
            y += h * ((x - a) / (p - a) if x <= p else (b - x) / (b - p))
        return y
    return times, [f(x) for x in times]


def test_settling_time_first_order_relative_band():
    t, v = first_order()
    # 1 %: exp(-x / tau) = 0.01, x = tau ln 100 = 4.6 tau
    got = measure.settling_time(t, v, T_STEP, final=V_FINAL, tol=0.01)
    assert got == pytest.approx(TAU * math.log(100), rel=1e-3)
    assert measure.settling_time(t, v, T_STEP) == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_settling_time_absolute_band():
    t, v = first_order()
    # 10 mV absolute: 1.2 exp(-x / tau) = 0.01, x = tau ln 120
    got = measure.settling_time(t, v, T_STEP, final=V_FINAL, tol=0.01, rel=False)
    assert got == pytest.approx(TAU * math.log(120), rel=1e-3)


def test_settling_time_from_above():
    t, v = first_order(sign=-1)
    got = measure.settling_time(t, v, T_STEP, final=V_FINAL, tol=0.005)
    assert got == pytest.approx(TAU * math.log(200), rel=1e-3)


def test_settling_time_counts_the_last_entry_not_the_first():
    # a 50 mV glitch from 30 to 31 us leaves the 12 mV band; it comes back in where the
    # falling side is 12 mV high: 31 us - 0.5 us x 12 / 50
    t, v = first_order(glitch=(30e-6, 30.5e-6, 31e-6, 0.05))
    got = measure.settling_time(t, v, T_STEP, final=V_FINAL)
    assert got == pytest.approx(31e-6 - 0.5e-6 * 0.012 / 0.05 - T_STEP, rel=1e-4)


def test_settling_time_inside_from_the_start_is_zero():
    t, v = first_order()
    assert measure.settling_time(t, v, 40e-6, final=V_FINAL) == 0.0


def test_settling_time_never_settles_raises():
    t, v = first_order()
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time(t, v, T_STEP, final=1.3)
    # a ramp to the end enters the band of its last value only at its last sample
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], 0.0)


def test_settling_time_bad_inputs_raise():
    t, v = first_order()
    with pytest.raises(ValueError, match="zero width"):
        measure.settling_time(t, [x - V_FINAL for x in v], T_STEP, final=0.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, 70e-6)
    with pytest.raises(ValueError):
        measure.settling_time(t, v[1:], T_STEP)


# ---- two_point_trim

B_SLOPE, A0 = 1.79e-3, 0.42  # V/C and V at -40 C, the channel's transfer


def transfer(temps, err):
    """Values whose read temperature is T + err(T) through any line with err zero at the trim
    points: a + b (T + err(T))."""
    return [A0 + B_SLOPE * (tc + 40 + err(tc)) for tc in temps]


def test_two_point_trim_parabola_plus_line():
    temps = [-40 + 2.5 * k for k in range(67)]  # -40 .. 125, 42.5 in the middle
    # bow: c (T + 40)(T - 125) in volts, a read error of c (T + 40)(T - 125) / b,
    # -0.25 C at 42.5 C where (T + 40)(T - 125) = -82.5^2
    c = 0.25 * B_SLOPE / 82.5 ** 2
    values = [A0 + B_SLOPE * (tc + 40) + c * (tc + 40) * (tc - 125) for tc in temps]
    errors, inl = measure.two_point_trim(temps, values)
    assert inl == pytest.approx(0.25, rel=1e-9)
    assert errors[33] == pytest.approx(-0.25, rel=1e-9)  # read low in the middle
    assert errors[0] == pytest.approx(0.0, abs=1e-9) and errors[-1] == pytest.approx(0.0, abs=1e-9)
    for tc, e in zip(temps, errors):
        assert e == pytest.approx(c * (tc + 40) * (tc - 125) / B_SLOPE, abs=1e-9)
    # the sign of the bow sets the sign of the error
    values = [A0 + B_SLOPE * (tc + 40) - c * (tc + 40) * (tc - 125) for tc in temps]
    errors, inl = measure.two_point_trim(temps, values)
    assert errors[33] == pytest.approx(0.25, rel=1e-9) and inl == pytest.approx(0.25, rel=1e-9)


def test_two_point_trim_worst_at_the_cold_end():
    temps = [-40 + 5 * k for k in range(34)]
    errors, inl = measure.two_point_trim(temps, transfer(temps, lambda x: 1e-4 * x * (x - 100)),
                                         t_lo=0.0, t_hi=100.0)
    assert inl == pytest.approx(0.56, rel=1e-9)            # 1e-4 x -40 x -140
    assert errors[0] == pytest.approx(0.56, rel=1e-9)
    assert errors[-1] == pytest.approx(0.3125, rel=1e-9)   # 1e-4 x 125 x 25
    assert min(errors) == pytest.approx(-0.25, rel=1e-9)   # at 50 C


def test_two_point_trim_worst_at_the_hot_end():
    temps = [-40 + 5 * k for k in range(34)]
    errors, inl = measure.two_point_trim(temps,
                                         transfer(temps, lambda x: 1e-4 * (x + 15) * (x - 85)),
                                         t_lo=-15.0, t_hi=85.0)
    assert inl == pytest.approx(0.56, rel=1e-9)            # 1e-4 x 140 x 40
    assert errors[-1] == pytest.approx(0.56, rel=1e-9)
    assert errors[0] == pytest.approx(0.3125, rel=1e-9)    # 1e-4 x -25 x -125


def test_two_point_trim_negative_slope_and_straight_line():
    temps = [-40.0, 0.0, 50.0, 125.0]
    errors, inl = measure.two_point_trim(temps, [1.0 - 2e-3 * tc for tc in temps])
    assert inl == pytest.approx(0.0, abs=1e-9)
    errors, inl = measure.two_point_trim(temps, [1.0 - 2e-3 * (tc + (0.1 if tc == 50 else 0))
                                                 for tc in temps])
    assert errors[2] == pytest.approx(0.1, rel=1e-6) and inl == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("temps, values, match", [
    ([-40.0, 125.0], [0.42, 0.71], "fewer than 3"),
    ([-40.0, 125.0, 40.0], [0.42, 0.71, 0.56], "strictly increasing"),
    ([-40.0, 40.0, 40.0, 125.0], [0.42, 0.56, 0.56, 0.71], "strictly increasing"),
    ([-30.0, 40.0, 125.0], [0.42, 0.56, 0.71], "not among"),
    ([-40.0, 40.0, 120.0], [0.42, 0.56, 0.71], "not among"),
    ([-40.0, 40.0, 125.0], [0.5, 0.56, 0.5], "flat"),
    ([-40.0, 40.0, 125.0], [0.42, float("nan"), 0.71], "NaN"),
    ([-40.0, 40.0, 125.0], [0.42, 0.56], "lengths differ"),
])
def test_two_point_trim_bad_inputs_raise(temps, values, match):
    with pytest.raises(ValueError, match=match):
        measure.two_point_trim(temps, values)


# ---- worst_case

@pytest.mark.parametrize("figures, sense, worst", [
    ({"tt": 1.0, "ss": 3.0, "ff": 2.0}, "max", ("ss", 3.0)),
    ({"ss": 3.0, "tt": 1.0, "ff": 2.0}, "max", ("ss", 3.0)),
    ({"tt": 1.0, "ff": 2.0, "ss": 3.0}, "max", ("ss", 3.0)),
    ({"a": -5.0, "b": -2.0}, "max", ("b", -2.0)),
    ({"b": -2.0, "a": -5.0}, "max", ("b", -2.0)),
    ({"tt": 1.0, "ss": 3.0, "ff": -2.0}, "min", ("ff", -2.0)),
    ({"ff": -2.0, "tt": 1.0, "ss": 3.0}, "min", ("ff", -2.0)),
    ({"tt": 1.0, "ss": 3.0, "ff": -4.0}, "abs", ("ff", -4.0)),
    ({"ff": -4.0, "tt": 1.0, "ss": 3.0}, "abs", ("ff", -4.0)),
    ({"tt": -1.0, "ss": 3.0, "ff": 2.0}, "abs", ("ss", 3.0)),
    ([("x", 0.5), ("x", 0.7), ("y", 0.6)], "max", ("x", 0.7)),
    ([("y", 0.6), ("x", 0.7), ("x", 0.5)], "min", ("x", 0.5)),
    ({"only": 7}, "max", ("only", 7)),
])
def test_worst_case_picks_the_worst_wherever_it_stands(figures, sense, worst):
    assert measure.worst_case(figures, sense) == worst


@pytest.mark.parametrize("figures, sense", [
    ({}, "max"), ([], "abs"), ({"a": float("nan"), "b": 1.0}, "max"),
    ({"a": 1.0, "b": float("inf")}, "min"), ({"a": 1.0}, "mean"), ({"a": "1.0"}, "max"),
    ([("a", 1.0, 2.0)], "max"),
])
def test_worst_case_bad_inputs_raise(figures, sense):
    with pytest.raises(ValueError):
        measure.worst_case(figures, sense)


# ---- three_sigma

def test_three_sigma_uses_the_sample_sigma_and_the_mean_magnitude():
    t3, mean, sigma = measure.three_sigma([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0) and sigma == pytest.approx(math.sqrt(2.5))
    assert t3 == pytest.approx(3.0 + 3 * math.sqrt(2.5), rel=1e-12)  # n: 3 + 3 sqrt(2) is less
    t3, mean, sigma = measure.three_sigma([-5.0, -4.0, -3.0, -2.0, -1.0])
    assert mean == pytest.approx(-3.0) and t3 == pytest.approx(3.0 + 3 * math.sqrt(2.5))


def test_three_sigma_of_offsets_in_microvolts():
    values = [12e-6, -30e-6, 5e-6, 21e-6, -8e-6, 40e-6]
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values) / (n - 1))
    assert measure.three_sigma(values) == pytest.approx((abs(mean) + 3 * sigma, mean, sigma))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_three_sigma_bad_inputs_raise(values):
    with pytest.raises(ValueError):
        measure.three_sigma(values)


# ---- command line

def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT)] + [str(a) for a in args],
                          cwd=ROOT, capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out[name] = value
    return out


def write_table(path, cols, header=None):
    with open(path, "w") as f:
        if header:
            f.write(" ".join(header) + "\n")
        for row in zip(*cols):
            f.write(" ".join("%.17g" % x for x in row) + "\n")
    return path


def test_cli_chop_average_on_wrdata_pairs(tmp_path):
    t, v = chopped(1.03e-3)
    path = write_table(tmp_path / "out.txt", [t, [0.0] * len(t), t, v],
                       header=["time", "v(x)", "time", "v(out)"])
    r = run("chop_average", path, "--period", "50e-6", "--y-col", "3")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert float(f["chop_average"]) == pytest.approx(chop_expected(0.03e-3, 1.03e-3), abs=1e-9)
    assert f["periods"] == "20"
    r = run("chop_average", path, "--period", "50e-6", "--y-col", "3", "--t-end", "0.7137e-3",
            "--periods", "3")
    assert r.returncode == 0, r.stderr
    assert float(figures(r.stdout)["chop_average"]) == pytest.approx(
        chop_expected(0.7137e-3 - 3 * PERIOD, 0.7137e-3), abs=1e-9)


def test_cli_peak_settling_and_trim(tmp_path):
    t, v = triangle()
    r = run("peak_to_peak", write_table(tmp_path / "tri.txt", [t, v]), "--t0", "0.45",
            "--t1", "0.8")
    assert r.returncode == 0 and float(figures(r.stdout)["peak_to_peak"]) == pytest.approx(2.4)
    t, v = first_order()
    r = run("settling_time", write_table(tmp_path / "step.txt", [t, v]), "--t-start", "10e-6",
            "--final", "1.2")
    assert r.returncode == 0, r.stderr
    assert float(figures(r.stdout)["settling_time"]) == pytest.approx(TAU * math.log(100),
                                                                      rel=1e-3)
    temps = [-40 + 5 * k for k in range(34)]
    vals = transfer(temps, lambda x: 1e-4 * x * (x - 100))
    r = run("two_point_trim", write_table(tmp_path / "trim.txt", [temps, vals]), "--t-lo", "0",
            "--t-hi", "100")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert float(f["inl_c"]) == pytest.approx(0.56, rel=1e-6)
    assert float(f["worst_temp_c"]) == -40.0
    assert float(f["worst_error_c"]) == pytest.approx(0.56, rel=1e-6)


def test_cli_worst_case_and_three_sigma(tmp_path):
    r = run("worst_case", CASES / "figures.txt", "--sense", "max")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == {"worst_name": "ff", "worst_value": "30.25"}
    r = run("worst_case", CASES / "figures.txt", "--sense", "abs")
    assert figures(r.stdout) == {"worst_name": "ss", "worst_value": "-31"}
    path = tmp_path / "offsets.txt"
    path.write_text("1\n2\n3\n4\n5\n")
    r = run("three_sigma", path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert float(f["three_sigma"]) == pytest.approx(3 + 3 * math.sqrt(2.5)) and f["n"] == "5"


@pytest.mark.parametrize("args", [
    ("chop_average", CASES / "nonexistent.txt", "--period", "50e-6"),
    ("chop_average", CASES / "garbled.txt", "--period", "1"),
    ("chop_average", CASES / "empty.txt", "--period", "50e-6"),
    ("chop_average", CASES / "wrdata_pairs.txt", "--period", "50e-6"),   # not one period
    ("chop_average", CASES / "wrdata_pairs.txt", "--period", "1e-6", "--y-col", "4"),
    ("peak_to_peak", CASES / "ragged.txt", "--t0", "0", "--t1", "1"),
    ("settling_time", CASES / "nan.txt", "--t-start", "0"),
    ("two_point_trim", CASES / "comma.csv", "--t-hi", "120"),
    ("worst_case", CASES / "figures_garbled.txt", "--sense", "max"),
    ("worst_case", CASES / "empty.txt", "--sense", "max"),
    ("worst_case", CASES / "figures.txt", "--sense", "mean"),
    ("three_sigma", CASES / "header_late.txt"),
    ("read_columns", CASES / "blank_between.txt"),
    ("chop_average", CASES / "wrdata_pairs.txt"),                        # no --period
    ("no_such_function", CASES / "wrdata_pairs.txt"),
])
def test_cli_errors_exit_non_zero(args):
    r = run(*args)
    assert r.returncode != 0
    assert r.stdout == ""
    assert r.stderr.strip()


def test_cli_read_columns_counts():
    r = run("read_columns", CASES / "wrdata_pairs.txt", "--ncols", "4")
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == {"columns": "4", "rows": "3"}
