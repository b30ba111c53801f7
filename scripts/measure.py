#!/usr/bin/env python3
"""chopthermo's measurement functions: the figures that the model bench and the datasheet's
plots take from ngspice's tables and the SystemVerilog model's output.

Pure Python 3, standard library only (it runs under any python3 of the machine).  Each function
checks its input and raises ValueError on anything it cannot measure: a figure is never made up
from a short, ragged or unordered record.

    read_columns     a numeric table (ngspice wrdata, the model's output) as columns
    wrdata_vectors   the scale and the vectors of a wrdata table of 'x y x y ...' pairs
    chop_average     the average over whole chopping periods (chop_window: which periods)
    peak_to_peak     max - min over a window
    settling_time    the time to enter a band and stay in it
    two_point_trim   the temperature read through a two-point trim, its errors and nonlinearity
    worst_case       the worst of a set of named figures
    three_sigma      |mean| + 3 sigma over a set of runs

Command line (from the project root), one function a call; it prints 'name = value' lines and
exits non-zero on any error:
    python3 scripts/measure.py read_columns FILE [--ncols N]
    python3 scripts/measure.py chop_average FILE --period 50e-6 [--t-end T] [--periods N]
    python3 scripts/measure.py peak_to_peak FILE --t0 T0 --t1 T1
    python3 scripts/measure.py settling_time FILE --t-start T [--final V] [--tol 0.01] [--abs]
    python3 scripts/measure.py two_point_trim FILE [--t-lo -40] [--t-hi 125]
    python3 scripts/measure.py worst_case FILE --sense max|min|abs
    python3 scripts/measure.py three_sigma FILE
Waveform commands take the scale from column --x-col (default 0) and the signal from --y-col
(default 1); in a wrdata table of pairs the k-th vector (from 0) is column 2k+1.
two_point_trim reads temperature (C) and value columns the same way.  worst_case reads lines
'NAME VALUE' or 'NAME = VALUE'; three_sigma reads one value a line (column --col, default 0).
"""
import argparse
import bisect
import math
import re
import sys

_FIELD_SPLIT = re.compile(r"\s*,\s*|\s+")


def _fields(line):
    """The fields of LINE, split at commas or runs of white space."""
    return _FIELD_SPLIT.split(line.strip())


def _float(text):
    """TEXT as a float, or None when it is not a number."""
    try:
        return float(text)
    except ValueError:
        return None


def read_columns(path, ncols=None):
    """The columns (lists of floats) of the numeric table in the file PATH.

    Fields are separated by white space or commas (ngspice's wrdata writes 'x y x y ...').
    The first line may be a header of names (no field of it a number); no other line may.
    Blank lines at the end are ignored.  An unparsable field, a row with another number of
    fields than the first row (or than NCOLS when given), a NaN or infinite value, a blank
    line between rows, or a file without a row raises ValueError naming the file and line.
    A missing file raises OSError.
    """
    with open(path) as f:
        lines = f.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    rows = []
    width = ncols
    for number, line in enumerate(lines, 1):
        where = "%s line %d" % (path, number)
        if not line.strip():
            raise ValueError("%s: blank line between rows" % where)
        fields = _fields(line)
        values = [_float(x) for x in fields]
        if number == 1 and all(v is None for v in values):
            continue  # a header of names
        bad = [x for x, v in zip(fields, values) if v is None]
        if bad:
            raise ValueError("%s: not a number: %r" % (where, bad[0]))
        if not all(math.isfinite(v) for v in values):
            raise ValueError("%s: NaN or infinite value" % where)
        if width is None:
            width = len(values)
        if len(values) != width:
            raise ValueError("%s: %d fields where %d are expected" % (where, len(values), width))
        rows.append(values)
    if not rows:
        raise ValueError("%s: no row of numbers" % path)
    return [list(col) for col in zip(*rows)]


