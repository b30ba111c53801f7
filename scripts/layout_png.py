#!/usr/bin/env python3
"""Draw a small PNG of a cell's GDS with the kit's layer colours (sg13g2.lyp), for the docs.

Usage: $PYTHON_EXE scripts/layout_png.py build/gds/CELL.gds doc/layout/CELL.png [WIDTH]
`make pictures` runs it for every drawn cell. Fails on a missing or unreadable GDS.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) < 3:
        sys.exit("usage: layout_png.py GDS PNG [WIDTH]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 640
    if not os.path.isfile(gds):
        sys.exit("layout_png: no file " + gds)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    if box.empty():
        sys.exit("layout_png: the top cell of %s is empty" % gds)
    height = max(120, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, width, height)
    print("layout_png: %s -> %s (%d x %d px, cell %.1f x %.1f um)"
          % (gds, png, width, height, box.width(), box.height()))


if __name__ == "__main__":
    main()
