import sys
from dataclasses import replace

import klayout.db as db
import pytest

from kazprim.primitives import pair, rows, tgate
from kazprim.primitives.device import ParameterError, Unit, kit_path
from kazprim.primitives.draw import LAYERS
from kazprim.primitives.pair import PairAbba
from kazprim.primitives.tgate import TgatePair

PAIR_PLAN = {0: rows.Row(channel=("S", "DA", "DB", "S"), gates=("B", "GA", "GB", "B"))}
TGATE_PLANS = {
    tgate.NMOS_ROW: rows.Row(channel=("YA", "XA", "XB", "YB"), gates=("VSS", "GN"), flipped=True),
    tgate.PMOS_ROW: rows.Row(channel=("YA", "XA", "XB", "YB"), gates=("VDD", "GPA", "GPB", "VDD")),
}
PAIR_UNITS = pair.units(PairAbba())
TGATE_UNITS = tgate.units(TgatePair())


@pytest.fixture(scope="module")
def kit():
    # The venv's klayout module runs the kit's PCell library as its own autorun macro would.
    python = kit_path("libs.tech", "klayout", "python")
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import sg13g2_pycell_lib  # noqa: F401

    assert db.Library.library_by_name("SG13_dev") is not None


@pytest.fixture
def cell(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    # the cell lives only as long as its layout
    yield layout.create_cell("rows")


def texts(cell, purpose="text"):
    """The strings of the top cell's texts, with the metal of each, on the pin or text layers."""
    layout = cell.layout()
    found = []
    for metal in ("Metal1", "Metal2", "Metal3"):
        index = layout.find_layer(*LAYERS[f"{metal}.{purpose}"])
        if index is not None:
            found += [(shape.text.string, metal) for shape in cell.shapes(index).each() if shape.is_text()]
    return sorted(found)


def strings(cell):
    return sorted(string for string, _ in texts(cell))


# DRAWN

def test_pair_drawn(cell):
    placed = rows.place(cell, PAIR_UNITS, PAIR_PLAN, labels=pair.PORTS)

    assert list(placed) == [0]
    assert placed[0].kind == "nmos"
    assert strings(cell) == sorted(pair.PORTS)


def test_tgate_drawn_with_its_straps(cell):
    placed = rows.place(cell, TGATE_UNITS, TGATE_PLANS, labels=tgate.PORTS, straps_at=tgate.STRAPS)

    assert [placed[row].kind for row in sorted(placed)] == ["nmos", "pmos"]
    assert placed[tgate.NMOS_ROW].box.top < placed[tgate.PMOS_ROW].box.bottom
    assert strings(cell) == sorted(tgate.PORTS)


# REFUSALS

def units_with(found, **changes):
    return [replace(u, **changes) for u in found]


@pytest.mark.parametrize("units, plans, words", [
    (PAIR_UNITS, {0: rows.Row(channel=("S", "DA", "DB", "S"), gates=("B", "GA", "B"))},
     "unit b0 has its gate on GB, which has no gate track"),
    (PAIR_UNITS, {0: rows.Row(channel=("S", "DA", "DB", "S"), gates=("B", "GB", "B"))},
     "unit a0 has its gate on GA, which has no gate track"),
    (PAIR_UNITS, {0: rows.Row(channel=("S", "DA", "DB", "S"), gates=("GA", "GB"))},
     "unit dummy0 has its gate on B, which has no gate track"),
], ids=["gate_b", "gate_a", "dummy_gate"])
def test_gate_without_track_refused(cell, units, plans, words):
    with pytest.raises(ParameterError, match=words):
        rows.place(cell, units, plans)


@pytest.mark.parametrize("channel, words", [
    (("S", "DA", "S"), "unit b0 has a terminal on DB, which has no channel track"),
    (("S", "DB", "S"), "unit a0 has a terminal on DA, which has no channel track"),
    (("DA", "DB"), "unit a0 has a terminal on S, which has no channel track"),
], ids=["drain_b", "drain_a", "source"])
def test_terminal_without_track_refused(cell, channel, words):
    plans = {0: replace(PAIR_PLAN[0], channel=channel)}
    with pytest.raises(ParameterError, match=words):
        rows.place(cell, PAIR_UNITS, plans)


def test_dummy_needs_no_channel_track(cell):
    # a dummy's source and drain rise into its gate bar, so its bulk needs a gate track only
    plans = {0: rows.Row(channel=("DA", "S", "DB"), gates=("B", "GA", "GB"))}
    rows.place(cell, PAIR_UNITS, plans)


def test_row_of_two_kinds_refused(cell):
    with pytest.raises(ParameterError, match="row holds sg13_lv_nmos, sg13_lv_pmos; a row holds one device kind"):
        rows.place(cell, units_with(TGATE_UNITS, row=0), {0: TGATE_PLANS[tgate.PMOS_ROW]})


def test_one_pmos_unit_in_an_nmos_row_refused(cell):
    found = list(PAIR_UNITS)
    found[2] = replace(found[2], model="sg13_lv_pmos")
    with pytest.raises(ParameterError, match="a row holds one device kind"):
        rows.place(cell, found, PAIR_PLAN)


def test_pmos_row_below_nmos_row_refused(cell):
    swapped = [replace(u, row=1 - u.row) for u in TGATE_UNITS]
    plans = {0: TGATE_PLANS[tgate.PMOS_ROW], 1: TGATE_PLANS[tgate.NMOS_ROW]}
    with pytest.raises(ParameterError, match="PMOS rows must lie above every NMOS row"):
        rows.place(cell, swapped, plans)


def test_pmos_row_between_nmos_rows_refused(cell):
    found = TGATE_UNITS + [replace(u, row=2, name=f"top_{u.name}") for u in TGATE_UNITS if u.row == tgate.NMOS_ROW]
    plans = {**TGATE_PLANS, 2: TGATE_PLANS[tgate.NMOS_ROW]}
    with pytest.raises(ParameterError, match="PMOS rows must lie above every NMOS row"):
        rows.place(cell, found, plans)


@pytest.mark.parametrize("units, plans, words", [
    (TGATE_UNITS, {tgate.NMOS_ROW: TGATE_PLANS[tgate.NMOS_ROW]}, r"rows \[0, 1\] have plans for \[0\]"),
    (TGATE_UNITS, {tgate.PMOS_ROW: TGATE_PLANS[tgate.PMOS_ROW]}, r"rows \[0, 1\] have plans for \[1\]"),
    (PAIR_UNITS, {**PAIR_PLAN, 1: PAIR_PLAN[0]}, r"rows \[0\] have plans for \[0, 1\]"),
    (PAIR_UNITS, {1: PAIR_PLAN[0]}, r"rows \[0\] have plans for \[1\]"),
    (PAIR_UNITS, {}, r"rows \[0\] have plans for \[\]"),
], ids=["nmos_row_only", "pmos_row_only", "plan_without_row", "plan_for_another_row", "no_plan"])
def test_rows_without_plans_refused(cell, units, plans, words):
    with pytest.raises(ParameterError, match=words):
        rows.place(cell, units, plans)


def test_no_units_refused(cell):
    with pytest.raises(ParameterError, match="unit"):
        rows.place(cell, [], {})


# STRAPS
# The tgate's XA, XB, YA and YB tracks lie in both rows, so each is strapped. Straps one
# STRAP_PITCH apart are drawn, as the tgate's own are; 5 nm closer they overlap.

PITCH = rows.STRAP_PITCH
SQUEEZED = {"YA": -PITCH, "XA": 0, "XB": PITCH, "YB": 2 * PITCH}


@pytest.mark.parametrize("at", [
    tgate.STRAPS,
    SQUEEZED,
    {"XA": PITCH, "XB": -PITCH, "YA": 2 * PITCH, "YB": -2 * PITCH},
], ids=["tgate", "squeezed", "sides_swapped"])
def test_straps_one_pitch_apart_drawn(cell, at):
    rows.place(cell, TGATE_UNITS, TGATE_PLANS, straps_at=at)


@pytest.mark.parametrize("at, words", [
    ({**tgate.STRAPS, "YA": -2 * PITCH + 5}, "the straps of (YA and XA|XA and YA) overlap"),
    ({**tgate.STRAPS, "YB": 2 * PITCH - 5}, "the straps of (YB and XB|XB and YB) overlap"),
    ({**SQUEEZED, "XA": -5}, "the straps of (YA and XA|XA and YA) overlap"),
    ({**SQUEEZED, "XB": PITCH - 5}, "the straps of (XB and XA|XA and XB) overlap"),
    ({**tgate.STRAPS, "XA": 0, "XB": 0}, "the straps of (XB and XA|XA and XB) overlap at x = "),
], ids=["ya_toward_xa", "yb_toward_xb", "xa_toward_ya", "xb_toward_xa", "x_on_one_place"])
def test_straps_under_a_pitch_apart_refused(cell, at, words):
    with pytest.raises(ParameterError, match=words):
        rows.place(cell, TGATE_UNITS, TGATE_PLANS, straps_at=at)


def test_straps_of_one_row_refused(cell):
    # two nets of two tracks each in one row, strapped at the same place
    plans = {0: rows.Row(channel=("S", "DA", "S", "DA", "DB"), gates=("B", "GA", "GB", "B"))}
    with pytest.raises(ParameterError, match="the straps of (DA and S|S and DA) overlap at x = "):
        rows.place(cell, PAIR_UNITS, plans)


# STRAPS OF A BLOCK
# XA and XB of the tgate are strapped as a mirror pair, YA and YB too. The span of each strap is
# the union of its own tracks and its mirror's, and a net may take two straps at once.

def metal3(cell):
    index = cell.layout().find_layer(*LAYERS["Metal3"])
    return sorted((box.left, box.bottom, box.right, box.top) for box in
                  (shape.bbox() for shape in cell.shapes(index).each()))


def spans_by_offset(cell, placed):
    centre = rows.snap(max(p.right for p in placed.values()) // 2)
    return {x0 + rows.TRACK // 2 - centre: (bottom, top) for x0, bottom, _, top in metal3(cell)}


def test_mirror_pair_straps_span_one_height(cell):
    placed = rows.place(cell, TGATE_UNITS, TGATE_PLANS, straps_at=tgate.STRAPS)
    spans = spans_by_offset(cell, placed)
    assert len(spans) == 4
    assert spans[tgate.STRAPS["XA"]] == spans[tgate.STRAPS["XB"]]
    assert spans[tgate.STRAPS["YA"]] == spans[tgate.STRAPS["YB"]]


def test_strap_away_from_its_mirror_keeps_its_own_span(cell):
    # XB off its mirror place: XA and XB no longer share a span, YA and YB still do
    at = {**tgate.STRAPS, "XB": 3 * PITCH}
    spans = spans_by_offset(cell, rows.place(cell, TGATE_UNITS, TGATE_PLANS, straps_at=at))
    assert spans[tgate.STRAPS["YA"]] == spans[tgate.STRAPS["YB"]]
    assert spans[tgate.STRAPS["XA"]] != spans[3 * PITCH]


def test_net_with_two_straps_drawn_at_both(cell):
    at = {**tgate.STRAPS, "XA": (-PITCH, 4 * PITCH), "XB": (PITCH, -4 * PITCH)}
    placed = rows.place(cell, TGATE_UNITS, TGATE_PLANS, straps_at=at)
    assert len(metal3(cell)) == 6

    # each XA track reaches its strap past the row's right end
    right = max(p.right for p in placed.values())
    centre = rows.snap(right // 2)
    metal2 = cell.layout().find_layer(*LAYERS["Metal2"])
    reach = max(shape.bbox().right for shape in cell.shapes(metal2).each())
    assert reach >= centre + 4 * PITCH + rows.VIA_END


def test_net_with_two_straps_too_close_refused(cell):
    at = {**tgate.STRAPS, "XA": (-PITCH, -PITCH + 5)}
    with pytest.raises(ParameterError, match="the straps of XA and XA overlap"):
        rows.place(cell, TGATE_UNITS, TGATE_PLANS, straps_at=at)


# NAMES

def test_names_are_text_without_pin(cell):
    rows.place(cell, PAIR_UNITS, PAIR_PLAN, ring=False, names=("DA", "DB"))
    assert texts(cell) == [("DA", "Metal2"), ("DB", "Metal2")]
    assert texts(cell, "pin") == []


def test_name_without_track_refused(cell):
    with pytest.raises(ParameterError, match="net NOKIT has no track to carry its label"):
        rows.place(cell, PAIR_UNITS, PAIR_PLAN, names=("NOKIT",))


# LABELS

@pytest.mark.parametrize("labels, ring, words", [
    (pair.PORTS + ("NOKIT",), True, "port NOKIT has no track to carry its label"),
    (("DA", "DB", "GA", "GB", "S", "G"), False, "port G has no track to carry its label"),
], ids=["stray_port", "shared_gate_port_of_a_pair_of_two_gates"])
def test_port_without_track_refused(cell, labels, ring, words):
    with pytest.raises(ParameterError, match=words):
        rows.place(cell, PAIR_UNITS, PAIR_PLAN, ring=ring, labels=labels)


def test_bulk_port_without_ring_labelled_on_its_track(cell):
    rows.place(cell, PAIR_UNITS, PAIR_PLAN, ring=False, labels=pair.PORTS)
    assert strings(cell) == sorted(pair.PORTS)


# one unit a side, so that no two units of one gate stand together and need a gate shield
ACTIVE = [u for u in PAIR_UNITS if u.name in ("a0", "b0")]
ACTIVE_PLAN = {0: rows.Row(channel=("S", "DA", "DB", "S"), gates=("GA", "GB"))}


def test_bulk_port_without_ring_or_track_refused(cell):
    with pytest.raises(ParameterError, match="port B has no track to carry its label"):
        rows.place(cell, ACTIVE, ACTIVE_PLAN, ring=False, labels=pair.PORTS)


def test_bulk_port_labelled_on_the_ring(cell):
    rows.place(cell, ACTIVE, ACTIVE_PLAN, ring=True, labels=pair.PORTS)
    for purpose in ("pin", "text"):
        assert [metal for string, metal in texts(cell, purpose) if string == "B"] == ["Metal1"]
        assert [metal for string, metal in texts(cell, purpose) if string != "B"] == ["Metal2"] * 5


# LOCAL TRACKS
# A track runs from the first to the last contact of its net, plus its landings on straps.

def metal2_at(cell, y):
    index = cell.layout().find_layer(*LAYERS["Metal2"])
    return sorted((box.left, box.right) for box in (shape.bbox() for shape in cell.shapes(index).each())
                  if box.bottom < y < box.top)


def test_track_runs_between_its_contacts(cell):
    placed = rows.place(cell, PAIR_UNITS, PAIR_PLAN, ring=False)
    row = placed[0]
    for net in ("DA", "DB"):
        (y,) = row.tracks[net]
        places = [x for height, x in row.landings[net] if height == y]
        assert metal2_at(cell, y) == [(min(places) - rows.VIA_END, max(places) + rows.VIA_END)]

    # the A units stand outside the B units, so alone the A track is the longer
    (da,), (db,) = (metal2_at(cell, row.tracks[net][0]) for net in ("DA", "DB"))
    assert da[1] - da[0] > db[1] - db[0]
    assert da[1] - da[0] < row.right - row.left


def test_pair_tracks_take_one_span_about_the_axis(cell):
    # two tracks a net, so that DA and DB are strapped as a mirror pair
    plans = {0: rows.Row(channel=("S", "DA", "DB", "S", "DA", "DB"), gates=("B", "GA", "GB", "B"))}
    placed = rows.place(cell, PAIR_UNITS, plans, ring=False, straps_at={"DA": -PITCH, "DB": PITCH})
    row = placed[0]
    centre = rows.snap(row.right // 2)
    (da,), (db,) = (metal2_at(cell, row.tracks[net][0]) for net in ("DA", "DB"))
    assert da == db
    assert da[0] + da[1] == 2 * centre


# SHARED HEIGHTS
# Two single devices side by side put their drains on one height, each net on its own piece.

def single(name, drain, gate, column):
    return Unit(name, "sg13_lv_nmos", 1.0, 0.13, 1, drain, gate, "VSS", "VSS", row=0, column=column)


SINGLES = [single("a", "YA", "AA", 0), single("b", "YB", "AB", 1)]


def test_two_nets_share_a_height(cell):
    plans = {0: rows.Row(channel=("VSS", ("YA", "YB")), gates=(("AA", "AB"),))}
    placed = rows.place(cell, SINGLES, plans, ring=False)
    row = placed[0]
    (y,) = row.tracks["YA"]
    assert row.tracks["YB"] == [y]
    pieces = metal2_at(cell, y)
    assert len(pieces) == 2
    assert pieces[1][0] - pieces[0][1] >= rows.TRACK_SPACE


def test_piece_reaching_no_strap_refused(cell):
    # YA on two heights takes a strap, which right of YB's contact its shared piece cannot reach
    plans = {0: rows.Row(channel=("VSS", ("YA", "YB"), "YA"), gates=(("AA", "AB"),))}
    with pytest.raises(ParameterError, match="a piece of the track of YA at y = .* reaches no strap of its net"):
        rows.place(cell, SINGLES, plans, ring=False, straps_at={"YA": 4 * PITCH})


def test_net_in_pieces_without_strap_refused(cell):
    # in A B B A the B units split the A track at a shared height into two pieces
    plans = {0: rows.Row(channel=("S", ("DA", "DB"), "S"), gates=("B", "GA", "GB", "B"))}
    with pytest.raises(ParameterError, match="the track of DA at y = .* falls in 2 pieces and the net has no strap"):
        rows.place(cell, PAIR_UNITS, plans, ring=False)


# GRID
# A length of an odd number of 5 nm steps puts each gate's middle between two grid points.

def off_grid(cell):
    layout = cell.layout()
    found = []
    for name in ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        index = layout.find_layer(*LAYERS[name])
        for shape in cell.shapes(index).each() if index is not None else ():
            box = shape.bbox()
            if any(value % 5 for value in (box.left, box.bottom, box.right, box.top)):
                found.append((name, str(box)))
    return found


@pytest.mark.parametrize("length, fingers", [(0.155, 1), (0.155, 4), (0.135, 3), (0.13, 2)])
def test_gate_contacts_stay_on_the_grid(cell, length, fingers):
    rows.place(cell, pair.units(PairAbba(length=length, fingers=fingers)), PAIR_PLAN)
    assert off_grid(cell) == []


# DEVICE TOPS
# Devices of one row meet at one Metal1 top, so that the tracks over the tallest reach every column.

def test_devices_meet_at_one_metal_top(cell):
    units = [single("a", "Y", "A", 0), replace(single("b", "Y", "A", 1), width=2.5)]
    plans = {0: rows.Row(channel=("VSS", "Y"), gates=("A",))}
    rows.place(cell, units, plans, ring=False)
    layout = cell.layout()
    metal1 = layout.find_layer(*LAYERS["Metal1"])
    tops = {instance.cell.bbox_per_layer(metal1).transformed(instance.trans).top for instance in cell.each_inst()}
    assert len(tops) == 1


# SUPPLY MESH
# A bulk terminal lands on its nearest bulk track only, and a bulk shield on one side of its ring.

def via1_at(cell, y):
    index = cell.layout().find_layer(*LAYERS["Via1"])
    return sorted(box.center().x for box in (shape.bbox() for shape in cell.shapes(index).each())
                  if box.bottom < y < box.top)


def test_bulk_terminal_lands_on_its_nearest_track(cell):
    placed = rows.place(cell, PAIR_UNITS, PAIR_PLAN, ring=True)
    row = placed[0]
    assert len(row.tracks["B"]) == 2
    assert {height for height, _ in row.landings["B"]} == {min(row.tracks["B"])}

    # a net that is not the bulk lands on every one of its tracks
    assert {height for height, _ in row.landings["S"]} == set(row.tracks["S"])


def test_bulk_shield_lands_on_one_side_of_its_ring(cell):
    placed = rows.place(cell, PAIR_UNITS, PAIR_PLAN, ring=True)
    row = placed[0]
    left, right = rows.ring_sides(rows.ring_boxes(placed), row.kind)
    landed, shield = min(row.tracks["B"]), max(row.tracks["B"])
    assert left in via1_at(cell, landed) and right in via1_at(cell, landed)
    assert left in via1_at(cell, shield) and right not in via1_at(cell, shield)
