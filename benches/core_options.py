#!/usr/bin/env python3
"""core_options, a command bench: what the simulator options of the project's decks do to the
core's dVBE.

ngspice puts gmin across every junction of the kit's built-in devices, here each npn13G2 unit of
the core; rshunt puts a conductance from every node to ground. Both take a share of the pair's
current and move dVBE, which the transfer carries ten times over. For every deck that the
sign-off and the model bench run (benches/*.sp, benches/include/*.inc, model/runs/*.sp), the
drawn cells' own benches (benches/cells/*.sp) and every development deck (benches/dev/*.sp), this
bench takes the deck's own .options lines and runs benches/core_options.sp (ptat_ref and
bjt_core, cells as signoff gives them, an operating point at the run's temperature) twice: with
those lines as written, and with gmin, gshunt and rshunt taken out of them (the kit's default
gmin, no shunts); decks with the same words share their runs. It prints, for each deck, the
shift of dVBE in percent (shift_pct_<deck>), and dvbe_shift_pct, the largest of them in
magnitude with its sign, which the core_options_dvbe row holds, with that deck's dVBE as written
and at the kit's gmin (dvbe_mv, dvbe_kit_mv). A deck that has no .options line of its own takes
the options of what it includes and is covered there. A run that fails, or a figure that is
missing, exits non-zero with no dvbe_shift_pct.
"""
import glob
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "model"))
import blockruns as br  # noqa: E402

DECKS = ["benches/*.sp", "benches/include/*.inc", "model/runs/*.sp", "benches/cells/*.sp",
         "benches/dev/*.sp"]
TEMPLATE = "benches/core_options.sp"
OPTIONS = re.compile(r"(?mi)^\.options?\s+(.*)$")
CONDUCTANCE = re.compile(r"(?i)^(gmin|gshunt|rshunt)=")
SET_ELSEWHERE = re.compile(r"(?i)\b(gmin|gshunt|rshunt)\s*=")


def fail(msg):
    print("core_options: " + msg)
    sys.exit(1)


def option_sets():
    """{deck: [option words]} for each deck with .options lines of its own (comments after ';'
    dropped), in path order; a deck that sets gmin, gshunt or rshunt anywhere else fails."""
    sets = {}
    for pattern in DECKS:
        for path in sorted(glob.glob(os.path.join(ROOT, pattern))):
            rel = os.path.relpath(path, ROOT)
            if rel == TEMPLATE:
                continue
            words = []
            for line in open(path).read().splitlines():
                if line.startswith("*"):
                    continue
                m = OPTIONS.match(line)
                if m:
                    words += m.group(1).split(";")[0].split()
                elif SET_ELSEWHERE.search(line.split(";")[0]):
                    # a continuation line or a control section's 'option': not read here
                    fail("%s sets a conductance option outside a one-line .options: %s"
                         % (rel, line.strip()))
            if words:
                sets[rel] = words
    return sets


def key(rel):
    """The figure's name for a deck: its file's stem, 'cell_' before a drawn cell's own bench."""
    stem = re.sub(r"\W", "_", os.path.splitext(os.path.basename(rel))[0])
    return "cell_" + stem if rel.startswith("benches/cells/") else stem


def option_line(words):
    """The line that stands for the deck's '* @options' marker."""
    return ".options " + " ".join(words) if words else "* no options"


def main():
    header, netlist, folder, temp = br.signoff_env("core_options")
    sets = option_sets()
    if not sets:
        fail("no deck with .options lines found under %s" % ", ".join(DECKS))
    keys = [key(rel) for rel in sets]
    if len(set(keys)) != len(keys):
        fail("two decks give the same figure name: %s" % ", ".join(sorted(keys)))
    # each deck's two option lines: as written, and with the conductance options taken out
    lines = {rel: (option_line(words),
                   option_line([w for w in words if not CONDUCTANCE.match(w)]))
             for rel, words in sets.items()}
    jobs = {}
    for rel, pair in lines.items():
        for tag, line in zip(("as_written", "kit_gmin"), pair):
            if line not in jobs:
                name = "%s_%s" % (key(rel), tag)
                jobs[line] = (lambda line=line, name=name:
                              br.run_deck(TEMPLATE, folder, name, header, netlist,
                                          subst={"* @options": line}))
    try:
        res = br.parallel(jobs, workers=2)
    except (br.BlockRunError, OSError) as e:
        fail(str(e))
    worst = None  # (shift, dvbe as written, dvbe at the kit's gmin)
    for rel, words in sets.items():
        (a, _), (b, _) = (res[line] for line in lines[rel])
        if "dvbe_mv" not in a or "dvbe_mv" not in b:
            fail("a run for %s printed no dvbe_mv" % rel)
        shift = (a["dvbe_mv"] / b["dvbe_mv"] - 1.0) * 100.0
        print("* %s: .options %s" % (rel, " ".join(words)))
        print("shift_pct_%s = %.5f" % (key(rel), shift))
        if worst is None or abs(shift) > abs(worst[0]):
            worst = (shift, a["dvbe_mv"], b["dvbe_mv"])
    print("dvbe_mv = %.6f" % worst[1])
    print("dvbe_kit_mv = %.6f" % worst[2])
    print("dvbe_shift_pct = %.5f" % worst[0])


if __name__ == "__main__":
    main()
