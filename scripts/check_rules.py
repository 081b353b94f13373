#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# check_rules.py: latch-up tie distance and wide-metal spacing figures
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------------------
# Layers and rules (IHP SG13G2 layer table and DRC deck)
# ---------------------------------------------------------------------------
ACTIV  = (1, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Metal1": (8, 0)}

LU_B_UM = 20.0

# layer name, layer, [(rule, width above, run above, spacing)]
WIDE_RULES = [
    ("Metal1",    (8, 0),   [("M1.e", 0.30, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.60)]),
    ("Metal2",    (10, 0),  [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.60)]),
    ("Metal3",    (30, 0),  [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.60)]),
    ("Metal4",    (50, 0),  [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.60)]),
    ("Metal5",    (67, 0),  [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.00)]),
]

NM = 1000  # integer coordinates in nm


class RuleError(Exception):
    """The file can't be judged."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def read_layers(path, cell_name=None):
    """Flattened polygons of the top cell, by (layer, datatype)."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no file {path}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as problem:
        raise RuleError(f"{path} is not a readable GDS file ({problem})")
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells named {cell_name or 'anything'}, not one")
    layers = defaultdict(list)
    for polygon in tops[0].get_polygons():
        layers[(polygon.layer, polygon.datatype)].append(polygon)
    missing = [name for name, layer in NEEDED.items() if not layers.get(layer)]
    if missing:
        raise RuleError(f"{path} lacks the layers {', '.join(missing)}")
    return layers


def merge(polygons, other=(), operation="or"):
    import gdstk

    if not polygons:
        return []
    return gdstk.boolean(list(polygons), list(other), operation, precision=1e-4)


# ---------------------------------------------------------------------------
# Manhattan geometry in integer nm
# ---------------------------------------------------------------------------
def edges(polygons):
    """Boundary edges after coincident opposite edges cancel.

    Returns horizontal edges (y, x0, x1, direction) and vertical edges
    (x, y0, y1, direction). With counter-clockwise outlines, a horizontal edge
    of direction +1 has the inside above it and a vertical edge of direction
    +1 has the inside to its left.
    """
    lines = {"h": defaultdict(list), "v": defaultdict(list)}
    for polygon in polygons:
        points = np.rint(np.asarray(polygon.points) * NM).astype(np.int64)
        if signed_area(points) < 0:
            points = points[::-1]
        for (x0, y0), (x1, y1) in zip(points, np.roll(points, -1, axis=0)):
            if y0 == y1 and x0 != x1:
                lines["h"][y0].append((min(x0, x1), max(x0, x1), 1 if x1 > x0 else -1))
            elif x0 == x1 and y0 != y1:
                lines["v"][x0].append((min(y0, y1), max(y0, y1), 1 if y1 > y0 else -1))
            elif x0 != x1:
                raise RuleError(f"a polygon edge is not horizontal or vertical near ({x0 / NM}, {y0 / NM})")
    found = {}
    for kind, by_line in lines.items():
        result = []
        for coordinate, parts in by_line.items():
            cuts = sorted({end for start, stop, _ in parts for end in (start, stop)})
            for start, stop in zip(cuts, cuts[1:]):
                net = sum(direction for low, high, direction in parts if low <= start and high >= stop)
                if net:
                    result.append((coordinate, start, stop, 1 if net > 0 else -1))
        found[kind] = join_collinear(result)
    return found["h"], found["v"]


def signed_area(points):
    x, y = points[:, 0].astype(float), points[:, 1].astype(float)
    return 0.5 * float(np.dot(x, np.roll(y, -1)) - np.dot(y, np.roll(x, -1)))


def join_collinear(parts):
    parts.sort()
    joined = []
    for part in parts:
        if joined and joined[-1][0] == part[0] and joined[-1][3] == part[3] and joined[-1][2] == part[1]:
            joined[-1] = (part[0], joined[-1][1], part[2], part[3])
        else:
            joined.append(part)
    return joined


def rectangles(polygons):
    """Slab decomposition of the union of Manhattan polygons, in nm."""
    _, vertical = edges(polygons)
    levels = sorted({end for _, low, high, _ in vertical for end in (low, high)})
    boxes = []
    for low, high in zip(levels, levels[1:]):
        crossing = sorted((x, direction) for x, start, stop, direction in vertical if start <= low and stop >= high)
        winding, left = 0, None
        for x, direction in crossing:
            before = winding
            winding -= direction
            if before <= 0 < winding:
                left = x
            elif before > 0 >= winding:
                boxes.append((left, low, x, high))
    return np.array(boxes, dtype=np.int64).reshape(-1, 4)


# ---------------------------------------------------------------------------
# LU.b: N+ outside NWell within 20 um of a substrate tie
# ---------------------------------------------------------------------------
def distance_to_boxes(x, y, boxes):
    dx = np.maximum(np.maximum(boxes[:, 0] - x, x - boxes[:, 2]), 0)
    dy = np.maximum(np.maximum(boxes[:, 1] - y, y - boxes[:, 3]), 0)
    return float(np.min(np.hypot(dx, dy)))


