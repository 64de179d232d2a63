#!/usr/bin/env python3
"""LU.b and wide-metal spacing figures of an IHP SG13G2 layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# metal stack, and the cut below each metal
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# drawing, pin and text datatypes a net label may sit on
LABEL_DATATYPES = (0, 2, 25)

GROUND = "vss"
LATCHUP_REACH = 20.0

# figure, layer, rule, line wider than, run above, space (um)
WIDE_RULES = [
    ("metal1_wide", "Metal1", "M1.e", 0.3, 1.0, 0.22),
    ("metal1_very_wide", "Metal1", "M1.f", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"metal{number}_wide", f"Metal{number}", f"M{number}.e", 0.39, 1.0, 0.24),
        (f"metal{number}_very_wide", f"Metal{number}", f"M{number}.f", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("topmetal2_wide", "TopMetal2", "TM2.bR", 5.0, 50.0, 5.0))

# We look this many times the rule out, so a clean layout still reports its nearest neighbour.
SEARCH_FACTOR = 4


class CheckError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise CheckError(f"{path}: empty file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read layout ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def center(box, dbu):
    return box.center().x * dbu, box.center().y * dbu


# Ties joined to ground

def labels(layout, cell, metal, text):
    number = LAYERS[metal][0]
    points = []
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for item in cell.begin_shapes_rec(index).each():
            shape = item.shape()
            if shape.is_text() and shape.text_string == text:
                points.append(item.trans() * db.Point(shape.text_pos.x, shape.text_pos.y))
    return points


def spots(points):
    return db.Region([db.Box(point, point).enlarged(1, 1) for point in points])


def ground_contacts(layout, cell):
    # Magic joins every p-tap to the substrate node, so LVS passes a strip that no metal ties to
    # ground. We follow the metal from the ground labels through the vias instead.
    metals = [shapes(layout, cell, name).merged() for name in METALS]
    cuts = [shapes(layout, cell, name) for name in CUTS]
    marks = [labels(layout, cell, name, GROUND) for name in METALS]
    if not any(marks):
        raise CheckError(f"no label {GROUND} on any metal")

    first = next(index for index, points in enumerate(marks) if points)
    net = [db.Region() for _ in METALS]
    net[first] = metals[first].interacting(spots(marks[first][:1]))
    size = None
    while size != [region.count() for region in net]:
        size = [region.count() for region in net]
        for upper in range(1, len(METALS)):
            vias = cuts[upper].overlapping(net[upper - 1] + net[upper])
            net[upper - 1] = metals[upper - 1].interacting(net[upper - 1]) + metals[upper - 1].overlapping(vias)
            net[upper] = metals[upper].interacting(net[upper]) + metals[upper].overlapping(vias)

    # Two pieces labelled alike but joined only through the substrate are not one net.
    apart = [point for index, points in enumerate(marks) for point in points
             if net[index].interacting(spots([point])).is_empty()]
    if apart:
        where = ", ".join(f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})" for point in apart)
        raise CheckError(f"label {GROUND} at {where} um on metal not joined to the other {GROUND} labels")
    return cuts[0].overlapping(net[0])


# Latch-up reach

def disk(radius):
    # Inscribed polygon whose sagitta stays under half a database unit, so the reach is exact to the grid.
    count = max(16, math.ceil(math.pi / math.acos(1 - 0.5 / max(radius, 1))))
    angles = np.arange(count) * 2 * np.pi / count
    return np.round(radius * np.column_stack([np.cos(angles), np.sin(angles)])).astype(np.int64)


def convex_pieces(region):
    pieces = []
    for polygon in region.decompose_convex_to_region().each():
        points = np.array([(point.x, point.y) for point in polygon.each_point_hull()], np.int64)
        following = np.roll(points, -1, axis=0)
        if np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]) < 0:
            points = points[::-1]
        pieces.append(points)
    return pieces


def convex_sum(first, second):
    # Merge the edges of both counter-clockwise outlines by direction, from their lowest points.
    outline = []
    for points in (first, second):
        start = np.lexsort((points[:, 0], points[:, 1]))[0]
        points = np.roll(points, -start, axis=0)
        edges = np.roll(points, -1, axis=0) - points
        edges = edges[np.any(edges != 0, axis=1)]
        outline.append((points[0], edges))
    edges = np.concatenate([outline[0][1], outline[1][1]])
    order = np.argsort(np.arctan2(edges[:, 1], edges[:, 0]) % (2 * np.pi), kind="stable")
    corners = outline[0][0] + outline[1][0] + np.cumsum(edges[order], axis=0)
    return db.Polygon([db.Point(int(x), int(y)) for x, y in corners])


def uncovered(nplus, pieces, radius):
    # KLayout's own Minkowski sum is slow on tie rings, so we sum convex pieces of the ties here.
    circle = disk(radius)
    reach = db.Region()
    for piece in pieces:
        reach.insert(convex_sum(piece, circle))
    return nplus - reach


def latchup(nplus, ties, layout, cell):
    dbu = layout.dbu
    if nplus.is_empty():
        print("LU.b: no N+ active outside NWell")
        return []

    if ties.is_empty():
        print("LU.b: no substrate tie (p+ active outside NWell)")
    else:
        joined = ties.overlapping(ground_contacts(layout, cell))
        if joined.count() < ties.count():
            print(f"LU.b: {ties.count() - joined.count()} of {ties.count()} p+ areas outside NWell carry no "
                  f"contact joined to {GROUND} by metal and are not counted")
        if joined.is_empty():
            print(f"LU.b: no substrate tie joined to {GROUND} by metal")
        ties = joined

    if ties.is_empty():
        beyond = nplus
    else:
        pieces = convex_pieces(ties)
        beyond = uncovered(nplus, pieces, round(LATCHUP_REACH / dbu))

        # smallest covering radius
        extent = (nplus + ties).bbox()
        low, high = 0, math.ceil(math.hypot(extent.width(), extent.height())) + 2
        while high - low > 1:
            middle = (low + high) // 2
            if uncovered(nplus, pieces, middle).is_empty():
                high = middle
            else:
                low = middle
        print(f"lu_b_max_um = {high * dbu:.3f}")

    print(f"lu_b_beyond_um2 = {beyond.area() * dbu * dbu:.4f}")
    return [("Activ", "LU.b",
             f"N+ {polygon.area() * dbu * dbu:.4f} um2 beyond {LATCHUP_REACH:g} um of a substrate tie",
             center(polygon.bbox(), dbu))
            for polygon in beyond.each()]


# Wide-metal spacing

def clear_runs(pair, metal):
    # Only the stretches of the gap that no metal crosses count as a run.
    gap = pair.polygon(0)
    edge = pair.first
    direction = np.array([edge.dx(), edge.dy()], float)
    direction /= np.hypot(*direction)

    def span(polygon):
        points = np.array([(point.x, point.y) for point in polygon.each_point_hull()], float)
        along = points @ direction
        return along.min(), along.max()

    start, end = span(gap)
    runs = []
    nearby = db.Region([shape.polygon for shape in metal.each_overlapping(gap.bbox())])
    for low, high in sorted(span(polygon) for polygon in (nearby & db.Region(gap)).each()):
        if low > start:
            runs.append((start, low))
        start = max(start, high)
    if end > start:
        runs.append((start, end))

    middle = np.array([gap.bbox().center().x, gap.bbox().center().y], float)
    offset = middle @ direction
    return [(high - low, middle + ((low + high) / 2 - offset) * direction) for low, high in runs]


def wide_spacing(metal, rule, dbu):
    name, layer, code, width, run, space = rule
    half = round(width / dbu) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        print(f"{layer} {code}: no line wider than {width:g} um")
        return []

    # KLayout's shielding hides the gap between two wide lines, because each line's copy in
    # the wide layer shields it. We turn shielding off and look for metal in each gap instead.
    pairs = metal.separation_check(
        wide, round(SEARCH_FACTOR * space / dbu), False, db.Metrics.Projection,
        None, round(run / dbu) + 1, None, False)
    index = db.Shapes()
    index.insert(metal)

    # Two wide lines give each gap twice, once from either side.
    found = []
    seen = set()
    for pair in pairs.each():
        key = str(pair.polygon(0))
        if key in seen:
            continue
        seen.add(key)
        for length, where in clear_runs(pair, index):
            if length > run / dbu:
                found.append((pair.distance() * dbu, where * dbu))

    if not found:
        print(f"{layer} {code}: no space under {SEARCH_FACTOR * space:g} um beside a line wider than "
              f"{width:g} um over a run above {run:g} um")
        return []

    violations = [(layer, code, f"space {distance:.3f} um under {space:g} um", tuple(where))
                  for distance, where in found if distance < space - dbu / 2]
    print(f"{name}_space_min_um = {min(distance for distance, _ in found):.3f}")
    print(f"{name}_violations = {len(violations)}")
    return violations


def check(layout, cell):
    dbu = layout.dbu
    activ = shapes(layout, cell, "Activ")
    if activ.is_empty():
        raise CheckError(f"cell {cell.name} has no Activ {LAYERS['Activ'][0]}/{LAYERS['Activ'][1]}")

    # kit's derivations, with PWell.block taken out of the substrate
    outside = shapes(layout, cell, "NWell") + shapes(layout, cell, "PWell.block")
    nplus = activ - shapes(layout, cell, "pSD") - shapes(layout, cell, "nSD.block") - outside
    ties = ((activ & shapes(layout, cell, "pSD")) - outside).merged()

    violations = latchup(nplus, ties, layout, cell)
    metals = {}
    for rule in WIDE_RULES:
        layer = rule[1]
        if layer not in metals:
            metals[layer] = shapes(layout, cell, layer).merged()
        violations += wide_spacing(metals[layer], rule, dbu)
    return violations


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules of an IHP SG13G2 layout.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args()

    try:
        layout, cell = load(args.layout, args.cell)
        print(f"cell: {cell.name} in {args.layout}")
        violations = check(layout, cell)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for layer, code, detail, (x, y) in violations:
        print(f"violation: {layer} {code} {detail} at ({x:.3f}, {y:.3f}) um")
    print(f"violations = {len(violations)}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