def wrdata_vectors(columns):
    """The scale and the vectors of a wrdata table of pairs 'x y1 x y2 ...': (x, [y1, y2, ...]).

    Raises ValueError when the number of columns is odd or the pairs' scales differ.
    """
    if not columns or len(columns) % 2:
        raise ValueError("wrdata pairs: %d columns, an even number expected" % len(columns))
    x = columns[0]
    for k in range(2, len(columns), 2):
        if columns[k] != x:
            raise ValueError("wrdata pairs: the scale of column %d differs from column 0" % k)
    return x, [columns[k] for k in range(1, len(columns), 2)]


def _check_wave(t, v):
    """Raise ValueError unless T and V are equally long, finite, and T strictly increasing."""
    if len(t) != len(v):
        raise ValueError("time and value lengths differ: %d and %d" % (len(t), len(v)))
    if len(t) < 2:
        raise ValueError("fewer than 2 samples")
    for i, (ti, vi) in enumerate(zip(t, v)):
        if not (math.isfinite(ti) and math.isfinite(vi)):
            raise ValueError("sample %d: NaN or infinite value" % i)
        if i and ti <= t[i - 1]:
            raise ValueError("time not strictly increasing at sample %d (%r after %r)"
                             % (i, ti, t[i - 1]))


def _interp(t, v, x):
    """V at time X by linear interpolation between the samples around it (T within range)."""
    i = bisect.bisect_right(t, x)
    if i == 0:
        return v[0]
    if i >= len(t):
        return v[-1]
    t0, t1 = t[i - 1], t[i]
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t0) / (t1 - t0)


def _window(t, v, a, b):
    """The points (time, value) of the wave over [A, B]: the interpolated ends and the samples
    strictly between them."""
    lo = bisect.bisect_right(t, a)
    hi = bisect.bisect_left(t, b)
    pts = [(a, _interp(t, v, a))]
    pts += [(t[i], v[i]) for i in range(lo, hi)]
    pts.append((b, _interp(t, v, b)))
    return pts


def _integral(pts):
    """The trapezoidal integral through the points (time, value)."""
    return sum((t1 - t0) * (v0 + v1) / 2.0 for (t0, v0), (t1, v1) in zip(pts, pts[1:]))


def chop_window(t, period, t_end=None, periods=None):
    """The window of chop_average as (t_start, t_end, N): N whole periods ending at T_END.

    T_END defaults to the last sample; N is PERIODS when given, else as many whole periods as
    fit between the first sample and T_END.  Raises ValueError when fewer than one whole period
    fits (or fewer than PERIODS), when PERIOD is not a positive number, or when T_END lies
    outside the record.
    """
    if (isinstance(period, bool) or not isinstance(period, (int, float))
            or not math.isfinite(period) or period <= 0):
        raise ValueError("period must be a positive number, not %r" % (period,))
    if t_end is None:
        t_end = t[-1]
    if not (t[0] < t_end <= t[-1]):
        raise ValueError("t_end %r outside the record (%r, %r]" % (t_end, t[0], t[-1]))
    # a whole number of periods that starts on the record's first sample counts as fitting
    # (within a part in 1e9 of a period, the rounding of the times)
    fit = int(math.floor((t_end - t[0]) / period + 1e-9))
    if periods is None:
        n = fit
    else:
        if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
            raise ValueError("periods must be a whole number >= 1, not %r" % (periods,))
        if periods > fit:
            raise ValueError("%d periods of %g do not fit before t_end %g (the record starts "
                             "at %g)" % (periods, period, t_end, t[0]))
        n = periods
    if n < 1:
        raise ValueError("not one whole period of %g before t_end %g (the record starts at %g)"
                         % (period, t_end, t[0]))
    return max(t[0], t_end - n * period), t_end, n


