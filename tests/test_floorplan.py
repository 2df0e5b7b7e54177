from dataclasses import replace
from fractions import Fraction
from pathlib import Path

import klayout.db as db
import pytest

from kazprim.blocks.comparator import BoostedComparator
from kazprim.primitives import rows
from kazprim.views import floorplan
from kazprim.views.floorplan import BUDGETS, ROUTING, BlockRow, FloorplanError

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds" / "boosted_comparator.gds"
MILLION = 1_000_000
WIDTH = 10_000
GAP = 1_000

# One made-up row for each group of the budget, by height in nm at a width of 10 um.
HEIGHTS = {"mi": 5000, "mr": 2000, "m78": 2000, "m12": 2000, "m34": 2000, "ms": 3000, "clkb_inverter": 4000}


# MADE-UP ROWS

def stacked(heights, shared=()):
    """Rows of one instance each, then rows shared by several, stacked with gaps inside a box with a margin."""
    found, y = [], GAP
    for instance, height in heights.items():
        found.append(BlockRow(f"{instance} NMOS row", db.Box(GAP, y, GAP + WIDTH, y + height), ((instance, WIDTH),)))
        y += height + GAP
    for height, shares in shared:
        found.append(BlockRow("shared NMOS row", db.Box(GAP, y, GAP + WIDTH, y + height), shares))
        y += height + GAP
    return db.Box(0, 0, WIDTH + 2 * GAP, y), found


def test_parts_add_up_to_the_box():
    block, found_rows = stacked(HEIGHTS)
    found = floorplan.areas(block, found_rows)
    assert sum(found.values()) == block.width() * block.height()
    assert found["first stage"] == 5000 * WIDTH
    rows_area = sum(HEIGHTS.values()) * WIDTH
    assert found[ROUTING] == block.width() * block.height() - rows_area


@pytest.mark.parametrize("shares, first, clock", [
    ((("mt", 1000), ("clkb_inverter", 3000)), 1, 3),
    ((("clkb_inverter", 3000), ("mt", 1000)), 1, 3),
    ((("mt", 3000), ("clkb_inverter", 1000)), 3, 1),
    ((("clkb_inverter", 1000), ("mt", 3000)), 3, 1),
], ids=["mt_narrow_left", "mt_narrow_right", "mt_wide_left", "mt_wide_right"])
def test_shared_row_split_by_activ_width(shares, first, clock):
    block, found_rows = stacked(HEIGHTS, [(4000, shares)])
    found = floorplan.areas(block, found_rows)
    row = 4000 * WIDTH
    assert found["first stage"] == 5000 * WIDTH + Fraction(row * first, 4)
    assert found[floorplan.CLOCK_GROUP] == 4000 * WIDTH + Fraction(row * clock, 4)
    assert sum(found.values()) == block.width() * block.height()


# HAND CHECK OF A SHARED ROW
# A row 4.63 um wide and 4 um tall, 18.52 um2, holds two m12 units at its ends and two buffer_first
# units between them, with three gaps of 0.21 um. With m12 units of 1.5 um and buffer_first units
# of 0.5 um, m12 holds 3 of the 4 um of Activ: the NMOS latch pair takes 13.89 um2 and the clock
# cells and output buffers 4.63 um2. With the widths swapped, the two figures swap.

def shared_row(latch, buffer, width=4630):
    shares = (("m12", latch), ("buffer_first", buffer), ("buffer_first", buffer), ("m12", latch))
    devices = (("m12", ("M1", "M2", "dummies")), ("buffer_first", ("Mb+", "Mb-")))
    return BlockRow("shared NMOS row", db.Box(GAP, GAP, GAP + width, GAP + 4000), shares, devices)


@pytest.mark.parametrize("latch, buffer, latch_um2, buffer_um2", [(1500, 500, 13.89, 4.63), (500, 1500, 4.63, 13.89)],
                         ids=["latch_pair_wider", "buffer_wider"])
def test_shared_row_by_hand(latch, buffer, latch_um2, buffer_um2):
    row = shared_row(latch, buffer)
    floorplan.checked_width(row.name, row.box, row.shares)
    block, found_rows = stacked({instance: height for instance, height in HEIGHTS.items() if instance != "m12"})
    grown = db.Box(block.left, block.bottom, block.right, block.top + 4000 + GAP)
    found = floorplan.areas(grown, found_rows + [replace(row, box=row.box.moved(0, block.top - GAP))])
    assert floorplan.um2(found["NMOS latch pair"]) == pytest.approx(latch_um2, abs=1e-9)
    assert floorplan.um2(found[floorplan.CLOCK_GROUP]) == pytest.approx(4000 * WIDTH / 1e6 + buffer_um2, abs=1e-9)


