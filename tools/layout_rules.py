#!/usr/bin/env python3
import argparse
import bisect
import collections
import dataclasses
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# LAYERS
# GDS layer and datatype as in the kit's layer properties and DRC layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"


# RULES

LATCHUP_DISTANCE = 20.0     # um, SG13G2 Layout Rules, section 7.2, LU.b
COARSE_VERTICES = 32
FINE_VERTICES = 512
DISTANCE_TOLERANCE = 0.001  # um
BISECTION_STEP = 0.1        # database units


@dataclasses.dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float    # the wide line is strictly wider than this
    run: float      # the parallel run is strictly longer than this
    space: float    # the space must be at least this


def spacing_rules():
    rules = [SpacingRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
             SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
    for number in range(2, 6):
        rules.append(SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
        rules.append(SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6))
    rules.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
    return rules


SPACING_RULES = spacing_rules()


class LayoutError(Exception):
    pass


@dataclasses.dataclass
class Violation:
    rule: str
    layer: str
    x: float                # um
    y: float                # um
    value: float | None     # measured space or distance in um, None when there is no tie at all
    limit: float            # um
    run: float | None = None
    width: float | None = None

    def __str__(self):
        where = f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um:"
        if self.rule == "LU.b":
            if self.value is None:
                return f"{where} no substrate tie in the cell, limit {self.limit:.3f} um"
            return f"{where} distance to the nearest substrate tie {self.value:.3f} um > {self.limit:.3f} um"
        return (f"{where} space {self.value:.3f} um < {self.limit:.3f} um over a run of {self.run:.3f} um "
                f"beside a line wider than {self.width:.3f} um")


# READING THE LAYOUT

def load_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise LayoutError(f"{path}: file is empty")
    if head != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDSII stream (no HEADER record at the start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {error}") from None
    if layout.cells() == 0:
        raise LayoutError(f"{path}: the library holds no cells")
    return layout


def find_cell(layout, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"no cell named {name}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        names = sorted(cell.name for cell in tops)
        shown = ", ".join(names[:4]) + (", ..." if len(names) > 4 else "")
        raise LayoutError(f"{len(tops)} top cells ({shown}), choose one with --cell")
    return tops[0]


def flat_region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def shape_counts(layout, cell):
    counts = {}
    for name, spec in [("Activ", ACTIV), ("pSD", PSD), ("NWell", NWELL), *METALS.items()]:
        index = layout.find_layer(*spec)
        counts[name] = 0 if index is None else db.Region(cell.begin_shapes_rec(index)).count()
    return counts


# LATCH-UP, LU.b

def convex_parts(region):
    for polygon in region.each():
        yield from polygon.decompose_convex(db.Polygon.PO_any)


class TieDistance:
    """Euclidean distance from points outside the ties to each convex part of the ties."""

    def __init__(self, ties):
        self.parts = list(convex_parts(ties))
        segments = []
        self.starts = []
        for part in self.parts:
            self.starts.append(len(segments))
            segments += [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in part.each_edge()]
        self.segments = np.array(segments, dtype=float)

    def to_parts(self, points):
        start = self.segments[None, :, 0:2]
        span = self.segments[None, :, 2:4] - start
        offset = points[:, None, :] - start
        length2 = np.maximum((span ** 2).sum(axis=2), 1e-12)
        along = np.clip((offset * span).sum(axis=2) / length2, 0.0, 1.0)
        nearest = start + along[..., None] * span
        distances = np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2))
        return np.minimum.reduceat(distances, self.starts, axis=1)


def grown(part, radius, vertices=FINE_VERTICES):
    """Minkowski sum of a convex part and an inscribed polygon of a circle, merging edges in angle order."""
    points = [(point.x, point.y) for point in part.each_point()][::-1]
    first = min(range(len(points)), key=lambda number: (points[number][1], points[number][0]))
    hull = points[first:] + points[:first]
    circle = [(radius * math.cos(angle), radius * math.sin(angle))
              for angle in (2 * math.pi * step / vertices - math.pi / 2 for step in range(vertices))]

    corners = []
    count_hull, count_circle = len(hull), len(circle)
    hull += hull[:2]
    circle += circle[:2]
    i = j = 0
    while i < count_hull or j < count_circle:
        corners.append(db.DPoint(hull[i][0] + circle[j][0], hull[i][1] + circle[j][1]))
        cross = ((hull[i + 1][0] - hull[i][0]) * (circle[j + 1][1] - circle[j][1])
                 - (hull[i + 1][1] - hull[i][1]) * (circle[j + 1][0] - circle[j][0]))
        if cross >= 0 and i < count_hull:
            i += 1
        if cross <= 0 and j < count_circle:
            j += 1
    return db.DPolygon(corners).to_itype(1.0)


def covered(area, parts, radius):
    return (area - db.Region([grown(part, radius) for part in parts])).is_empty()


def bisect_cover(area, parts, low, high):
    """Largest distance from the area to the tie parts, found by growing the parts between low and high."""
    centre = None
    while high - low > BISECTION_STEP:
        radius = 0.5 * (low + high)
        left = area - db.Region([grown(part, radius) for part in parts])
        if left.is_empty():
            high = radius
        else:
            low = radius
            centre = db.DPoint(left.bbox().center())
    return high, centre


def farthest_point(area, distance, limit):
    """Farthest point of a convex N+ part from the ties, or None when every point is within the limit."""
    vertices = np.array([(point.x, point.y) for point in area.each_point()], dtype=float)
    to_parts = distance.to_parts(vertices)
    nearest = to_parts.min(axis=1)
    best = nearest.argmax()
    found = nearest[best], db.DPoint(*vertices[best])

    # The distance to a convex part is a convex function, so over the area it peaks at a vertex, and
    # the smallest such peak bounds the distance to all ties. Only where this bound leaves a doubt
    # is the area measured by growing the nearby ties.
    peaks = to_parts.max(axis=0)
    bound = peaks.min()
    if bound <= limit:
        return None
    if bound - found[0] <= BISECTION_STEP:
        return found

    centre = vertices.mean(axis=0)
    reach = np.sqrt(((vertices - centre) ** 2).sum(axis=1)).max()
    near = distance.to_parts(centre[None, :])[0] - reach <= bound
    parts = [part for part, keep in zip(distance.parts, near) if keep]
    region = db.Region(area)
    low = max(found[0], limit)
    if found[0] <= limit and covered(region, parts, limit):
        return None
    value, centre = bisect_cover(region, parts, low, bound)
    return value, found[1] if centre is None else centre


def check_latchup(layout, cell):
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)

    # As in the kit's pwell derivation, PWell:block is no PWell, so N+ and ties there are left out.
    substrate_out = nwell + flat_region(layout, cell, PWELL_BLOCK)
    nplus = (activ - (psd + flat_region(layout, cell, NSD_BLOCK)) - substrate_out).merged()
    ties = ((activ & psd) - substrate_out).merged()
    if nplus.is_empty():
        return []

    if ties.is_empty():
        return [Violation("LU.b", "N+Activ", area.bbox().center().x * dbu, area.bbox().center().y * dbu,
                          None, LATCHUP_DISTANCE)
                for area in nplus.each()]

    # A point of N+ passes when its Euclidean distance to the nearest substrate-tie shape is at most
    # 20 um. N+ inside the ties grown by an inscribed 32-gon passes at once. The rest is measured
    # exactly, or to about 1 nm where the ties must be grown by an inscribed 512-gon.
    limit = LATCHUP_DISTANCE / dbu
    distance = TieDistance(ties)
    cover = db.Region([grown(part, limit, COARSE_VERTICES) for part in distance.parts])
    suspects = nplus.interacting(nplus - cover)

    violations = []
    for area in suspects.each():
        worst = None
        for part in area.decompose_convex(db.Polygon.PO_any):
            farthest = farthest_point(part, distance, limit)
            if farthest is not None and (worst is None or farthest[0] > worst[0]):
                worst = farthest
        if worst is None or worst[0] * dbu <= LATCHUP_DISTANCE + DISTANCE_TOLERANCE:
            continue
        value, point = worst
        violations.append(Violation("LU.b", "N+Activ", point.x * dbu, point.y * dbu, value * dbu,
                                    LATCHUP_DISTANCE))
    return violations