def chop_average(t, v, period, t_end=None, periods=None):
    """The average of V over whole chopping periods: (1 / (N PERIOD)) times the integral of V
    from T_END - N PERIOD to T_END.

    T_END defaults to the last sample; N is PERIODS when given, else as many whole periods as
    fit between the first sample and T_END (chop_window).  The integral is trapezoidal through
    the samples, with V linearly interpolated at the two ends of the window (ngspice's time
    steps are not even).  Raises ValueError when fewer than one whole period fits (or fewer
    than PERIODS), when T is not strictly increasing, when T and V differ in length, or when
    T_END lies outside the record.
    """
    _check_wave(t, v)
    t_start, t_end, n = chop_window(t, period, t_end, periods)
    return _integral(_window(t, v, t_start, t_end)) / (n * period)


def peak_to_peak(t, v, t0, t1):
    """max(V) - min(V) over the window [T0, T1], the window's ends linearly interpolated and
    counted with the samples between them.  Raises ValueError unless T0 < T1 inside the
    record, T strictly increasing and T, V of one length."""
    _check_wave(t, v)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError("window [%r, %r] not an interval inside the record [%r, %r]"
                         % (t0, t1, t[0], t[-1]))
    vals = [p[1] for p in _window(t, v, t0, t1)]
    return max(vals) - min(vals)


def settling_time(t, v, t_start, final=None, tol=0.01, rel=True):
    """The settling time: the time, counted from T_START, at which V enters the band
    FINAL +/- TOL and after which it stays in the band to the end of the record.

    FINAL defaults to the last value.  TOL is relative to |FINAL| when REL (default: 1 %),
    else absolute.  The entry is linearly interpolated between the last sample outside the band
    and the first one inside; 0 when V is inside from T_START on.  Raises ValueError when V
    never settles: the last sample is outside the band, or only the last sample is inside it (the
    record is too short to say that it stays); also for a band of zero width, T_START outside
    the record, and the checks of the waveform.
    """
    _check_wave(t, v)
    if not (t[0] <= t_start < t[-1]):
        raise ValueError("t_start %r outside the record [%r, %r)" % (t_start, t[0], t[-1]))
    if final is None:
        final = v[-1]
    if not (math.isfinite(final) and math.isfinite(tol) and tol > 0):
        raise ValueError("final must be finite and tol positive (final %r, tol %r)"
                         % (final, tol))
    band = tol * abs(final) if rel else tol
    if band <= 0:
        raise ValueError("band of zero width (relative tolerance around a final value of 0)")
    pts = _window(t, v, t_start, t[-1])

    def outside(x):
        return abs(x - final) > band

    last_out = None
    for k in range(len(pts) - 1, -1, -1):
        if outside(pts[k][1]):
            last_out = k
            break
    if last_out is None:
        return 0.0
    if last_out >= len(pts) - 2:
        raise ValueError("never settles within %g of %g by the end of the record (%g)"
                         % (band, final, t[-1]))
    (ta, va), (tb, vb) = pts[last_out], pts[last_out + 1]
    edge = final + band if va > final else final - band
    t_in = ta + (edge - va) * (tb - ta) / (vb - va)
    return t_in - t_start


