from dataclasses import dataclass

from .device import GRID, ParameterError, on_grid

PORTS = ("B",)
MIN_RING_WIDTH = 0.3

# Each side carries at least one contact at the kit's 0.18 um from the corner rows.
CORNER_CLEARANCE = 0.34


@dataclass(frozen=True)
class GuardRing:
    box: tuple = (0.0, 0.0, 8.0, 5.0)
    width: float = 0.4


def check(params):
    x0, y0, x1, y1 = params.box
    if x1 <= x0 or y1 <= y0:
        raise ParameterError(f"ring box {params.box} is empty")
    if params.width < MIN_RING_WIDTH - 1e-9:
        raise ParameterError(f"ring width {params.width} um is under {MIN_RING_WIDTH} um, one contact and its enclosure")
    shortest = 2 * CORNER_CLEARANCE - params.width
    for side in (x1 - x0, y1 - y0):
        if side < shortest - 1e-9:
            raise ParameterError(f"ring box side {side:g} um leaves no room for a contact on each side; "
                                 f"at width {params.width:g} um it must be at least {shortest:g} um")
    for value in (*params.box, params.width):
        if not on_grid(value, GRID):
            raise ParameterError(f"ring dimension {value} um is off the {GRID * 1000:.0f} nm grid")


def units(params):
    check(params)
    return []


def netlist(params, name="guard_ring"):
    import hdl21 as h

    check(params)
    module = h.Module(name=name)
    for port in PORTS:
        module.add(h.Port(name=port))
    return module


def layout(params, cell, label="B"):
    import klayout.db as db
    from . import draw

    check(params)
    x0, y0, x1, y1 = (draw.nm(value) for value in params.box)
    width = draw.nm(params.width)
    outer = db.Box(x0 - width, y0 - width, x1 + width, y1 + width)
    ring = db.Region(outer) - db.Region(db.Box(x0, y0, x1, y1))

    for name, grow in (("Activ", 0), ("Metal1", 0), ("pSD", draw.PSD_ACTIV)):
        cell.shapes(draw.layer(cell, name)).insert(ring.sized(grow))

    # CONTACTS
    middle = width // 2
    margin = draw.CONT_ACTIV + draw.CONT // 2
    for y in (y0 - middle, y1 + middle):
        draw.contact_row(cell, outer.left + margin - draw.CONT // 2, outer.right - margin + draw.CONT // 2, y, True)
    clear = draw.nm(CORNER_CLEARANCE) - middle - draw.CONT // 2
    for x in (x0 - middle, x1 + middle):
        draw.contact_row(cell, y0 + clear, y1 - clear, x, False)

    draw.pin(cell, "Metal1", label, (x0 + x1) // 2, y0 - middle, size=width)
    return cell
