from dataclasses import dataclass

from .device import abba_row, check_abba, check_flag, check_mos, module, not_drawn
from .guard import GuardRing

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
SHARED_GATE_PORTS = ("DA", "DB", "G", "S", "B")


@dataclass(frozen=True)
class PairAbba:
    model: str = "sg13_lv_nmos"
    width: float = 2.0
    length: float = 0.26
    fingers: int = 2
    units: int = 2
    ring: bool = True
    shared_gate: bool = False


def check(params):
    check_mos(params.model, params.width, params.length, params.fingers)
    check_abba("units per side", params.units)
    check_flag("shared_gate", params.shared_gate)


def ports(params):
    return SHARED_GATE_PORTS if params.shared_gate else PORTS


def units(params):
    check(params)
    gates = ("G", "G") if params.shared_gate else ("GA", "GB")
    sides = {"A": ("DA", gates[0], "S"), "B": ("DB", gates[1], "S")}
    return abba_row(params.model, params.width, params.length, params.fingers, params.units, sides, "B")


def netlist(params, name="pair_abba"):
    return module(name, ports(params), units(params))


# LAYOUT, in nm
UNIT_GAP = 700
TRACK_PITCH = 600
RING_MARGIN = 600
GATE_STRAP = 300
STRAP_OVERHANG = 100
RING_WIDTH = 400


def layout(params, cell):
    found = units(params)
    if params.model != "sg13_lv_nmos":
        raise not_drawn("a PMOS pair_abba")
    if params.shared_gate:
        raise not_drawn("a shared-gate pair_abba")

    import klayout.db as db
    from . import draw, guard

    layout_ = cell.layout()
    device = draw.pcell(layout_, "nmos", params.width, params.length, params.fingers)
    activ = device.bbox_per_layer(draw.layer(device, "Activ"))
    columns = [b.center().x for b in draw.shapes_of(device, "Metal1")]
    poly = draw.shapes_of(device, "GatPoly")
    height = activ.height()
    pitch = activ.width() + UNIT_GAP

    # TRACK HEIGHTS
    below = {"S": -TRACK_PITCH, "DA": -2 * TRACK_PITCH, "DB": -3 * TRACK_PITCH}
    above = {"GB": height + 1000 + TRACK_PITCH, "GA": height + 1000 + 2 * TRACK_PITCH}
    shields = (height + 1000, above["GA"] + TRACK_PITCH)
    source_outer = below["DB"] - TRACK_PITCH
    gate_end = above["GA"]
    drain_end = below["DB"]

    strap_bottom = poly[0].top
    strap_top = strap_bottom + GATE_STRAP
    contact_y = (strap_bottom + strap_top) // 2
    bar = (contact_y - draw.CONT // 2 - draw.CONT_METAL1_END, contact_y + draw.CONT // 2 + draw.CONT_METAL1_END)

    for u in found:
        x = u.column * pitch
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans(x, 0)))

        # GATE STRAP
        draw.box(cell, "GatPoly", x + poly[0].left - STRAP_OVERHANG, strap_bottom,
                 x + poly[-1].right + STRAP_OVERHANG, strap_top)
        for finger in poly:
            draw.square(cell, "Cont", x + finger.center().x, contact_y, draw.CONT)
        draw.box(cell, "Metal1", x + poly[0].center().x - draw.CONT // 2 - draw.CONT_METAL1_END, bar[0],
                 x + poly[-1].center().x + draw.CONT // 2 + draw.CONT_METAL1_END, bar[1])

        if u.dummy:
            dummy(cell, x, columns, height, bar, u.column == 0, activ)
            continue

        # GATE TO TRACK
        centre = x + activ.center().x
        draw.box(cell, "Metal1", centre - 80, bar[0], centre + 80, gate_end)
        draw.square(cell, "Metal1", centre, gate_end, draw.VIA1_PAD)
        draw.via1(cell, centre, above[u.gate])

        # SOURCE AND DRAIN TO TRACKS
        for index, column in enumerate(columns):
            net = u.source if index % 2 == 0 else u.drain
            end = below[net] if net == u.source else drain_end
            draw.box(cell, "Metal1", x + column - 80, end, x + column + 80, 0)
            draw.square(cell, "Metal1", x + column, end, draw.VIA1_PAD)
            draw.via1(cell, x + column, below[net])

    # TRACKS
    left = 1 * pitch + activ.left
    right = (len(found) - 2) * pitch + activ.right
    middle = (left + right) // 2
    for net, y in {**below, **above}.items():
        draw.box(cell, "Metal2", left, y - draw.TRACK // 2, right, y + draw.TRACK // 2)
        draw.pin(cell, "Metal2", net, middle, y)

    # OUTER SOURCE TRACK
    # The drain tracks lie between two S tracks and the gate tracks between two bulk tracks,
    # so that A and B see the same neighbours. One strap on the axis joins the S tracks.
    draw.box(cell, "Metal2", left, source_outer - draw.TRACK // 2, right, source_outer + draw.TRACK // 2)
    draw.box(cell, "Metal1", middle - 80, source_outer, middle + 80, below["S"])
    for y in (below["S"], source_outer):
        draw.via1(cell, middle, y)

    # SHIELDS
    inner_left = activ.left - RING_MARGIN
    inner_right = (len(found) - 1) * pitch + activ.right + RING_MARGIN
    ring_middle = RING_WIDTH // 2
    for y in shields:
        draw.box(cell, "Metal2", inner_left - RING_WIDTH, y - draw.TRACK // 2, inner_right + RING_WIDTH, y + draw.TRACK // 2)
        if params.ring:
            draw.via1(cell, inner_left - ring_middle, y)
            draw.via1(cell, inner_right + ring_middle, y)

    if params.ring:
        box = (inner_left, source_outer - draw.TRACK // 2 - RING_MARGIN,
               inner_right, shields[1] + draw.TRACK // 2 + RING_MARGIN)
        guard.layout(GuardRing(box=tuple(v / 1000 for v in box), width=RING_WIDTH / 1000), cell)
    return cell


def dummy(cell, x, columns, height, bar, left_end, activ):
    from . import draw

    # every terminal of a dummy goes to the ring through Metal1 on the outer side
    bottom = height - bar[1]
    draw.box(cell, "Metal1", x + columns[0] - 80, bar[0], x + columns[-1] + 80, bar[1])
    draw.box(cell, "Metal1", x + columns[0] - 80, bottom, x + columns[-1] + 80, bottom + bar[1] - bar[0])
    for column in columns:
        draw.box(cell, "Metal1", x + column - 80, bottom, x + column + 80, height)
    if left_end:
        draw.box(cell, "Metal1", x + activ.left - RING_MARGIN - 100, bottom, x + columns[0] + 80, bar[1])
    else:
        draw.box(cell, "Metal1", x + columns[-1] - 80, bottom, x + activ.right + RING_MARGIN + 100, bar[1])
