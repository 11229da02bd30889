"""Adds EXTBlock over the rppd resistors of a GDS that Magic wrote, in the cells that draw them."""

import sys

import klayout.db as db

HEATRES, POLY, EXTBLOCK = (52, 0), (5, 0), (111, 0)


def add_blocks(path):
    layout = db.Layout()
    layout.read(path)
    marker, poly = layout.layer(*HEATRES), layout.layer(*POLY)
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        # The body with its contact heads, enclosed by 0.18 um (Rppd.d)
        heads = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
        grown = heads.merged().sized(int(round(0.18 / layout.dbu)))
        cell.shapes(block).insert(grown.merged())
        count += 1
    layout.write(path)
    print(f"{path}: EXTBlock added in {count} cells")


if __name__ == "__main__":
    for path in sys.argv[1:]:
        add_blocks(path)