@pytest.mark.parametrize("width", [4629, 4631], ids=["narrower", "wider"])
def test_row_whose_units_do_not_add_up_fails(width):
    row = shared_row(1500, 500, width)
    with pytest.raises(FloorplanError, match=f"are 4630 nm wide with their gaps, and the row {width} nm"):
        floorplan.checked_width(row.name, row.box, row.shares)


def test_group_boxes_join_neighbouring_units():
    row = shared_row(1500, 500)
    assert floorplan.group_boxes(row) == [
        ("NMOS latch pair", db.Box(GAP, GAP, GAP + 1500, GAP + 4000)),
        (floorplan.CLOCK_GROUP, db.Box(GAP + 1710, GAP, GAP + 2920, GAP + 4000)),
        ("NMOS latch pair", db.Box(GAP + 3130, GAP, GAP + 4630, GAP + 4000)),
    ]


def test_split_into_thirds_stays_exact():
    shares = (("mt", 1), ("clkb_inverter", 1), ("buffer_second_a", 1))
    block, found_rows = stacked(HEIGHTS, [(1001, shares)])
    found = floorplan.areas(block, found_rows)
    assert sum(found.values()) == block.width() * block.height()
    assert found["first stage"].denominator == 3


@pytest.mark.parametrize("height, status", [(9001, "over"), (9000, "within"), (8999, "within")],
                         ids=["just_over", "at_budget", "just_under"])
def test_first_stage_against_its_budget(height, status):
    block, found_rows = stacked({**HEIGHTS, "mi": height})
    found = floorplan.areas(block, found_rows)
    line = next(line for line in floorplan.table(found).splitlines() if line.startswith("| first stage |"))
    assert line.endswith(f"| {BUDGETS['first stage']} | {status} |")


def test_rings_and_routing_just_over_and_under():
    block, found_rows = stacked(HEIGHTS)
    found = floorplan.areas(block, found_rows)
    for area, status in ((BUDGETS[ROUTING] * MILLION + 1, "over"), (BUDGETS[ROUTING] * MILLION - 1, "within")):
        line = next(line for line in floorplan.table({**found, ROUTING: Fraction(area)}).splitlines()
                    if line.startswith(f"| {ROUTING} |"))
        assert line.endswith(f"| {status} |")


def test_missing_group_fails():
    heights = {instance: height for instance, height in HEIGHTS.items() if instance != "m12"}
    block, found_rows = stacked(heights)
    with pytest.raises(FloorplanError, match="no row holds NMOS latch pair"):
        floorplan.areas(block, found_rows)


def test_instance_of_no_group_fails():
    block, found_rows = stacked({**HEIGHTS, "nokit": 1000})
    with pytest.raises(FloorplanError, match="nokit .* belongs to no group"):
        floorplan.areas(block, found_rows)


@pytest.mark.parametrize("shares", [(), (("mt", 0), ("clkb_inverter", 1000)), (("mt", -1000),)],
                         ids=["no_units", "zero_width", "negative_width"])
def test_unit_without_width_fails(shares):
    block, found_rows = stacked(HEIGHTS, [(1000, shares)])
    with pytest.raises(FloorplanError, match="without a drawn width"):
        floorplan.areas(block, found_rows)


def test_overlapping_rows_fail():
    block, found_rows = stacked(HEIGHTS)
    first = found_rows[0]
    grown = db.Box(first.box.left, first.box.bottom, first.box.right, first.box.top + GAP + 1)
    found_rows[0] = BlockRow(first.name, grown, first.shares)
    with pytest.raises(FloorplanError, match="add up to"):
        floorplan.areas(block, found_rows)


def test_row_out_of_the_box_fails():
    block, found_rows = stacked(HEIGHTS)
    first = found_rows[0]
    found_rows[0] = BlockRow(first.name, first.box.moved(0, -GAP - 1), first.shares)
    with pytest.raises(FloorplanError, match="add up to"):
        floorplan.areas(block, found_rows)


