#!/usr/bin/env python3
"""core_mc_summary: the figures of `make core-mismatch` (outside CI, design note 51).

Reads the two fixed-seed runs of benches/dev/dev_core_mc.sp (30 copies of ptat_ref and bjt_core
each, so 60 mismatch draws at tt) and the model bench's last run at tt (its params.txt: the
ccia's closed-loop gain and output offset at -40, 27 and 125 C, from `make bench B=model C=tt`).
For each draw it prints nothing; over the draws it prints
  core alone   each draw's dVBE read through its own line fixed at -40 and 125 C, less the
               true temperature: mean, sigma, |mean| + 3 sigma and the worst of the largest errors
  channel      the same after the ccia: each draw's dVBE times the gain, plus the offset, both
               taken as the model takes them (the quadratic through the three temperatures), so
               the figure is the channel's nonlinearity with the core's mismatch (the ccia's own
               mismatch is not in it: the gain bench samples that)
It exits non-zero unless both runs gave all 30 draws at all 12 temperatures and the model's
tables are there.
"""
import glob
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import measure  # noqa: E402  (scripts/measure.py: the two-point trim and |mean| + 3 sigma)

RUNS = "build/signoff/dev.sim.dev_core_mc/spec/dev_core_mc/tt_sample_*/run.log"
PARAMS = "build/signoff/chopthermo.sim.model/spec/model/tt/params.txt"
TEMPS = [-40.0 + 15.0 * i for i in range(12)]
NCOPY = 30


def fail(msg):
    print("core-mismatch: " + msg)
    sys.exit(1)


def quad(ts, vs, t):
    """The Lagrange quadratic through three points, at t."""
    (t0, t1, t2), (v0, v1, v2) = ts, vs
    return (v0 * (t - t1) * (t - t2) / ((t0 - t1) * (t0 - t2))
            + v1 * (t - t0) * (t - t2) / ((t1 - t0) * (t1 - t2))
            + v2 * (t - t0) * (t - t1) / ((t2 - t0) * (t2 - t1)))


def trimmed_error(v):
    """Largest |temperature read - temperature| through the line fixed at -40 and 125 C."""
    return measure.two_point_trim(TEMPS, v)[1]


def stats(name, xs):
    m3s, m, s = measure.three_sigma(xs)
    print("core-mismatch: %s: %d draws, mean %.3f C, sigma %.3f C, |mean| + 3 sigma %.3f C, "
          "worst %.3f C" % (name, len(xs), m, s, m3s, max(xs)))


def main():
    logs = sorted(glob.glob(RUNS))
    if len(logs) != 2:
        fail("%d runs of dev_core_mc found in place of 2" % len(logs))
    draws = []
    for log in logs:
        found = {}
        for line in open(log):
            m = re.match(r'^"?dv_(\d+) = ([^"]*)"?$', line.strip())
            if m:
                vals = [float(x) for x in m.group(2).split()]
                if len(vals) != len(TEMPS):
                    fail("%s: dv_%s has %d values" % (log, m.group(1), len(vals)))
                found[int(m.group(1))] = vals
        if sorted(found) != list(range(NCOPY)):
            fail("%s: %d of %d draws printed dVBE" % (log, len(found), NCOPY))
        draws += [found[k] for k in range(NCOPY)]
    tab = {}
    try:
        for line in open(PARAMS):
            f = line.split()
            if len(f) == 5 and f[0] in ("g_t", "g_v", "voff_t", "voff_v"):
                tab[f[0]] = [float(x) for x in f[2:]]
    except OSError:
        fail("no %s: run `make bench B=model C=tt` first" % PARAMS)
    if len(tab) != 4:
        fail("%s lacks the ccia's gain or offset table" % PARAMS)
    stats("core alone", [trimmed_error(v) for v in draws])
    chan = []
    for v in draws:
        out = [quad(tab["g_t"], tab["g_v"], t) * x + quad(tab["voff_t"], tab["voff_v"], t)
               for x, t in zip(v, TEMPS)]
        chan.append(trimmed_error(out))
    stats("channel (core mismatch, the ccia's tt tables)", chan)


if __name__ == "__main__":
    main()
