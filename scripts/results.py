#!/usr/bin/env python3
"""Write doc/results.md from the last `signoff run signoff/chopthermo.toml`.

It reads what that run left in build/signoff/chopthermo/: the row table spec/table.md, and the
`name = value` lines that each bench printed in spec/BENCH/RUN/run.log (command.log for a
command bench). It runs nothing. The page says which commit and run it comes from; each row's
status says whether it was judged on the extracted layout of the drawn cells or on schematics.
It refuses to write doc/results.md from a work tree with uncommitted changes, so that every
figure there names a run of a committed state (--out elsewhere, as the tests do, is not held).

Usage (from the project root, after `signoff run`):
    python3 scripts/results.py [--run DIR] [--out FILE]
"""
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

RUN = pathlib.Path("build/signoff/chopthermo")
DOC = pathlib.Path("doc/results.md")
CONFIG = pathlib.Path("signoff/chopthermo.toml")
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
# figures a bench prints for the record beside those the rows judge
SHOWN = {
    "channel": ["vout_mv", "ideal_mv", "error_pct", "idd_ua", "ota_ripple_mvpp",
                "out_ripple_uvpp", "ripple_growth_pct"],
    "channel_hold": ["vout_mv", "ideal_mv", "error_pct", "out_ripple_uvpp", "hold_shift_mv"],
    "model": ["inl_c", "ripple_uvpp", "vout_mv", "error_pct", "dvbe_mv", "dvbe_d2_uv", "gain",
              "voff_mv", "ccia_settle_uv", "gbw_khz", "beta", "a_sq_mvpp", "spike_mvpp", "p1_hz",
              "p2_hz", "p3_hz", "rout_kohm", "retried_runs"],
    "agreement": ["model_mv", "transistor_mv", "diff_mv", "gain", "voff_mv", "dvbe_mv",
                  "ccia_settle_uv"],
    "gain": ["gain", "ratio", "error_pct"],
    "stability": ["pm_deg", "cmfb_pm_deg", "beta", "a0_db", "fc_hz"],
    "ripple_eq": ["pair_devices", "applied_vos_mv", "out_ripple_uvpp", "out_ripple_uvpp_early",
                  "ripple_growth_pct", "out_drift_uv", "ota_sq_mvpp", "ota_sq_growth_pct",
                  "gp_gn_avg_uv"],
    "startup": ["settle_us", "iref_ua", "dvbe_mv", "vbe1_mv", "idd_ua"],
    "core_options": ["dvbe_mv", "dvbe_kit_mv", "dvbe_shift_pct", "shift_pct_options",
                     "shift_pct_core"],
}


def figures(log):
    """Every `name = number` line of a run log, in order (a name may repeat: one per case)."""
    out = []
    for line in log.read_text(errors="replace").splitlines():
        m = LINE.match(line.strip())
        if m:
            out.append((m.group(1), float(m.group(2))))
    return out


def log_of(run):
    """A deck's run.log, or a command bench's command.log."""
    return run / "run.log" if (run / "run.log").exists() else run / "command.log"


def run_key(name):
    """tt first, then the corners, then samples in number order."""
    order = ["tt", "ss_cold", "ss_hot", "ff_hot"]
    m = re.match(r"([a-z_]+?)(?:_temp_(-?[0-9.]+))?(?:_sample_(\d+))?$", name)
    corner, temp, sample = (m.group(1), m.group(2), m.group(3)) if m else (name, None, None)
    return (order.index(corner) if corner in order else 9,
            float(temp) if temp else -999.0, int(sample) if sample else -1, name)


def bench_table(bench, runs):
    names = SHOWN.get(bench)
    lines = []
    rows = []
    for run in sorted(runs, key=lambda p: run_key(p.name)):
        figs = figures(log_of(run))
        if not figs:
            rows.append((run.name, None))
            continue
        rows.append((run.name, figs))
    if names is None:
        names = sorted({n for _, f in rows if f for n, _ in f})
    lines.append("| run | " + " | ".join(names) + " |")
    lines.append("|---|" + "---|" * len(names))
    for run, figs in rows:
        if figs is None:
            lines.append(f"| {run} | " + " | ".join(["no figure"] * len(names)) + " |")
            continue
        cells = []
        for n in names:
            vals = [v for k, v in figs if k == n]
            cells.append(", ".join(f"{v:.4g}" for v in vals) if vals else "-")
        lines.append(f"| {run} | " + " | ".join(cells) + " |")
    return lines


def main():
    out = DOC
    if "--out" in sys.argv:
        out = pathlib.Path(sys.argv[sys.argv.index("--out") + 1])
    run_dir = RUN
    if "--run" in sys.argv:
        run_dir = pathlib.Path(sys.argv[sys.argv.index("--run") + 1])
    table = run_dir / "spec" / "table.md"
    if not table.exists():
        sys.exit(f"results: {table} is missing: run `signoff run signoff/chopthermo.toml` first")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = [line for line in subprocess.run(
        ["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
        text=True).stdout.splitlines() if not line.endswith(str(out))]
    if dirty and out == DOC:
        sys.exit("results: the work tree has uncommitted changes (%s): commit, run "
                 "`signoff run signoff/chopthermo.toml` again, then write the results"
                 % ", ".join(line[3:] for line in dirty[:3]))
    cells = tomllib.loads(CONFIG.read_text()).get("cell", [])
    drawn = [c["name"] for c in cells if "layout" in c]
    schem = [c["name"] for c in cells if "layout" not in c]
    stamp = datetime.datetime.fromtimestamp(table.stat().st_mtime).strftime("%Y-%m-%d %H:%M")
    page = [
        "# Results",
        "",
        "GENERATED by scripts/results.py from the run `signoff run signoff/chopthermo.toml` of "
        f"{stamp} on commit {commit}. The cells with a layout in {CONFIG} ({', '.join(drawn) or 'none'}) "
        "are simulated as their extracted layouts (C only) in every bench that holds them; "
        + (f"the others ({', '.join(schem)}) as hand-written SPICE on the kit's devices. "
           if schem else "a deck that also holds kit cells with no drawn layout (chop_seq's "
           "buffers) reads 'on the schematic'. ")
        + "Each row's status says which it was judged on. A run named CORNER_temp_T ran at that "
        "corner at temperature T; CORNER_sample_N is fixed-seed mismatch sample N.",
        "",
        "## Rows of the specification",
        "",
        table.read_text().rstrip(),
        "",
    ]
    for bench_dir in sorted((run_dir / "spec").iterdir()):
        if not bench_dir.is_dir():
            continue
        runs = [p for p in bench_dir.iterdir() if log_of(p).exists()]
        if not runs:
            continue
        page += [f"## Bench {bench_dir.name}", ""] + bench_table(bench_dir.name, runs) + [""]
    out.write_text("\n".join(page) + "\n")
    print(f"results: wrote {out}")


if __name__ == "__main__":
    main()