def two_point_trim(temps_c, values, t_lo=-40.0, t_hi=125.0):
    """The temperature read from VALUES through the straight line fixed at T_LO and T_HI,
    T_read = T_LO + (value - value(T_LO)) (T_HI - T_LO) / (value(T_HI) - value(T_LO)),
    and its errors T_read - T (in C) at each of TEMPS_C.

    Returns (errors, nonlinearity): the list of errors, in the order of TEMPS_C, and
    max |error|.  Raises ValueError on fewer than 3 points, lengths that differ, temperatures
    not strictly increasing (unsorted or repeated), T_LO or T_HI not among TEMPS_C (within
    1e-9 C), T_LO >= T_HI, a non-finite value, or a flat line (equal values at the two trim
    points).
    """
    temps_c, values = list(temps_c), list(values)
    if len(temps_c) != len(values):
        raise ValueError("temperature and value lengths differ: %d and %d"
                         % (len(temps_c), len(values)))
    if len(temps_c) < 3:
        raise ValueError("fewer than 3 points (%d): no nonlinearity to measure" % len(temps_c))
    for i, (tc, x) in enumerate(zip(temps_c, values)):
        if not (math.isfinite(tc) and math.isfinite(x)):
            raise ValueError("point %d: NaN or infinite value" % i)
        if i and tc <= temps_c[i - 1]:
            raise ValueError("temperatures not strictly increasing at point %d (%r after %r)"
                             % (i, tc, temps_c[i - 1]))
    if not t_lo < t_hi:
        raise ValueError("trim points out of order: t_lo %r, t_hi %r" % (t_lo, t_hi))

    def index(trim):
        for i, tc in enumerate(temps_c):
            if abs(tc - trim) <= 1e-9:
                return i
        raise ValueError("trim point %r C not among the temperatures" % trim)

    v_lo, v_hi = values[index(t_lo)], values[index(t_hi)]
    if v_hi == v_lo:
        raise ValueError("flat line: equal values at %r and %r C" % (t_lo, t_hi))
    slope = (v_hi - v_lo) / (t_hi - t_lo)
    errors = [t_lo + (x - v_lo) / slope - tc for tc, x in zip(temps_c, values)]
    return errors, max(abs(e) for e in errors)


_SENSES = ("max", "min", "abs")


def worst_case(figures, sense):
    """The worst of the named FIGURES, as (name, value): the largest value when SENSE is
    'max', the smallest when 'min', the largest |value| (returned with its sign) when 'abs';
    the first one listed among equals.

    FIGURES is a dict name -> value or a list of (name, value) pairs.  Raises ValueError on
    no figure, a value that is not a finite number, or another SENSE.
    """
    if sense not in _SENSES:
        raise ValueError("sense must be one of %s, not %r" % (", ".join(_SENSES), sense))
    items = list(figures.items()) if isinstance(figures, dict) else list(figures)
    if not items:
        raise ValueError("no figure")
    for item in items:
        if len(item) != 2:
            raise ValueError("not a (name, value) pair: %r" % (item,))
        name, value = item
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise ValueError("figure %r: not a finite number: %r" % (name, value))
    key = {"max": lambda x: x, "min": lambda x: -x, "abs": abs}[sense]
    best = items[0]
    for item in items[1:]:
        if key(item[1]) > key(best[1]):
            best = item
    return best[0], best[1]


def three_sigma(values):
    """|mean| + 3 sigma of VALUES, with sigma the sample standard deviation (n - 1):
    returns (|mean| + 3 sigma, mean, sigma).  Raises ValueError on fewer than 2 values or a
    non-finite one."""
    values = list(values)
    if len(values) < 2:
        raise ValueError("fewer than 2 values (%d): no sigma" % len(values))
    for i, x in enumerate(values):
        if (isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x)):
            raise ValueError("value %d: not a finite number: %r" % (i, x))
    n = len(values)
    mean = math.fsum(values) / n
    sigma = math.sqrt(math.fsum((x - mean) ** 2 for x in values) / (n - 1))
    return abs(mean) + 3.0 * sigma, mean, sigma


# ---- command line

def _column(cols, k, path, what):
    if not 0 <= k < len(cols):
        raise ValueError("%s: no column %d for the %s (the table has %d)"
                         % (path, k, what, len(cols)))
    return cols[k]


def _wave(args):
    cols = read_columns(args.file)
    return (_column(cols, args.x_col, args.file, "scale"),
            _column(cols, args.y_col, args.file, "signal"))


def _read_named(path):
    """The (name, value) pairs of the lines 'NAME VALUE' or 'NAME = VALUE' in PATH."""
    pairs = []
    with open(path) as f:
        lines = f.read().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    for number, line in enumerate(lines, 1):
        words = line.replace("=", " ").split()
        value = _float(words[1]) if len(words) == 2 else None
        if value is None or not math.isfinite(value):
            raise ValueError("%s line %d: not 'NAME VALUE' with a finite value: %r"
                             % (path, number, line))
        pairs.append((words[0], value))
    if not pairs:
        raise ValueError("%s: no figure" % path)
    return pairs


