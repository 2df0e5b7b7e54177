import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..primitives.draw import LAYERS
from .ring import read

# Matched groups of each reference cell, as (A net, B net)
REFERENCE = {
    "pair_abba": [("DA", "DB")],
    "pair_abba_pmos": [("DA", "DB")],
    "pair_abba_shared": [("DA", "DB")],
    "cross_pair": [("DA", "DB")],
    "tgate_pair": [("XA", "XB")],
    "inverter_matched": [("YA", "YB")],
    "mirror": [("IN", "OUT")],
    "inverter": [],
    "moscap": [],
    "guard_ring": [],
    "guard_ring_nwell": [],
}

# Matched groups of each block, as (A net, B net). Groups on one net pair are measured as one.
# In the boosted block m78, m12 and the switches share OUTP1 and OUTN1, and m34 and the switches
# share LP and LN. In the conventional block m78 and both cross pairs share LP and LN.
BLOCKS = {
    "boosted_comparator": [("DIN", "DIP"), ("OUTP1", "OUTN1"), ("LP", "LN"), ("LPB", "LNB")],
    "conventional_comparator": [("DIN", "DIP"), ("LP", "LN"), ("LPB", "LNB")],
}

# The distance between the two centroids, not each of its components
CENTROID_LIMIT_NM = 5.0

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")
KINDS = ("NMOS", "PMOS")
RINGS = {"NMOS": "substrate ring", "PMOS": "NWell ring"}


@dataclass(frozen=True)
class Device:
    kind: str
    gate: int
    source: int
    drain: int
    area: float
    x: float
    y: float
    left: int
    bottom: int
    right: int
    top: int

    @property
    def dummy(self):
        return self.gate == self.source == self.drain


@dataclass
class Extraction:
    dbu: float
    devices: list
    names: dict
    labels: dict
    gates: dict
    taps: dict
    errors: list


# EXTRACTION

def drawn(layout, cell, name, texts=False):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Texts() if texts else db.Region()
    shapes = cell.begin_shapes_rec(index)
    return db.Texts(shapes) if texts else db.Region(shapes)


def moments(polygon):
    # Hull and holes run in opposite senses, so their signed sums give the net area
    area = cx = cy = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    for points in contours:
        for here, after in zip(points, points[1:] + points[:1]):
            cross = here.x * after.y - after.x * here.y
            area += cross
            cx += (here.x + after.x) * cross
            cy += (here.y + after.y) * cross
    return area / 2, cx / 6, cy / 6


def gate_geometry(region):
    area = mx = my = 0.0
    for polygon in region.merged().each():
        a, x, y = moments(polygon)
        area, mx, my = area + a, mx + x, my + y
    if area == 0:
        return None
    return abs(area), mx / area, my / area


def extract(layout, cell):
    activ, poly = drawn(layout, cell, "Activ"), drawn(layout, cell, "GatPoly")
    nwell, psd = drawn(layout, cell, "NWell"), drawn(layout, cell, "pSD")
    gates = poly & activ
    nmos_gate = gates - nwell - psd
    pmos_gate = gates & nwell & psd
    stray = gates - nmos_gate - pmos_gate
    nmos_diffusion = activ - nwell - psd - poly
    pmos_diffusion = (activ & nwell & psd) - poly
    substrate_tap = (activ & psd) - nwell - poly
    nwell_tap = (activ & nwell) - psd - poly

    # Registered regions belong to the extractor and die with it, so the rules keep copies
    kept_gates = {"NMOS": nmos_gate.dup(), "PMOS": pmos_gate.dup()}
    kept_taps = {"NMOS": substrate_tap.dup(), "PMOS": nwell_tap.dup()}
    l2n = db.LayoutToNetlist(cell.name, layout.dbu)
    conductors = {
        "GatPoly": poly, "Cont": drawn(layout, cell, "Cont"),
        "nmos_diffusion": nmos_diffusion, "pmos_diffusion": pmos_diffusion,
        "substrate_tap": substrate_tap, "nwell_tap": nwell_tap,
        **{name: drawn(layout, cell, name) for name in METALS + VIAS},
    }
    for name, region in conductors.items():
        l2n.register(region, name)
    l2n.register(nmos_gate, "nmos_gate")
    l2n.register(pmos_gate, "pmos_gate")

    # DEVICES
    for kind, diffusion, gate in (("NMOS", nmos_diffusion, nmos_gate), ("PMOS", pmos_diffusion, pmos_gate)):
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": diffusion, "G": gate, "P": poly})

    # CONNECTIONS
    for region in conductors.values():
        l2n.connect(region)
    for name in ("GatPoly", "nmos_diffusion", "pmos_diffusion", "substrate_tap", "nwell_tap", "Metal1"):
        l2n.connect(conductors["Cont"], conductors[name])
    stack = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(conductors[lower], conductors[upper])

    # LABELS
    texts = []
    for metal in METALS:
        for purpose in ("text", "pin"):
            found = drawn(layout, cell, f"{metal}.{purpose}", texts=True)
            l2n.register(found, f"{metal}.{purpose}")
            l2n.connect(conductors[metal], found)
            texts += [(metal, text) for text in found.each()]
    l2n.extract_netlist()

    errors = [f"extraction: {entry.message}" for entry in l2n.each_log_entry()
              if entry.severity in (db.Severity.Error, db.Severity.Warning)]
    if not stray.is_empty():
        errors.append(f"GatPoly over Activ at {first_place(layout.dbu, stray)} um is neither NMOS nor PMOS")

    circuit = l2n.netlist().circuit_by_name(cell.name)
    devices, names, labels = [], {}, {}
    if circuit is not None:
        devices = device_list(l2n, circuit, errors)
        names = {net.cluster_id: net.expanded_name() for net in circuit.each_net()}
        for metal, text in texts:
            net = l2n.probe_net(conductors[metal], db.Point(text.x, text.y))
            if net is not None:
                labels.setdefault(text.string, set()).add(net.cluster_id)
    return Extraction(layout.dbu, devices, names, labels, kept_gates, kept_taps, errors)