# LABELS

@pytest.mark.parametrize("shares, first", [
    ((("mt", 1000), ("clkb_inverter", 3000)), floorplan.CLOCK_GROUP),
    ((("mt", 3000), ("clkb_inverter", 1000)), "first stage"),
    ((("clkb_inverter", 1000), ("mt", 3000)), "first stage"),
    ((("clkb_inverter", 3000), ("mt", 1000)), floorplan.CLOCK_GROUP),
])
def test_label_names_the_widest_group_first(shares, first):
    devices = tuple((instance, (instance,)) for instance, _ in shares)
    lines = floorplan.label_lines(BlockRow("shared NMOS row", db.Box(0, 0, 4000, 1000), shares, devices))
    assert lines[0][:2] == (first, first)
    assert {group for group, _, _ in lines} == {"first stage", floorplan.CLOCK_GROUP}


def test_label_lists_dummies_last():
    row = BlockRow("clock cells and output buffers PMOS row", db.Box(0, 0, 4000, 1000),
                   (("buffer_first", 810), ("clkd_inverter", 2340)),
                   (("buffer_first", ("Mbp+", "dummies")), ("clkd_inverter", ("clkd_inverter",))))
    assert [string for _, string, _ in floorplan.label_lines(row)] == [
        floorplan.CLOCK_GROUP, "Mbp+, clkd_inverter and dummies"]


def test_label_of_a_unit_of_no_group_fails():
    row = BlockRow("shared NMOS row", db.Box(0, 0, 4000, 1000), (("mt", 1000), ("nokit", 1000)),
                   (("mt", ("Mt",)), ("nokit", ("nokit",))))
    with pytest.raises(FloorplanError, match="nokit in the shared NMOS row belongs to no group"):
        floorplan.label_lines(row)


@pytest.mark.parametrize("wanted, tops", [((5000, 9000), [5000, 9000]), ((5000, 5500), [5000, 7400]),
                                          ((5000, 7399), [5000, 7400]), ((5000, 7401), [5000, 7401])],
                         ids=["clear", "pushed_up", "just_inside", "just_clear"])
def test_label_tops_keep_labels_apart(wanted, tops):
    assert floorplan.label_tops(wanted, [2000, 2000], 400) == tops


# GDS AGAINST THE GENERATOR

