#!/usr/bin/env python3
"""Render the drawn core blocks from build/layout into one PNG, side by side, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GAP = 20.0  # um between blocks


def main(target, sources):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("gersc_core")
    x = 0.0
    for source in sources:
        block = db.Layout()
        block.read(source)
        cell = block.top_cell()
        box = cell.dbbox()
        copy = core.create_cell(cell.name)
        copy.copy_tree(cell)
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    merged = target + ".gds"
    core.write(merged)
    view = lay.LayoutView()
    view.load_layout(merged, 0)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1600, 900)
    os.remove(merged)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: plot_layout.py OUT.png BLOCK.gds [BLOCK.gds ...]", file=sys.stderr)
        sys.exit(2)
    main(sys.argv[1], sys.argv[2:])
