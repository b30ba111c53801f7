"""The model's block runs: ngspice decks of model/runs/ at one corner, and the parameters of the
real-number model (model/chopthermo.sv) taken from them.

Used by the model bench (benches/model.py) and the agreement bench (benches/agreement.py), each
of which makes its own runs: no bench reads another bench's results, and nothing is cached.
Each deck is written to the run folder as: its title, the sign-off's header (models,
temperature, vdd, seed) and netlist (the cells, extracted where drawn), then its body; a deck's
marker lines '* @temp' and '* @inputs' become a .temp line and the ccia's input wiring.
A run that ngspice stops short, reports an error in, or leaves without a figure raises
BlockRunError: a bench that cannot be judged prints no figure.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402  (scripts/measure.py)

TPER = 50e-6        # chopping period of the benches' clock (benches/include/force.inc)
CLKDEL = 15e-6      # first rising clk edge in model/runs/ccia.sp: p1 starts at 15 us + k x 50 us
CORE_T_FIRST, CORE_T_LAST = 127.0, -40.0  # model/runs/core.sp's sweep, downwards in 1 C steps ...
CORE_LEAD_IN = 2    # ... whose first two points are dropped (the table ends at 125 C)
DVBE_D2_MAX_UV = 1.0  # the core sweep's largest second difference in 1 C steps, uV: 0.3 uV
#                       where smooth; the wrong solution of design note 55 gave 125 uV
SETTLE_FLOOR_V = 3e-6  # a single-period step of the ccia run's average below this is settled
VOS_3SIGMA = 0.63e-3  # the OTA's 3-sigma chopped offset, V: above the simulated 0.59 mV
#                       (design note 26), the same shift that the ripple_eq bench applies
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|^error:|Timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such command|Unable to open|"
                   r"doAnalyses: .* failed|mismatched XSPICE/co-simulator", re.M)
FIGURE = re.compile(r"(?m)^(\w+)\s+=\s+(-?[0-9.]+(?:[eE][-+]?\d+)?)\b")


ROOT = os.getcwd()


RETRIED = []  # runs that needed the second try (printed by the benches)


class BlockRunError(RuntimeError):
    pass


def signoff_env(bench):
    """The header, netlist, run folder and temperature that signoff gives a command bench; a
    bench run without them prints why and exits non-zero."""
    keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    vals = [os.environ.get(k) for k in keys]
    if not all(vals):
        print("%s: run by signoff: %s must be set" % (bench, ", ".join(keys)))
        sys.exit(1)
    return vals[0], vals[1], vals[2], float(vals[3])


INCLUDE = re.compile(r'(?mi)^\.include\s+"?([^"\s]+)"?\s*$')


def inline(text, depth=0):
    """The deck's includes of project files (relative paths under the project's root) written
    out in place, recursively, with $ROOT as the project's root: as signoff writes a deck, so
    that d_cosim's compiled logic (benches/include/chop_seq.inc) is found from the run folder.
    Includes of other files (absolute, or the kit's) stay as they are."""
    if depth > 8:
        raise BlockRunError("includes nested more than 8 deep")

    def one(m):
        path = m.group(1)
        full = os.path.join(ROOT, path)
        if os.path.isabs(path) or not os.path.isfile(full):
            return m.group(0)
        return "* ---- %s\n%s" % (path, inline(open(full).read(), depth + 1).rstrip("\n"))
    return INCLUDE.sub(one, text).replace("$ROOT", ROOT)


def run_deck(template, folder, name, header, netlist, temp=None, inputs=None, subst=None):
    """Write and run one deck in folder/name/; return (its printed figures, its folder). subst
    maps lines of the deck to the lines that replace them (each must be there once)."""
    text = open(template).read()
    for old, new in (subst or {}).items():
        if text.count(old) != 1:
            raise BlockRunError("%s needs the line '%s' once" % (template, old))
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    if temp is not None:
        if body.count("* @temp") != 1:
            raise BlockRunError("%s needs one '* @temp' marker" % template)
        body = body.replace("* @temp", ".temp %g" % temp)
    if inputs is not None:
        if body.count("* @inputs") != 1:
            raise BlockRunError("%s needs one '* @inputs' marker" % template)
        a, b = inputs
        body = body.replace("* @inputs", "VINA vina %s 0  ; meter: CHin's inp\n"
                                         "VINB vinb %s 0  ; meter: CHin's inn" % (a, b))
    body = inline(body)
    run_dir = os.path.join(folder, name)
    os.makedirs(run_dir, exist_ok=True)
    deck = os.path.join(run_dir, "run.sp")
    with open(deck, "w") as f:
        f.write(title + "\n.include \"%s\"\n.include \"%s\"\n" % (header, netlist) + body)
    log = run_ngspice(run_dir)
    if "Timestep too small" in log and re.search(r"(?m)^tran \S+ \S+ 0 1u$", body):
        # ngspice stopped on the core's npn13G2 (design note 42): the same deck once more with
        # the largest step at 0.5 us; the log of the first try is kept
        os.replace(os.path.join(run_dir, "run.log"), os.path.join(run_dir, "run_try1.log"))
        RETRIED.append(name)
        body = re.sub(r"(?m)^(tran \S+ \S+ 0) 1u$", r"\1 0.5u", body)
        with open(deck, "w") as f:
            f.write(title + "\n.include \"%s\"\n.include \"%s\"\n" % (header, netlist) + body)
        log = run_ngspice(run_dir)
    bad = ERROR.search(log)
    if bad or "ngspice exit" in log:
        raise BlockRunError("ngspice failed in %s (%s); see %s/run.log" % (
            name, bad.group(0).strip() if bad else "exit code", name))
    return dict((k, float(v)) for k, v in FIGURE.findall(log)), run_dir


def run_ngspice(run_dir):
    """ngspice -b run.sp in run_dir; its log, ending in a line 'ngspice exit N' if N != 0."""
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    if p.returncode != 0:
        log += "\nngspice exit %d\n" % p.returncode
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(log)
    return log


def wrdata_pairs(path, nvec):
    """Columns of an ngspice wrdata file of nvec vectors: x, y1, ..., ynvec."""
    cols = measure.read_columns(path)
    if len(cols) != 2 * nvec:
        raise BlockRunError("%s: %d columns, expected %d" % (path, len(cols), 2 * nvec))
    return [cols[0]] + [cols[2 * k + 1] for k in range(nvec)]


def interp(x, xs, ys):
    """Linear interpolation in a rising table (the core's 1 C grid)."""
    if not xs[0] <= x <= xs[-1]:
        raise BlockRunError("%g outside the table %g..%g" % (x, xs[0], xs[-1]))
    for k in range(1, len(xs)):
        if x <= xs[k]:
            f = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + f * (ys[k] - ys[k - 1])
    return ys[-1]


def core_run(folder, header, netlist):
    """dVBE against temperature, the core as the channel biases it, from a DC sweep in 1 C
    steps: (temps, dvbe, d2_uv), d2_uv the sweep's largest second difference in uV. A sweep
    whose largest second difference is above DVBE_D2_MAX_UV has landed on another DC solution
    somewhere (design note 55): it raises BlockRunError, so it never becomes a nonlinearity."""
    run_deck("model/runs/core.sp", folder, "core", header, netlist)
    t, dvbe = wrdata_pairs(os.path.join(folder, "core", "dvbe.txt"), 1)
    step = 1.0 if CORE_T_LAST > CORE_T_FIRST else -1.0
    n = int(abs(CORE_T_LAST - CORE_T_FIRST)) + 1
    if len(t) != n or any(abs(x - (CORE_T_FIRST + step * k)) > 1e-6 for k, x in enumerate(t)):
        raise BlockRunError("core sweep is not %g to %g C in 1 C steps (%d points)"
                            % (CORE_T_FIRST, CORE_T_LAST, len(t)))
    t, dvbe = t[CORE_LEAD_IN:], dvbe[CORE_LEAD_IN:]
    if step < 0:
        t, dvbe = t[::-1], dvbe[::-1]
    d2_uv = max(abs(dvbe[k + 1] - 2 * dvbe[k] + dvbe[k - 1]) for k in range(1, len(t) - 1)) * 1e6
    if not d2_uv <= DVBE_D2_MAX_UV:
        raise BlockRunError("the core's dVBE sweep is not smooth: largest second difference "
                            "%.3g uV in 1 C steps (at most %g): another DC solution"
                            % (d2_uv, DVBE_D2_MAX_UV))
    return t, dvbe, d2_uv


def settled_average(t, vota):
    """The chop average that the ccia run settles to, and what was taken out (design note 56).

    The run's chop average still falls after the release: the lpf, charging from zero through
    its 1.1 MOhm first leg, loads the OTA (the same run without the lpf is settled within 8 uV
    of 1.08 V by 215 us). Its single-period averages y1, y2, y3 ending at 215, 265 and 315 us
    approach the settled value as one decay, ratio r = (y3 - y2)/(y2 - y1) of about 0.6 a period,
    so Aitken's extrapolation y3 - (y3 - y2)^2 / ((y3 - y2) - (y2 - y1)) takes out about 70 % of
    the 110 to 210 uV that the three whole periods 200 to 350 us left (runs of 1.5 ms at
    ss_cold). What it takes is printed against the three whole periods 165 to 315 us, the run's
    last (model/runs/ccia.sp ends at 320 us). A step under 3 uV is
    settled (y3 kept); a ratio outside 0 to 0.9 is no single decay and raises BlockRunError."""
    avg = measure.chop_average(t, vota, TPER, t_end=CLKDEL + 6 * TPER, periods=3)
    y = [measure.chop_average(t, vota, TPER, t_end=CLKDEL + k * TPER, periods=1)
         for k in (4, 5, 6)]
    d1, d2 = y[1] - y[0], y[2] - y[1]
    if abs(d2) < SETTLE_FLOOR_V:
        return y[2], y[2] - avg, 0.0
    r = d2 / d1 if d1 != 0 else float("inf")
    if not 0.0 < r < 0.9:
        raise BlockRunError("the ccia run's chop average does not settle as one decay: "
                            "single-period averages %.6g, %.6g, %.6g V (ratio %.3g)"
                            % (y[0], y[1], y[2], r))
    v = y[2] - d2 * d2 / (d2 - d1)
    return v, v - avg, r


def ccia_run(folder, header, netlist, temp, swapped):
    """The chop-averaged OTA output (V), settled by settled_average from the single periods
    ending at 215, 265 and 315 us, with what that took out of the three whole periods 165 to
    315 us, and the OTA output of the last whole period that starts at a rising clk edge (265 to
    315 us)."""
    name = "ccia_%s_%s" % (("m%g" % -temp) if temp < 0 else ("%g" % temp),
                           "swapped" if swapped else "straight")
    figs, run_dir = run_deck("model/runs/ccia.sp", folder, name, header, netlist, temp=temp,
                             inputs=("vbe8", "vbe1") if swapped else ("vbe1", "vbe8"))
    t, vota = wrdata_pairs(os.path.join(run_dir, "vota.txt"), 1)
    avg, taken, ratio = settled_average(t, vota)
    t0 = CLKDEL + 5 * TPER
    period = (t, vota, t0)
    if "vin_avg" not in figs:
        raise BlockRunError("%s printed no vin_avg" % name)
    return {"vota_avg": avg, "settle_v": taken, "settle_ratio": ratio, "vin_avg": figs["vin_avg"],
            "period": period}


def lpf_run(folder, header, netlist):
    """Three real poles (Hz) fitted to the lpf's response, and its output resistance (Ohm)."""
    figs, run_dir = run_deck("model/runs/lpf.sp", folder, "lpf", header, netlist)
    f, hr, hi = wrdata_pairs(os.path.join(run_dir, "lpf_h.txt"), 2)
    if "rout" not in figs:
        raise BlockRunError("lpf printed no rout")
    poles = fit_three_poles(f, [complex(a, b) for a, b in zip(hr, hi)])
    return poles, abs(figs["rout"])


def fit_three_poles(freqs, h):
    """1/H(s) = 1 + a1 s + a2 s^2 + a3 s^3, linear least squares over the points where |H| is
    above 1e-4 (below it the run's numerical floor); the poles are the cubic's roots, in Hz."""
    rows, rhs = [], []
    for f, hv in zip(freqs, h):
        if abs(hv) < 1e-4 or f <= 0:
            continue
        s = 2j * math.pi * f
        y = 1 / hv - 1
        w = 1 / abs(1 / hv)           # relative weighting
        for part in (lambda z: z.real, lambda z: z.imag):
            rows.append([part(s * w), part(s ** 2 * w), part(s ** 3 * w)])
            rhs.append(part(y * w))
    a = lstsq3(rows, rhs)
    roots = cubic_roots(a[2], a[1], a[0], 1.0)
    poles = sorted(abs(r.real) / (2 * math.pi) for r in roots)
    if any(abs(r.imag) > 1e-3 * abs(r.real) for r in roots) or min(poles) <= 0:
        raise BlockRunError("the lpf's fit gave poles that are not real: %s" % roots)
    return poles


def lstsq3(rows, rhs):
    """Least squares for three unknowns by the normal equations (Cramer's rule)."""
    ata = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    atb = [sum(r[i] * y for r, y in zip(rows, rhs)) for i in range(3)]

    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    d = det(ata)
    if d == 0:
        raise BlockRunError("singular fit")
    out = []
    for k in range(3):
        m = [row[:] for row in ata]
        for i in range(3):
            m[i][k] = atb[i]
        out.append(det(m) / d)
    return out


def cubic_roots(a, b, c, d):
    """Roots of a s^3 + b s^2 + c s + d by Newton's method, each started near -|d/c| of the
    polynomial left (the smallest root's size for well-separated real roots), then deflation."""
    coeffs = [a, b, c, d]
    roots = []
    for _ in range(3):
        n = len(coeffs) - 1
        if n == 1:
            roots.append(-coeffs[1] / coeffs[0])
            break
        z = complex(-abs(coeffs[-1] / coeffs[-2]), 1e-3 * abs(coeffs[-1] / coeffs[-2]))
        for _ in range(200):
            p = 0j
            dp = 0j
            for k, co in enumerate(coeffs):
                dp = dp * z + p
                p = p * z + co
            if dp == 0:
                break
            step = p / dp
            z -= step
            if abs(step) < 1e-14 * max(1.0, abs(z)):
                break
        roots.append(z)
        # deflate by (s - z)
        new = [coeffs[0]]
        for co in coeffs[1:-1]:
            new.append(co + new[-1] * z)
        coeffs = new
    return roots


def gbw_run(folder, header, netlist):
    """The OTA's gain-bandwidth, GBW = fc / beta from the closed loop's crossover and feedback
    factor, with the choppers held in p1 and in p2 at mid swing (benches/stability.sp, run
    here as a block run of the model with only its two mid-swing cases): the larger, Hz."""
    _, run_dir = run_deck("benches/stability.sp", folder, "stability", header, netlist,
                          subst={"  foreach park 0 0.72 -0.72\n": "  foreach park 0\n"})
    log = open(os.path.join(run_dir, "run.log")).read()
    cases = re.split(r"(?m)^case: ", log)[1:]
    gbw = []
    for case in cases:
        if "parked at 0 V" not in case.splitlines()[0]:
            continue
        vals = dict((k, float(v)) for k, v in FIGURE.findall(case))
        if "fc_hz" not in vals or "beta" not in vals:
            raise BlockRunError("stability run printed no fc_hz or beta for: %s" % case.splitlines()[0])
        gbw.append((vals["fc_hz"] / vals["beta"], vals["fc_hz"], vals["beta"]))
    if len(gbw) != 2:
        raise BlockRunError("stability run: %d mid-swing cases, expected 2" % len(gbw))
    return max(gbw)


def spike_table(period, nslots=250):
    """One chopping period of the OTA output from a rising clk edge, its average removed, in
    nslots equal slots (each the average over its slot, so no spike falls between samples; 250
    slots of 200 ns are two model steps each, so the model keeps the table's zero average)."""
    t, v, t0 = period
    out = []
    for k in range(nslots):
        a = t0 + k * TPER / nslots
        b = a + TPER / nslots
        out.append(measure.chop_average(t, v, b - a, t_end=b, periods=1))
    mean = sum(out) / len(out)
    return [x - mean for x in out]


def parallel(jobs, workers=2):
    """Run the callables in jobs (a dict name -> callable) on a few threads, each an ngspice
    process of one thread; the first failure is raised."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {k: pool.submit(f) for k, f in jobs.items()}
        return {k: fut.result() for k, fut in futures.items()}


def block_parameters(folder, header, netlist, temps, corner_temp, with_gbw=True, workers=2):
    """All block runs at this corner, and the model's parameters from them (a dict of name ->
    list of values), plus the figures worth printing."""
    if corner_temp not in temps:
        raise BlockRunError("the corner's temperature %g is not in the ccia table" % corner_temp)
    jobs = {"core": lambda: core_run(folder, header, netlist),
            "lpf": lambda: lpf_run(folder, header, netlist)}
    if with_gbw:
        jobs["gbw"] = lambda: gbw_run(folder, header, netlist)
    for t in temps:
        for sw in (False, True):
            jobs[(t, sw)] = (lambda t=t, sw=sw: ccia_run(folder, header, netlist, t, sw))
    res = parallel(jobs, workers)
    tc, dvbe, d2_uv = res["core"]
    poles, rout = res["lpf"]
    g_v, voff_v = [], []
    for t in temps:
        a = res[(t, False)]["vota_avg"]
        b = res[(t, True)]["vota_avg"]
        d = interp(t, tc, dvbe)
        g_v.append((a - b) / (2 * d))
        voff_v.append((a + b) / 2)
    spikes = spike_table(res[(corner_temp, False)]["period"])
    # the model's table: every fifth point of the 1 C sweep, which the model interpolates
    # quadratically (its tables hold 64 points)
    p = {"dvbe_t": tc[::5], "dvbe_v": dvbe[::5], "g_t": temps, "g_v": g_v, "voff_t": temps,
         "voff_v": voff_v, "p1_hz": [poles[0]], "p2_hz": [poles[1]], "p3_hz": [poles[2]],
         "rout": [rout], "t_chop_ns": [TPER * 1e9], "spike_v": spikes}
    figs = {"p1_hz": poles[0], "p2_hz": poles[1], "p3_hz": poles[2], "rout_kohm": rout / 1e3,
            "spike_mvpp": (max(spikes) - min(spikes)) * 1e3, "dvbe_d2_uv": d2_uv,
            "ccia_settle_uv": max(abs(res[(t, sw)]["settle_v"]) for t in temps
                                  for sw in (False, True)) * 1e6,
            "ccia_settle_ratio": max(res[(t, sw)]["settle_ratio"] for t in temps
                                     for sw in (False, True))}
    k = temps.index(corner_temp)
    figs["gain"] = g_v[k]
    figs["voff_mv"] = voff_v[k] * 1e3
    figs["dvbe_mv"] = interp(corner_temp, tc, dvbe) * 1e3
    if with_gbw:
        gbw, fc, beta = res["gbw"]
        a_sq = VOS_3SIGMA * 2 * math.pi * gbw * TPER / 2
        p["a_sq"] = [a_sq]
        p["v_hold"] = [VOS_3SIGMA / beta]
        figs.update({"gbw_khz": gbw / 1e3, "fc_khz": fc / 1e3, "beta": beta,
                     "vos_mv": VOS_3SIGMA * 1e3, "a_sq_mvpp": a_sq * 1e3})
    return p, figs


def write_params(path, p):
    with open(path, "w") as f:
        for name, vals in p.items():
            f.write("%s %d %s\n" % (name, len(vals), " ".join("%.9e" % v for v in vals)))


def run_model(folder, params, out, t_extra, t_lo=-40.0, t_hi=125.0, t_step=5.0):
    """Compile and run the model through model/tb_model.sv; return {temp: (t_s, vdiff)}."""
    exe = os.path.join(folder, "tb_model.vvp")
    cmd = ["iverilog", "-g2012", "-o", exe,
           "-Ptb_model.PARAMS=\"%s\"" % params, "-Ptb_model.OUT=\"%s\"" % out,
           "-Ptb_model.T_LO=%g" % t_lo, "-Ptb_model.T_HI=%g" % t_hi, "-Ptb_model.T_STEP=%g" % t_step, "-Ptb_model.T_EXTRA=%g" % t_extra,
           "-s", "tb_model",
           os.path.join(ROOT, "model/tb_model.sv"), os.path.join(ROOT, "model/chopthermo.sv"),
           os.path.join(ROOT, "rtl/chop_seq.sv")]
    for c in (cmd, ["vvp", "-n", exe]):
        p = subprocess.run(c, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, "icarus.log"), "a") as f:
            f.write(" ".join(c) + "\n" + p.stdout + p.stderr)
        if p.returncode != 0 or re.search(r"FATAL|ERROR|SORRY:", (p.stdout + p.stderr).upper()):
            raise BlockRunError("Icarus failed (%s); see icarus.log" % c[0])
    temp, t_us, vd = measure.read_columns(out, 3)
    runs = {}
    for T, t, v in zip(temp, t_us, vd):
        runs.setdefault(T, ([], []))
        runs[T][0].append(t * 1e-6)
        runs[T][1].append(v)
    grid = [t_lo + k * t_step for k in range(int(round((t_hi - t_lo) / t_step)) + 1)]
    n = len(grid) + (0 if any(abs(g - t_extra) < 1e-9 for g in grid) else 1)
    if len(runs) != n:
        raise BlockRunError("the model wrote %d temperatures, expected %d" % (len(runs), n))
    return runs


def sweep_figures(runs, corner_temp, trim=True):
    """Chop-averaged output at each temperature, the two-point trim, the ripple."""
    temps = sorted(runs)
    vout = [measure.chop_average(runs[T][0], runs[T][1], TPER, periods=3) for T in temps]
    errors, inl = measure.two_point_trim(temps, vout, -40.0, 125.0) if trim else (None, None)
    t, v = runs[corner_temp]
    ripple = measure.peak_to_peak(t, v, t[-1] - 2 * TPER, t[-1])
    return temps, vout, errors, inl, ripple
