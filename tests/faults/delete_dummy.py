# Deliberate test damage: deletes the leftmost device instance of the bottom row of a built cell,
# in place, so that the row loses the dummy at its left end.
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kazprim.checks.ring import read  # noqa: E402
from kazprim.primitives.draw import LAYERS  # noqa: E402

ACTIV, GATPOLY = LAYERS["Activ"], LAYERS["GatPoly"]


def gates(layout, instance):
    layers = [layout.find_layer(*layer) for layer in (ACTIV, GATPOLY)]
    if None in layers:
        return db.Region()
    activ, poly = (db.Region(instance.cell.begin_shapes_rec(index)) for index in layers)
    return (poly & activ).transformed(instance.cplx_trans)


def bottom_row(placed):
    placed = sorted(placed, key=lambda item: item[1].bottom)
    row, top = [placed[0]], placed[0][1].top
    for item in placed[1:]:
        if item[1].bottom >= top:
            break
        row.append(item)
        top = max(top, item[1].top)
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delete the leftmost device instance of a cell's bottom row, in place.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = read(args.gds, args.cell)
    except LookupError as error:
        sys.exit(str(error))

    placed = []
    for instance in cell.each_inst():
        found = gates(layout, instance)
        if found.is_empty():
            continue
        if instance.is_regular_array():
            sys.exit(f"{args.cell} places {instance.cell.name} as an array; this damage takes single instances only")
        placed.append((instance, found.bbox()))
    if not placed:
        sys.exit(f"{args.cell} holds no instance with a gate")

    row = bottom_row(placed)
    instance, gate = min(row, key=lambda item: item[1].left)
    y = (min(box.bottom for _, box in row) + max(box.top for _, box in row)) / 2 * layout.dbu
    print(f"deleted {instance.cell.name} at x = {gate.left * layout.dbu:g} um, "
          f"the left end of the row at y = {y:g} um")
    instance.delete()
    layout.write(args.gds)


if __name__ == "__main__":
    main()
