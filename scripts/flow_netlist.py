#!/usr/bin/env python3
"""flow_netlist.py: a routed gate-level Verilog netlist (the stock flow's 6_final.v) as a
SPICE subcircuit of the kit's standard cells, for the decks that simulate the logic.

    python3 scripts/flow_netlist.py NETLIST.v OUT.sp [--ports clk,rst_n,...] [--cells LIB.spice]
                                    [--no-include]

- The subcircuit has the module's name and its ports in the order given by --ports (default:
  the module's own order), then vdd and vss, which feed every cell's VDD and VSS.
- Each cell instance becomes X<instance> with its nets in the order of the cell's .subckt line
  in the kit's SPICE (--cells; default the kit's sg13g2_stdcell.spice under $PDK_ROOT).
- Cells whose subcircuit holds no device (fill, tap) are dropped; every cell with devices
  is kept (antenna diodes and tie cells too).
- The output starts with a .include of the cell file, its path expanded (--no-include leaves it
  to the deck).
- Anything outside the structural subset that the flow writes (module, port and wire
  declarations, assign of one net to another, cell instances with named pins) is an error, as
  are an unknown cell or pin, an open input pin and a net driven by two outputs of cells.
"""
import argparse
import os
import re
import sys
from pathlib import Path

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "Z", "L_HI", "L_LO", "GCLK", "SH"}
SUPPLY_PINS = {"VDD", "VSS"}
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "dantenna",
                 "dpantenna")
MOS_MODELS = DEVICE_MODELS[:4]


class NetlistError(Exception):
    pass


# ---- the kit's cell subcircuits: pin order and device counts
def read_cells(path):
    """{cell: (pins, n_devices, n_mos)} from a SPICE library of .subckt blocks."""
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    cur = None
    for line in lines:
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1]
            cells[cur] = [[t for t in tok[2:] if "=" not in t], 0, 0]
        elif key == ".ends":
            cur = None
        elif cur is not None and tok[0][0] in "XxMmDd":
            model = [t for t in tok[1:] if "=" not in t][-1]
            if model in DEVICE_MODELS:
                cells[cur][1] += 1
                cells[cur][2] += model in MOS_MODELS
    return {k: tuple(v) for k, v in cells.items()}


# ---- structural Verilog
TOKEN = re.compile(r"""\s*(?:
    (?P<esc>\\\S+)                      # escaped identifier, ends at white space
  | (?P<const>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<id>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<num>\d+)
  | (?P<punct>[().,;\[\]:={}])
)""", re.X)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    pos, out = 0, []
    text = text.rstrip()
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m or m.end() == pos:
            line = text.count("\n", 0, pos) + 1
            raise NetlistError(f"line {line}: cannot read {text[pos:pos + 20].strip()!r}")
        kind = m.lastgroup
        val = m.group(kind)
        if kind == "esc":
            kind, val = "id", val[1:]
        out.append((kind, val))
        pos = m.end()
    return out


