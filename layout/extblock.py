"""Add EXTBlock (111/0) over the body of every rppd cell of a GDS written by Magic.

The kit's own rppd cell covers its SalBlock and the pSD of its body and heads with
EXTBlock, so the same union is drawn here, leaving out the pSD of the guard ring."""

import sys

import klayout.db as db

SALBLOCK = (28, 0)
PSD = (14, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    salblock, psd, poly, extblock = (layout.layer(*spec) for spec in (SALBLOCK, PSD, GATPOLY, EXTBLOCK))
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        block = db.Region(cell.shapes(salblock))
        if block.is_empty():
            raise SystemExit(f"{cell.name}: no SalBlock to mark")
        implant = db.Region(cell.shapes(psd)).merged().interacting(db.Region(cell.shapes(poly)))
        cell.shapes(extblock).insert((block + implant).merged())
        count += 1
    layout.write(target)
    return count


if __name__ == "__main__":
    marked = add_extblock(sys.argv[1], sys.argv[2])
    print(f"EXTBlock over {marked} rppd bodies")
