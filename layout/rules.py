# ---------------------------------------------------------------------------
# rules.py  Latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------
import argparse
import math
import sys

import klayout.db as db

LAYERS = {
    "Activ":     (1, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# layer: (width above, run above, space), narrowest rule first
WIDE_RULES = {
    "Metal1":    [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "Metal2":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal3":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5":    [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.00, 50.0, 5.00)],
}

TIE_REACH = 20.0        # LU.b, um
CIRCLE_POINTS = 256
FIGURE_NAMES = {"Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4",
                "Metal5": "m5", "TopMetal2": "tm2"}


class RuleError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------
def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:  # KLayout raises RuntimeError with the reader's text
        raise RuleError(f"can not read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"no cell {cell_name} in {path}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, name, required):
    index = layout.find_layer(*LAYERS[name])
    shapes = None if index is None else db.Region(cell.begin_shapes_rec(index))
    if shapes is None or shapes.is_empty():
        if required:
            raise RuleError(f"layer {name} {LAYERS[name]} is absent")
        return db.Region()
    shapes.merge()
    return shapes


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------
def disc(radius_dbu):
    """Polygon holding the circle of the given radius, corners outside it."""
    outer = radius_dbu / math.cos(math.pi / CIRCLE_POINTS)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (i + 0.5) / CIRCLE_POINTS)),
                       round(outer * math.sin(2 * math.pi * (i + 0.5) / CIRCLE_POINTS)))
              for i in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, cell):
    """N+ area outside every well that lies farther than 20 um from a
    substrate tie (P+ active outside the wells)."""
    active = region(layout, cell, "Activ", True)
    psd = region(layout, cell, "pSD", True)
    nwell = region(layout, cell, "NWell", False)
    n_plus = active - psd - nwell
    ties = (active & psd) - nwell
    reach = ties.minkowski_sum(disc(TIE_REACH / layout.dbu)) if not ties.is_empty() else db.Region()
    far = (n_plus - reach).merged()
    return far.count()


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
def wide_space(metal, width, run, space, dbu):
    """Facing edges closer than the space with a parallel run above the run,
    where the run lies along a part of the metal wider than the width."""
    half = int(round(width / 2 / dbu))
    wide = (metal.sized(-half).sized(half) & metal).merged()
    if wide.is_empty():
        return 0
    sides = wide.edges() & metal.edges()
    pairs = metal.space_check(int(round(space / dbu)), False, db.Metrics.Projection,
                              None, int(round(run / dbu)))
    count = 0
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            along = db.Edges([edge]) & sides
            if along.length() * dbu > run + 1e-9:
                count += 1
                break
    return count


def check_netlist(path, cell):
    """The GDS must be the layout of the netlist being signed off."""
    try:
        with open(path) as netlist:
            names = [line.split()[1].lower() for line in netlist
                     if line.lower().startswith(".subckt") and len(line.split()) > 1]
    except OSError as error:
        raise RuleError(f"can not read netlist {path}: {error}")
    if cell.name.lower() not in names:
        raise RuleError(f"netlist {path} holds no subcircuit {cell.name}")


def measure(path, cell_name, metals, netlist=""):
    layout, cell = load(path, cell_name)
    if netlist:
        check_netlist(netlist, cell)
    figures = {"lu_b_violations": lu_b(layout, cell)}
    total = 0
    for name in metals:
        metal = region(layout, cell, name, True)
        for number, (width, run, space) in enumerate(WIDE_RULES[name]):
            count = wide_space(metal, width, run, space, layout.dbu)
            label = "space" if number == 0 else "wide_space"
            figures[f"{FIGURE_NAMES[name]}_{label}_violations"] = count
            total += count
    figures["wide_space_violations"] = total
    return figures


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    parser.add_argument("--netlist", default="", help="extracted netlist that must hold the cell")
    parser.add_argument("--metals", default=",".join(WIDE_RULES),
                        help="metal layers to measure, each must be drawn")
    args = parser.parse_args()
    metals = [name for name in args.metals.split(",") if name]
    unknown = [name for name in metals if name not in WIDE_RULES]
    if unknown or not metals:
        print(f"ERROR: unknown metal layers {unknown}", file=sys.stderr)
        return 2
    try:
        figures = measure(args.gds, args.cell, metals, args.netlist)
    except RuleError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
