"""Add EXTBlock (111/0) to every rppd in a GDS file, in place.

Magic writes rppd without EXTBlock, which the kit's DRC and LVS decks need to see the resistor.
The shape follows the kit's rppd PCell: the poly of body and heads grown by the pSD enclosure,
joined with the SalBlock over the body.
"""

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# pSD enclosure of the resistor poly (Rppd.b), also its EXTBlock enclosure (Rppd.d)
ENCLOSURE_UM = 0.18


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def extblock(layout, cell):
    poly = flat(layout, cell, GATPOLY) + flat(layout, cell, POLYRES)
    poly.merge()
    salblock = flat(layout, cell, SALBLOCK)

    # an rppd body is poly under pSD and SalBlock, and no nSD (that would be rhigh)
    body = (poly & flat(layout, cell, PSD) & salblock).not_interacting(flat(layout, cell, NSD))
    body = body.interacting(flat(layout, cell, POLYRES))
    if body.is_empty():
        return db.Region(), 0

    grow = int(round(ENCLOSURE_UM / layout.dbu))
    resistors = poly.interacting(body)
    wanted = resistors.sized(grow) + salblock.interacting(body)
    wanted.merge()
    return wanted - flat(layout, cell, EXTBLOCK), resistors.count()


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py FILE.gds", file=sys.stderr)
        return 2
    path = argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print(f"extblock: cannot read {path}: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if not tops:
        print(f"extblock: {path} holds no cell", file=sys.stderr)
        return 1

    layer = layout.layer(*EXTBLOCK)
    total = 0
    changed = False
    for top in tops:
        added, count = extblock(layout, top)
        if not added.is_empty():
            top.shapes(layer).insert(added)
            changed = True
        total += count

    if changed:
        layout.write(path)
    print(f"extblock: {total} rppd in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