def _print(name, value):
    print("%s = %s" % (name, ("%.9g" % value) if isinstance(value, float) else value))


def _cmd_read_columns(args):
    cols = read_columns(args.file, args.ncols)
    _print("columns", len(cols))
    _print("rows", len(cols[0]))


def _cmd_chop_average(args):
    t, v = _wave(args)
    avg = chop_average(t, v, args.period, args.t_end, args.periods)
    t_start, t_end, n = chop_window(t, args.period, args.t_end, args.periods)
    _print("chop_average", avg)
    _print("periods", n)
    _print("t_start", t_start)
    _print("t_end", t_end)


def _cmd_peak_to_peak(args):
    t, v = _wave(args)
    _print("peak_to_peak", peak_to_peak(t, v, args.t0, args.t1))


def _cmd_settling_time(args):
    t, v = _wave(args)
    _print("settling_time", settling_time(t, v, args.t_start, args.final, args.tol,
                                          not args.abs))


def _cmd_two_point_trim(args):
    temps, vals = _wave(args)
    errors, inl = two_point_trim(temps, vals, args.t_lo, args.t_hi)
    k = max(range(len(errors)), key=lambda i: abs(errors[i]))
    _print("inl_c", inl)
    _print("worst_temp_c", temps[k])
    _print("worst_error_c", errors[k])


def _cmd_worst_case(args):
    name, value = worst_case(_read_named(args.file), args.sense)
    _print("worst_name", name)
    _print("worst_value", value)


def _cmd_three_sigma(args):
    cols = read_columns(args.file)
    vals = _column(cols, args.col, args.file, "values")
    t3, mean, sigma = three_sigma(vals)
    _print("three_sigma", t3)
    _print("mean", mean)
    _print("sigma", sigma)
    _print("n", len(vals))


def main(argv=None):
    p = argparse.ArgumentParser(prog="measure.py", description=__doc__,
                                formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = p.add_subparsers(dest="cmd", required=True)

    def command(name, func, wave=False):
        s = sub.add_parser(name)
        s.add_argument("file")
        if wave:
            s.add_argument("--x-col", type=int, default=0)
            s.add_argument("--y-col", type=int, default=1)
        s.set_defaults(func=func)
        return s

    s = command("read_columns", _cmd_read_columns)
    s.add_argument("--ncols", type=int)
    s = command("chop_average", _cmd_chop_average, wave=True)
    s.add_argument("--period", type=float, required=True)
    s.add_argument("--t-end", type=float)
    s.add_argument("--periods", type=int)
    s = command("peak_to_peak", _cmd_peak_to_peak, wave=True)
    s.add_argument("--t0", type=float, required=True)
    s.add_argument("--t1", type=float, required=True)
    s = command("settling_time", _cmd_settling_time, wave=True)
    s.add_argument("--t-start", type=float, required=True)
    s.add_argument("--final", type=float)
    s.add_argument("--tol", type=float, default=0.01)
    s.add_argument("--abs", action="store_true", help="TOL in the signal's unit, not relative")
    s = command("two_point_trim", _cmd_two_point_trim, wave=True)
    s.add_argument("--t-lo", type=float, default=-40.0)
    s.add_argument("--t-hi", type=float, default=125.0)
    s = command("worst_case", _cmd_worst_case)
    s.add_argument("--sense", choices=_SENSES, required=True)
    s = command("three_sigma", _cmd_three_sigma)
    s.add_argument("--col", type=int, default=0)

    args = p.parse_args(argv)
    try:
        args.func(args)
    except (ValueError, OSError) as e:
        print("measure: %s: %s" % (args.cmd, e), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
