"""Add EXTBlock (111/0) over every rppd in a GDS written by Magic.

Magic writes rppd without EXTBlock, and without it the kit's extraction sees no resistor
there. The kit's own rppd cell covers the same area with EXTBlock as with pSD and SalBlock,
so we do the same in each cell whose name starts with rppd_.
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    extblock = layout.layer(111, 0)
    marked = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        area = db.Region()
        for layer, datatype in ((14, 0), (28, 0)):
            area += db.Region(cell.shapes(layout.layer(layer, datatype)))
        if area.is_empty():
            sys.exit(f"{path}: {cell.name} has neither pSD nor SalBlock")
        cell.shapes(extblock).insert(area.bbox())
        marked += 1
    if marked == 0:
        sys.exit(f"{path}: no rppd cell found")
    layout.write(path)
    print(f"{path}: EXTBlock added to {marked} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
