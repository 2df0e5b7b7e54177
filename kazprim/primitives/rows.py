import math
from dataclasses import dataclass

import klayout.db as db

from . import draw, guard
from .device import PCELLS, ParameterError
from .guard import GuardRing

# ROW RULES, in nm
UNIT_GAP = 210
TRACK = 200
TRACK_PITCH = 410
PAD_WIDTH = 210
PAD_HEIGHT = 290
STUB = 210
COLUMN_MIN_LENGTH = 600
BAR_SPACE = 180
BAR_HALF = 145
BAR_END = 130
BAR_MIN_HALF = 160
SHIELD_WIDTH = 320
STRAP_OVERHANG = 100
STRAP_MIN_LENGTH = 720
STRAP_PITCH = 410
STRAP_SPACE = 210
TRACK_SPACE = 210
VIA_END = 145
ROW_GAP = 300
# two rows of one kind meet pad to pad, at the Metal1 space and a little more
SAME_KIND_GAP = 200
RING_GAP = 300
RING_WIDTH = 300
NWELL_OVER_PMOS = 310
NWELL_TO_NMOS = 310
NWELL_OVER_TIE = 240
NWELL_TO_TIE = 240


@dataclass(frozen=True)
class Row:
    """Track nets of one row, bottom to top in the cell. A flipped row has its gates below the devices.

    An entry may be a tuple of nets that share one height, each over its own part of the row."""
    channel: tuple
    gates: tuple
    flipped: bool = False


@dataclass
class Profile:
    cell: object
    activ: object
    poly: list
    columns: list
    metal_top: int
    metal_bottom: int
    lift: int = 0

    @property
    def width(self):
        return self.activ.width()

    def lifted(self, lift):
        moved = db.Trans(0, lift)
        return Profile(self.cell, moved * self.activ, [moved * p for p in self.poly], self.columns,
                       self.metal_top + lift, self.metal_bottom + lift, self.lift + lift)


@dataclass
class Placed:
    """A drawn row in the cell's coordinates."""
    kind: str
    bulk: str
    box: object
    activ: object
    tracks: dict
    left: int
    right: int
    landings: dict


# DEVICE PROFILE