class Parser:
    def __init__(self, toks):
        self.t = toks
        self.i = 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def take(self, want=None):
        if self.i >= len(self.t):
            raise NetlistError("unexpected end of the netlist")
        kind, val = self.t[self.i]
        if want is not None and val != want:
            raise NetlistError(f"expected {want!r}, found {val!r}")
        self.i += 1
        return kind, val

    def ident(self):
        kind, val = self.take()
        if kind != "id":
            raise NetlistError(f"expected a name, found {val!r}")
        return val

    def net_ref(self):
        """a net: name, name[bit], or a 1-bit constant; returns its name ('1'b0' kept)."""
        kind, val = self.peek()
        if kind == "const":
            self.take()
            if val.lower() in ("1'b0", "1'b1"):
                return val.lower()
            raise NetlistError(f"constant {val!r} on a one-bit pin")
        name = self.ident()
        if self.peek()[1] == "[":
            self.take("[")
            k, bit = self.take()
            if k != "num":
                raise NetlistError(f"bit select {bit!r} of {name}")
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def rng(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        k1, hi = self.take()
        self.take(":")
        k2, lo = self.take()
        self.take("]")
        if k1 != "num" or k2 != "num":
            raise NetlistError("a range that is not numeric")
        return int(hi), int(lo)


def parse_verilog(text):
    """Returns (module, ports in order, directions, aliases, instances)."""
    p = Parser(tokens(text))
    p.take("module")
    module = p.ident()
    order = []
    p.take("(")
    while p.peek()[1] != ")":
        order.append(p.ident())
        if p.peek()[1] == ",":
            p.take(",")
    p.take(")")
    p.take(";")
    dirs, wires, aliases, insts = {}, set(), [], []
    while True:
        kind, val = p.peek()
        if val is None:
            raise NetlistError("no endmodule")
        if val == "endmodule":
            p.take()
            break
        if val in ("input", "output", "inout", "wire"):
            p.take()
            r = p.rng()
            while True:
                name = p.ident()
                bits = [name] if r is None else [f"{name}[{b}]" for b in
                                                 range(min(r), max(r) + 1)]
                for b in bits:
                    if val == "wire":
                        wires.add(b)
                    else:
                        dirs[b] = val
                if p.peek()[1] == ",":
                    p.take(",")
                    continue
                p.take(";")
                break
        elif val == "assign":
            p.take()
            lhs = p.net_ref()
            p.take("=")
            rhs = p.net_ref()
            p.take(";")
            aliases.append((lhs, rhs))
        elif kind == "id":
            cell = p.ident()
            inst = p.ident()
            p.take("(")
            pins = {}
            while p.peek()[1] != ")":
                p.take(".")
                pin = p.ident()
                p.take("(")
                net = None if p.peek()[1] == ")" else p.net_ref()
                p.take(")")
                if pin in pins:
                    raise NetlistError(f"{inst}: pin {pin} connected twice")
                pins[pin] = net
                if p.peek()[1] == ",":
                    p.take(",")
                elif p.peek()[1] != ")":
                    raise NetlistError(f"{inst}: expected ',' or ')' after pin {pin}")
            p.take(")")
            p.take(";")
            insts.append((cell, inst, pins))
        else:
            raise NetlistError(f"unexpected {val!r}")
    if p.peek()[1] is not None:
        raise NetlistError(f"text after endmodule: {p.peek()[1]!r}")
    missing = [q for q in order if q not in dirs]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    known = set(dirs) | wires
    for cell, inst, pins in insts:
        for pin, net in pins.items():
            if net is not None and not net.startswith("1'b") and net not in known:
                raise NetlistError(f"{inst}.{pin}: undeclared net {net}")
    return module, order, dirs, aliases, insts


def spice_name(name, used):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    cand, k = base, 1
    while cand.lower() in used:
        cand = f"{base}_{k}"
        k += 1
    used.add(cand.lower())
    return cand


def convert(verilog, cells, ports=None, include=None, source="", generator=""):
    module, order, dirs, aliases, insts = parse_verilog(verilog)
    if ports is None:
        ports = order
    if sorted(ports) != sorted(order):
        raise NetlistError(f"--ports {','.join(ports)} differ from the module's ports "
                           f"{','.join(order)}")
    # assign a = b: one net (a port keeps its name)
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    for a, b in aliases:
        ra, rb = find(a), find(b)
        if ra == rb:
            continue
        if ra in dirs and rb in dirs:
            raise NetlistError(f"assign joins two ports, {a} and {b}: not a subcircuit net")
        if ra in dirs or rb.startswith("1'b"):
            parent[rb] = ra
        else:
            parent[ra] = rb

    used = {p.lower() for p in ports} | {"vdd", "vss"}
    names = {p: p for p in ports}
    names["1'b0"], names["1'b1"] = "vss", "vdd"

    def net(n):
        n = find(n)
        if n not in names:
            names[n] = spice_name(n, used)
        return names[n]

    lines, n_cells, n_mos, dropped = [], 0, 0, 0
    drivers = {}
    inst_used = set()
    for cell, inst, pins in insts:
        if cell not in cells:
            raise NetlistError(f"{inst}: cell {cell} not in the cell library")
        cpins, n_dev, mos = cells[cell]
        unknown = set(pins) - set(cpins)
        if unknown:
            raise NetlistError(f"{inst}: {cell} has no pin {', '.join(sorted(unknown))}")
        if n_dev == 0:
            if any(v is not None for k, v in pins.items() if k not in SUPPLY_PINS):
                raise NetlistError(f"{inst}: {cell} has no devices but signal connections")
            dropped += 1
            continue
        conn = []
        for pin in cpins:
            if pin == "VDD":
                conn.append("vdd")
            elif pin == "VSS":
                conn.append("vss")
            elif pins.get(pin) is None:
                if pin not in OUTPUT_PINS:
                    raise NetlistError(f"{inst}: input pin {pin} of {cell} left open")
                conn.append(spice_name(f"nc_{inst}_{pin}", used))
            else:
                n = net(pins[pin])
                if pin in OUTPUT_PINS:
                    if n in drivers:
                        raise NetlistError(f"net {pins[pin]} driven by {drivers[n]} and {inst}")
                    drivers[n] = inst
                conn.append(n)
        lines.append(f"X{spice_name(inst, inst_used)} {' '.join(conn)} {cell}")
        n_cells += 1
        n_mos += mos
    for p in ports:
        if dirs[p] == "output" and find(p) == p and p not in drivers:
            raise NetlistError(f"output port {p} is driven by no cell")
    head = [f"* {module}: GENERATED by {generator or 'scripts/flow_netlist.py'} from "
            f"{source or 'a gate-level netlist'}; do not edit.",
            f"* The routed netlist as the kit's standard cells: {n_cells} cells, {n_mos} MOS "
            f"({dropped} cells without devices dropped).",
            "* Ports: " + " ".join(ports) + " vdd vss"]
    if include:
        head.append(f".include {include}")
    out = head + [f".subckt {module} {' '.join(ports)} vdd vss"] + lines + [f".ends {module}", ""]
    return "\n".join(out), n_cells, n_mos


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("netlist")
    ap.add_argument("out")
    ap.add_argument("--ports", help="port order, comma-separated (default: the module's)")
    ap.add_argument("--cells", help="the cells' SPICE (default: the kit's sg13g2_stdcell.spice)")
    ap.add_argument("--no-include", action="store_true",
                    help="leave the cells' .include to the deck")
    a = ap.parse_args(argv)
    cells_path = a.cells
    if cells_path is None:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            print("flow_netlist: PDK_ROOT is not set", file=sys.stderr)
            return 1
        cells_path = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                                  "sg13g2_stdcell.spice")
    cells_path = os.path.abspath(cells_path)
    try:
        cells = read_cells(cells_path)
        text, n_cells, n_mos = convert(
            Path(a.netlist).read_text(), cells,
            ports=a.ports.split(",") if a.ports else None,
            include=None if a.no_include else cells_path,
            source=a.netlist, generator="scripts/flow_netlist.py")
    except (NetlistError, OSError) as e:
        print(f"flow_netlist: {a.netlist}: {e}", file=sys.stderr)
        return 1
    Path(a.out).write_text(text)
    print(f"flow_netlist: {a.out}: {n_cells} cells, {n_mos} MOS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
