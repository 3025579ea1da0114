#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
# (layer, datatype) as in the kit's sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]  # Metal1 to Metal5
TOPMETAL2 = (134, 0)

# LATCH-UP (LU.b)
TIE_REACH_UM = 20.0
DISC_POINTS = 256  # the growth disc falls short of a circle by 1.5 nm at 20 um

# WIDE-LINE SPACE
# rule, layers, line width above, parallel run above, min space (um)
WIDE_SPACE = (
    ("M1.e", METAL[:1], 0.30, 1.0, 0.22),
    ("Mn.e", METAL[1:], 0.39, 1.0, 0.24),
    ("M1.f/Mn.f", METAL, 10.0, 10.0, 0.60),
    ("TM2.bR", [TOPMETAL2], 5.0, 50.0, 5.0),
)
SEARCH_FACTOR = 2  # spaces are measured out to twice the rule, wider ones are not searched
NOT_FOUND = 1e3


class LayoutError(Exception):
    pass


def load(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: file not found")
    if path.stat().st_size == 0:
        raise LayoutError(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot be read as a layout ({error})") from None

    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path}: there is no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: the layout has no cell")
    if len(tops) > 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name the one to check")
    return layout, tops[0]


def shapes(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def to_dbu(cell, um):
    return round(um / cell.layout().dbu)


def grow(region, radius):
    """Region grown by a disc inscribed in a circle of radius (dbu)."""
    if radius == 0:
        return region
    corners = [db.Point(round(radius * math.cos(2 * math.pi * step / DISC_POINTS)),
                        round(radius * math.sin(2 * math.pi * step / DISC_POINTS)))
               for step in range(DISC_POINTS)]
    disc = db.Polygon(corners)

    # Sweeping the disc along every edge gives the same area as Region.minkowski_sum, some
    # fifty times faster on a tie ring with a hole.
    swept = db.Region([disc.minkowski_sum(edge, False) for edge in region.edges().each()])
    return (region + swept).merged()


def latchup(cell):
    """(farthest N+ point from a tie in um, N+ parts beyond the reach) for LU.b."""
    activ, psd = shapes(cell, ACTIV), shapes(cell, PSD)
    no_pwell = shapes(cell, NWELL) + shapes(cell, PWELL_BLOCK)
    nplus = activ - psd - shapes(cell, NSD_BLOCK) - no_pwell
    ties = (activ & psd) - no_pwell
    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return NOT_FOUND, nplus.count()

    # Every part out of reach counts. The kit's deck flags only N+ polygons that miss the grown
    # ties entirely, so it passes a long N+ area with one end near a tie.
    reach = to_dbu(cell, TIE_REACH_UM)
    violations = (nplus - grow(ties, reach)).count()

    # bisect on the growth that covers every N+ point, down to one database unit
    box = (nplus + ties).bbox()
    far = 2 * math.ceil(math.hypot(box.width(), box.height())) + 1
    low, high = (0, reach) if violations == 0 else (reach, far)
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grow(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return round(high * cell.layout().dbu, 6), violations


def wide_space(cell):
    """(smallest space beside a wide line in um, spaces under the rule)."""
    dbu = cell.layout().dbu
    inductor = shapes(cell, IND)
    smallest, violations = NOT_FOUND, 0
    for rule, layers, width, run, space in WIDE_SPACE:
        for layer in layers:
            metal = shapes(cell, layer)
            lines = metal - inductor if rule == "TM2.bR" else metal
            half = to_dbu(cell, width / 2)
            wide = lines.sized(-half).sized(half)

            # Shielding is off because the wide copy lies on its own line and would hide the
            # space between two wide lines. The kit's deck keeps it on and misses that case.
            pairs = metal.separation_check(wide, to_dbu(cell, SEARCH_FACTOR * space), False,
                                           db.Metrics.Projection, None, to_dbu(cell, run) + 1, None,
                                           False)
            for pair in pairs.each():
                smallest = min(smallest, round(pair.distance() * dbu, 6))

            # both lines of a wide pair report the same gap, so markers are merged before counting
            close = pairs.with_distance(0, to_dbu(cell, space), False)
            violations += close.polygons().merged().count()
    return smallest, violations


def netlist_cells(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: netlist not found")
    return {line.split()[1].lower() for line in path.read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def main(arguments):
    netlist = None
    if len(arguments) == 3 and arguments[1] == "--netlist":
        netlist, arguments = arguments[2], arguments[:1]
    if len(arguments) not in (1, 2):
        print("usage: rules.py GDS [TOPCELL | --netlist SPICE]", file=sys.stderr)
        return 2
    try:
        layout, cell = load(*arguments)  # the cell is valid only while its layout is held

        # with a netlist, the GDS must hold the very cell that the netlist defines
        if netlist is not None and cell.name.lower() not in netlist_cells(netlist):
            raise LayoutError(f"{netlist} defines no subcircuit {cell.name}, the top cell of {arguments[0]}")

        distance, far = latchup(cell)
        smallest, close = wide_space(cell)
    except LayoutError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 1

    figures = {"lub_max_distance_um": distance, "lub_violations": far,
               "wide_space_min_um": smallest, "wide_space_violations": close}
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
