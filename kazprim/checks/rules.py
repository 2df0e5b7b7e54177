import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

from ..primitives.draw import LAYERS
from .ring import read, region


@dataclass(frozen=True)
class Spacing:
    rule: str
    layer: str
    width: float
    run: float
    space: float


# RULES
# A line is wide when it is wider than `width`; the space beside it must be at
# least `space` wherever the parallel run is longer than `run` (all in um).
SPACINGS = (
    Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22),
    *(Spacing(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)),
    *(Spacing(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(1, 6)),
    Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)
TIE_REACH = 20.0
DISC_SIDES = 512


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    detail: str

    def __str__(self):
        return f"{self.rule} {self.layer} at {um(self.x)}, {um(self.y)} um: {self.detail}"


def um(value):
    return f"{round(value, 3):g}"


# WIDE-METAL SPACING

def spacing_violations(layout, cell, spacing):
    dbu = layout.dbu
    metal = region(layout, cell, LAYERS[spacing.layer])
    half = round(spacing.width / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Unshielded, since the wide part's edges lie on the metal's own: with
    # shielding on, the space between two wide lines goes unseen, as the kit's
    # deck shows on the both_wide cases.
    pairs = metal.separation_check(wide, round(spacing.space / dbu), False, db.Metrics.Projection,
                                   None, round(spacing.run / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        if key in found:
            continue
        centre = box.center()
        run = min(pair.first.length(), pair.second.length()) * dbu
        detail = (f"space {um(pair.distance() * dbu)} um over a run of {um(run)} um "
                  f"beside a line wider than {um(spacing.width)} um, at least {um(spacing.space)} um needed")
        found[key] = Violation(spacing.rule, spacing.layer, centre.x * dbu, centre.y * dbu, detail)
    return sorted(found.values(), key=lambda violation: (violation.x, violation.y))


# LATCH-UP

def disc(radius):
    # A circumscribed polygon, so that the reach holds every point within the
    # radius; it overreaches by radius * (1 / cos(pi / sides) - 1), under 1 nm at 20 um.
    outer = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for index in range(DISC_SIDES):
        angle = (index + 0.5) * 2 * math.pi / DISC_SIDES
        points.append(db.Point(outward(outer * math.cos(angle)), outward(outer * math.sin(angle))))
    return db.Polygon(points)


def outward(value):
    magnitude = math.ceil(abs(value) - 1e-6)
    return magnitude if value >= 0 else -magnitude


def reach(ties, radius):
    return ties.minkowski_sum(disc(radius)).merged()


def substrate_ties(layout, cell):
    nwell = region(layout, cell, LAYERS["NWell"])
    pplus = (region(layout, cell, LAYERS["Activ"]) & region(layout, cell, LAYERS["pSD"])) - nwell
    contacts = region(layout, cell, LAYERS["Cont"]).inside(region(layout, cell, LAYERS["Metal1"]))
    return pplus.interacting(contacts & pplus)


def farthest(piece, ties, low):
    # Bisection on the reach radius, in dbu. What is left of the piece at the
    # largest radius that does not cover it is a sliver at its farthest part,
    # and the farthest corner of that sliver is the place.
    bounds = piece.bbox() + ties.bbox()
    high = math.ceil(math.hypot(bounds.width(), bounds.height())) + 1
    left = piece - reach(ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        rest = piece - reach(ties, middle)
        if rest.is_empty():
            high = middle
        else:
            low, left = middle, rest
    corners = [point for polygon in left.each() for point in polygon.each_point_hull()]
    place = max(corners, key=lambda point: (distance(point, ties), -point.x, -point.y))
    return distance(place, ties), place


def distance(point, ties):
    return min(segment_distance(point, edge) for polygon in ties.each() for edge in polygon.each_edge())


def segment_distance(point, edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    along = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)
    along = min(1.0, max(0.0, along))
    return math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy)


def latchup_violations(layout, cell):
    dbu = layout.dbu
    nwell = region(layout, cell, LAYERS["NWell"])
    nplus = (region(layout, cell, LAYERS["Activ"]) - region(layout, cell, LAYERS["pSD"])) - nwell
    if nplus.is_empty():
        return []
    ties = substrate_ties(layout, cell)
    limit = round(TIE_REACH / dbu)
    found = []
    if ties.is_empty():
        for polygon in nplus.each():
            centre = polygon.bbox().center()
            found.append(Violation("LU.b", "Activ", centre.x * dbu, centre.y * dbu,
                                   "N+ area outside NWell with no substrate tie in the cell"))
        return found

    covered = reach(ties, limit)
    for polygon in nplus.each():
        piece = db.Region(polygon)
        if (piece - covered).is_empty():
            continue
        far, place = farthest(piece, ties, limit)
        found.append(Violation("LU.b", "Activ", place.x * dbu, place.y * dbu,
                               f"N+ area outside NWell reaches {um(far * dbu)} um from the nearest "
                               f"substrate tie, at most {um(TIE_REACH)} um allowed"))
    return sorted(found, key=lambda violation: (violation.x, violation.y))


# CHECK

def check_cell(layout, cell):
    violations = latchup_violations(layout, cell)
    for spacing in SPACINGS:
        violations += spacing_violations(layout, cell, spacing)
    return violations


def check(path):
    layout, cell = read(path)
    return cell.name, check_cell(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kazprim.checks.rules",
                                     description="Check the top cell of each GDS against LU.b and the wide-metal spacings.")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, violations = check(path)
        except LookupError as error:
            print(f"fail: {path}: {error}")
            failed = True
            continue
        if violations:
            count = f"{len(violations)} violation" + ("s" if len(violations) > 1 else "")
            print(f"fail: {path} ({name}), {count}")
            for violation in violations:
                print(f"  {violation}")
            failed = True
        else:
            print(f"pass: {path} ({name})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
