#!/usr/bin/env python3
"""The flow bench: chop_seq through the kit's stock OpenROAD flow (flow/run.sh), then its
routed result judged by flow/sta.tcl, one corner at a time, with the project's constraints
(5 % derate) and the flow's extracted parasitics.

Prints (the lock's figures):
  setup_slack_ns  worst setup slack at the slow corner (slow_1p08V_125C)
  hold_slack_ns   worst hold slack at the fast corner (fast_1p32V_m40C)
  logic_idd_na_typ, _slow, _fast  the logic's own supply current, nA: report_power's total
                  (the clock running at 20 kHz, rst_n, hold and hold_ph still) over the Liberty
                  file's supply, at the typical (1.2 V, 25 C), slow and fast corners: printed for
                  the datasheet beside the supply row (the transistor decks run the logic in
                  Icarus, not on transistors)
  violations      routing DRC (the router's report) + antenna nets + max slew, capacitance and
                  fanout violators at both corners + a negative setup slack at the fast corner
                  or hold slack at the slow one (one each)

Usage: benches/flow.py [WORK]; WORK defaults to $SIGNOFF_DIR/flow (a command bench), else
build/flow. A missing report, an unparsed line or a failed tool exits non-zero.
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
VOLTS = {"slow": 1.08, "fast": 1.32, "typ": 1.20}  # the three Liberty files' supplies


def die(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file():
        die(f"missing report or result: {path}")
    return path


def sta(res, corner, log_dir):
    """flow/sta.tcl on 6_final.odb at one corner; returns the parsed figures."""
    env = dict(os.environ,
               ODB=str(need(res / "6_final.odb")),
               SPEF=str(need(res / "6_final.spef")),
               SDC=str(need(ROOT / "flow" / "constraint.sdc")),
               LIB=str(need(Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
                            / LIBS[corner])))
    p = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1",
                        str(ROOT / "flow" / "sta.tcl")],
                       env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    (log_dir / f"sta_{corner}.log").write_text(out)
    if p.returncode != 0 or "placement_check ok" not in out:
        die(f"flow/sta.tcl failed at the {corner} corner (see {log_dir}/sta_{corner}.log)")
    fig = {}
    for key, pat in (("setup", r"^worst slack max (\S+)$"), ("hold", r"^worst slack min (\S+)$"),
                     ("slew", r"^max_slew_violations (\d+)$"),
                     ("cap", r"^max_cap_violations (\d+)$"),
                     ("antenna", r"^antenna_net_violations (\d+)$")):
        m = re.findall(pat, out, re.M)
        if len(m) != 1:
            die(f"flow/sta.tcl at {corner}: no single line for {key}")
        fig[key] = float(m[0])
    # report_power's total, W (its last column before the percentage)
    m = re.findall(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%", out, re.M)
    if len(m) != 1:
        die(f"flow/sta.tcl at {corner}: no single Total line in report_power")
    fig["power_w"] = float(m[0])
    # fanout violators: report_check_types lines marked VIOLATED, between the cap count and
    # the antenna check
    seg = out.split("max_cap_violations", 1)[1].split("antenna_net_violations", 1)[0]
    fig["fanout"] = len(re.findall(r"VIOLATED", seg))
    return fig


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    if "FLOW_HOME" not in os.environ:
        die("FLOW_HOME is not set")
    work = work.resolve()
    t0 = time.time()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow_run.log"
    with open(log, "w") as f:
        p = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=f,
                           stderr=subprocess.STDOUT)
    if p.returncode != 0:
        die(f"flow/run.sh failed (exit {p.returncode}); its log: {log}")
    print(f"flow: the stock flow took {time.time() - t0:.0f} s (log {log})")

    res = work / "results" / "ihp-sg13g2" / "chop_seq" / "base"
    rep = work / "reports" / "ihp-sg13g2" / "chop_seq" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "chop_seq" / "base"

    # routing DRC: the router's violation report (empty when clean) and its own count
    drc_rpt = need(rep / "5_route_drc.rpt").read_text()
    drc_listed = len(re.findall(r"^\s*violation type", drc_rpt, re.M))
    route = json.loads(need(logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in route:
        die("5_2_route.json has no detailedroute__route__drc_errors")
    drc = max(drc_listed, int(route["detailedroute__route__drc_errors"]))
    if drc_listed == 0 and drc_rpt.strip():
        die("5_route_drc.rpt holds text but no violation was parsed")

    slow = sta(res, "slow", work)
    fast = sta(res, "fast", work)
    typ = sta(res, "typ", work)
    other = int(fast["setup"] < 0) + int(slow["hold"] < 0)
    viol = (drc + int(slow["antenna"]) + sum(int(c[k]) for c in (slow, fast)
                                               for k in ("slew", "cap", "fanout")) + other)
    print(f"flow: drc {drc}, antenna nets {int(slow['antenna'])}, slew {int(slow['slew'])}/"
          f"{int(fast['slew'])}, cap {int(slow['cap'])}/{int(fast['cap'])}, fanout "
          f"{slow['fanout']}/{fast['fanout']} (slow/fast); setup at fast {fast['setup']:.4f} ns, "
          f"hold at slow {slow['hold']:.4f} ns")
    print(f"setup_slack_ns = {slow['setup']:.4f}")
    print(f"hold_slack_ns = {fast['hold']:.4f}")
    print(f"violations = {viol}")
    for name, c in (("typ", typ), ("slow", slow), ("fast", fast)):
        print(f"logic_idd_na_{name} = {c['power_w'] / VOLTS[name] * 1e9:.4f}")


if __name__ == "__main__":
    main()