def written(path, boxes, name=floorplan.CELL, dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for box in boxes:
        cell.shapes(layout.layer(1, 0)).insert(box)
    layout.write(str(path))
    return layout, cell


def test_same_box_passes(tmp_path):
    _, drawn = written(tmp_path / "block.gds", [db.Box(0, 0, 5000, 8000)])
    floorplan.check_box(tmp_path / "block.gds", drawn)


@pytest.mark.parametrize("box", [db.Box(0, 0, 5005, 8000), db.Box(0, 0, 5000, 7995), db.Box(-5, 0, 5000, 8000)],
                         ids=["wider", "lower", "shifted"])
def test_box_other_than_the_generator_fails(tmp_path, box):
    written(tmp_path / "block.gds", [box])
    layout, drawn = written(tmp_path / "scratch.gds", [db.Box(0, 0, 5000, 8000)])
    with pytest.raises(FloorplanError, match="where the generator draws"):
        floorplan.check_box(tmp_path / "block.gds", drawn)


def test_other_cell_fails(tmp_path):
    written(tmp_path / "block.gds", [db.Box(0, 0, 5000, 8000)], name="nokit")
    layout, drawn = written(tmp_path / "scratch.gds", [db.Box(0, 0, 5000, 8000)])
    with pytest.raises(FloorplanError, match="holds nokit"):
        floorplan.check_box(tmp_path / "block.gds", drawn)


def test_other_database_unit_fails(tmp_path):
    written(tmp_path / "block.gds", [db.Box(0, 0, 10000, 16000)], dbu=0.0005)
    layout, drawn = written(tmp_path / "scratch.gds", [db.Box(0, 0, 5000, 8000)])
    with pytest.raises(FloorplanError, match="database unit of 0.0005 um"):
        floorplan.check_box(tmp_path / "block.gds", drawn)


def test_two_top_cells_fail(tmp_path):
    layout, drawn = written(tmp_path / "scratch.gds", [db.Box(0, 0, 5000, 8000)])
    layout.create_cell("nokit")
    layout.write(str(tmp_path / "block.gds"))
    with pytest.raises(FloorplanError, match="2 top cells"):
        floorplan.check_box(tmp_path / "block.gds", drawn)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FloorplanError, match="no file"):
        floorplan.gds_box(tmp_path / "nokit.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(FloorplanError, match="cannot read"):
        floorplan.gds_box(path)


# GENERATOR ROWS

@pytest.fixture(scope="module")
def generated():
    params = BoostedComparator()
    with floorplan.notices_on_stderr():
        floorplan.load_kit()
        layout, cell, placed = floorplan.generated(params)
    return params, layout, cell, placed


@pytest.mark.parametrize("rows_placed", [range(6), range(8), (0, 1, 2, 3, 4, 5, 7)],
                         ids=["one_short", "one_over", "one_missing"])
def test_placed_rows_other_than_the_floorplan_fail(rows_placed):
    with pytest.raises(FloorplanError, match="for the 7 of the floorplan"):
        floorplan.block_rows(BoostedComparator(), dict.fromkeys(rows_placed), None)


def test_generator_rows_cover_their_units(generated):
    params, layout, cell, placed = generated
    found = floorplan.block_rows(params, placed, layout)
    assert [row.box for row in found] == [p.box for p in placed.values()]
    assert [row.name.split()[-2:] for row in found] == [["NMOS", "row"]] * 4 + [["PMOS", "row"]] * 3
    assert found[2].name == "first stage NMOS row"
    assert found[3].name == "latch inputs, clock cells and output buffers, first stage NMOS row"
    assert dict(found[3].devices)["mt"] == ("Mt",)


@pytest.mark.parametrize("grow", [-5, 5], ids=["narrower", "wider"])
def test_generator_row_whose_units_do_not_add_up_fails(generated, grow):
    params, layout, cell, placed = generated
    p = placed[1]
    changed = {**placed, 1: replace(p, box=db.Box(p.box.left, p.box.bottom, p.box.right + grow, p.box.top),
                                    right=p.right + grow)}
    with pytest.raises(FloorplanError, match=f"are {p.box.width()} nm wide with their gaps, "
                                             f"and the row {p.box.width() + grow} nm"):
        floorplan.block_rows(params, changed, layout)


# BUILT BLOCK

def test_built_block(tmp_path, capsys):
    png = tmp_path / "floorplan.png"
    found = floorplan.main([str(BUILT), str(png)])
    _, _, box = floorplan.gds_box(BUILT)
    assert sum(found.values()) == round(box.width() * 1000) * round(box.height() * 1000)
    assert all(area > 0 for area in found.values())
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" | ")[0] for line in printed[2:-1]] == [f"| {group}" for group in BUDGETS]
    assert 0 < png.stat().st_size < 300_000


def test_built_gds_with_a_shape_past_its_box_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(BUILT))
    top = layout.top_cells()[0]
    box = top.bbox()
    top.shapes(layout.layer(8, 0)).insert(db.Box(box.right, box.bottom, box.right + 200, box.bottom + 200))
    path = tmp_path / "boosted_comparator.gds"
    layout.write(str(path))
    with pytest.raises(FloorplanError, match="where the generator draws"):
        floorplan.main([str(path), str(tmp_path / "floorplan.png")])


# HAND CHECK OF THE BUILT BLOCK
# The NMOS latch pair shares its row with the first buffer's NMOS. Read off the drawn GDS, the row
# holds six m12 units of 1.32 um of Activ and six buffer_first units of 0.81 um, with eleven gaps
# of 0.21 um: 15.09 um. The generator's row is 4.88 um tall with the supply track between the LN and
# LP gate tracks, 73.639 um2, and m12 holds 7.92 of its 12.78 um of Activ: 45.636 um2.

def test_latch_pair_area_by_hand(generated):
    params, layout, cell, placed = generated
    found_rows = floorplan.block_rows(params, placed, layout)
    assert found_rows[1].name == "NMOS latch pair, clock cells and output buffers NMOS row"
    assert found_rows[1].box.width() == 6 * 1320 + 6 * 810 + 11 * rows.UNIT_GAP
    found = floorplan.areas(cell.bbox(), found_rows)
    assert floorplan.um2(found["NMOS latch pair"]) == pytest.approx(15.09 * 4.88 * 7.92 / 12.78, abs=0.0005)
