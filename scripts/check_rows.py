# ==============================================================================
# check_rows.py  Metal spacing between cells of stacked rows
# ==============================================================================

# usage: check_rows.py --rules TECH.json --height UM FILE.gds...
# Exit 0 on a pass, 1 on a violation and 2 on an input that cannot be read.

import argparse
import json
import sys
import klayout.db as db

# GDS layers
LAYERS = [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)), ("Metal5", (67, 0))]

# kit rule keys: space, wide-line space, wide-line width, run length
RULE_KEYS = ("Mn_b", "Mn_e", "Mn_e_w", "Mn_e_cr")

EDGES = ("lower", "upper")


class InputError(Exception):
    pass


def nm(value_um):
    return int(round(value_um * 1000.0))


def text(value):
    return "-" if value is None else f"{value / 1000.0:.3f}"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def read_rules(path):
    try:
        with open(path) as channel:
            data = json.load(channel)
    except (OSError, ValueError) as error:
        raise InputError(f"{path}: {error}")
    table = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(table, dict):
        raise InputError(f"{path}: no drc_rules table")
    rules = {}
    for key in RULE_KEYS:
        try:
            value = float(table[key])
        except (KeyError, TypeError, ValueError):
            raise InputError(f"{path}: no number for {key}")
        if value <= 0:
            raise InputError(f"{path}: {key} is {value}")
        rules[key] = nm(value)
    return rules


def read_cell(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


# ------------------------------------------------------------------------------
# Figures of one cell
# ------------------------------------------------------------------------------

# least distance from the edge of the pieces in the band, in nm; with LONGER
# given, only pieces whose x extent exceeds it count
def least(pieces, edge, height, dbu, longer=None):
    best = None
    for polygon in pieces.each():
        box = polygon.bbox()
        if longer is not None and nm(box.width() * dbu) <= longer:
            continue
        distance = nm((box.bottom if edge == "lower" else height - box.top) * dbu)
        if best is None or distance < best:
            best = distance
    return best


# Shapes farther from the edge than Mn.e can meet no rule across it. The band
# also reaches Mn.e beyond the edge, so that a shape crossing it is seen.
def cell_figures(path, rules, height_nm):
    layout, top = read_cell(path)
    dbu = layout.dbu
    height = int(round(height_nm / 1000.0 / dbu))
    reach = int(round(rules["Mn_e"] / 1000.0 / dbu))
    half_wide = int(round(rules["Mn_e_w"] / 2000.0 / dbu))
    frame = top.bbox()
    figures = []
    for name, (layer, datatype) in LAYERS:
        index = layout.find_layer(layer, datatype)
        shapes = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        shapes.merge()
        wide = shapes.sized(-half_wide).sized(half_wide)
        for edge in EDGES:
            y1, y2 = (-reach, reach) if edge == "lower" else (height - reach, height + reach)
            band = db.Region(db.Box(frame.left - 1, y1, frame.right + 1, y2))
            near = shapes & band
            near_wide = wide & band
            figures.append({
                "cell": top.name, "edge": edge, "layer": name,
                "any":  least(near, edge, height, dbu),
                "long": least(near, edge, height, dbu, rules["Mn_e_cr"]),
                "wide": least(near_wide, edge, height, dbu, rules["Mn_e_cr"]),
            })
    return figures


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# entry with the least figure of a kind, ties broken by cell and edge
def worst(entries, kind):
    found = [entry for entry in entries if entry[kind] is not None]
    if not found:
        return None
    return min(found, key=lambda entry: (entry[kind], entry["cell"], EDGES.index(entry["edge"])))


# Any edge can face any edge, itself included, at any x offset, because a
# cell may sit above or below any other and either may be flipped about x.
# Metal1 is left out, because the rails run across the edge.
def judge(figures, rules):
    lines = []
    failed = False
    for name, _ in LAYERS:
        entries = [entry for entry in figures if entry["layer"] == name]
        reach = text(rules["Mn_e"])
        checks = (
            ("Mn.b", rules["Mn_b"], worst(entries, "any"), "any", worst(entries, "any"), "any",
             f"no shape within {reach} um of an edge"),
            ("Mn.e", rules["Mn_e"], worst(entries, "wide"), "wide", worst(entries, "long"), "long",
             f"no line wider than {text(rules['Mn_e_w'])} um and longer than "
             f"{text(rules['Mn_e_cr'])} um within {reach} um of an edge"),
        )
        for rule, limit, first, first_kind, second, second_kind, none in checks:
            if first is None or second is None:
                lines.append(f"{rule:<5} {name:<7} {text(limit)}  {none}  pass")
                continue
            space = first[first_kind] + second[second_kind]
            verdict = "pass" if space >= limit else "FAIL"
            failed = failed or space < limit
            pair = (f"{first['cell']} {first['edge']} {first_kind} {text(first[first_kind])} + "
                    f"{second['cell']} {second['edge']} {second_kind} {text(second[second_kind])}")
            lines.append(f"{rule:<5} {name:<7} {text(limit)}  {pair}  {text(space)}  {verdict}")
    return lines, failed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="check_rows.py")
    parser.add_argument("--rules", required=True)
    parser.add_argument("--height", required=True, type=float)
    parser.add_argument("files", nargs="*")
    options = parser.parse_args(argv)

    try:
        if not options.files:
            raise InputError("no layout given")
        if options.height <= 0:
            raise InputError(f"height {options.height} um")
        rules = read_rules(options.rules)
        height_nm = nm(options.height)
        figures = []
        for path in options.files:
            figures += cell_figures(path, rules, height_nm)
    except InputError as error:
        print(f"check_rows: {error}")
        print("rows: ERROR")
        return 2

    print(f"rows: {len(options.files)} cells in rows of {text(height_nm)} um, every pair and flip")
    print(f"{'cell':<12} {'edge':<6} {'layer':<7} {'any':>6} {'long':>6} {'wide':>6}")
    for entry in figures:
        print(f"{entry['cell']:<12} {entry['edge']:<6} {entry['layer']:<7} "
              f"{text(entry['any']):>6} {text(entry['long']):>6} {text(entry['wide']):>6}")
    lines, failed = judge(figures, rules)
    for line in lines:
        print(line)
    print("rows: FAIL" if failed else "rows: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
