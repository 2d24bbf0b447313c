"""Add EXTBlock (111/0) over the rppd resistors of a GDS file, in place.

Magic writes IHP rppd without EXTBlock. It is drawn 0.18 um around the whole
poly of each resistor, contact heads included, with gaps under 0.31 um closed.

Usage: extblock.py GDS
"""

import os
import sys

import klayout.db as db

POLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def missing_blocks(layout, cell):
    """The EXTBlock that rppd resistors under cell still lack, in database units."""
    bodies = region(layout, cell, POLYRES).merged()
    bodies = bodies.inside(region(layout, cell, PSD).merged())
    # rhigh also carries nSD and is not handled here
    bodies = bodies.not_interacting(region(layout, cell, NSD))
    if bodies.is_empty():
        return bodies
    heads = region(layout, cell, POLY).interacting(bodies)
    poly = (bodies + heads).merged()
    enclosure = int(round(ENCLOSURE_UM / layout.dbu))
    half_space = int(round(SPACE_UM / 2 / layout.dbu))
    blocks = poly.sized(enclosure).sized(half_space).sized(-half_space)
    return blocks - region(layout, cell, EXTBLOCK)


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    path = argv[1]
    if not os.path.isfile(path):
        print(f"extblock: no such file: {path}", file=sys.stderr)
        return 1
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"extblock: cannot read {path}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if not tops:
        print(f"extblock: {path} holds no cell", file=sys.stderr)
        return 1

    added = 0
    for top in tops:
        blocks = missing_blocks(layout, top)
        if blocks.is_empty():
            continue
        top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
        added += blocks.count()
        print(f"extblock: {blocks.count()} EXTBlock polygons added to {top.name}")
    if added:
        layout.write(path)
    else:
        print(f"extblock: no rppd without EXTBlock in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
