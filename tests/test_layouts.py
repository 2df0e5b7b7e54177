import importlib.util
import os
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from kazprim.blocks import comparator
from kazprim.cells import REFERENCE
from kazprim.primitives.device import kit_path
from kazprim.primitives.draw import LAYERS

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
SIZES = ROOT / "tests" / "cases" / "layout_sizes.py"
METALS = ("Metal1", "Metal2", "Metal3")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")

# Probes for a diffusion beside a gate, in nm past the gate's edge
PROBE = 10


def nm(value_um):
    return round(value_um * 1000)


def drawn_cells():
    """Each cell with devices: its GDS, top cell, unit list, ports and whether it has its rings."""
    found = {}
    for name, (module, params) in REFERENCE.items():
        units = module.units(params)
        if units:
            found[name] = (GDS / f"{name}.gds", name, units, module.ports(params), params.ring)
            ringless = replace(params, ring=False)
            found[f"ringless/{name}"] = (GDS / "ringless" / f"{name}.gds", name, module.units(ringless),
                                         module.ports(ringless), False)
    block = comparator.BoostedComparator()
    for instance, (kind, params, _) in comparator.groups(block).items():
        if kind == "tail":
            continue
        module = comparator.primitive(kind)
        found[f"groups/{instance}"] = (GDS / "groups" / f"{instance}.gds", f"boosted_comparator_{instance}",
                                       module.units(params), module.ports(params), params.ring)
    return found


CELLS = drawn_cells()


def read(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path} holds no cell {cell_name}"
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


# EXPECTED ROWS

def unit_rows(units):
    """The units of each row from the bottom, each row from the left."""
    found = {}
    for u in units:
        found.setdefault(u.row, []).append(u)
    return [sorted(line, key=lambda u: u.column) for _, line in sorted(found.items())]


def mirrored(u, line):
    # every other active unit is drawn mirrored, so that units meet drain to drain or source to source
    active = [other.name for other in line if not other.dummy]
    return not u.dummy and active.index(u.name) % 2 == 1


def diffusion_nets(u, line):
    """The net of each source and drain column of a unit, from the left."""
    nets = [u.source if index % 2 == 0 else u.drain for index in range(u.fingers + 1)]
    return nets[::-1] if mirrored(u, line) else nets


# DRAWN ROWS

class Drawn:
    """Gate fingers of a cell by Activ island, and the nets of its drawn layers."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        activ, poly = region(layout, cell, "Activ").merged(), region(layout, cell, "GatPoly").merged()
        self.gates = poly & activ
        self.diffusion = activ - poly
        self.conductors = {"GatPoly": poly, "Cont": region(layout, cell, "Cont"), "diffusion": self.diffusion,
                           **{name: region(layout, cell, name) for name in STACK}}
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        for name, shapes in self.conductors.items():
            self.l2n.register(shapes, name)
        for shapes in self.conductors.values():
            self.l2n.connect(shapes)
        for name in ("GatPoly", "diffusion", "Metal1"):
            self.l2n.connect(self.conductors["Cont"], self.conductors[name])
        for lower, upper in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.l2n.extract_netlist()
        self.islands = self.read_islands(activ)

    def read_islands(self, activ):
        edges = self.diffusion.edges()
        islands = []
        for island in activ.each():
            inside = self.gates.interacting(db.Region(island))
            if inside.is_empty():
                continue
            fingers = []
            for gate in sorted(inside.each(), key=lambda polygon: polygon.bbox().left):
                # W is half the gate edge shared with source and drain, L the rest
                width = (db.Edges(gate) & edges).length() // 2
                fingers.append((gate, width, gate.area() // width))
            islands.append((island.bbox(), fingers))
        return islands

    def rows(self):
        """Islands in rows of overlapping height from the bottom, each row from the left."""
        found = []
        for box, fingers in sorted(self.islands, key=lambda island: island[0].bottom):
            if found and box.bottom < found[-1][0]:
                found[-1][0] = max(found[-1][0], box.top)
                found[-1][1].append((box, fingers))
            else:
                found.append([box.top, [(box, fingers)]])
        return [[fingers for _, fingers in sorted(line, key=lambda island: island[0].left)] for _, line in found]

    def net(self, name, x, y):
        found = self.l2n.probe_net(self.conductors[name], db.Point(x, y))
        return None if found is None else found.cluster_id

    def finger_nets(self, gate):
        """The nets of a finger's gate and of the diffusions left and right of it."""
        box = gate.bbox()
        middle = box.center().y
        return (self.net("GatPoly", box.center().x, middle),
                self.net("diffusion", box.left - PROBE, middle), self.net("diffusion", box.right + PROBE, middle))

    def texts(self):
        """Every text in the top cell itself, as (layer, string, x, y)."""
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    found.append(((info.layer, info.datatype), shape.text.string, shape.text.x, shape.text.y))
        return found