def device_list(l2n, circuit, errors):
    gate_terminals = {}
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_def().name == "G":
                gate_terminals[terminal.device().id()] = terminal

    devices = []
    for device in circuit.each_device():
        kind = device.device_class().name
        nets = [device.net_for_terminal(device.device_class().terminal_id(name)) for name in ("G", "S", "D")]
        terminal = gate_terminals.get(device.id())
        geometry = None
        if terminal is not None:
            shapes = db.Region()
            for region in l2n.shapes_of_terminal(terminal).values():
                shapes += region
            geometry = gate_geometry(shapes)
        if None in nets or geometry is None:
            errors.append(f"{kind} device {device.expanded_name()}: no gate shape or an open terminal")
            continue
        area, x, y = geometry
        box = shapes.bbox()
        devices.append(Device(kind, *(net.cluster_id for net in nets), area, x, y,
                              box.left, box.bottom, box.right, box.top))
    return devices


# RULES

def rows_of(devices):
    found = []
    for kind in KINDS:
        row, top = [], None
        for device in sorted((d for d in devices if d.kind == kind), key=lambda d: d.bottom):
            if row and device.bottom >= top:
                found.append(row)
                row = []
            top = device.top if not row else max(top, device.top)
            row.append(device)
        if row:
            found.append(row)
    return found


def group_rule(extraction, group):
    a_name, b_name = group
    title = f"{a_name}:{b_name}"
    if a_name == b_name:
        return [f"group {title} names one net twice"], [], set()
    faults = []
    for name in group:
        nets = extraction.labels.get(name, set())
        if not nets:
            faults.append(f"group {title}: no net is labelled {name}")
        elif len(nets) > 1:
            faults.append(f"group {title}: the label {name} is on {len(nets)} separate nets")
    if faults:
        return faults, [], set()
    (a_net,), (b_net,) = extraction.labels[a_name], extraction.labels[b_name]
    if a_net == b_net:
        return [f"group {title}: {a_name} and {b_name} are one net"], [], set()

    notes, members = [], set()
    dbu_nm = extraction.dbu * 1000
    for kind in KINDS:
        sides = {a_name: [], b_name: []}
        for device in extraction.devices:
            if device.kind != kind or device.dummy:
                continue
            on = [name for name, net in ((a_name, a_net), (b_name, b_net)) if net in (device.source, device.drain)]
            if len(on) == 2:
                faults.append(f"{kind} device at {place(extraction.dbu, device)} um is on both {a_name} and {b_name}")
            elif on:
                sides[on[0]].append(device)
        if not sides[a_name] and not sides[b_name]:
            continue
        members.update(sides[a_name] + sides[b_name])
        empty = [name for name, found in sides.items() if not found]
        if empty:
            faults.append(f"{kind} group {title}: no device on {empty[0]}")
            continue
        (ax, ay), (bx, by) = (centroid(sides[name]) for name in group)
        apart = math.hypot(ax - bx, ay - by) * dbu_nm
        counts = f"{len(sides[a_name])} and {len(sides[b_name])} fingers"
        if apart > CENTROID_LIMIT_NM:
            faults.append(f"{kind} group {title}: centroids {apart:.1f} nm apart, over {CENTROID_LIMIT_NM:g} nm ({counts})")
        else:
            notes.append(f"{kind} group {title}: centroids {apart:.1f} nm apart ({counts})")
    if not members:
        faults.append(f"group {title}: no device has its source or drain on {a_name} or {b_name}")
    return faults, notes, members


def centroid(devices):
    area = sum(device.area for device in devices)
    return (sum(device.area * device.x for device in devices) / area,
            sum(device.area * device.y for device in devices) / area)