def farthest_point(areas, ties, resolution=0.5, budget=2_000_000):
    """The point of the areas farthest from every tie, by branch and bound (nm)."""
    best, where = -1.0, None
    stack = [tuple(float(value) for value in box) for box in areas]
    for x0, y0, x1, y1 in stack:
        for x, y in ((x0, y0), (x1, y1), (x0, y1), (x1, y0)):
            found = distance_to_boxes(x, y, ties)
            if found > best:
                best, where = found, (x, y)
    for _ in range(budget):
        if not stack:
            return best, where
        x0, y0, x1, y1 = stack.pop()
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        radius = math.hypot(x1 - x0, y1 - y0) / 2
        found = distance_to_boxes(x, y, ties)
        if found > best:
            best, where = found, (x, y)
        if found + radius <= best + resolution:
            continue
        stack += [(x0, y0, x, y), (x, y0, x1, y), (x0, y, x, y1), (x, y, x1, y1)]
    raise RuleError(f"the search for the farthest N+ point did not settle in {budget} steps")


def latchup(layers):
    wells = layers.get(NWELL, [])
    activ = merge(layers[ACTIV])
    select = merge(layers[PSD])
    nplus = merge(merge(activ, select, "not"), wells, "not")
    ties = merge(merge(activ, select, "and"), wells, "not")
    if not nplus:
        return None, None
    areas = rectangles(nplus)
    if not ties:
        return math.inf, tuple(areas[0, :2] / NM)
    worst, where = farthest_point(areas, rectangles(ties).astype(float))
    return worst / NM, (where[0] / NM, where[1] / NM)


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------
def opened(polygons, width):
    """The parts of a metal wider than width (shrunk by half of it and grown back)."""
    import gdstk

    shrunk = gdstk.offset(polygons, -width / 2, join="miter", precision=1e-4, use_union=True)
    return gdstk.offset(shrunk, width / 2, join="miter", precision=1e-4, use_union=True) if shrunk else []


def facing_gaps(wide_edges, metal_edges, run, outward):
    """Smallest gap (nm) between an edge of a wide part and a facing metal edge
    whose parallel run is above run (nm), with its place. The outside of an
    edge of direction d lies towards outward * d along the axis across it."""
    best = (math.inf, None)
    if not wide_edges or not metal_edges:
        return best
    others = np.array(metal_edges, dtype=np.int64)
    for line, low, high, direction in wide_edges:
        overlap = np.minimum(high, others[:, 2]) - np.maximum(low, others[:, 1])
        gap = (others[:, 0] - line) * outward * direction
        chosen = (others[:, 3] == -direction) & (gap > 0) & (overlap > run)
        if chosen.any():
            index = np.argmin(np.where(chosen, gap, np.iinfo(np.int64).max))
            if gap[index] < best[0]:
                middle = (max(low, others[index, 1]) + min(high, others[index, 2])) / 2
                best = (int(gap[index]), (line, middle))
    return best


def wide_spacing(layers):
    """The smallest margin (um) over every wide-metal rule, with its rule and place."""
    best = (math.inf, None, None)
    for name, layer, rules in WIDE_RULES:
        metal = merge(layers.get(layer, []))
        if not metal:
            continue
        horizontal, vertical = edges(metal)
        for rule, width, run, spacing in rules:
            wide = opened(metal, width)
            if not wide:
                continue
            wide_h, wide_v = edges(wide)
            gap_h, place_h = facing_gaps(wide_h, horizontal, run * NM, outward=-1)
            gap_v, place_v = facing_gaps(wide_v, vertical, run * NM, outward=1)
            for gap, place, swap in ((gap_h, place_h, True), (gap_v, place_v, False)):
                if place is None:
                    continue
                margin = gap / NM - spacing
                if margin < best[0]:
                    x, y = (place[1], place[0]) if swap else place
                    best = (margin, f"{rule} on {name}", (x / NM, y / NM))
    return best


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def check(path, cell=None):
    """Print the figures; return the number of rules missed."""
    layers = read_layers(path, cell)
    missed = 0

    worst, where = latchup(layers)
    if worst is None:
        print("lu_b_worst_um = none (no N+ area outside NWell)")
    else:
        place = f"at ({where[0]:.3f}, {where[1]:.3f})"
        print(f"lu_b_worst_um = {worst:.3f} (limit {LU_B_UM:g}, {place})")
        if not worst <= LU_B_UM:
            print(f"Error: LU.b missed: N+ lies {worst:.3f} um from the nearest substrate tie {place}")
            missed += 1

    margin, rule, place = wide_spacing(layers)
    if rule is None:
        print("wide_spacing_margin_um = none (no wide metal faces another edge over a long enough run)")
    else:
        where = f"({place[0]:.3f}, {place[1]:.3f})"
        print(f"wide_spacing_margin_um = {margin:.3f} ({rule} at {where})")
        if margin < -1e-6:
            print(f"Error: {rule} missed by {-margin:.3f} um at {where}")
            missed += 1
    return missed


def main():
    parser = argparse.ArgumentParser(description="Measure rule LU.b and the wide-metal spacing rules on a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell, when the file has more than one")
    args = parser.parse_args()
    try:
        missed = check(args.gds, args.cell)
    except RuleError as problem:
        print(f"Error: {problem}")
        return 2
    print("rules: " + ("pass" if not missed else f"{missed} missed"))
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
