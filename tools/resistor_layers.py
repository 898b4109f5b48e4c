import argparse
import re

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# Magic names a generated resistor after its device, as in rhigh_QQT9T2.
ADDED = {"rhigh": [EXTBLOCK, NSD], "rppd": [EXTBLOCK]}
DEVICE = re.compile(r"^(rhigh|rppd)(_|$)")

ENCLOSURE_UM = 0.18  # the pSD that Magic draws around the same poly
MERGE_UM = 0.155  # joins neighbouring resistors of an array, as Magic does for its own implants


def resistor_area(layout, cell):
    bodies = db.Region(cell.shapes(layout.layer(*POLYRES)))
    heads = db.Region(cell.shapes(layout.layer(*POLY))).interacting(bodies)
    grow = round(ENCLOSURE_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    return (bodies + heads).merged().sized(grow).sized(merge).sized(-merge)


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    changed = 0
    for cell in layout.each_cell():
        match = DEVICE.match(cell.name)
        if not match:
            continue
        area = resistor_area(layout, cell)
        if area.is_empty():
            continue
        for layer in ADDED[match.group(1)]:
            shapes = cell.shapes(layout.layer(*layer))
            merged = (db.Region(shapes) + area).merged()
            shapes.clear()
            shapes.insert(merged)
        changed += 1
    if changed:
        layout.write(path)
    print(f"{path}: resistor layers added in {changed} cells")


def main():
    parser = argparse.ArgumentParser(
        description="Add EXTBlock, and nSD on rhigh, to the resistor cells of a GDS written by Magic.")
    parser.add_argument("gds", help="GDS file, rewritten in place")
    add_layers(parser.parse_args().gds)


if __name__ == "__main__":
    main()
