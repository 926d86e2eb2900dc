"""Copy a GDS written by Magic, with EXTBlock (111/0) added over every rppd body.

Magic's IHP GDS output leaves EXTBlock out of rppd, and without it no resistor is read back
from the GDS. We draw it as the kit's PCell does: the resistor poly (its body on PolyRes and
its heads on GatPoly), grown by 0.18 um, in the cell that holds the resistor.
"""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    sal = layout.layer(*SALBLOCK)
    ext = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        blocks = db.Region(cell.shapes(sal))
        if blocks.is_empty():
            continue
        bodies = (db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))).interacting(blocks)
        if bodies.is_empty():
            continue
        cell.shapes(ext).insert(bodies.sized(grow).merged())
        count += 1
    if count == 0:
        raise SystemExit(f"{source}: no rppd body found")
    layout.write(target)
    print(f"{target}: EXTBlock added in {count} cell(s)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py MAGIC.gds LAYOUT.gds")
    add_extblock(sys.argv[1], sys.argv[2])
