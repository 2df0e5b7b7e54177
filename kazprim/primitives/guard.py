from dataclasses import dataclass

from .device import GRID, ParameterError, check_flag, on_grid

PORTS = ("B",)
MIN_RING_WIDTH = 0.3
STEP = round(GRID * 1000)

# Each side carries at least one contact at the kit's 0.18 um from the corner rows.
CORNER_CLEARANCE = 0.34

# NW.e, NWell around the tie of the NWell variant
NWELL_OVER_TIE = 0.24

# pSD.b and pSD.l, the narrowest and smallest hole of the substrate ring's pSD, in um and um2
PSD_SPACE = 0.31
PSD_HOLE_AREA = 0.25


@dataclass(frozen=True)
class GuardRing:
    box: tuple = (0.0, 0.0, 8.0, 5.0)
    width: float = 0.4
    nwell: bool = False


def check(params):
    check_flag("nwell", params.nwell)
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


def ports(params):
    return PORTS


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

    for name in ("Activ", "Metal1"):
        cell.shapes(draw.layer(cell, name)).insert(ring)
    if params.nwell:
        cell.shapes(draw.layer(cell, "NWell")).insert(outer.enlarged(draw.nm(NWELL_OVER_TIE)))
    else:
        # A hole under pSD.b or pSD.l is filled. No N+ Activ fits in such a box at pSD.d.
        implant = ring.sized(draw.PSD_ACTIV)
        if not open_hole(x1 - x0 - 2 * draw.PSD_ACTIV, y1 - y0 - 2 * draw.PSD_ACTIV):
            implant = db.Region(outer.enlarged(draw.PSD_ACTIV))
        cell.shapes(draw.layer(cell, "pSD")).insert(implant)

    # CONTACTS
    # An odd width or box side puts the exact middle half a grid step off the grid.
    # The rows then go half a step outwards, which keeps a contact on each side at
    # the shortest side that check accepts, and each row's centre half a step down.
    middle = grid_up(width / 2)
    margin = draw.CONT_ACTIV + draw.CONT // 2
    for y in (y0 - middle, y1 + middle):
        contact_row(cell, outer.left + margin - draw.CONT // 2, outer.right - margin + draw.CONT // 2, y, True, (x0, x1))
    clear = draw.nm(CORNER_CLEARANCE) - middle - draw.CONT // 2
    for x in (x0 - middle, x1 + middle):
        contact_row(cell, y0 + clear, y1 - clear, x, False, (y0, y1))

    # PIN
    centre = grid_down((x0 + x1) / 2)
    half = grid_down(width / 2)
    draw.box(cell, "Metal1.pin", centre - half, y0 - width, centre - half + width, y0)
    for purpose in ("pin", "text"):
        cell.shapes(draw.layer(cell, f"Metal1.{purpose}")).insert(db.Text(label, db.Trans(centre, y0 - half)))
    return cell


def open_hole(width, height):
    """Whether a hole of width by height nm in the pSD loop meets pSD.b and pSD.l."""
    return min(width, height) >= round(PSD_SPACE * 1e3) and width * height >= round(PSD_HOLE_AREA * 1e6)


def grid_down(value_nm):
    return int(value_nm // STEP) * STEP


def grid_up(value_nm):
    return -grid_down(-value_nm)


def contact_row(cell, start, stop, fixed, horizontal, side):
    """Contacts on the grid within [start, stop], at least one centre within side, an interval along the row.

    The cross coordinate fixed must be on the grid. The row is centred to the grid
    step below the middle. A span of odd length in grid steps leaves at least one
    step of slack, so the row stays inside it.
    """
    from . import draw

    pitch = draw.CONT + draw.CONT_SPACE
    count = (stop - start - draw.CONT) // pitch + 1
    middle = grid_down((start + stop) / 2)
    places = row_places(middle, count, pitch)

    # On a side shorter than a pitch, an even row straddles it; one contact fewer puts one in its middle.
    if not any(side[0] <= along <= side[1] for along in places):
        places = row_places(middle, count - 1, pitch)

    for along in places:
        if horizontal:
            draw.square(cell, "Cont", along, fixed, draw.CONT)
        else:
            draw.square(cell, "Cont", fixed, along, draw.CONT)


def row_places(middle, count, pitch):
    first = middle - (count - 1) * pitch // 2
    return [first + index * pitch for index in range(count)]
