#!/usr/bin/env python3
"""Measures the SG13G2 rules LU.b and the wide-line spacing rules on the flattened layout of a GDS file."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "NWell": (31, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# the kit's sg13g2_tech_default.json: LU_b; M1_e, M1_f, Mn_e, Mn_f (value, _w, _cr); TM2_bR
LU_B_LIMIT = 20.0
SPACING_RULES = [("Metal1", "M1.e", 0.22, 0.3, 1.0), ("Metal1", "M1.f", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [(f"Metal{number}", f"M{number}.e", 0.24, 0.39, 1.0),
                      (f"Metal{number}", f"M{number}.f", 0.6, 10.0, 10.0)]
SPACING_RULES.append(("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0))

# windows (um beyond each rule's required space) searched for wide-line pairs; a layout with none within the last
# reports it as its margin, a floor rather than a measurement
CHECK_STEPS = (0.0, 0.1, 0.3, 1.0)
DISK_SIDES = 256
BUCKET = 5.0
SHOWN = 20


class LayoutError(Exception):
    pass


def load(path, cell_name):
    if not path.is_file():
        raise LayoutError(f"{'not a file' if path.exists() else 'no such file'}: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path} as a layout: {error}") from None
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise LayoutError(f"{path} has no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} holds no cell")
        if len(tops) > 1:
            names = sorted(cell.name for cell in tops)
            names = ", ".join(names[:5] + (["..."] if len(names) > 5 else []))
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one with --cell")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} of {path} is empty")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def violation_lines(found):
    lines = [line for _, line in sorted(found, key=lambda item: item[0])]
    shown = lines[:SHOWN]
    if len(lines) > SHOWN:
        shown.append(f"... and {len(lines) - SHOWN} more violations")
    return shown


# LU.b

def box_gap(box, x, y):
    return math.hypot(max(box.left - x, 0, x - box.right), max(box.bottom - y, 0, y - box.top))


def boxes_gap(first, second):
    return math.hypot(max(first.left - second.right, 0, second.left - first.right),
                      max(first.bottom - second.top, 0, second.bottom - first.top))


def piece_distance(point, piece):
    if piece.inside(point):
        return 0.0
    return min(edge.euclidian_distance(point) for edge in piece.each_edge())


class Ties:
    """Convex pieces of the substrate ties, filed in square buckets for nearness queries."""

    def __init__(self, tie_area, step):
        self.step = step
        self.pieces = [(piece, piece.bbox()) for piece in tie_area.decompose_convex_to_region().each()]
        self.buckets = {}
        for index, (_, box) in enumerate(self.pieces):
            for column in range(box.left // step, box.right // step + 1):
                for row in range(box.bottom // step, box.top // step + 1):
                    self.buckets.setdefault((column, row), []).append(index)
        columns = [column for column, _ in self.buckets]
        rows = [row for _, row in self.buckets]
        self.columns = min(columns), max(columns)
        self.rows = min(rows), max(rows)

    def near(self, box, reach):
        """Pieces whose boxes lie within reach of box."""
        found = set()
        for column in range(max(self.columns[0], math.floor((box.left - reach) / self.step)),
                            min(self.columns[1], math.floor((box.right + reach) / self.step)) + 1):
            for row in range(max(self.rows[0], math.floor((box.bottom - reach) / self.step)),
                             min(self.rows[1], math.floor((box.top + reach) / self.step)) + 1):
                found.update(self.buckets.get((column, row), ()))
        return [self.pieces[index] for index in sorted(found) if boxes_gap(box, self.pieces[index][1]) <= reach]

    def nearest(self, point):
        column, row = point.x // self.step, point.y // self.step
        rings = max(abs(column - self.columns[0]), abs(column - self.columns[1]),
                    abs(row - self.rows[0]), abs(row - self.rows[1]))
        best, closest, seen = math.inf, None, set()
        for ring in range(rings + 1):
            # every point of a bucket in this ring is at least ring - 1 buckets away
            if best <= (ring - 1) * self.step:
                break
            for key in ring_buckets(column, row, ring):
                for index in self.buckets.get(key, ()):
                    piece, box = self.pieces[index]
                    if index in seen or box_gap(box, point.x, point.y) >= best:
                        continue
                    seen.add(index)
                    distance = piece_distance(point, piece)
                    if distance < best:
                        best, closest = distance, (piece, box)
        return best, closest


def ring_buckets(column, row, ring):
    if ring == 0:
        return [(column, row)]
    side = range(-ring, ring + 1)
    return ([(column + step, row - ring) for step in side] + [(column + step, row + ring) for step in side]
            + [(column - ring, row + step) for step in side[1:-1]]
            + [(column + ring, row + step) for step in side[1:-1]])


def disk(radius):
    # circumscribed, so the grown ties hold every point within radius of a tie
    outer = radius / math.cos(math.pi / DISK_SIDES)
    return db.Polygon([db.Point(round(outer * math.cos(2 * math.pi * step / DISK_SIDES)),
                                round(outer * math.sin(2 * math.pi * step / DISK_SIDES)))
                       for step in range(DISK_SIDES)])


def uncovered(area, ties, radius):
    near = db.Region([piece for piece, _ in ties.near(area.bbox(), radius + 2)])
    return db.Region(area) - near.minkowski_sum(disk(radius))


def farthest(area, ties):
    """Bounds (dbu) on the largest distance from a point of area to the ties, and the farthest vertex."""
    vertices = list(area.each_point_hull())
    for hole in range(area.holes()):
        vertices += list(area.each_point_hole(hole))
    nearest = [ties.nearest(point) for point in vertices]
    lower = max(distance for distance, _ in nearest)
    spot = vertices[[distance for distance, _ in nearest].index(lower)]
    # a convex piece's distance is convex, so over the area it peaks at a vertex
    upper = max(piece_distance(point, nearest[0][1][0]) for point in vertices)
    for piece, box in ties.near(area.bbox(), upper):
        if max(box_gap(box, point.x, point.y) for point in vertices) < upper:
            upper = min(upper, max(piece_distance(point, piece) for point in vertices))
    return lower, upper, spot


def refine(area, ties, lower, upper, spot):
    bound = upper
    while upper - lower > 1:
        middle = (lower + upper) / 2
        rest = uncovered(area, ties, middle)
        if rest.is_empty():
            upper = middle
        else:
            lower, spot = middle, rest.bbox().center()
    # covered by the grown ties at upper means no point lies beyond the disk's corners
    return min(bound, upper / math.cos(math.pi / DISK_SIDES)), spot


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    digisub = region(layout, top, "DigiSub")
    pwell = (db.Region(top.bbox()) - region(layout, top, "PWell.block") - region(layout, top, "NWell")
             - (digisub - digisub.sized(-1)))
    nplus = ((activ - (psd + region(layout, top, "nSD.block"))) & pwell).merged()
    tie_area = activ & psd & pwell
    if nplus.is_empty():
        return ["lu_b: no N+ active area outside an n-well"], {"lu_b_worst_um": 0.0, "lu_b_violations": 0}
    areas = list(nplus.each())
    if tie_area.is_empty():
        found = [((0,), f"violation Activ LU.b N+ area at ({area.bbox().center().x * dbu:.3f}, "
                        f"{area.bbox().center().y * dbu:.3f}) um: no substrate tie in the layout") for area in areas]
        notes = violation_lines(found) + [f"lu_b: {len(areas)} N+ areas and no substrate tie at all"]
        return notes, {"lu_b_worst_um": math.inf, "lu_b_violations": len(areas)}
    ties = Ties(tie_area, round(BUCKET / dbu))
    limit = LU_B_LIMIT / dbu
    bounds = sorted(((farthest(area, ties), area) for area in areas), key=lambda item: -item[0][1])
    worst = max(lower for (lower, _, _), _ in bounds)
    found = []
    for (lower, upper, spot), area in bounds:
        reach = upper
        if upper - lower > 0.5 and upper > min(worst, limit):
            reach, spot = refine(area, ties, lower, upper, spot)
        worst = max(worst, reach)
        if reach > limit:
            found.append((-reach, f"violation Activ LU.b at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f}) um: "
                                  f"N+ area reaches {reach * dbu:.3f} um from a substrate tie (at most {LU_B_LIMIT:g})"))
    return violation_lines(found), {"lu_b_worst_um": round(worst * dbu, 4), "lu_b_violations": len(found)}


# wide-line spacing

def line_key(edge):
    dx, dy = edge.dx(), edge.dy()
    common = math.gcd(dx, dy) or 1
    dx, dy = dx // common, dy // common
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    first, second = (dx * point.x + dy * point.y for point in (edge.p1, edge.p2))
    return (dx, dy, dx * edge.p1.y - dy * edge.p1.x), min(first, second), max(first, second), math.hypot(dx, dy)


def wide_runs(wide):
    runs = {}
    for edge in wide.edges().each():
        key, start, end, _ = line_key(edge)
        runs.setdefault(key, []).append((start, end))
    return runs


def run_beside(edge, runs):
    key, start, end, scale = line_key(edge)
    return sum(max(0, min(end, stop) - max(start, begin)) for begin, stop in runs.get(key, ())) / scale


def wide_pairs(metal, runs, window, least_run):
    # one space check on all the metal, so every other shape shields; a separation against the wide part alone
    # lets the wide lines' own edges shield them from each other (the kit deck's sep misses wide-wide spaces)
    pairs = metal.space_check(window, False, db.Metrics.Projection, None, least_run, None)
    return [pair for pair in pairs.each()
            if max(run_beside(pair.first, runs), run_beside(pair.second, runs)) >= least_run]


def spacing(layout, top):
    dbu = layout.dbu
    induct = region(layout, top, "IND")
    found, margins = [], []
    for layer, rule, space, width, run in SPACING_RULES:
        metal = region(layout, top, layer)
        lines = metal - induct if rule == "TM2.bR" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        runs = wide_runs(wide)
        least_run = round(run / dbu) + 1
        required = round(space / dbu)
        nearby = metal.interacting(wide.sized(required + round(CHECK_STEPS[-1] / dbu)))
        # the window widens only until a pair shows: a smaller space would have shown in the narrower window
        searched = None
        for extra in CHECK_STEPS:
            if searched is not None and margins and min(margins) < searched:
                break
            pairs = wide_pairs(nearby, runs, required + round(extra / dbu), least_run)
            searched = extra
            if pairs:
                break
        for pair in pairs:
            measured = pair.distance()
            margins.append((measured - required) * dbu)
            if measured < required:
                centre = pair.bbox().center()
                found.append(((measured - required, rule, centre.x, centre.y),
                              f"violation {layer} {rule} at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um: "
                              f"space {measured * dbu:.3f} um beside a line wider than {width:g} um over a run "
                              f"above {run:g} um (at least {space:g})"))
    notes = violation_lines(found)
    figures = {"wide_spacing_violations": len(found)}
    if margins:
        figures["wide_spacing_worst_margin_um"] = round(min(margins), 4)
    else:
        notes.append(f"wide_spacing: no wide-line pair within {CHECK_STEPS[-1]:g} um beyond its required space; "
                     f"the margin printed is that floor")
        figures["wide_spacing_worst_margin_um"] = CHECK_STEPS[-1]
    return notes, figures


def main():
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing rules of SG13G2 on the flattened layout. Exits 0 when "
                    "measured (violations are figures), 2 when the file cannot be measured, 1 with --strict and a "
                    "violation.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="top cell (default: the single top cell)")
    parser.add_argument("--strict", action="store_true", help="exit 1 when any violation is found")
    arguments = parser.parse_args()
    try:
        layout, top = load(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"kit_rules: error: {error}", file=sys.stderr)
        return 2
    print(f"kit_rules: {arguments.gds} cell {top.name}")
    figures = {}
    for measure in (latchup, spacing):
        notes, found = measure(layout, top)
        for note in notes:
            print(note)
        figures.update(found)
    for name, value in figures.items():
        print(f"{name} = {value}")
    failed = figures["lu_b_violations"] or figures["wide_spacing_violations"]
    return 1 if arguments.strict and failed else 0


if __name__ == "__main__":
    sys.exit(main())
