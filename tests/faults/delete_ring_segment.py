# Deliberate test damage: cuts a piece out of one side of a built cell's substrate ring, in place,
# so that the ring is no longer one closed loop.
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kazprim.checks.ring import read  # noqa: E402
from kazprim.primitives.draw import LAYERS  # noqa: E402

ACTIV, PSD, NWELL, CONT, METAL1 = (LAYERS[name] for name in ("Activ", "pSD", "NWell", "Cont", "Metal1"))

# in nm: the length cut from the side, and how far past the ring's outer edge, to take its pSD too
PIECE = 1000
OUTSIDE = 300


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def loops(layout, cell):
    ring = (region(layout, cell, ACTIV) & region(layout, cell, PSD)) - region(layout, cell, NWELL)
    return [polygon for polygon in ring.merged().each() if polygon.holes() > 0]


def piece(loop, side):
    outer = loop.bbox()
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    x, y = outer.center().x, outer.center().y
    along_x = (max(hole.left, x - PIECE // 2), min(hole.right, x + PIECE // 2))
    along_y = (max(hole.bottom, y - PIECE // 2), min(hole.top, y + PIECE // 2))
    return {
        "top": db.Box(along_x[0], hole.top, along_x[1], outer.top + OUTSIDE),
        "bottom": db.Box(along_x[0], outer.bottom - OUTSIDE, along_x[1], hole.bottom),
        "left": db.Box(outer.left - OUTSIDE, along_y[0], hole.left, along_y[1]),
        "right": db.Box(hole.right, along_y[0], outer.right + OUTSIDE, along_y[1]),
    }[side]


def cut(layout, cell, layer, area):
    index = layout.find_layer(*layer)
    if index is None:
        return
    shapes = cell.shapes(index)
    for shape in list(shapes.each_touching(area)):
        if shape.is_text():
            continue
        kept = db.Region(shape.polygon) - db.Region(area)
        shapes.erase(shape)
        if layer != CONT:
            shapes.insert(kept)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut a piece out of one side of a cell's substrate ring, in place.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--side", choices=("top", "bottom", "left", "right"), default="top")
    args = parser.parse_args(argv)

    try:
        layout, cell = read(args.gds, args.cell)
    except LookupError as error:
        sys.exit(str(error))

    found = loops(layout, cell)
    if len(found) != 1:
        sys.exit(f"{args.cell} holds {len(found)} closed substrate rings, not one")
    area = piece(found[0], args.side)
    for layer in (ACTIV, PSD, METAL1, CONT):
        cut(layout, cell, layer, area)
    if loops(layout, cell):
        sys.exit(f"the substrate ring of {args.cell} lies in a child cell; nothing was cut")

    print(f"cut {area.width() * layout.dbu:g} um by {area.height() * layout.dbu:g} um "
          f"from the {args.side} side of the substrate ring")
    layout.write(args.gds)


if __name__ == "__main__":
    main()
