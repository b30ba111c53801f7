"""Put selft=0 back on every npn13G2 of an extracted netlist (design review R17, design note 4).

Run:  python3 scripts/mend_selft.py IN.spice OUT.spice

The schematic runs the core's npn13G2 with selft=0: the kit's self-heating network stops the
chopped channel (design note 4). Magic's extraction writes each npn13G2 from its geometry with
nx only, so the kit's default selft=1 comes back. This writes a copy of IN in which every
instance of npn13G2 (any case, after joining '+' continuation lines) carries selft=0, any
selft it had taken out; every other line is copied as it is, but for the npn13G2 whose four
terminals are all on one net (the array's shorted dummies): those are left out, as LVS drops
them too. With every terminal on one node such a device adds nothing to any node's equation, so
the simulation is the same; each one left in cost the closed-loop decks a HICUM evaluation at
every step (32 of the core's 72; design note 69). It prints how many it mended and how many it
left out, and exits 1 when IN holds no npn13G2 that it keeps (nothing to mend is an error here,
not a pass), 2 when IN can't be read.
"""
import re
import sys

MODEL = "npn13g2"
SELFT = re.compile(r"\s+selft\s*=\s*\S+", re.IGNORECASE)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined onto the line they continue."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def is_npn(line):
    """An instance line (X...) whose subcircuit is npn13G2: the last token before the params."""
    tok = re.sub(r"\s*=\s*", "=", line).split()      # 'selft = 1' is one parameter
    if not tok or tok[0][0] not in "xX":
        return False
    names = [t for t in tok[1:] if "=" not in t]
    return bool(names) and names[-1].lower() == MODEL


def shorted(line):
    """True for an instance whose four terminals (collector, base, emitter, substrate) are one net."""
    tok = line.split()
    return len(tok) >= 5 and len(set(t.lower() for t in tok[1:5])) == 1


def mend(text):
    """(mended text, npn13G2 instances kept with selft=0, shorted npn13G2 left out)."""
    lines, n, dropped = [], 0, 0
    for line in logical_lines(text):
        if is_npn(line):
            if shorted(line):
                dropped += 1
                continue
            line = SELFT.sub("", line.rstrip()) + " selft=0"
            n += 1
        lines.append(line)
    return "\n".join(lines) + "\n", n, dropped


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: mend_selft.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as f:
            text = f.read()
    except OSError as e:
        print("mend_selft: %s" % e, file=sys.stderr)
        return 2
    out, n, dropped = mend(text)
    if n == 0:
        print("mend_selft: no npn13G2 in %s" % argv[1], file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.write(out)
    print("mend_selft: selft=0 on %d npn13G2 in %s; %d shorted npn13G2 left out"
          % (n, argv[2], dropped))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
