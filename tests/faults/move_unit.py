# Deliberate test damage: moves the device instance whose gate covers a given point of a built cell,
# in place, so that its matched group loses its common centroid.
import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from kazprim.checks.ring import read  # noqa: E402
from delete_dummy import gates  # noqa: E402


def point(text):
    try:
        x, y = (float(value) for value in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a point is X,Y in um, not {text!r}") from None
    return x, y


def main(argv=None):
    parser = argparse.ArgumentParser(description="Move the device instance whose gate covers a point, in place.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--at", type=point, required=True, metavar="X,Y", help="a point on the unit's gate, in um")
    parser.add_argument("--dx", type=int, default=0, help="in nm")
    parser.add_argument("--dy", type=int, default=0, help="in nm")
    args = parser.parse_args(argv)
    if args.dx == args.dy == 0:
        parser.error("give --dx or --dy")

    try:
        layout, cell = read(args.gds, args.cell)
    except LookupError as error:
        sys.exit(str(error))

    x, y = (round(value / layout.dbu) for value in args.at)
    spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    found = [instance for instance in cell.each_inst() if not (gates(layout, instance) & spot).is_empty()]
    if len(found) != 1:
        sys.exit(f"{len(found)} device instances of {args.cell} have a gate at {args.at[0]:g}, {args.at[1]:g} um, not one")
    instance = found[0]
    if instance.is_regular_array():
        sys.exit(f"{args.cell} places {instance.cell.name} as an array; this damage takes single instances only")

    instance.transform(db.DTrans(args.dx / 1000, args.dy / 1000))
    print(f"moved {instance.cell.name} with its gate at {args.at[0]:g}, {args.at[1]:g} um "
          f"by {args.dx} nm in x and {args.dy} nm in y")
    layout.write(args.gds)


if __name__ == "__main__":
    main()
