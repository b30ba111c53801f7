#!/usr/bin/env python3
"""ripple_eq, a command bench: the filter-output ripple at the pseudo-resistor equilibrium with a
threshold shift on every gp-side device of the OTA's input pair.

signoff runs it once per corner (signoff/chopthermo.toml, bench ripple_eq) with $SIGNOFF_HEADER
(models, temperature, vdd) and $SIGNOFF_NETLIST (the cells, extracted where drawn). It
1. finds, in ota_core's subcircuit of that netlist, every MOS whose gate is gp and whose source
   or drain is cs: the pair's gp side, one device on the schematic, several once drawn;
2. runs benches/ripple_eq_vos.sp with an alter line for each, and prints the offset applied;
3. runs benches/ripple_eq.sp, the whole channel for 3.5 ms, with the same alter lines.
The decks are written with the project's includes in place and $ROOT filled in (model/
blockruns.py's inline), so that d_cosim finds chop_seq's compiled logic from the run folder.
Each deck's marker line '* @pair_shift PATH' becomes the alter lines for the instance PATH.
It exits non-zero when no pair device is found, when ngspice reports an error or stops short,
or when a figure is missing: a run that cannot be judged prints no figure.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from blockruns import inline  # noqa: E402  (the project's includes written out, $ROOT filled in)

SHIFT_V = 0.63e-3  # 0.63 mV: above the OTA's simulated 3-sigma chopped offset, 0.59 mV
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|^error:|Timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such command|Unable to open|"
                   r"mismatched XSPICE/co-simulator", re.M)


def fail(msg):
    print("ripple_eq: " + msg)
    sys.exit(1)


def subckt_lines(text, name):
    """The device lines of subcircuit NAME, continuation lines joined, comments dropped."""
    lines, inside, out = [], False, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif key == ".ends" and inside:
            return out
        elif inside:
            out.append(line.split(";")[0].split("$")[0])
    return out if inside else None


def pair_devices(netlist_text):
    """Names of ota_core's MOS devices with the gate on gp and the source (or drain) on cs."""
    lines = subckt_lines(netlist_text, "ota_core")
    if lines is None:
        fail("no subcircuit ota_core in the netlist")
    found = []
    for line in lines:
        w = line.split()
        if len(w) < 6 or w[0][0].lower() not in "xm":
            continue
        d, g, s = (n.lower() for n in w[1:4])
        model = next((t.lower() for t in w[5:] if "=" not in t), w[5].lower())
        if "pmos" in model and g == "gp" and "cs" in (s, d):
            found.append(w[0].lower())
    return found


def alters(path, devices):
    return "\n".join("alter @n.%s.%s.nsg13_lv_pmos[delvto]=%g" % (path, dev, SHIFT_V)
                     for dev in devices)


def run_deck(template, devices, header, netlist, folder, name):
    text = open(template).read()
    title, body = text.split("\n", 1)
    marks = re.findall(r"(?m)^\* @pair_shift (\S+)$", body)
    if len(marks) != 1:
        fail("%s needs one '* @pair_shift PATH' marker line" % template)
    body = re.sub(r"(?m)^\* @pair_shift (\S+)$", lambda m: alters(m.group(1), devices), body)
    body = inline(body)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as f:
        f.write(title + "\n.include \"%s\"\n.include \"%s\"\n" % (header, netlist) + body)
    p = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    bad = ERROR.search(log)
    if p.returncode != 0 or bad:
        fail("ngspice failed in %s (%s); see %s.log" % (name, bad.group(0) if bad else
                                                        "exit %d" % p.returncode, name))
    values = dict(re.findall(r"(?m)^(\w+) = (-?[0-9.]+(?:[eE][-+]?\d+)?)\s*$", log))
    return values


def main():
    header, netlist, folder = (os.environ.get(k) for k in
                               ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    if not (header and netlist and folder):
        fail("run by signoff: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    devices = pair_devices(open(netlist).read())
    if not devices:
        fail("no MOS in ota_core with its gate on gp and its source on cs")
    print("pair_devices = %d" % len(devices))
    vos = run_deck("benches/ripple_eq_vos.sp", devices, header, netlist, folder, "vos")
    rip = run_deck("benches/ripple_eq.sp", devices, header, netlist, folder, "ripple")
    need = {"vos": ["vos_base_mv", "vos_shift_mv", "applied_vos_mv"],
            "ripple": ["out_ripple_uvpp", "out_ripple_uvpp_early", "ripple_growth_pct",
                       "out_drift_uv", "ota_sq_mvpp", "ota_sq_growth_pct", "gp_gn_avg_uv"]}
    for name, vals in (("vos", vos), ("ripple", rip)):
        missing = [k for k in need[name] if k not in vals]
        if missing:
            fail("%s printed no %s" % (name, ", ".join(missing)))
        for k in need[name]:
            print("%s = %s" % (k, vals[k]))


if __name__ == "__main__":
    main()
