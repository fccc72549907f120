#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# render_layout.py: PNG picture of a drawn cell's GDS
# ---------------------------------------------------------------------------
"""Render a GDS with the kit's layer colours: render_layout.py CELL.gds CELL.png [WIDTH]."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: render_layout.py CELL.gds CELL.png [WIDTH]", file=sys.stderr)
        return 2
    source, target = argv[0], argv[1]
    width = int(argv[2]) if len(argv) == 3 else 800
    properties = os.path.expandvars(LAYER_PROPERTIES)
    for path in (source, properties):
        if not os.path.isfile(path):
            print(f"render_layout: no file {path}", file=sys.stderr)
            return 2

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # picture keeps the cell's aspect ratio
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        print(f"render_layout: {source} has an empty top cell", file=sys.stderr)
        return 2
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
