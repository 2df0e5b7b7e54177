import argparse
import os
import re
import sys
import textwrap
from contextlib import contextmanager
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..blocks import comparator
from ..checks import ring
from ..primitives import rows
from ..primitives.device import ParameterError, kit_path

ROOT = Path(__file__).resolve().parents[2]
CELL = "boosted_comparator"

# BUDGETS
# Area budget of each group in um2, from the architecture, section Floorplan and area.

ROUTING = "rings and routing"
BUDGETS = {
    "first stage": 90,
    "first-stage reset": 35,
    "latch inputs": 35,
    "NMOS latch pair": 40,
    "PMOS latch pair": 40,
    "transmission gates": 50,
    "clock cells and output buffers": 60,
    ROUTING: 150,
}
CLOCK_GROUP = "clock cells and output buffers"
GROUPS = {
    "mi": "first stage",
    "mt": "first stage",
    "mr": "first-stage reset",
    "m78": "latch inputs",
    "m12": "NMOS latch pair",
    "m34": "PMOS latch pair",
    "ms": "transmission gates",
    "clkb_inverter": CLOCK_GROUP,
    "clkd_inverter": CLOCK_GROUP,
    "buffer_first": CLOCK_GROUP,
    "buffer_second_a": CLOCK_GROUP,
    "buffer_second_b": CLOCK_GROUP,
}


class FloorplanError(Exception):
    pass


@dataclass(frozen=True)
class BlockRow:
    """A row of the block: its box in nm, each unit's instance with its Activ width, left to right,
    and the devices that each instance has in the row."""
    name: str
    box: db.Box
    shares: tuple
    devices: tuple = ()


def um2(area_nm2):
    return float(area_nm2) / 1_000_000


def group_of(instance, where):
    if instance not in GROUPS:
        raise FloorplanError(f"{instance} in {where} belongs to no group of the budget")
    return GROUPS[instance]


def widest_first(shares, where):
    """The groups of a row's units, widest first by their Activ widths."""
    widths = {}
    for instance, width in shares:
        group = group_of(instance, where)
        widths[group] = widths.get(group, 0) + width
    return sorted(widths, key=lambda group: -widths[group])


# AREA BY GROUP

def areas(block, block_rows):
    """Area of each group in nm2. A row's area goes to its units' groups in proportion to their
    Activ widths, and what no row covers is rings and routing."""
    found = {group: Fraction(0) for group in BUDGETS}
    held = set()
    for row in block_rows:
        if not row.shares or any(width <= 0 for _, width in row.shares):
            raise FloorplanError(f"the {row.name} has a unit without a drawn width")
        total = sum(width for _, width in row.shares)
        area = row.box.width() * row.box.height()
        for instance, width in row.shares:
            group = group_of(instance, f"the {row.name}")
            found[group] += Fraction(area * width, total)
            held.add(group)
    missing = [group for group in BUDGETS if group != ROUTING and group not in held]
    if missing:
        raise FloorplanError(f"no row holds {', '.join(missing)}")

    covered = db.Region()
    for row in block_rows:
        covered.insert(row.box)
    found[ROUTING] = Fraction((db.Region(block) - covered).area())

    # rows that overlap, or reach out of the box, break the sum
    whole = block.width() * block.height()
    if sum(found.values()) != whole:
        raise FloorplanError(f"the groups add up to {um2(sum(found.values())):.3f} um2 "
                             f"in a bounding box of {um2(whole):.3f} um2")
    return found


def table(found):
    lines = ["| group | area, um2 | budget, um2 | status |", "|---|---|---|---|"]
    for group, budget in BUDGETS.items():
        status = "over" if found[group] > budget * 1_000_000 else "within"
        lines.append(f"| {group} | {um2(found[group]):.2f} | {budget} | {status} |")
    lines.append(f"| block bounding box | {um2(sum(found.values())):.2f} | {sum(BUDGETS.values())} | |")
    return "\n".join(lines)


# GENERATOR ROWS

@contextmanager
def notices_on_stderr():
    # The kit's PCell library prints its notices on the process's stdout, where the table goes.
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        yield
    finally:
        sys.stdout.flush()
        os.dup2(saved, 1)
        os.close(saved)


def load_kit():
    # the venv's klayout module runs the kit's PCell library as its own autorun macro would
    python = kit_path("libs.tech", "klayout", "python")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        raise FloorplanError(f"the kit's PCell library does not load from {python}: {error}") from error
    if db.Library.library_by_name("SG13_dev") is None:
        raise FloorplanError("the kit's SG13_dev library is not registered")