# WIDE-METAL SPACING

def direction_key(edge):
    dx = edge.dx()
    dy = edge.dy()
    if dx == 0:
        return 0, 1 if dy > 0 else -1
    if dy == 0:
        return 1 if dx > 0 else -1, 0
    divisor = math.gcd(abs(dx), abs(dy))
    return dx // divisor, dy // divisor


def frame(direction, point):
    """Coordinates along the direction and across it, positive on the left (outside) side."""
    ux, uy = direction
    return ux * point.x + uy * point.y, ux * point.y - uy * point.x


def frame_point(direction, along, across):
    ux, uy = direction
    norm2 = ux * ux + uy * uy
    return db.DPoint((along * ux - across * uy) / norm2, (along * uy + across * ux) / norm2)


class FacingEdges:
    """Boundary edges of a merged region, looked up by the direction they run against."""

    def __init__(self, region):
        self.edges = collections.defaultdict(list)
        for polygon in region.each():
            for edge in polygon.each_edge():
                self.edges[direction_key(edge)].append(edge)
        self.cache = {}

    def against(self, direction):
        """Edges running against the direction, in its frame, as sorted (offset, start, end) rows."""
        if direction not in self.cache:
            rows = []
            for edge in self.edges.get((-direction[0], -direction[1]), ()):
                start, offset = frame(direction, edge.p1)
                end, _ = frame(direction, edge.p2)
                rows.append((offset, min(start, end), max(start, end)))
            rows.sort()
            self.cache[direction] = ([row[0] for row in rows], rows)
        return self.cache[direction]


