"""Small drawing helpers shared by the cell scripts (layout/CELL.py), run by KLayout's Python
($PYTHON_EXE layout/CELL.py OUT.gds).

Each cell script places its own devices with the kit's PCells (library SG13_dev) and draws its
own wires through these few calls; nothing here places or routes on its own.
"""
import os
import sys

import klayout.db as pya

# the kit's PCell library registers itself on import; it imports 'pya', which is klayout.db here
sys.modules.setdefault("pya", pya)
_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(_KIT, "python"),
             os.path.join(_KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

# GDS layer numbers of IHP SG13G2 (the kit's sg13g2.map): drawing datatype 0, text 25
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14, "Via1": 19,
    "Metal2": 10, "Via2": 29, "Metal3": 30, "NWell": 31, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133,
    "TopMetal2": 134, "Substrate": 40,
}


class Cell:
    """One top cell in a fresh layout (technology sg13g2, 1 nm grid)."""

    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(name)
        self.name = name
        self.lib = pya.Library.library_by_name("SG13_dev")
        if self.lib is None:
            sys.exit("draw.py: the kit's PCell library SG13_dev did not load from " + _KIT)
        self._pcells = {}

    def layer(self, name, datatype=0):
        return self.ly.layer(LAYERS[name], datatype)

    def pcell(self, name, **params):
        """The kit's PCell NAME with PARAMS (strings such as '2u'), made once per parameter set."""
        key = (name, tuple(sorted(params.items())))
        if key not in self._pcells:
            decl = self.lib.layout().pcell_declaration(name)
            if decl is None:
                sys.exit("draw.py: no PCell %s in SG13_dev" % name)
            full = {p.name: p.default for p in decl.get_parameters()}
            unknown = set(params) - set(full)
            if unknown:
                sys.exit("draw.py: PCell %s has no parameter %s" % (name, sorted(unknown)))
            full.update(params)
            self._pcells[key] = self.ly.create_cell(name, "SG13_dev", full)
        return self._pcells[key]

    def place(self, cell, x, y, rot=0, mirror=False):
        """Place CELL with its origin at (x, y) um, turned ROT degrees; returns its box in um."""
        t = pya.DTrans(rot // 90, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), t))
        return cell.dbbox().transformed(t)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, bottom, top, cols=1, rows=1):
        """A via stack from metal BOTTOM to metal TOP centred on (x, y) um (the kit's via_stack)."""
        v = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows,
                       vt1_columns=cols, vt1_rows=rows, vt2_columns=cols, vt2_rows=rows)
        c = v.dbbox().center()
        return self.place(v, x - c.x, y - c.y)

    def label(self, metal, x, y, text):
        """A port label on metal's text layer (datatype 25), in the top cell."""
        self.top.shapes(self.layer(metal, 25)).insert(pya.DText(text, pya.DTrans(x, y)))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.ly.write(path)
