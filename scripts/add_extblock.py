# ==============================================================================
# add_extblock.py  EXTBlock over every rppd of a GDS file
# ==============================================================================

import sys
import klayout.db as db

# GDS layers
GATPOLY  = (5, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# Magic writes rppd without EXTBlock. The shape added is the one drawn in the
# kit's rppd cell, the resistor's GatPoly (body and heads) grown by 0.18 um and
# joined with its SalBlock.
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    index = {name: layout.layer(*name) for name in (GATPOLY, SALBLOCK, EXTBLOCK, POLYRES)}

    def region(name):
        return db.Region(top.begin_shapes_rec(index[name])).merged()

    bodies = region(POLYRES)
    if bodies.is_empty():
        print(f"add_extblock: {path}: no rppd, nothing added")
        return 0

    # resistor poly grown, plus SalBlock
    grow = int(round(GROW_UM / layout.dbu))
    poly = region(GATPOLY)
    resistor_poly = (poly.interacting(bodies) + bodies).merged()
    block = resistor_poly.sized(grow) + region(SALBLOCK).interacting(bodies)
    block = (block + region(EXTBLOCK)).merged()

    top.shapes(index[EXTBLOCK]).clear()
    top.shapes(index[EXTBLOCK]).insert(block)
    layout.write(path)
    print(f"add_extblock: {path}: {bodies.count()} rppd bodies, {block.count()} EXTBlock shapes")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: add_extblock.py FILE.gds")
    sys.exit(main(sys.argv[1]))