def dummy_rule(extraction, members):
    faults, notes = [], []
    for row in rows_of(extraction.devices):
        if not members.intersection(row):
            continue
        kind = row[0].kind
        y = (min(d.bottom for d in row) + max(d.top for d in row)) / 2
        where = f"{kind} row at y = {um(extraction.dbu, y)} um"
        left, right = min(d.left for d in row), max(d.right for d in row)
        ends = {"left": [d for d in row if d.left == left], "right": [d for d in row if d.right == right]}
        missing = [end for end, found in ends.items() if not all(d.dummy for d in found)]
        for end in missing:
            device = next(d for d in ends[end] if not d.dummy)
            nets = " and ".join(sorted({extraction.names[device.source], extraction.names[device.drain]}))
            faults.append(f"{where}: no dummy at the {end} end "
                          f"(the {end} device at x = {um(extraction.dbu, device.x)} um is on {nets})")
        if not missing:
            notes.append(f"{where}: dummies at both ends of {len(row)} fingers")
    return faults, notes


def ring_rule(extraction, kind):
    name = RINGS[kind]
    gates = extraction.gates[kind].merged()
    pieces = list(extraction.taps[kind].merged().each())
    if not pieces:
        if gates.is_empty():
            return [], []
        return [f"{name}: none drawn, and the cell holds {fingers(gates.count(), kind)}"], []
    if len(pieces) != 1:
        return [f"{name}: {len(pieces)} pieces, not one closed loop"], []
    loop = pieces[0]
    if loop.holes() != 1:
        holes = "no hole" if loop.holes() == 0 else f"{loop.holes()} holes"
        return [f"{name}: one piece with {holes}, not one closed loop"], []
    inside = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    outside = gates.not_inside(inside)
    if not outside.is_empty():
        return [f"{name}: {fingers(outside.count(), kind)} outside it, "
                f"first at {first_place(extraction.dbu, outside)} um"], []
    return [], [f"{name}: one closed loop around {fingers(gates.count(), kind)}"]


def check_cell(layout, cell, groups):
    extraction = extract(layout, cell)
    faults, notes = list(extraction.errors), []
    if not extraction.devices and all(taps.is_empty() for taps in extraction.taps.values()):
        faults.append("no device and no ring to check")

    members = set()
    for group in groups:
        found, measured, devices = group_rule(extraction, group)
        faults += found
        notes += measured
        members |= devices
    found, measured = dummy_rule(extraction, members)
    faults += found
    notes += measured
    for kind in KINDS:
        found, measured = ring_rule(extraction, kind)
        faults += found
        notes += measured
    return faults, notes


def check(path, cell_name, groups):
    try:
        layout, cell = read(path, cell_name)
    except LookupError as error:
        return [str(error)], []
    return check_cell(layout, cell, groups)


# REPORT

def um(dbu, value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(value * dbu, 4) + 0.0:g}"


def fingers(count, kind):
    if count == 0:
        return f"no {kind} finger"
    return f"{count} {kind} finger{'s' if count > 1 else ''}"


def place(dbu, device):
    return f"{um(dbu, device.x)}, {um(dbu, device.y)}"


def first_place(dbu, region):
    centre = min((polygon.bbox().center() for polygon in region.each()), key=lambda point: (point.x, point.y))
    return f"{um(dbu, centre.x)}, {um(dbu, centre.y)}"


def report(cell_name, faults, notes):
    print(f"{'fail' if faults else 'pass'}: {cell_name}")
    for line in faults + notes:
        print(f"  {line}")
    return not faults


def group(text):
    names = text.split(":")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"a group is two net names as A:B, not {text!r}")
    return tuple(names)


def check_table(directory, table):
    passed = [report(name, *check(Path(directory) / f"{name}.gds", name, groups)) for name, groups in table.items()]
    return 0 if all(passed) else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kazprim.checks.geometry",
                                     description="Check centroids, end dummies and rings of a cell, measured on its GDS.")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--group", type=group, action="append", default=[], metavar="A:B",
                        help="the nets of the two sides of a matched group")
    tables = parser.add_mutually_exclusive_group()
    tables.add_argument("--reference", metavar="DIR", help="check every reference cell, as DIR/CELL.gds")
    tables.add_argument("--blocks", metavar="DIR", help="check every block, as DIR/CELL.gds")
    args = parser.parse_args(argv)
    if args.reference or args.blocks:
        if args.gds or args.cell or args.group:
            parser.error(f"{'--reference' if args.reference else '--blocks'} takes no GDS, cell or group")
        if args.reference:
            return check_table(args.reference, REFERENCE)
        return check_table(args.blocks, BLOCKS)
    if not args.cell:
        parser.error("give a GDS and a cell, --reference DIR or --blocks DIR")
    return 0 if report(args.cell, *check(args.gds, args.cell, args.group)) else 1


if __name__ == "__main__":
    sys.exit(main())