def sizes_by_row(rows):
    return [[(len(fingers), sorted({w for _, w, _ in fingers}), sorted({l for *_, l in fingers})) for fingers in line]
            for line in rows]


def expected_sizes(units):
    return [[(u.fingers, [nm(u.width)], [nm(u.length)]) for u in line] for line in unit_rows(units)]


def net_names(drawn, units):
    """Each net name of the unit list against the drawn nets that its gates and diffusions reach."""
    found = {}
    for fingers_by_unit, line in zip(drawn.rows(), unit_rows(units)):
        for fingers, u in zip(fingers_by_unit, line):
            columns = diffusion_nets(u, line)
            for index, (gate, _, _) in enumerate(fingers):
                gate_net, left, right = drawn.finger_nets(gate)
                for name, net in ((u.gate, gate_net), (columns[index], left), (columns[index + 1], right)):
                    found.setdefault(name, set()).add(net)
    return found


def labels(drawn):
    """Each text string of the top cell against the places where it stands."""
    found = {}
    for layer, string, x, y in drawn.texts():
        found.setdefault(string, []).append((layer, x, y))
    return found


def label_metal(places):
    """The metal of a label drawn once on its pin layer and once on its text layer, at one point."""
    for metal in METALS:
        layers = {LAYERS[f"{metal}.pin"], LAYERS[f"{metal}.text"]}
        if len(places) == 2 and {layer for layer, _, _ in places} == layers and places[0][1:] == places[1][1:]:
            return metal
    return None


# FAULTS

def finger_faults(drawn, units):
    found, expected = sizes_by_row(drawn.rows()), expected_sizes(units)
    if found == expected:
        return []
    return [f"fingers, widths and lengths by unit are {found}, not {expected}"]


def net_faults(drawn, units, ring):
    if finger_faults(drawn, units):
        return ["the drawn units are not those of the unit list, so their nets cannot be named"]
    found = net_names(drawn, units)
    bulks = {u.bulk for u in units}
    faults = [f"{name} has a finger on no drawn net" for name, nets in found.items() if None in nets]
    for name, nets in found.items():
        # without its ring a cell leaves the pieces of its bulk nets for the block to join
        if len(nets) > 1 and (ring or name not in bulks):
            faults.append(f"{name} is drawn as {len(nets)} separate nets")
    names = sorted(found)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if (found[first] & found[second]) - {None}:
                faults.append(f"{first} and {second} are one net")
    return faults


def label_faults(drawn, ports):
    found = labels(drawn)
    faults = [f"{name} is labelled, and is no port" for name in sorted(set(found) - set(ports))]
    for port in ports:
        places = found.get(port, [])
        metal = label_metal(places)
        if not metal:
            faults.append(f"{port} is labelled at {sorted(places)}, not once on the pin and text layers of one metal")
            continue
        _, x, y = places[0]
        spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        pins = region(drawn.layout, drawn.cell, f"{metal}.pin").interacting(spot)
        if pins.count() != 1:
            faults.append(f"{port} has {pins.count()} {metal} pin shapes under its label, not one")
    return faults


def label_net_faults(drawn, units, ports):
    if finger_faults(drawn, units):
        return ["the drawn units are not those of the unit list, so their nets cannot be named"]
    found = net_names(drawn, units)
    faults = []
    for port in ports:
        places = labels(drawn).get(port, [])
        metal = label_metal(places)
        if not metal:
            faults.append(f"{port} has no label to place it")
            continue
        _, x, y = places[0]
        net = drawn.net(metal, x, y)
        others = [name for name, nets in found.items() if net in nets]
        if net is None:
            faults.append(f"{port} is labelled on no {metal}")
        elif port not in found:
            faults.append(f"{port} reaches no gate, source or drain")
        elif net not in found[port]:
            faults.append(f"{port} is labelled on a net of {', '.join(others) or 'no terminal'}")
    return faults


