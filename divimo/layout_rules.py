import math
import os
import sys

import klayout.db as db

from .errors import MeasurementError
from .report import print_figures

# layers as the kit's DRC deck reads them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# rule, layer, wider than, run above, least space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]

# neighbours are searched up to this far beyond the required space
REACH_UM = 1.0

# largest error of the tie distance, from the polygon standing in for the disk, in database units
POLYGON_ERROR = 3

GDS_HEADER = b"\x00\x06\x00\x02"


def load(path, name):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise MeasurementError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasurementError(f"{path}: unreadable GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise MeasurementError(f"{path}: no cell {name}")
    return layout, cell


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def grown(region, radius, sides):
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                                round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)])

    # the sum with each edge in turn, because the sum with a whole hollow polygon takes seconds
    result = region.dup()
    for edge in region.edges().each():
        result.insert(disk.minkowski_sum(edge, False))
    result.merge()
    return result


def far_distance(areas, ties):
    """Largest distance from a point of areas to the nearest tie, in database units.

    The ties are grown by a regular polygon inscribed in a circle of the trial radius,
    and the radius is bisected until the areas are just covered. The polygon has enough
    sides that it lies within POLYGON_ERROR of the circle at the largest radius tried.
    """
    box = areas.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) * 1.01) + 10
    sides = max(16, math.ceil(math.pi / math.acos(1 - POLYGON_ERROR / high)))
    if not (areas - grown(ties, high, sides)).is_empty():
        raise MeasurementError("the grown ties do not cover the N+ areas at the largest radius")

    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if (areas - grown(ties, middle, sides)).is_empty():
            high = middle
        else:
            low = middle

    left = areas - grown(ties, low, sides)
    if left.is_empty():
        raise MeasurementError("the tie distance bisection lost its farthest point")
    return high, left.bbox().center()


def tie_distance(layout, cell):
    dbu = layout.dbu

    def layer(numbers):
        return polygons(layout, cell, numbers)

    # derivations of the kit's deck, with the tie also needing a contact
    chip = db.Region(cell.bbox())
    digisub = layer(DIGISUB)
    digisub_gap = digisub - digisub.sized(-round(0.001 / dbu))
    pwell = chip - layer(PWELL_BLOCK) - layer(NWELL) - digisub_gap
    activ = layer(ACTIV)
    psd = layer(PSD)
    nactiv = activ - (psd + layer(NSD_BLOCK))
    ptap = (activ & psd) & pwell
    areas = nactiv & pwell
    ties = ptap.interacting(layer(CONT))

    if areas.is_empty():
        raise MeasurementError(f"cell {cell.name} has no N+ area outside NWell, so it has no tie distance")
    if ties.is_empty():
        raise MeasurementError(f"cell {cell.name} has no contacted substrate tie, so its N+ areas have no tie distance")

    distance, worst = far_distance(areas, ties)
    return {
        "tie_distance_um": distance * dbu,
        "tie_worst_x_um": worst.x * dbu,
        "tie_worst_y_um": worst.y * dbu,
        "nplus_areas": areas.count(),
        "substrate_ties": ties.count(),
    }


def wide_space_margin(layout, cell):
    dbu = layout.dbu
    worst = None
    wide_lines = 0
    cases = 0
    for rule, numbers, width, run, space in WIDE_RULES:
        metal = polygons(layout, cell, numbers)
        if metal.is_empty():
            continue
        source = metal - polygons(layout, cell, IND) if rule.startswith("TM2") else metal
        half = round(width / 2 / dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        if rule.endswith(".e") or rule.startswith("TM2"):
            wide_lines += wide.count()

        # pairs come from the layer's own space check and are kept where one edge runs along a
        # wide line, because metal against the wide lines (the kit's form) misses two facing
        # wide lines when the far line's edge shields the pair
        window = round((space + REACH_UM) / dbu)
        least_run = round(run / dbu) + 1
        borders = wide.edges()
        pairs = metal.space_check(window, False, db.Region.Euclidian, None, least_run, None)
        for pair in pairs.each():
            along = max((db.Edges([edge]) & borders).length() for edge in (pair.first, pair.second))
            if along < least_run:
                continue
            cases += 1
            margin = pair.distance() * dbu - space
            if worst is None or margin < worst[0]:
                worst = (margin, pair.bbox().center())

    figures = {"wide_lines": wide_lines, "wide_space_cases": cases}
    if worst is None:
        # no wide line has a neighbour inside the window, so the window's own margin is printed
        figures["wide_space_margin_um"] = REACH_UM
    else:
        figures["wide_space_margin_um"] = round(worst[0], 6)
        figures["wide_space_worst_x_um"] = worst[1].x * dbu
        figures["wide_space_worst_y_um"] = worst[1].y * dbu
    return figures


def netlist_ports(path, name):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise MeasurementError(f"{path}: no subcircuit {name}")


def check_ports(layout, cell, netlist):
    labels = {shape.text_string.lower() for layer in layout.layer_indexes()
              for shape in cell.shapes(layer).each(db.Shapes.STexts)}
    missing = [port for port in netlist_ports(netlist, cell.name) if port.lower() not in labels]
    if missing:
        raise MeasurementError(f"cell {cell.name} has no label for {', '.join(missing)}, so it is not the cell of {netlist}")


def measure(path, name, netlist=None):
    layout, cell = load(path, name)
    if netlist is not None:
        check_ports(layout, cell, netlist)
    ties = tie_distance(layout, cell)
    spaces = wide_space_margin(layout, cell)
    figures = {"tie_distance_um": ties.pop("tie_distance_um"),
               "wide_space_margin_um": spaces.pop("wide_space_margin_um")}
    figures.update(ties)
    figures.update(spaces)
    return figures


def main(arguments):
    # the optional netlist is the same cell's extraction, and its ports must be labelled in the GDS
    if len(arguments) not in (2, 3):
        print("usage: python3 -m divimo.layout_rules GDS CELL [NETLIST]", file=sys.stderr)
        return 2
    try:
        print_figures(measure(*arguments))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