def generated(params):
    """The block drawn into a scratch layout, which the caller keeps alive as long as the cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(CELL)
    placed = comparator.layout(params, cell)
    return layout, cell, placed


def row_devices(instance, line):
    """The device names of the architecture for an instance's units in a row, or the instance where it names none."""
    found = []
    for u in line:
        names = [device for device, (place, prefix) in comparator.DEVICES.items()
                 if place == instance and re.fullmatch(rf"{prefix}\d+", u.name)]
        for name in names or ([] if u.dummy else [instance]):
            if name not in found:
                found.append(name)
    if any(u.dummy for u in line):
        found.append("dummies")
    return instance, tuple(found)


def checked_width(name, box, shares):
    drawn = sum(width for _, width in shares) + rows.UNIT_GAP * (len(shares) - 1)
    if drawn != box.width():
        raise FloorplanError(f"the units of the {name} are {drawn} nm wide with their gaps, "
                             f"and the row {box.width()} nm")


def block_rows(params, placed, layout):
    """One row for each placed row. A row's units keep the instance that the floorplan gives them."""
    if sorted(placed) != list(range(len(comparator.ROWS))):
        raise FloorplanError(f"the generator placed rows {sorted(placed)} for the {len(comparator.ROWS)} of the floorplan")
    found = []
    connections = comparator.groups(params)
    for index, shells in enumerate(comparator.ROWS):
        p = placed[index]
        line = [(instance, u) for instance, u, _ in comparator.row_units(connections, shells)]
        shares = tuple((instance, rows.profile(layout, u).width) for instance, u in line)
        groups = widest_first(shares, f"row {index} of the floorplan")
        name = f"{', '.join(groups)} {p.kind.upper()} row"
        checked_width(name, p.box, shares)

        owners = dict.fromkeys(instance for instance, _ in line)
        devices = tuple(row_devices(owner, [u for instance, u in line if instance == owner]) for owner in owners)
        found.append(BlockRow(name, p.box, shares, devices))
    return found


def gds_box(path):
    """The top cell's name, the database unit and the top cell's bounding box in um."""
    try:
        layout, top = ring.read(path)
    except LookupError as error:
        raise FloorplanError(str(error)) from error
    return top.name, layout.dbu, top.dbbox()


def check_box(path, cell):
    name, dbu, box = gds_box(path)
    if name != cell.name:
        raise FloorplanError(f"{path} holds {name}, not {cell.name}")

    # the outlines are drawn in the generator's units
    if dbu != cell.layout().dbu:
        raise FloorplanError(f"{path} has a database unit of {dbu:g} um, the generator {cell.layout().dbu:g} um")
    if box != cell.dbbox():
        raise FloorplanError(f"{path} spans {box}, where the generator draws {cell.dbbox()}; "
                             "the outlines would not belong to it")


# PICTURE
# Outlines and names go on layers of their own over the drawn layers, each group in one colour.

COLOURS = {
    "first stage": 0x00897b,
    "first-stage reset": 0xff7f0e,
    "latch inputs": 0x2ca02c,
    "NMOS latch pair": 0x1f77b4,
    "PMOS latch pair": 0x9467bd,
    "transmission gates": 0x8c564b,
    CLOCK_GROUP: 0xe377c2,
    ROUTING: 0x404040,
}
OUTLINE_LAYER = 1000
TEXT_LAYER = 2000
NAME_SIZE = 1.0
NOTE_SIZE = 0.75
LINE_PITCH = 1.0
LABEL_GAP = 1.5
LABEL_SPACE = 0.4
LEADER_BEND = 0.8
LABEL_CHARACTERS = 36
PIXELS_PER_UM = 26
DRAWN_BRIGHTNESS = 150


def group_boxes(row):
    """Each group's share of the row from its units' Activ widths and the unit gaps, one box for
    neighbouring units of one group."""
    x = row.box.left
    found = []
    for instance, width in row.shares:
        group = GROUPS[instance]
        if found and found[-1][0] == group:
            found[-1] = (group, db.Box(found[-1][1].left, row.box.bottom, x + width, row.box.top))
        else:
            found.append((group, db.Box(x, row.box.bottom, x + width, row.box.top)))
        x += width + rows.UNIT_GAP
    return found


def label_tops(wanted, heights, space):
    """Label tops from the bottom row up, each at its wanted top or above the label below it."""
    found = []
    for top, height in zip(wanted, heights):
        if found:
            top = max(top, found[-1] + space + height)
        found.append(top)
    return found


class Annotation:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.font = db.TextGenerator.default_generator()

    def layer(self, base, group):
        return self.layout.layer(base + list(COLOURS).index(group), 0)

    def outline(self, group, box):
        self.cell.shapes(self.layer(OUTLINE_LAYER, group)).insert(box)

    def leader(self, group, points):
        self.cell.shapes(self.layer(OUTLINE_LAYER, group)).insert(db.Path([db.Point(x, y) for x, y in points], 60))

    def text(self, group, string, x, y, size):
        shape = self.font.text(string, self.layout.dbu, size).moved(x, y)
        self.cell.shapes(self.layer(TEXT_LAYER, group)).insert(shape)


