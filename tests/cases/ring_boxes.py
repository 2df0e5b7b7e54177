import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kazprim.primitives.guard import GuardRing
from signoff_cases import write_each

WIDTHS = (0.3, 0.305, 0.4, 0.405)

# Sides of odd multiples of 5 nm put the middle of a side half a grid step off the grid.
BOXES = {
    "wide": lambda width: (0.0, 0.0, 7.035, 11.8),
    "tall": lambda width: (0.0, 0.0, 11.8, 7.035),
    "offset": lambda width: (-1.005, 0.505, 4.0, 5.51),
    "narrow": lambda width: (0.0, 0.0, round(0.68 - width, 3), 1.005),
}

# The kit's PCell at W = 1 um, L = 0.13 um and one finger has an Activ of 0.81 by 1 um.
DEVICE_ACTIV = (0.81, 1.0)


@dataclass(frozen=True)
class Device:
    """A MOS in the middle of the ring, its Activ side um from the left and right inner edges and end um from the others."""
    model: str
    side: float
    end: float


@dataclass(frozen=True)
class Case:
    ring: GuardRing
    device: Device = None
    fails: frozenset = frozenset()


# Closest devices inside each ring. In the NWell ring, Act.b holds the PMOS at its
# sides, and at its gate ends the PMOS pSD reaches 0.3 um past its Activ, to which
# pSD.d1 adds 0.03 um. In the substrate ring, the ring's pSD reaches 0.1 um inside,
# and pSD.d adds 0.18 um to the NMOS sides and pSD.j 0.3 um to its gates.
CLOSEST = {
    "pmos": {"side": 0.21, "end": 0.33},
    "nmos": {"side": 0.28, "end": 0.4},
}

# One grid step closer, each must fail on its rules
TOO_CLOSE = {
    "pmos_side": (Device("pmos", 0.205, 0.33), {"Act.b", "pSD.d1"}),
    "pmos_end": (Device("pmos", 0.21, 0.325), {"pSD.d1"}),
    "nmos_side": (Device("nmos", 0.275, 0.4), {"pSD.d"}),
    "nmos_end": (Device("nmos", 0.28, 0.395), {"pSD.j"}),
}


def around(device, width):
    box = (0.0, 0.0, round(2 * device.side + DEVICE_ACTIV[0], 3), round(2 * device.end + DEVICE_ACTIV[1], 3))
    return GuardRing(box=box, width=width, nwell=device.model == "pmos")


def cases():
    found = {}
    for kind, nwell in (("substrate", False), ("nwell", True)):
        found[f"{kind}_reference"] = Case(GuardRing(nwell=nwell))
        for box, corners in BOXES.items():
            for width in WIDTHS:
                found[f"{kind}_{box}_w{round(width * 1000)}"] = Case(GuardRing(box=corners(width), width=width, nwell=nwell))
    for model, gaps in CLOSEST.items():
        device = Device(model, **gaps)
        found[f"{model}_closest"] = Case(around(device, 0.305), device)
    for name, (device, rules) in TOO_CLOSE.items():
        found[f"{name}_too_close"] = Case(around(device, 0.305), device, frozenset(rules))
    return found


CASES = cases()


def draw(folder):
    write_each(CASES, folder, ".gds", draw_case)


def draw_case(name, case, path):
    import klayout.db as db
    from kazprim.primitives import guard

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    guard.layout(case.ring, cell)
    if case.device:
        place(layout, cell, case.ring, case.device)
    layout.write(str(path))


def place(layout, cell, ring, device):
    import klayout.db as db
    from kazprim.primitives import draw

    made = draw.pcell(layout, device.model, 1.0, 0.13, 1)
    activ = db.Region(made.begin_shapes_rec(draw.layer(made, "Activ"))).bbox()
    x0, y0, x1, y1 = (draw.nm(value) for value in ring.box)
    x = x0 + draw.nm(device.side) - activ.left
    y = y0 + draw.nm(device.end) - activ.bottom
    if (x1 - x - activ.right, y1 - y - activ.top) != (draw.nm(device.side), draw.nm(device.end)):
        raise ValueError(f"the {device.model} PCell's Activ is {activ.width()} by {activ.height()} nm, not {DEVICE_ACTIV} um")
    cell.insert(db.CellInstArray(made.cell_index(), db.Trans(x, y)))


if __name__ == "__main__":
    draw(out)  # noqa: F821, set by klayout -rd out=FOLDER