# BUILT CELLS

@pytest.fixture(scope="module")
def drawn():
    return {name: Drawn(*read(path, cell_name)) for name, (path, cell_name, *_) in CELLS.items()}


@pytest.mark.parametrize("name", CELLS)
def test_fingers_by_unit(drawn, name):
    assert finger_faults(drawn[name], CELLS[name][2]) == []


@pytest.mark.parametrize("name", CELLS)
def test_each_terminal_on_its_net(drawn, name):
    _, _, units, _, ring = CELLS[name]
    assert net_faults(drawn[name], units, ring) == []


@pytest.mark.parametrize("name", CELLS)
def test_each_port_labelled_once_on_a_pin(drawn, name):
    assert label_faults(drawn[name], CELLS[name][3]) == []


@pytest.mark.parametrize("name", CELLS)
def test_labels_on_their_own_nets(drawn, name):
    _, _, units, ports, _ = CELLS[name]
    assert label_net_faults(drawn[name], units, ports) == []


def test_bulk_in_pieces_only_without_a_ring(drawn):
    # the ringless matched buffer's VDD sources and its PMOS dummies meet only in the block, and so do its VSS
    units = CELLS["groups/buffer_first"][2]
    assert net_faults(drawn["groups/buffer_first"], units, ring=False) == []
    assert net_faults(drawn["groups/buffer_first"], units, ring=True) == [
        "VSS is drawn as 2 separate nets", "VDD is drawn as 2 separate nets"]


# CASE SET AT OTHER SIZES

def load_sizes():
    spec = importlib.util.spec_from_file_location("layout_sizes", SIZES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.CASES


SIZED = load_sizes()


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout_sizes")
    made = subprocess.run(["klayout", "-zz", "-r", str(SIZES), "-rd", f"out={folder}"], cwd=ROOT,
                          env={**os.environ, "KLAYOUT_PATH": str(kit_path("libs.tech", "klayout"))},
                          capture_output=True, text=True, timeout=300)
    assert made.returncode == 0, made.stderr
    return {name: Drawn(*read(folder / f"{name}.gds", name)) for name in SIZED}


@pytest.mark.parametrize("name", SIZED)
def test_sized_case_drawn_as_listed(sized, name):
    case = SIZED[name]
    units, ports = case.module.units(case.params), case.module.ports(case.params)
    cell = sized[name]

    assert finger_faults(cell, units) == []
    assert net_faults(cell, units, case.ring) == []
    assert label_faults(cell, ports) == []
    assert label_net_faults(cell, units, ports) == []


# DAMAGED COPIES
# Each edits the top cell of a fresh copy of the built pair_abba, which one reading must then fail.

PAIR = CELLS["pair_abba"]


def damaged(edit):
    path, cell_name, *_ = PAIR
    layout, cell = read(path, cell_name)
    edit(layout, cell)
    return Drawn(layout, cell)


def texts_of(layout, cell, string):
    return [(index, shape) for index in layout.layer_indexes() for shape in cell.shapes(index).each()
            if shape.is_text() and shape.text.string == string]


def move_label(string, to):
    def edit(layout, cell):
        target = texts_of(layout, cell, to)[0][1].text
        for _, shape in texts_of(layout, cell, string):
            shape.text = db.Text(string, db.Trans(target.x, target.y))
    return edit


def drop_label(layer):
    def edit(layout, cell):
        for index, shape in texts_of(layout, cell, "DA"):
            if layout.get_info(index).datatype == LAYERS[layer][1]:
                cell.shapes(index).erase(shape)
    return edit


def add_text(layer, string, offset=0):
    def edit(layout, cell):
        text = texts_of(layout, cell, "DA")[0][1].text
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(string, db.Trans(text.x + offset, text.y)))
    return edit


def drop_pin_shape(layout, cell):
    text = texts_of(layout, cell, "DA")[0][1].text
    pins = cell.shapes(layout.layer(*LAYERS["Metal2.pin"]))
    for shape in list(pins.each()):
        if shape.is_box() and shape.box.contains(db.Point(text.x, text.y)):
            pins.erase(shape)