def profile(layout, unit):
    device = draw.pcell(layout, PCELLS[unit.model], unit.width, unit.length, unit.fingers)
    activ = device.bbox_per_layer(draw.layer(device, "Activ"))
    poly = sorted({(b.left, b.right, b.bottom, b.top) for b in draw.shapes_of(device, "GatPoly")})
    metal = sorted({(b.left, b.right, b.bottom, b.top) for b in draw.shapes_of(device, "Metal1")})
    return Profile(device, activ, [db.Box(l, b, r, t) for l, r, b, t in poly],
                   [(l + r) // 2 for l, r, _, _ in metal], max(t for *_, t in metal), min(b for _, _, b, _ in metal))


# PEN
# Rows are drawn upright in their own coordinates and moved, or mirrored, into the cell.

class Pen:
    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans
        self.landings = {}

    def box(self, name, x0, y0, x1, y1):
        shape = self.trans * db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(draw.layer(self.cell, name)).insert(shape)

    def square(self, name, x, y, size):
        half = size // 2
        self.box(name, x - half, y - half, x - half + size, y - half + size)

    def via1(self, x, y, net=None):
        if net is not None:
            point = self.trans * db.Point(x, y)
            self.landings.setdefault(net, []).append((point.y, point.x))
        self.square("Via1", x, y, draw.VIA1)
        self.box("Metal1", x - PAD_WIDTH // 2, y - PAD_HEIGHT // 2, x + PAD_WIDTH // 2, y + PAD_HEIGHT // 2)

    def instance(self, device, x, mirrored):
        local = db.Trans(db.Trans.M90, x + device.width, device.lift) if mirrored else db.Trans(x, device.lift)
        self.cell.insert(db.CellInstArray(device.cell.cell_index(), self.trans * local))


# ONE ROW

def nets_of(entry):
    return entry if isinstance(entry, tuple) else (entry,)


def aligned(found, devices):
    """The row's devices moved up to one Metal1 top, so that the tracks over the tallest device
    reach every column and a shorter device's columns run down to the lowest track."""
    top = max(devices[u.name].metal_top for u in found)
    for u in found:
        devices[u.name] = devices[u.name].lifted(top - devices[u.name].metal_top)


def row_geometry(found, devices, plan):
    """Track heights and extents of one row in its own coordinates."""
    first = devices[found[0].name]
    height_top = min(devices[u.name].metal_top for u in found)
    channel = {}
    top = height_top - PAD_HEIGHT // 2
    for index, entry in enumerate(plan.channel if plan.flipped else reversed(plan.channel)):
        for net in nets_of(entry):
            channel.setdefault(net, []).append(top - index * TRACK_PITCH)

    poly_top = max(p.top for u in found for p in devices[u.name].poly)
    metal_top = max(devices[u.name].metal_top for u in found)
    bar_bottom = max(poly_top + 20, metal_top + BAR_SPACE)
    contact = bar_bottom + BAR_HALF
    gates = {}
    for index, entry in enumerate(reversed(plan.gates) if plan.flipped else plan.gates):
        for net in nets_of(entry):
            gates.setdefault(net, []).append(contact + index * TRACK_PITCH)

    # a column of a narrow device with one track would be under the Metal1 minimum area
    lowest = min(y for ys in channel.values() for y in ys) if channel else first.metal_bottom
    column_bottom = min(lowest - PAD_HEIGHT // 2, first.metal_bottom, height_top - COLUMN_MIN_LENGTH)
    bottom = min(column_bottom, min(p.bottom for u in found for p in devices[u.name].poly))
    top = max(y for ys in gates.values() for y in ys) + PAD_HEIGHT // 2
    return {"channel": channel, "gates": gates, "contact": contact, "bottom": bottom, "top": top,
            "column_bottom": column_bottom}


def row_width(found, devices):
    return sum(devices[u.name].width for u in found) + UNIT_GAP * (len(found) - 1)


def draw_row(pen, found, devices, geometry):
    x = 0
    bars = []
    for u, mirrored in zip(found, orientations(found)):
        device = devices[u.name]
        pen.instance(device, x, mirrored)
        columns = [x + device.width - c if mirrored else x + c for c in device.columns]
        nets = [u.source if index % 2 == 0 else u.drain for index in range(len(columns))]
        poly = [(x + device.width - p.right, x + device.width - p.left) if mirrored else (x + p.left, x + p.right)
                for p in device.poly]
        poly.sort()
        bars.append(draw_gate(pen, u, device, poly, columns, geometry))
        draw_columns(pen, u, device, columns, nets, geometry)
        x += device.width + UNIT_GAP
    draw_shields(pen, found, bars, geometry)


# GATE SHIELDS
# Each outer unit of A B B A has the dummy's bulk bar beside its gate bar, where each inner unit
# has the other inner unit of its own net. A bulk bar between two side by side units of one gate
# net gives every unit one bulk neighbour. The extracted gates of the reference pair differed by
# 0.096 fF without it (commit 79936ca) and by 0.029 fF with it (commit 67330e2).

def draw_shields(pen, found, bars, geometry):
    active = [index for index, u in enumerate(found) if not u.dummy]
    if len({found[index].gate for index in active}) < 2:
        return
    contact = geometry["contact"]
    bulk = found[0].bulk
    for left, right in zip(active, active[1:]):
        if right != left + 1 or found[left].gate != found[right].gate:
            continue
        if geometry["gates"].get(bulk, [None])[0] != contact:
            raise ParameterError(f"a gate shield needs the bulk track {bulk} over the gate bars")
        space = bars[right][0] - bars[left][1] - 2 * BAR_SPACE
        width = min(SHIELD_WIDTH, space - space % 10)
        if width < PAD_WIDTH:
            raise ParameterError(f"units {found[left].name} and {found[right].name} leave no room for a gate shield")
        middle = snap((bars[left][1] + bars[right][0]) // 2)
        pen.box("Metal1", middle - width // 2, contact - BAR_HALF, middle + width // 2, contact + BAR_HALF)
        pen.via1(middle, contact, bulk)


def orientations(found):
    """Every other active unit mirrored, so that two units meet drain to drain or source to source.

    With an odd finger count a unit's two ends differ. Placed all one way, A B B A would put
    A's drain beside B's source at both A-B junctions, which loads one drain alone."""
    active = [u for u in found if not u.dummy]
    flipped = {u.name: index % 2 == 1 for index, u in enumerate(active)}
    return [flipped.get(u.name, False) for u in found]


def draw_gate(pen, u, device, poly, columns, geometry):
    columns = sorted(columns)
    contact = geometry["contact"]
    poly_top = max(p.top for p in device.poly)
    left, right = poly[0][0], poly[-1][1]

    # a length of an odd number of grid steps puts the middle of each gate between two grid points
    centres = [snap((l + r) // 2) for l, r in poly]
    half_pad = draw.CONT // 2 + draw.CONT_POLY
    pen.box("GatPoly", min(left - STRAP_OVERHANG, centres[0] - half_pad), poly_top,
            max(right + STRAP_OVERHANG, centres[-1] + half_pad), contact + half_pad)
    for centre in centres:
        pen.square("Cont", centre, contact, draw.CONT)

    # the bar is as tall as a via pad, and long enough for the Metal1 minimum area
    middle = snap((centres[0] + centres[-1]) // 2)
    bar = (min(centres[0] - BAR_END, middle - BAR_MIN_HALF), max(centres[-1] + BAR_END, middle + BAR_MIN_HALF))
    if u.dummy:
        # the dummy's source and drain columns rise into its gate bar
        bar = (min(bar[0], columns[0] - 80), max(bar[1], columns[-1] + 80))
        for column in columns:
            pen.box("Metal1", column - 80, device.metal_top - 10, column + 80, contact)
    pen.box("Metal1", bar[0], contact - BAR_HALF, bar[1], contact + BAR_HALF)

    # every stub runs to the last gate track, so that both sides carry the same wire
    top = max(y for ys in geometry["gates"].values() for y in ys)
    pen.box("Metal1", middle - STUB // 2, contact, middle + STUB // 2, top + PAD_HEIGHT // 2)
    if u.gate not in geometry["gates"]:
        raise ParameterError(f"unit {u.name} has its gate on {u.gate}, which has no gate track")
    for y in terminal_heights(geometry["gates"][u.gate], u.gate == u.bulk, contact):
        pen.via1(middle, y, u.gate)
    return bar


# SUPPLY MESH
# Each loop of a net adds resistors to the unsimplified extraction that the benches simulate. A
# terminal on the bulk net lands on its nearest bulk track only, and a bulk shield, which carries
# no current, lands on one side of its ring.

def terminal_heights(heights, bulk, near):
    return [min(heights, key=lambda y: abs(y - near))] if bulk else heights


def ring_landings(rings, p, net, y):
    sides = ring_sides(rings, p.kind)
    shield = not any(height == y for height, _ in p.landings.get(net, []))
    return sides[:1] if shield else sides


def draw_columns(pen, u, device, columns, nets, geometry):
    bottom = geometry["column_bottom"]
    for column, net in zip(columns, nets):
        if bottom < device.metal_bottom:
            pen.box("Metal1", column - 80, bottom, column + 80, device.metal_bottom + 10)
        if u.dummy:
            continue
        if net not in geometry["channel"]:
            raise ParameterError(f"unit {u.name} has a terminal on {net}, which has no channel track")
        for y in terminal_heights(geometry["channel"][net], net == u.bulk, device.activ.center().y):
            pen.via1(column, y, net)


# CELL

def rows_of(units):
    found = {}
    for u in units:
        found.setdefault(u.row, []).append(u)
    return {row: sorted(line, key=lambda u: u.column) for row, line in sorted(found.items())}


def kind_of(line):
    kinds = {u.model for u in line}
    if len(kinds) != 1:
        raise ParameterError(f"row holds {', '.join(sorted(kinds))}; a row holds one device kind")
    return "pmos" if kinds == {"sg13_lv_pmos"} else "nmos"


def snap(value):
    return value - value % 5


def place(cell, units, plans, ring=True, labels=(), straps_at=None, names=()):
    """Every row of units with its tracks, straps between tracks of one net, rings and port labels.

    Names are text labels without a pin, for inner nets that the extraction should keep by name."""
    if not units:
        raise ParameterError("there are no units to place")
    layout = cell.layout()
    straps_at = straps_at or {}
    devices = {u.name: profile(layout, u) for u in units}
    lines = rows_of(units)
    if set(lines) != set(plans):
        raise ParameterError(f"rows {sorted(lines)} have plans for {sorted(plans)}")
    kinds = [kind_of(line) for line in lines.values()]
    if kinds != sorted(kinds):
        raise ParameterError("PMOS rows must lie above every NMOS row")

    # ROW PLACES
    for line in lines.values():
        aligned(line, devices)
    geometries = {row: row_geometry(line, devices, plans[row]) for row, line in lines.items()}
    widths = {row: row_width(line, devices) for row, line in lines.items()}
    widest = max(widths.values())
    placed = {}
    y = 0
    previous = None
    for row, line in lines.items():
        plan, geometry, kind = plans[row], geometries[row], kind_of(line)
        activ_low = min(devices[u.name].activ.bottom for u in line)
        activ_high = max(devices[u.name].activ.top for u in line)
        if previous is not None:
            y += row_gap(previous, kind, ring, geometry, activ_low, activ_high, plan.flipped)
        height = geometry["top"] - geometry["bottom"]
        shift = snap((widest - widths[row]) // 2)
        origin = y + geometry["top"] if plan.flipped else y - geometry["bottom"]
        trans = db.Trans(db.Trans.M0, shift, origin) if plan.flipped else db.Trans(shift, origin)
        pen = Pen(cell, trans)
        draw_row(pen, line, devices, geometry)

        # gate tracks first, so that a label lands over the gate bars, where the dummies join the bulk
        tracks = {}
        for group in ("gates", "channel"):
            for net, heights in geometry[group].items():
                tracks.setdefault(net, []).extend((trans * db.Point(0, h)).y for h in heights)
        activ = trans * db.Box(0, activ_low, widths[row], activ_high)
        placed[row] = Placed(kind, line[0].bulk, db.Box(shift, y, shift + widths[row], y + height), activ,
                             tracks, shift, shift + widths[row], pen.landings)
        y += height
        previous = placed[row]

    rings = ring_boxes(placed) if ring else {}
    straps = strap_places(placed, straps_at, widest)
    spans = track_spans(placed, rings, straps, snap(widest // 2))
    draw_wells(cell, placed, rings)
    draw_tracks(cell, placed, rings, spans)
    draw_straps(cell, spans, straps, snap(widest // 2))
    draw_labels(cell, spans, rings, labels)
    draw_names(cell, spans, names)
    return placed


def row_gap(previous, kind, ring, geometry, activ_low, activ_high, flipped):
    if previous.kind == kind:
        return SAME_KIND_GAP
    below_activ = (geometry["top"] - activ_high) if flipped else (activ_low - geometry["bottom"])
    above_activ = previous.box.top - previous.activ.top
    if ring:
        # the NWell ring, whose well reaches NWELL_OVER_TIE past it, keeps NWELL_TO_NMOS from the NMOS Activ
        return max(RING_GAP, NWELL_TO_NMOS + NWELL_OVER_TIE - above_activ) + RING_WIDTH + RING_GAP
    return max(ROW_GAP, NWELL_OVER_PMOS + NWELL_TO_NMOS - below_activ - above_activ)


# RINGS AND WELLS

def grown(box, margin):
    return db.Box(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def ring_boxes(placed):
    """The inner box of each ring: the NWell tie round the PMOS rows, the substrate ring round all."""
    found = {}
    for kind in ("pmos", "nmos"):
        rows = [p for p in placed.values() if p.kind == kind]
        if not rows:
            continue
        inner = db.Box()
        for p in rows:
            inner += grown(p.box, RING_GAP)
        if kind == "nmos" and "pmos" in found:
            # the substrate tie keeps NWELL_TO_TIE from the NWell of the NWell ring
            nwell = grown(found["pmos"][0], RING_WIDTH + NWELL_OVER_TIE)
            inner += grown(nwell, NWELL_TO_TIE)
        found[kind] = (inner, rows[0].bulk)
    return found


def draw_wells(cell, placed, rings):
    for kind, (inner, net) in rings.items():
        params = GuardRing(box=tuple(v / 1000 for v in (inner.left, inner.bottom, inner.right, inner.top)),
                           width=RING_WIDTH / 1000, nwell=kind == "pmos")
        guard.layout(params, cell, label=net)
    if "pmos" in rings:
        return
    well = db.Box()
    for p in placed.values():
        if p.kind == "pmos":
            well += grown(p.activ, NWELL_OVER_PMOS)
    if not well.empty():
        draw.box(cell, "NWell", well.left, well.bottom, well.right, well.top)


def ring_sides(rings, kind):
    inner, _ = rings[kind]
    half = RING_WIDTH // 2
    return inner.left - half, inner.right + half


# TRACKS
# A track runs from the first to the last contact of its net at its height, and on to the net's
# straps. Nets that share a height take pieces between each other's contacts, and each piece
# reaches a strap of its net. A bulk track inside a ring runs from ring to ring.

# a strap's landing keeps the Metal2 space from another net's contact pad
STRAP_CLEAR = 2 * VIA_END + TRACK_SPACE


def clusters_of(own, others):
    found = []
    for x in own:
        if found and not any(found[-1][-1] < other < x for other in others):
            found[-1].append(x)
        else:
            found.append([x])
    return found


def track_segments(p, net, y, rings, straps):
    if net == p.bulk and p.kind in rings:
        left, right = ring_sides(rings, p.kind)
        return [(left - VIA_END, right + VIA_END)]
    own = sorted(x for height, x in p.landings.get(net, []) if height == y)
    if not own and net == p.bulk:
        # a bulk shield without a ring runs along the row, for the block's ring to reach
        return [(p.left, p.right)]
    if not own:
        raise ParameterError(f"the track of {net} at y = {y / 1000:g} um has no contact")
    others = sorted(x for other, points in p.landings.items() if other != net for height, x in points if height == y)
    pieces = clusters_of(own, others)
    if len(pieces) > 1 and not straps.get(net):
        raise ParameterError(f"the track of {net} at y = {y / 1000:g} um falls in {len(pieces)} pieces "
                             "and the net has no strap to join them")
    segments = []
    for piece in pieces:
        low = max((x for x in others if x < piece[0]), default=None)
        high = min((x for x in others if x > piece[-1]), default=None)
        reach = [x for x in straps.get(net, [])
                 if (low is None or x >= low + STRAP_CLEAR) and (high is None or x <= high - STRAP_CLEAR)]
        if straps.get(net) and not reach:
            raise ParameterError(f"a piece of the track of {net} at y = {y / 1000:g} um reaches no strap of its net")
        left, right = min(piece + reach) - VIA_END, max(piece + reach) + VIA_END
        short = STRAP_MIN_LENGTH - (right - left)
        if short > 0:
            # a short piece grows first away from the nearer contact of another net
            room = {side: math.inf if bound is None else abs(end - bound) - VIA_END - TRACK_SPACE
                    for side, bound, end in (("left", low, left), ("right", high, right))}
            grow = min(short, max(0, room["left"] - room["right"] + short) // 2 if room["left"] < math.inf
                       and room["right"] < math.inf else (short if room["left"] == math.inf else 0))
            grow = snap(grow + 4)
            left, right = left - grow, right + snap(short - grow + 4)
        segments.append((left, right))
    return segments


def mirror_partners(straps, centre):
    """Nets whose straps are mirror images of another net's, as a differential pair's are."""
    found = {}
    for net, places in straps.items():
        mirrored = sorted(2 * centre - x for x in places)
        if mirrored == sorted(places):
            continue
        for other, other_places in straps.items():
            if other != net and sorted(other_places) == mirrored:
                found[net] = other
    return found


def balanced(found, row, partners, centre):
    """The tracks of a differential pair in one row take one span, mirrored about the axis. The A
    units of an ABBA row lie outside its B units, so their own spans would load A alone."""
    for net, other in partners.items():
        mine = [key for key in found if key[0] == row and key[1] == net]
        theirs = [key for key in found if key[0] == row and key[1] == other]
        if not mine or not theirs:
            continue
        keys = mine + theirs
        if any(len(found[key]) != 1 for key in keys):
            raise ParameterError(f"the tracks of the pair {net} and {other} fall in pieces")
        if {key[2] for key in mine} & {key[2] for key in theirs}:
            # two halves of one height, such as two single inverters at mirror places
            for key in mine:
                (left, right), = found[key]
                (other_left, other_right), = found[(row, other, key[2])]
                left, right = min(left, 2 * centre - other_right), max(right, 2 * centre - other_left)
                found[key] = [(left, right)]
                found[(row, other, key[2])] = [(2 * centre - right, 2 * centre - left)]
            continue
        reach = max(max(abs(found[key][0][0] - centre), abs(found[key][0][1] - centre)) for key in keys)
        for key in keys:
            found[key] = [(centre - reach, centre + reach)]


def track_spans(placed, rings, straps, centre):
    """The pieces of each track, keyed by (row, net, y); pieces that share a height keep the Metal2 space."""
    found = {}
    partners = mirror_partners(straps, centre)
    for row, p in placed.items():
        for net, ys in p.tracks.items():
            for y in ys:
                found[(row, net, y)] = track_segments(p, net, y, rings, straps)
        balanced(found, row, partners, centre)
        heights = {}
        for (_, net, y), segments in ((key, value) for key, value in found.items() if key[0] == row):
            heights.setdefault(y, []).extend((left, right, net) for left, right in segments)
        for y, line in heights.items():
            line.sort()
            for (_, first_right, first), (second_left, _, second) in zip(line, line[1:]):
                if second_left - first_right < TRACK_SPACE:
                    raise ParameterError(f"the tracks of {first} and {second} at y = {y / 1000:g} um "
                                         f"are closer than {TRACK_SPACE} nm")
    return found


def draw_tracks(cell, placed, rings, spans):
    for (row, net, y), segments in spans.items():
        p = placed[row]
        for left, right in segments:
            draw.box(cell, "Metal2", left, y - TRACK // 2, right, y + TRACK // 2)
        if net == p.bulk and p.kind in rings:
            for x in ring_landings(rings, p, net, y):
                draw.square(cell, "Via1", x, y, draw.VIA1)


# STRAPS
# Tracks of one net in several places are joined by Metal3 straps. A strap lands on every piece
# of its net's tracks that reaches it. Bulk tracks are left to the ring, or without one to the
# block that places the cell inside its own ring.

def strap_heights(placed):
    found = {}
    for p in placed.values():
        for net, heights in p.tracks.items():
            if net == p.bulk:
                continue
            found.setdefault(net, []).extend(heights)
    return {net: sorted(heights) for net, heights in found.items() if len(heights) > 1}


def strap_places(placed, straps_at, widest):
    """The x of each strap of each net; a net may take several, such as a mirror pair about the axis."""
    centre = snap(widest // 2)
    found = {}
    for net in strap_heights(placed):
        offsets = straps_at.get(net, 0)
        found[net] = [centre + offset for offset in (offsets if isinstance(offsets, tuple) else (offsets,))]
    return found


def strap_landings(spans, straps):
    """The track heights that each strap, keyed by (net, x), lands on."""
    found = {(net, x): [] for net, places in straps.items() for x in places}
    for (_, net, y), segments in spans.items():
        for x in straps.get(net, []):
            if any(left <= x <= right for left, right in segments):
                found[(net, x)].append(y)
    for (net, x), heights in found.items():
        if not heights:
            raise ParameterError(f"the strap of {net} at x = {x / 1000:g} um reaches no track of its net")
    return {key: sorted(heights) for key, heights in found.items()}


def strap_spans(landings, straps, centre):
    """Lowest and highest end of each strap. The straps of two nets that are mirror images about
    the axis take the span of both, so that the straps of a differential pair have one length."""
    found = {}
    for (net, x), heights in landings.items():
        mirrored = sorted(2 * centre - place for place in straps[net])
        mirrors = [] if mirrored == sorted(straps[net]) else [
            other for other in straps if other != net and sorted(straps[other]) == mirrored]
        ends = [y for key in [(net, x)] + [(other, 2 * centre - x) for other in mirrors]
                for y in (landings[key][0], landings[key][-1])]
        low = min(ends) - VIA_END
        found[(net, x)] = (low, max(max(ends) + VIA_END, low + STRAP_MIN_LENGTH))
    return found


def draw_straps(cell, spans, straps, centre):
    drawn = []
    landings = strap_landings(spans, straps)
    for (net, x), (low, high) in strap_spans(landings, straps, centre).items():
        for other, (other_x, other_low, other_high) in drawn:
            if abs(other_x - x) < STRAP_PITCH and low < other_high + STRAP_SPACE and other_low < high + STRAP_SPACE:
                raise ParameterError(f"the straps of {net} and {other} overlap at x = {x / 1000:g} um")
        drawn.append((net, (x, low, high)))
        draw.box(cell, "Metal3", x - TRACK // 2, low, x + TRACK // 2, high)
        for y in landings[(net, x)]:
            draw.square(cell, "Via2", x, y, draw.VIA1)


# LABELS
# A label sits at the middle of the net's first track.

def first_track(spans, net, what):
    found = [(y, *segments[0]) for (_, name, y), segments in spans.items() if name == net]
    if not found:
        raise ParameterError(f"{what} {net} has no track to carry its label")
    y, left, right = found[0]
    return snap((left + right) // 2), y


def draw_labels(cell, spans, rings, labels):
    ring_nets = {net for _, net in rings.values()}
    for net in labels:
        if net not in ring_nets:
            x, y = first_track(spans, net, "port")
            draw.pin(cell, "Metal2", net, x, y, size=TRACK)


def draw_names(cell, spans, names):
    for net in names:
        x, y = first_track(spans, net, "net")
        cell.shapes(draw.layer(cell, "Metal2.text")).insert(db.Text(net, db.Trans(x, y)))