def opened(region, width_dbu):
    half = width_dbu // 2
    return region.sized(-half).sized(half)


def clear_stretches(metal, direction, near, far, start, end, slack):
    """Parts of [start, end] along which the gap between the lines at offsets near and far holds no metal."""
    corners = [frame_point(direction, along, offset)
               for along, offset in [(start, near + slack), (end, near + slack),
                                     (end, far - slack), (start, far - slack)]]
    gap = db.Region(db.DPolygon(corners).to_itype(1.0))
    blocked = []
    for polygon in (metal & gap).each():
        projections = [frame(direction, edge.p1)[0] for edge in polygon.each_edge()]
        blocked.append((min(projections), max(projections)))
    blocked.sort()

    stretches = []
    cursor = start
    for low, high in blocked:
        if low > cursor:
            stretches.append((cursor, min(low, end)))
        cursor = max(cursor, high)
    if cursor < end:
        stretches.append((cursor, end))
    return stretches


def check_spacing_rule(metal, facing, rule, dbu):
    width = round(rule.width / dbu)
    if width % 2:
        raise LayoutError(f"{rule.name}: width {rule.width} um is an odd number of database units")
    wide = opened(metal, width)

    # Edges of the opened region that cut through metal face metal across the whole gap, so the gap
    # test drops them. Off-axis gaps are shrunk by one database unit on each side because their
    # corners are rounded to the grid.
    found = {}
    for polygon in wide.each():
        for edge in polygon.each_edge():
            direction = direction_key(edge)
            scale = math.hypot(*direction)
            space_limit = round(rule.space / dbu) * scale
            run_limit = round(rule.run / dbu) * scale
            slack = 0 if 0 in direction else scale
            low, near = frame(direction, edge.p1)
            high, _ = frame(direction, edge.p2)
            if high - low <= run_limit:
                continue

            offsets, rows = facing.against(direction)
            first = bisect.bisect_right(offsets, near)
            last = bisect.bisect_left(offsets, near + space_limit)
            for far, far_start, far_end in rows[first:last]:
                start, end = max(low, far_start), min(high, far_end)
                if end - start <= run_limit:
                    continue
                stretches = clear_stretches(metal, direction, near, far, start, end, slack)
                if not stretches:
                    continue
                run_start, run_end = max(stretches, key=lambda stretch: stretch[1] - stretch[0])
                if run_end - run_start <= run_limit:
                    continue

                # the same gap is found from both sides when both lines are wide
                corner_a = frame_point(direction, run_start, near)
                corner_b = frame_point(direction, run_end, far)
                key = (round(min(corner_a.x, corner_b.x)), round(min(corner_a.y, corner_b.y)),
                       round(max(corner_a.x, corner_b.x)), round(max(corner_a.y, corner_b.y)))
                centre = frame_point(direction, 0.5 * (run_start + run_end), 0.5 * (near + far))
                found.setdefault(key, Violation(
                    rule.name, rule.layer, centre.x * dbu, centre.y * dbu,
                    (far - near) / scale * dbu, rule.space,
                    run=(run_end - run_start) / scale * dbu, width=rule.width))
    return sorted(found.values(), key=lambda violation: (violation.x, violation.y))


def check_wide_spacing(layout, cell):
    violations = []
    for layer, spec in METALS.items():
        metal = flat_region(layout, cell, spec)
        if metal.is_empty():
            continue
        facing = FacingEdges(metal)
        for rule in SPACING_RULES:
            if rule.layer == layer:
                violations += check_spacing_rule(metal, facing, rule, layout.dbu)
    return violations


# COMMAND LINE

def check_layout(layout, cell):
    counts = shape_counts(layout, cell)
    if not any(counts.values()):
        raise LayoutError(f"cell {cell.name} has no shapes on Activ, pSD, NWell or any metal")
    return check_latchup(layout, cell) + check_wide_spacing(layout, cell), counts


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Check LU.b and the wide-metal spacing rules of IHP SG13G2 on a flattened GDS cell.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("--cell", help="cell to check, the only top cell by default")
    args = parser.parse_args(argv)

    try:
        layout = load_layout(args.gds)
        cell = find_cell(layout, args.cell)
        violations, counts = check_layout(layout, cell)
    except Exception as error:
        print(f"layout_rules: could not check: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    shapes = ", ".join(f"{name} {count}" for name, count in counts.items())
    if violations:
        tally = collections.Counter(violation.rule for violation in violations)
        rules = ", ".join(f"{rule} {count}" for rule, count in sorted(tally.items()))
        print(f"layout_rules: {args.gds} cell {cell.name}: {len(violations)} violations ({rules}); "
              f"shapes {shapes}")
        return 1
    print(f"layout_rules: {args.gds} cell {cell.name}: clean, 0 violations; shapes {shapes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