def label_off_metal(layout, cell):
    for _, shape in texts_of(layout, cell, "DA"):
        shape.text = db.Text("DA", db.Trans(-20000, -20000))
    cell.shapes(layout.layer(*LAYERS["Metal2.pin"])).insert(db.Box(-20100, -20100, -19900, -19900))


def short_tracks(first, second):
    def edit(layout, cell):
        a, b = (texts_of(layout, cell, name)[0][1].text for name in (first, second))
        cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(a.x - 100, min(a.y, b.y), a.x + 100, max(a.y, b.y)))
    return edit


def open_left_drains(layout, cell):
    text = texts_of(layout, cell, "DA")[0][1].text
    vias = cell.shapes(layout.layer(*LAYERS["Via1"]))
    for shape in list(vias.each()):
        if shape.is_box() and shape.box.center().y == text.y and shape.box.center().x < text.x:
            vias.erase(shape)


def merge_two_fingers(layout, cell):
    drawn = Drawn(layout, cell)
    (first, _, _), (second, _, _) = drawn.rows()[0][1][:2]
    left, right = first.bbox(), second.bbox()
    cell.shapes(layout.layer(*LAYERS["GatPoly"])).insert(db.Box(left.left, left.bottom, right.right, left.top))


def widen_unit(layout, cell):
    drawn = Drawn(layout, cell)
    box = next(box for box, _ in drawn.islands if box.left == min(b.left for b, _ in drawn.islands))
    cell.shapes(layout.layer(*LAYERS["Activ"])).insert(db.Box(box.left, box.top - 10, box.right, box.top + 100))


@pytest.mark.parametrize("edit, reading, words", [
    (move_label("DA", "DB"), "label_net_faults", "DA is labelled on a net of DB"),
    (move_label("GB", "GA"), "label_net_faults", "GB is labelled on a net of GA"),
    (move_label("DB", "DA"), "label_net_faults", "DB is labelled on a net of DA"),
    (move_label("S", "B"), "label_net_faults", "S is labelled on no Metal2"),
    (label_off_metal, "label_net_faults", "DA is labelled on no Metal2"),
    (drop_label("Metal2.text"), "label_faults", "DA is labelled at"),
    (drop_label("Metal2.pin"), "label_faults", "DA is labelled at"),
    (add_text("Metal2.text", "DA", offset=400), "label_faults", "DA is labelled at"),
    (add_text("Metal3.text", "DA"), "label_faults", "DA is labelled at"),
    (add_text("Metal2.text", "NOKIT"), "label_faults", "NOKIT is labelled, and is no port"),
    (drop_pin_shape, "label_faults", "DA has 0 Metal2 pin shapes under its label"),
    (short_tracks("DA", "DB"), "net_faults", "DA and DB are one net"),
    (short_tracks("S", "DA"), "net_faults", "DA and S are one net"),
    (open_left_drains, "net_faults", "DA is drawn as 2 separate nets"),
    (merge_two_fingers, "finger_faults", "fingers, widths and lengths by unit are"),
    (widen_unit, "finger_faults", "fingers, widths and lengths by unit are"),
    (merge_two_fingers, "net_faults", "cannot be named"),
    (merge_two_fingers, "label_net_faults", "cannot be named"),
], ids=["label_on_other_drain", "label_on_other_gate", "other_label_on_other_drain", "label_on_ring", "label_off_metal",
        "text_dropped", "pin_text_dropped", "label_twice", "label_on_two_metals", "stray_label", "pin_shape_dropped",
        "drains_shorted", "source_and_drain_shorted", "drain_open", "fingers_merged", "unit_widened",
        "fingers_merged_nets", "fingers_merged_labels"])
def test_damaged_copy_fails(edit, reading, words):
    _, _, units, ports, ring = PAIR
    cell = damaged(edit)
    readings = {
        "finger_faults": lambda: finger_faults(cell, units),
        "net_faults": lambda: net_faults(cell, units, ring),
        "label_faults": lambda: label_faults(cell, ports),
        "label_net_faults": lambda: label_net_faults(cell, units, ports),
    }
    faults = readings[reading]()
    assert any(words in fault for fault in faults), faults


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        read(tmp_path / "pair_abba.gds", "pair_abba")


def test_file_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "pair_abba.gds"))
    with pytest.raises(AssertionError, match="holds no cell pair_abba"):
        read(tmp_path / "pair_abba.gds", "pair_abba")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pair_abba.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(RuntimeError):
        read(path, "pair_abba")
