# ==============================================================================
# gds_case.py  GDS inputs and readings for the EXTBlock cases
# ==============================================================================

# usage: gds_case.py kit|two|none OUT.gds, or gds_case.py boxes|kit-xor FILE.gds

import os
import sys
import klayout.db as db

# GDS layers
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("gds_case: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")
    if not os.path.isfile(path):
        sys.exit(f"gds_case: {path} does not exist")
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell("rppd"):
        sys.exit(f"gds_case: {path} has no cell rppd")
    return layout


def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


# rppd body from (0, 0) to (w, l), with heads and SalBlock
def resistor(cell, layout, w, l):
    box(cell, layout, POLYRES,  0.0, 0.0, w, l)
    box(cell, layout, GATPOLY,  0.0, -0.43, w, l + 0.43)
    box(cell, layout, SALBLOCK, -0.2, 0.0, w + 0.2, l)
    for y in (-0.36, l + 0.20):
        box(cell, layout, CONT,   0.07, y, w - 0.07, y + 0.16)
        box(cell, layout, METAL1, 0.02, y - 0.05, w - 0.02, y + 0.21)


# MOS gate, not a resistor
def gate(cell, layout, x, y):
    box(cell, layout, ACTIV,   x - 0.3, y + 0.2, x + 0.43, y + 0.8)
    box(cell, layout, GATPOLY, x, y, x + 0.13, y + 1.0)


def draw(kind, out):
    layout = db.Layout()
    layout.dbu = 0.001

    if kind == "kit":
        kit = kit_library()
        top = layout.create_cell("rppd")
        top.copy_tree(kit.cell("rppd"))
        top.shapes(layout.layer(*EXTBLOCK)).clear()

    elif kind == "two":
        top = layout.create_cell("TWO_RPPD")
        resistor(top, layout, 0.5, 2.0)
        other = layout.create_cell("RPPD_B")
        resistor(other, layout, 1.0, 0.5)
        top.insert(db.DCellInstArray(other.cell_index(), db.DTrans(5.0, 1.0)))
        gate(top, layout, 10.0, 0.0)

    elif kind == "none":
        top = layout.create_cell("NO_RPPD")
        gate(top, layout, 0.0, 0.0)
        box(top, layout, SALBLOCK, 2.0, 0.0, 3.0, 1.0)
        box(top, layout, METAL1,   0.0, 2.0, 3.0, 2.5)

    else:
        sys.exit(f"gds_case: no case {kind}")
    layout.write(out)


def extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*EXTBLOCK))).merged()
    return layout, region


# EXTBlock bounding boxes in um
def boxes(path):
    layout, region = extblock(path)
    rows = []
    for polygon in region.each():
        b = polygon.bbox().to_dtype(layout.dbu)
        rows.append(f"{b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}")
    for row in sorted(rows):
        print(row)


# XOR against the kit's EXTBlock
def kit_xor(path):
    layout, region = extblock(path)
    kit = kit_library()
    cell = kit.cell("rppd")
    drawn = db.Region(cell.begin_shapes_rec(kit.layer(*EXTBLOCK))).merged()
    if kit.dbu != layout.dbu:
        sys.exit(f"gds_case: database units {layout.dbu} and {kit.dbu} differ")
    print(f"xor {(region ^ drawn).count()} kit {drawn.count()}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_case.py kit|two|none OUT.gds, or boxes|kit-xor FILE.gds")
    command, path = sys.argv[1:]
    if command == "boxes":
        boxes(path)
    elif command == "kit-xor":
        kit_xor(path)
    else:
        draw(command, path)
