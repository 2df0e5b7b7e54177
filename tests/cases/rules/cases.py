import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from kazprim.checks.rules import LAYERS, SPACINGS, TIE_REACH  # noqa: E402

OUT = ROOT / "build" / "cases" / "rules"
STEP = 0.005
NARROW = {"TopMetal2": 2.0}
NARROW_DEFAULT = 0.2
SPARE = 1.0


@dataclass(frozen=True)
class Case:
    name: str
    expect: tuple
    boxes: tuple = field(repr=False)


def nm(value):
    return round(value * 1000)


def rect(layer, x0, y0, x1, y1):
    return (layer, (x0, y0, x1, y1))


# WIDE-METAL SPACING
# The wide line and the other line run along x. In the plain order the wide
# line lies below and is the longer, so the other line sets the run; flipped,
# the other line lies below and the wide line is the shorter. The other line is
# narrow, or as wide as the wide one, or joined to it at one end as a notch.

def lines(spacing, width, run, space, flipped=False, other=None, joined=False):
    other = other or NARROW.get(spacing.layer, NARROW_DEFAULT)
    below, above = (other, width) if flipped else (width, other)
    shapes = (rect(spacing.layer, 0, 0, run + 2 * SPARE, below),
              rect(spacing.layer, SPARE, below + space, SPARE + run, below + space + above))
    if joined:
        shapes += (rect(spacing.layer, SPARE - other, 0, SPARE, below + space + above),)
    return shapes


def spacing_cases(spacing):
    tag = spacing.rule.lower().replace(".", "_")
    wide, run, space = spacing.width + STEP, spacing.run + STEP, spacing.space - STEP
    rule = (spacing.rule,)
    return [
        Case(f"{tag}_over", rule, lines(spacing, wide, run, space)),
        Case(f"{tag}_over_flipped", rule, lines(spacing, wide, run, space, flipped=True)),
        Case(f"{tag}_both_wide", rule, lines(spacing, wide, run, space, other=wide)),
        Case(f"{tag}_notch", rule, lines(spacing, wide, run, space, joined=True)),
        Case(f"{tag}_width", (), lines(spacing, spacing.width, run, space)),
        Case(f"{tag}_run", (), lines(spacing, wide, spacing.run, space)),
        Case(f"{tag}_run_flipped", (), lines(spacing, wide, spacing.run, space, flipped=True)),
        Case(f"{tag}_space", (), lines(spacing, wide, run, spacing.space)),
    ]


# LATCH-UP
# The tie is 1 um of P+ Activ ending at x = 0. N+ areas are 1 um high on the
# same rows, so their distance to the tie is along x alone. The diagonal cases
# put the tie's corner at the origin and the N+ area's far corner at (12, 16) um,
# 20 um away. The area between the axes lies wholly beyond 20 um, its near
# corner 21 um away at 22.5 degrees.

def tie(x0=-1.0, y0=0.0, contact=True, metal=True):
    shapes = [rect("Activ", x0, y0, x0 + 1, y0 + 1), rect("pSD", x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)]
    if contact:
        shapes.append(rect("Cont", x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58))
    if metal:
        shapes.append(rect("Metal1", x0 + 0.32, y0 + 0.32, x0 + 0.68, y0 + 0.68))
    return tuple(shapes)


def nplus(x0, x1, y0=0.0, y1=1.0):
    return (rect("Activ", x0, y0, x1, y1),)


def latchup_cases():
    reach = TIE_REACH
    lu = ("LU.b",)
    return [
        Case("lu_inside", (), tie() + nplus(reach - 2, reach)),
        Case("lu_outside", lu, tie() + nplus(reach + STEP, reach + 2)),
        Case("lu_partly", lu, tie() + nplus(reach - 1, reach + 1)),
        Case("lu_diagonal_inside", (), tie(-1, -1) + nplus(10, 12, 14, 16)),
        Case("lu_diagonal_outside", lu, tie(-1, -1) + nplus(10, 12, 14, 16 + STEP)),
        Case("lu_between_axes", lu, tie(-1, -1) + nplus(19.4, 20.4, 8.04, 9.04)),
        Case("lu_no_tie", lu, nplus(2, 4)),
        Case("lu_tie_without_contact", lu, tie(contact=False) + nplus(2, 4)),
        Case("lu_tie_without_metal", lu, tie(metal=False) + nplus(2, 4)),
        Case("lu_in_nwell", (), tie() + nplus(reach + 10, reach + 12) + (rect("NWell", reach + 9, -1, reach + 13, 2),)),
    ]


CASES = [case for spacing in SPACINGS for case in spacing_cases(spacing)] + latchup_cases()


def write(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case.name)
    for name, (x0, y0, x1, y1) in case.boxes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    path = Path(folder) / f"{case.name}.gds"
    layout.write(str(path))
    return path


def write_all(folder=OUT):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return [write(case, folder) for case in CASES]


if __name__ == "__main__":
    for path in write_all(sys.argv[1] if len(sys.argv) > 1 else OUT):
        print(path)
