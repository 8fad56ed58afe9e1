# ==============================================================================
# gds_case.py  GDS cells for the stacked-row cases
# ==============================================================================

# usage: gds_case.py CASE.txt OUT.gds; the cell is named after CASE

import os
import sys
import klayout.db as db

# GDS layers
LAYERS = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def main(case, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(os.path.splitext(os.path.basename(case))[0])
    with open(case) as channel:
        for number, line in enumerate(channel, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 5 or words[0] not in LAYERS:
                sys.exit(f"gds_case: {case} line {number}: '{line.strip()}'")
            x1, y1, x2, y2 = (float(word) for word in words[1:])
            top.shapes(layout.layer(*LAYERS[words[0]])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_case.py CASE.txt OUT.gds")
    sys.exit(main(sys.argv[1], sys.argv[2]))