def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def label_lines(row):
    """The row's widest group and its devices, then each other group's devices."""
    groups = widest_first(row.shares, f"the {row.name}")
    devices = {group: [] for group in groups}
    for instance, names in row.devices:
        devices[GROUPS[instance]] += [name for name in names if name not in devices[GROUPS[instance]]]
    for names in devices.values():
        names.sort(key=lambda name: name == "dummies")

    lines = [(groups[0], groups[0], NAME_SIZE)]
    lines += [(groups[0], note, NOTE_SIZE) for note in textwrap.wrap(spoken(devices[groups[0]]), LABEL_CHARACTERS)]
    for group in groups[1:]:
        lines += [(group, note, NOTE_SIZE) for note in textwrap.wrap(f"{spoken(devices[group])} of the {group}",
                                                                    LABEL_CHARACTERS)]
    return lines


def annotate(layout, cell, block, block_rows, caption):
    pen = Annotation(layout, cell)
    per_um = round(1 / layout.dbu)
    pitch = round(LINE_PITCH * per_um)
    label_x = block.right + round(LABEL_GAP * per_um)
    bend_x = block.right + round(LEADER_BEND * per_um)
    labels = [label_lines(row) for row in block_rows]
    wanted = [row.box.center().y + len(lines) * pitch // 2 for row, lines in zip(block_rows, labels)]
    tops = label_tops(wanted, [len(lines) * pitch for lines in labels], round(LABEL_SPACE * per_um))

    for row, lines, top in zip(block_rows, labels, tops):
        for group, box in group_boxes(row):
            pen.outline(group, box)
        middle = row.box.center().y
        first = top - round(0.45 * pitch)
        pen.leader(lines[0][0], [(row.box.right, middle), (bend_x, middle), (bend_x, first),
                                 (label_x - round(0.3 * per_um), first)])
        for index, (group, string, size) in enumerate(lines):
            pen.text(group, string, label_x, top - round((index + 0.8) * pitch), size)

    # title and caption clear of labels that reach past the block
    high = max([block.top] + tops)
    low = min([block.bottom] + [top - len(lines) * pitch for top, lines in zip(tops, labels)])
    pen.text(ROUTING, f"{CELL} floorplan", block.left, high + round(1.2 * per_um), 1.2)
    for index, line in enumerate(caption):
        pen.text(ROUTING, line, block.left, low - round((index + 1.3) * pitch), NOTE_SIZE)
    return cell.bbox()


def picture(path, cell, block_rows, png, caption):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    view.load_layout(str(path), 0)
    view.load_layer_props(str(kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")))
    layout = view.cellview(0).layout()

    # drawn layers faded, so that the outlines stand out
    for node in view.each_layer():
        node.fill_brightness = node.frame_brightness = DRAWN_BRIGHTNESS
    extent = annotate(layout, layout.top_cells()[0], cell.bbox(), block_rows, caption)
    for base, pattern in ((OUTLINE_LAYER, 1), (TEXT_LAYER, 0)):
        for index, (group, colour) in enumerate(COLOURS.items()):
            props = lay.LayerPropertiesNode()
            props.source = f"{base + index}/0@1"
            props.name = group
            props.frame_color = props.fill_color = colour
            props.dither_pattern = pattern
            props.width = 3 if base == OUTLINE_LAYER else 1
            view.insert_layer(view.begin_layers(), props)

    view.max_hier()
    margin = round(0.8 / layout.dbu)
    target = db.Box(extent.left - margin, extent.bottom - margin, extent.right + margin, extent.top + margin)
    target = target.to_dtype(layout.dbu)
    width = round(target.width() * PIXELS_PER_UM)
    height = round(target.height() * PIXELS_PER_UM)
    view.save_image_with_options(str(png), width, height, 0, 1, 0, target, False)


def caption_lines(gds):
    from ..study.offset_budget import StudyError, commit

    try:
        run = commit()
    except StudyError as error:
        raise FloorplanError(str(error)) from error
    gds = Path(gds).resolve()
    shown = gds.relative_to(ROOT) if gds.is_relative_to(ROOT) else gds
    return [f"Drawn by kazprim.views.floorplan from {shown}", f"at commit {run}.",
            "Outside the outlined rows: rings and routing."]


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="kazprim.views.floorplan")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)

    params = comparator.BoostedComparator()
    with notices_on_stderr():
        load_kit()
        layout, cell, placed = generated(params)
        check_box(args.gds, cell)
        found_rows = block_rows(params, placed, layout)
    found = areas(cell.bbox(), found_rows)
    picture(args.gds, cell, found_rows, args.png, caption_lines(args.gds))
    print(table(found))
    return found


if __name__ == "__main__":
    try:
        main()
    except (FloorplanError, ParameterError) as error:
        sys.exit(f"floorplan: {error}")
