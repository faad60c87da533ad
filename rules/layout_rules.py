#!/usr/bin/env python3
# =============================================================================
# layout_rules.py  Substrate-tie distance and wide-line spacing of a cell
# =============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# -----------------------------------------------------------------------------
# Kit layers
# -----------------------------------------------------------------------------
# Drawing datatypes from the layer properties of the ihp-sg13g2 KLayout tech.
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# Every wired cell has Metal1, so a cell without it is the wrong file or layer map.
ALWAYS_REQUIRED = ("Metal1",)

# -----------------------------------------------------------------------------
# Rule values (um)
# -----------------------------------------------------------------------------
TIE_DISTANCE = 20.0

# layer, width above, run above, space at least
WIDE_SPACING = (
    ("Metal1",    0.30,  1.0, 0.22),
    ("Metal1",    10.0, 10.0, 0.60),
    ("Metal2",    0.39,  1.0, 0.24),
    ("Metal2",    10.0, 10.0, 0.60),
    ("Metal3",    0.39,  1.0, 0.24),
    ("Metal3",    10.0, 10.0, 0.60),
    ("Metal4",    0.39,  1.0, 0.24),
    ("Metal4",    10.0, 10.0, 0.60),
    ("Metal5",    0.39,  1.0, 0.24),
    ("Metal5",    10.0, 10.0, 0.60),
    ("TopMetal2",  5.0, 50.0, 5.00),
)

# Spaces up to this multiple of the limit are searched, so a clean cell still
# reports its smallest space under each condition.
SEARCH_FACTOR = 2.0

# Work on a grid of half a database unit, so every half width is whole.
SCALE = 2

# Points on each quarter of the circle that grows a tie. The arc is inscribed,
# so a distance reads at most r (1 - cos(pi / 256)) high: 1.5 nm at 20 um.
ARC_POINTS = 64

# Largest distance to a tie is found by bisection down to this step (um).
DISTANCE_STEP = 0.001


class RuleError(Exception):
    """A layout that cannot be measured."""


@dataclass
class Result:
    rule: str
    layer: str
    condition: str
    violations: int
    worst: float = None
    note: str = ""
    width: float = None


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def read_cell(path, cell_name):
    """Layout and top cell of a GDS, or RuleError."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise RuleError(f"{path}: unreadable ({reason})") from None
    if not layout.has_cell(cell_name):
        raise RuleError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def flat_regions(layout, cell):
    """Merged flat region of each kit layer, on the working grid."""
    magnify = db.ICplxTrans(float(SCALE))
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[name] = db.Region()
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.transformed(magnify).merged()
    return regions


def ticks(value, unit):
    """A length in um as a whole number of working grid steps."""
    steps = value / unit
    whole = round(steps)
    if abs(steps - whole) > 1e-6:
        raise RuleError(f"grid of {unit:g} um cannot hold {value:g} um")
    return int(whole)


# -----------------------------------------------------------------------------
# Substrate-tie distance (LU.b)
# -----------------------------------------------------------------------------
def rounded_box(box, radius):
    """A box grown by radius with inscribed circular corners."""
    corners = ((box.right, box.top), (box.left, box.top), (box.left, box.bottom), (box.right, box.bottom))
    points = []
    for quarter, (x, y) in enumerate(corners):
        for k in range(ARC_POINTS + 1):
            angle = (quarter + k / ARC_POINTS) * math.pi / 2
            points.append(db.Point(round(x + radius * math.cos(angle)), round(y + radius * math.sin(angle))))
    return db.Polygon(points)


def disk(radius):
    count = 4 * ARC_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)])


def grown(pieces, radius):
    """Union of convex pieces each grown by radius (Euclidean)."""
    region = db.Region()
    for piece in pieces:
        if piece.is_box():
            region.insert(rounded_box(piece.bbox(), radius))
        else:
            region += db.Region(piece).minkowski_sum(disk(radius))
    return region.merged()


def tie_distance(regions, unit):
    """Parts of N+ beyond TIE_DISTANCE of a tie and the largest distance."""
    activ, p_implant, well = regions["Activ"], regions["pSD"], regions["NWell"]
    condition = f"N+ area within {TIE_DISTANCE:g} um of a tie"

    # gates stay in the N+ area
    n_plus = (activ - p_implant - well).merged()
    ties = ((activ & p_implant) - well - regions["GatPoly"]).merged().interacting(regions["Cont"])

    if n_plus.is_empty():
        reason = "no Activ in the cell" if activ.is_empty() else "no Activ outside NWell and pSD"
        return Result("LU.b", "N+", condition, 0, None, f"no N+ area, {reason}: a legal zero")
    if ties.is_empty():
        missing = [name for name in ("pSD", "Cont") if regions[name].is_empty()]
        reason = f" ({' and '.join(missing)} absent)" if missing else ""
        return Result("LU.b", "N+", condition, n_plus.count(), math.inf,
                      f"no contacted substrate tie{reason}")

    pieces = list(ties.decompose_convex_to_region().each())
    limit = ticks(TIE_DISTANCE, unit)
    beyond = (n_plus - grown(pieces, limit)).merged()

    # bisection on the radius that covers every N+ part
    if beyond.is_empty():
        low, high = 0, limit
    else:
        box = n_plus.bbox() + ties.bbox()
        # joint diagonal, with margin for the inscribed arc
        low, high = limit, math.ceil(1.01 * math.hypot(box.width(), box.height())) + 2
    step = max(1, round(DISTANCE_STEP / unit))
    while high - low > step:
        middle = (low + high) // 2
        if (n_plus - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    return Result("LU.b", "N+", condition, beyond.count(), high * unit)


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------
class EdgeIndex:
    """Edges in grid buckets, for the part of a query edge they cover."""

    BUCKET = 20000  # 10 um at 1 nm database unit

    def __init__(self, edges):
        self.buckets = {}
        for edge in edges.each():
            for key in self._keys(edge):
                self.buckets.setdefault(key, []).append(edge)

    def _keys(self, edge):
        box = edge.bbox()
        for i in range(box.left // self.BUCKET, box.right // self.BUCKET + 1):
            for j in range(box.bottom // self.BUCKET, box.top // self.BUCKET + 1):
                yield i, j

    def longest_cover(self, edge):
        """Longest run of the edge that lies on indexed edges."""
        length = edge.length()
        if length == 0:
            return 0.0
        ux, uy = edge.dx() / length, edge.dy() / length
        candidates = {id(other): other for key in self._keys(edge) for other in self.buckets.get(key, ())}
        intervals = []
        for other in candidates.values():
            # collinear within one grid step
            if edge.distance_abs(other.p1) > 1 or edge.distance_abs(other.p2) > 1:
                continue
            ends = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy for point in (other.p1, other.p2)]
            start, stop = max(0.0, min(ends)), min(length, max(ends))
            if stop > start:
                intervals.append((start, stop))

        longest, current = 0.0, None
        for start, stop in sorted(intervals):
            if current and start <= current[1] + 1e-9:
                current[1] = max(current[1], stop)
            else:
                current = [start, stop]
            longest = max(longest, current[1] - current[0])
        return longest


def wide_spacing(metal, layer, width, run, space, unit):
    """Spaces below the limit beside lines wider than width over a run above run."""
    condition = f"{space:.2f} um beside width > {width:g}, run > {run:g} um"
    if metal.is_empty():
        return Result("space", layer, condition, 0, None, "layer absent: nothing to measure", width)

    # wide parts survive an opening by half the width
    half = ticks(width, unit) // 2
    wide = (metal.sized(-half).sized(half) & metal).merged()
    search = ticks(SEARCH_FACTOR * space, unit)
    if wide.is_empty():
        return Result("space", layer, condition, 0, None, f"no line wider than {width:g} um", width)
    # Take the metal's own edges near the wide part, not the wide part's edges,
    # so that the cut where a wide line narrows is no edge and a diagonal
    # edge moved a grid step by the sizing still counts.
    boundary = EdgeIndex(metal.edges() & wide.sized(2))

    # whole shapes near wide lines, shields included
    nearby = metal.interacting(wide.sized(search))
    limit, run_limit = ticks(space, unit), ticks(run, unit)
    pairs = nearby.space_check(search, False, db.Region.Projection, None, None, None, True)

    violations, smallest = 0, None
    for pair in pairs.each():
        beside = max(boundary.longest_cover(pair.first), boundary.longest_cover(pair.second))
        if beside <= run_limit:
            continue
        distance = pair.distance()
        smallest = distance if smallest is None else min(smallest, distance)
        if distance < limit:
            violations += 1

    if smallest is None:
        return Result("space", layer, condition, 0, None, f"no wide-line pair within {SEARCH_FACTOR * space:g} um", width)
    return Result("space", layer, condition, violations, smallest * unit, "", width)


# -----------------------------------------------------------------------------
# Whole cell
# -----------------------------------------------------------------------------
def measure(path, cell_name, required=()):
    """Results of every rule on one cell, or RuleError."""
    layout, cell = read_cell(path, cell_name)
    unit = layout.dbu / SCALE
    regions = flat_regions(layout, cell)

    unknown = [name for name in required if name not in LAYERS]
    if unknown:
        raise RuleError(f"unknown layers {', '.join(unknown)}")
    missing = [name for name in (*ALWAYS_REQUIRED, *required) if regions[name].is_empty()]
    if missing:
        raise RuleError(f"{path}: cell {cell_name} has no {', '.join(dict.fromkeys(missing))}")

    results = [tie_distance(regions, unit)]
    for layer, width, run, space in WIDE_SPACING:
        results.append(wide_spacing(regions[layer], layer, width, run, space, unit))
    return results


def format_result(result):
    if result.worst is None:
        figure = "-"
    elif math.isinf(result.worst):
        figure = "infinite"
    else:
        figure = f"{result.worst:.3f} um"
    label = "largest" if result.rule == "LU.b" else "smallest"
    line = (f"{result.rule:<6}{result.layer:<11}{result.condition:<42}"
            f"violations {result.violations:<5}{label} {figure:<11}")
    return f"{line}({result.note})" if result.note else line.rstrip()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing of one cell of a GDS.")
    parser.add_argument("gds", help="layout file")
    parser.add_argument("cell", help="top cell, flattened")
    parser.add_argument("--require", action="append", default=[], metavar="LAYER",
                        help="a layer the cell must contain besides Metal1 (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        results = measure(arguments.gds, arguments.cell, arguments.require)
    except RuleError as error:
        print(f"layout_rules: cannot measure: {error}")
        return 2

    print(f"layout_rules: {arguments.gds}, cell {arguments.cell}")
    for result in results:
        print(format_result(result))
    total = sum(result.violations for result in results)
    print(f"layout_rules: {'PASS' if total == 0 else 'FAIL'}, violations {total}")
    return 0 if total == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
