import os
import sys
import time
from pathlib import Path

import pytest

from kazprim.benches.spice import SimulationError
from kazprim.checks.capacitance import LimitsError
from kazprim.study import extraction_spread as spread
from kazprim.study.extraction_spread import (ADDED_OHMS, NAMED_SHARE_MV, RESOLUTION_MV, SPAN_MV, NetlistError,
                                             Point, Schematic, Side, StudyError)
from kazprim.study import offset_budget
from kazprim.study.offset_budget import Runner

ROOT = Path(__file__).resolve().parents[1]

SMALL = """* small, extracted by Magic
.subckt small A B VDD VSS
X0 d__1 A VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 d__2 B VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 e d__3 VDD__1 VDD__1 sg13_lv_pmos
+ w=2u l=0.13u
R0 d__1 d__2 10
R1 d__2 d__3 20
R2 VDD VDD__1 5
C0 d__3 e 1f
C1 d__1 VSS 2f
.ends small
"""

TT_06 = Point("tt", "tt", 27.0, 0.6)
SS_09 = Point("ss", "ss", 0.0, 0.9)


def edited(old, new, text=SMALL):
    assert old in text
    return text.replace(old, new, 1)


def nodes_of(netlist):
    return {element.name: element.nodes for element in (*netlist.devices, *netlist.capacitors)}


# DRAWS

def test_equal_netlists_are_one_draw():
    assert spread.distinct([SMALL, SMALL]) == [[0, 1]]


def test_one_terminal_moved_is_a_second_draw():
    moved = edited("X0 d__1 A", "X0 d__2 A")
    assert spread.distinct([SMALL, moved]) == [[0], [1]]


def test_first_comment_line_is_not_compared():
    retitled = edited("* small, extracted by Magic", "* small, extracted again")
    assert spread.distinct([SMALL, retitled]) == [[0, 1]]
    assert spread.distinct([SMALL, edited("X0 d__1 A", "X0 d__2 A"), retitled]) == [[0, 2], [1]]


# PARSER

def test_parse_small():
    netlist = spread.parse(SMALL)
    assert netlist.title == "* small, extracted by Magic"
    assert (netlist.name, netlist.ports) == ("small", ("A", "B", "VDD", "VSS"))
    assert [len(netlist.devices), len(netlist.resistors), len(netlist.capacitors)] == [3, 3, 2]
    assert netlist.devices[2].rest == ("sg13_lv_pmos", "w=2u", "l=0.13u")
    assert spread.parse(netlist.text()) == netlist


def test_continuation_after_a_comment_continues_the_element():
    netlist = spread.parse(edited("+ w=2u", "* between\n+ w=2u"))
    assert netlist.devices[2].rest == ("sg13_lv_pmos", "w=2u", "l=0.13u")


@pytest.mark.parametrize("text, words", [
    (edited("R0 d__1 d__2 10", "R0 d__1 d__2"), "3 fields"),
    (edited("R0 d__1 d__2 10", "R0 d__1 d__2 10 5"), "5 fields"),
    (edited("R0 d__1 d__2 10", "R0 d__1 d__2 ten"), "unreadable"),
    (edited("R0 d__1 d__2 10", "R0 d__1 d__2 0"), "not above zero"),
    (edited("R0 d__1 d__2 10", "R0 d__1 d__2 -10"), "not above zero"),
    (edited("C1 d__1 VSS 2f", "C1 d__1 VSS 2x"), "unreadable"),
    (edited("C1 d__1 VSS 2f", "L1 d__1 VSS 2n"), "unparsed"),
    ("+ A B\n" + SMALL, "continuation"),
    (edited("Magic\n", "Magic\n+ A B\n"), "continuation"),
    (edited(".ends small\n", ""), "no .subckt with its .ends"),
    (edited(".subckt small A B VDD VSS\n", ""), "before .subckt"),
    (SMALL + "R9 A B 1\n", "after .ends"),
    (edited("sg13_lv_nmos w=1u", "nokit_nmos w=1u"), "is no sg13_lv_nmos or sg13_lv_pmos"),
    (edited("X0 d__1 A VSS VSS", "X0 d__1 A VSS"), "3 terminals"),
    ("", "no .subckt"),
])
def test_garbled_netlist_fails(text, words):
    with pytest.raises(NetlistError, match=words):
        spread.parse(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        spread.read(tmp_path / "absent.spice")


# SHORTING

def test_short_one_net():
    netlist = spread.parse(SMALL)
    found = spread.shorted(netlist, ["D"])
    assert [r.name for r in found.resistors] == ["R2"]
    nodes = nodes_of(found)
    merged = nodes["X0"][0]
    assert merged in ("d__1", "d__2", "d__3")
    assert nodes["X1"][0] == nodes["X2"][1] == nodes["C0"][0] == nodes["C1"][0] == merged
    assert nodes["X2"][2:] == ("VDD__1", "VDD__1")
    assert found.ports == netlist.ports


def test_short_keeps_the_port_name():
    found = spread.shorted(spread.parse(SMALL), ["VDD"])
    assert [r.name for r in found.resistors] == ["R0", "R1"]
    assert nodes_of(found)["X2"] == ("e", "d__3", "VDD", "VDD")


def test_short_all():
    found = spread.shorted(spread.parse(SMALL))
    assert found.resistors == []
    nodes = nodes_of(found)
    assert nodes["X0"][0] == nodes["X1"][0] == nodes["X2"][1]
    assert nodes["X2"][2] == "VDD"
    assert len(found.devices) == 3 and len(found.capacitors) == 2


def test_short_leaves_the_netlist_alone():
    netlist = spread.parse(SMALL)
    spread.shorted(netlist)
    assert netlist == spread.parse(SMALL)


def test_short_net_without_resistor_fails():
    with pytest.raises(NetlistError, match="no resistor lies on E"):
        spread.shorted(spread.parse(SMALL), ["E"])


@pytest.mark.parametrize("line, words", [
    ("R9 A B 1", "join the ports A, B"),
    ("R9 d__1 e 1", "join the nets D, E"),
    ("R9 VDD__1 VSS__2 1", "join the nets VDD, VSS"),
])
def test_resistor_across_nets_fails(line, words):
    netlist = spread.parse(edited(".ends small", f"{line}\n.ends small"))
    with pytest.raises(NetlistError, match=words):
        spread.shorted(netlist, ["D"])


def test_net_in_two_unjoined_groups_fails():
    netlist = spread.parse(edited(".ends small", "R9 d__4 d__5 1\n.ends small"))
    with pytest.raises(NetlistError, match="two groups"):
        spread.joined(netlist)


# RESISTANCE

LADDER = """* ladder
.subckt ladder P
R0 n__0 n__1 10
R1 n__1 n__2 20
R2 n__1 n__2 30
R3 n__1 n__3 40
.ends ladder
"""


def test_ladder_from_one_source():
    found = spread.resistances(spread.parse(LADDER), ["n__0"], ["n__2", "n__3", "n__1", "n__0"])
    # 10 + 20 * 30 / 50 = 22, 10 + 40 = 50
    assert found == pytest.approx({"n__2": 22.0, "n__3": 50.0, "n__1": 10.0, "n__0": 0.0})


def test_ladder_from_two_sources():
    found = spread.resistances(spread.parse(LADDER), ["n__0", "n__3"], ["n__1", "n__2"])
    # 10 * 40 / 50 = 8 at n__1, and 8 + 12 = 20 at n__2
    assert found == pytest.approx({"n__1": 8.0, "n__2": 20.0})


def test_resistance_across_nets_fails():
    with pytest.raises(NetlistError, match="2 nets"):
        spread.resistances(spread.parse(SMALL), ["d__1"], ["VDD__1"])


def test_resistance_without_source_fails():
    with pytest.raises(NetlistError, match="no source"):
        spread.resistances(spread.parse(LADDER), [], ["n__1"])


FAN = """* fan
.subckt fan D G S B
X0 d__0 G S B sg13_lv_nmos w=1u l=0.13u
X1 S d__1 S B sg13_lv_nmos w=1u l=0.13u
X2 S d__2 S B sg13_lv_nmos w=1u l=0.13u
R0 d__0 d__1 10
R1 d__0 d__2 30
R2 d__0 D 1
.ends fan
"""


@pytest.mark.parametrize("text, where", [(FAN, "X2 gate"), (FAN.replace("d__2 30", "d__2 5"), "X1 gate")])
@pytest.mark.parametrize("targets", [(("X1", 1), ("X2", 1)), (("X2", 1), ("X1", 1))])
def test_largest_resistance_in_either_order(text, where, targets):
    netlist = spread.parse(text)
    side = Side("D", "X0", None, (("X0", 0),), targets)
    ohms, found = spread.largest(netlist, dict.fromkeys(("X0", "X1", "X2")), Schematic({}, {}), side)
    assert (ohms, found) == (pytest.approx(30.0 if where == "X2 gate" else 10.0), where)


# SERIES RESISTORS

def test_series_on_each_pin():
    netlist = spread.parse(SMALL)
    found = spread.with_series(netlist, [("X0", 0), ("X2", 2)], 50.0)
    nodes = nodes_of(found)
    assert nodes["X0"] == ("d__1__series0", "A", "VSS", "VSS")
    assert nodes["X2"] == ("e", "d__3", "VDD__1__series1", "VDD__1")
    assert nodes["X1"] == nodes_of(netlist)["X1"]
    assert found.capacitors == netlist.capacitors
    assert [r.line() for r in found.resistors] == [
        *(r.line() for r in netlist.resistors),
        "Rseries0 d__1__series0 d__1 50.0", "Rseries1 VDD__1__series1 VDD__1 50.0"]
    assert netlist == spread.parse(SMALL)


def test_series_resistor_rises_resistance():
    changed = spread.with_series(spread.parse(SMALL), [("X0", 0)], 50.0)
    # 50 + 10 + 20 from the moved drain of X0 to the gate of X2
    assert spread.resistances(changed, ["d__1__series0"], ["d__3"]) == pytest.approx({"d__3": 80.0})


@pytest.mark.parametrize("count", [1, 2, 4])
def test_series_of_drivers(count):
    drivers = tuple((f"X{index}", 0) for index in range(count))
    pins, ohms = Side("DIN", "Mi+", None, drivers, (("X9", 1),)).series()
    assert pins == drivers
    assert ohms == pytest.approx(count * ADDED_OHMS)


def test_series_of_supply():
    targets = (("X0", 2), ("X1", 0), ("X2", 2))
    assert Side("VDD", "port VDD", "VDD", (), targets).series() == (targets, ADDED_OHMS)


def test_series_of_a_shared_clock_is_at_its_gates():
    targets = (("X0", 1), ("X1", 1))
    assert Side("CLKD", "clkd inverter", None, (("X5", 0), ("X6", 0)), targets, shared=True).series() == (
        targets, ADDED_OHMS)


# PICKS

@pytest.mark.parametrize("shares, worst", [
    ({TT_06: 0.1, SS_09: 0.2}, SS_09),
    ({SS_09: 0.2, TT_06: 0.1}, SS_09),
    ({TT_06: 0.2, SS_09: -0.3}, SS_09),
    ({SS_09: -0.3, TT_06: 0.2}, SS_09),
    ({TT_06: -0.3, SS_09: 0.2}, TT_06),
])
def test_worst_point(shares, worst):
    assert spread.worst_point(shares) == worst


@pytest.mark.parametrize("share, named", [
    (NAMED_SHARE_MV * 1.001, True),
    (-NAMED_SHARE_MV * 1.001, True),
    (NAMED_SHARE_MV * 0.999, False),
    (-NAMED_SHARE_MV * 0.999, False),
])
def test_named_net(share, named):
    for by_point in ({TT_06: 0.0, SS_09: share}, {TT_06: share, SS_09: 0.0}):
        assert spread.named_nets({"DIN": by_point, "DIP": {TT_06: 0.0, SS_09: 0.0}}) == (["DIN"] if named else [])


@pytest.mark.parametrize("shift, resolved", [
    (RESOLUTION_MV * 0.99, False),
    (-RESOLUTION_MV * 0.99, False),
    (RESOLUTION_MV * 1.01, True),
    (-RESOLUTION_MV * 1.01, True),
])
def test_per_ohm(shift, resolved):
    value, found = spread.per_ohm(shift, 50.0)
    assert found == resolved
    assert value == pytest.approx((shift if resolved else RESOLUTION_MV) / 50.0)


PAIR_NETLIST = """* pair
.subckt cell DIN DIP TAIL VSS
X1 DIN__1 INP TAIL__1 VSS sg13_lv_nmos w=1u l=0.13u
X2 DIP__1 INN TAIL__2 VSS sg13_lv_nmos w=1u l=0.13u
R1 DIN DIN__1 10
R2 DIP DIP__1 10
R3 TAIL__1 TAIL__2 5
C1 DIN__1 DIP__1 1f
.ends cell
"""


def rows():
    return [
        {"label": "DIN, DIP", "nets": ("DIN", "DIP"), "difference": 31.25 - 0.01,
         "per_ohm": {TT_06: (0.001, True), SS_09: (-0.004, True)}},
        {"label": "OUTP1, OUTN1", "nets": ("OUTP1", "OUTN1"), "difference": -25.0 - 0.01,
         "per_ohm": {TT_06: (-0.005, True), SS_09: (0.002, True)}},
        {"label": "VDD", "nets": ("VDD",), "difference": 1000.0,
         "per_ohm": {TT_06: (0.001, False), SS_09: (0.001, False)}},
    ]


def test_bounds_just_inside_and_just_past():
    found, loose, split = spread.bound_rows(rows(), [("DIN", "DIP"), ("OUTP1", "OUTN1")])
    assert loose == [] and split == pytest.approx(0.125)
    din, outp1, vdd = found
    # 0.125 mV over the larger of 1 and 4 uV per ohm, and over the larger of 5 and 2
    assert (din["sensitivity"], din["bound"], din["met"]) == pytest.approx((0.004, 31.25, True))
    assert (outp1["sensitivity"], outp1["bound"], outp1["met"]) == pytest.approx((0.005, 25.0, False))
    assert outp1["offset_mv"] == pytest.approx(0.005 * 25.01)
    assert (vdd["named"], vdd["bound"], vdd["met"]) == (False, None, None)


def test_named_net_on_no_item_is_loose():
    found, loose, split = spread.bound_rows(rows(), [("DIN", "DIP"), ("CLKD",)])
    assert loose == [("CLKD",)] and split == pytest.approx(0.125)
    assert [row["named"] for row in found] == [True, False, False]


def test_share_groups():
    nets = ["CLK", "DIN", "DIP", "LN", "LP", "VSS", "TAIL"]
    assert spread.share_groups(nets) == [("DIN", "DIP"), ("LP", "LN"), ("CLK",), ("TAIL",), ("VSS",)]


def test_share_groups_with_one_side_of_a_pair_fails():
    with pytest.raises(spread.NetlistError, match="LP has resistors and LN none"):
        spread.share_groups(["CLK", "LP"])


def test_shorting_a_pair_leaves_the_other_nets():
    netlist = spread.parse(PAIR_NETLIST)
    found = spread.shorted(netlist, ("DIN", "DIP"))
    assert [element.name for element in found.resistors] == ["R3"]
    assert {node for device in found.devices for node in device.nodes} >= {"TAIL__1", "TAIL__2"}
    assert [device.nodes[0] for device in found.devices] == ["DIN", "DIP"]
    assert found.capacitors[0].nodes == ("DIN", "DIP")


def test_no_named_net():
    found, loose, split = spread.bound_rows(rows(), [])
    assert (loose, split) == ([], None)
    assert all(row["bound"] is None and row["met"] is None for row in found)


@pytest.mark.parametrize("reading", [SPAN_MV - 1.5 * RESOLUTION_MV, -(SPAN_MV - 1.5 * RESOLUTION_MV), 0.0])
def test_reading_inside_the_span(reading):
    assert spread.inside_span(reading, "tt") == reading


@pytest.mark.parametrize("reading", [SPAN_MV - 0.5 * RESOLUTION_MV, -(SPAN_MV - 0.5 * RESOLUTION_MV)])
def test_reading_at_the_edge_fails(reading):
    with pytest.raises(StudyError, match="edge"):
        spread.inside_span(reading, "tt")


# RUNS

def test_failed_run_fails_all_runs(tmp_path):
    started = []

    def good():
        started.append("good")
        return 0.1

    def bad():
        started.append("bad")
        raise SimulationError("ngspice exited with 1")

    with pytest.raises(SimulationError, match="exited"):
        spread.all_runs(Runner(tmp_path, 1), [good, bad, good])
    assert started == ["good", "bad"]


def test_all_runs_in_order(tmp_path):
    jobs = [lambda value=value: value for value in (0.3, -0.1, 0.2)]
    assert spread.all_runs(Runner(tmp_path, 2), jobs) == [0.3, -0.1, 0.2]


def test_search_without_reading_fails(tmp_path, monkeypatch):
    deck = "quiet\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    monkeypatch.setattr(offset_budget, "search_deck", lambda *arguments: deck)
    runner = Runner(tmp_path / "runs", 1)
    job = lambda: spread.search(runner, ".subckt boosted_comparator a\n.ends boosted_comparator\n", TT_06, "all")
    with pytest.raises(SimulationError, match="vos_mv printed 0 times"):
        spread.all_runs(runner, [job])


def test_search_at_the_edge_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(offset_budget, "simulate", lambda *arguments, **settings: {"vos_mv": SPAN_MV - RESOLUTION_MV / 2})
    with pytest.raises(StudyError, match="tt 27 C, Vicm 0.6 V, all"):
        spread.search(Runner(tmp_path, 1), SMALL, TT_06, "all")


def test_search_keeps_its_cell(tmp_path, monkeypatch):
    calls = []

    def simulated(deck, cell, folder, names, **settings):
        calls.append(settings)
        return {"vos_mv": 0.5}

    monkeypatch.setattr(offset_budget, "simulate", simulated)
    assert spread.search(Runner(tmp_path, 1), SMALL, TT_06, "net_DIN") == 0.5
    assert (tmp_path / "00001_tt_0.6_net_DIN.spice").read_text() == SMALL
    assert (calls[0]["process"], calls[0]["temp"]) == ("tt", 27.0)

    # the corner's own temperature, not the default of 27 C
    spread.search(Runner(tmp_path / "ss", 1), SMALL, SS_09, "all")
    assert (calls[1]["process"], calls[1]["temp"]) == ("ss", 0.0)


# EXTRACTIONS

@pytest.fixture
def extracted(tmp_path, monkeypatch):
    path = tmp_path / "extracted" / "block.spice"
    path.parent.mkdir()
    monkeypatch.setattr(spread, "EXTRACTED", path)
    return path


def test_extract_copies_each_draw(tmp_path, extracted):
    command = (sys.executable, "-c", f"open({str(extracted)!r}, 'w').write({SMALL!r})")
    found = spread.extract(tmp_path / "draws", 2, command)
    assert [path.name for path in found] == ["draw1.spice", "draw2.spice"]
    assert all(path.read_text() == SMALL for path in found)


@pytest.mark.parametrize("command, words", [
    (("false",), "exited with 1"),
    (("true",), "wrote no"),
    (("nokit-extract",), "did not finish"),
])
def test_failed_extraction_fails(tmp_path, extracted, command, words):
    extracted.write_text(SMALL)
    with pytest.raises(StudyError, match=words):
        spread.extract(tmp_path / "draws", 2, command)


def test_extraction_time_out_fails(tmp_path, extracted, monkeypatch):
    monkeypatch.setattr(spread, "EXTRACT_TIMEOUT_S", 0.5)
    with pytest.raises(StudyError, match="did not finish"):
        spread.extract(tmp_path / "draws", 1, (sys.executable, "-c", "import time; time.sleep(30)"))


def running(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except OSError:
        return False
    return state != "Z"


def test_extraction_time_out_ends_the_tools_below(tmp_path, extracted, monkeypatch):
    monkeypatch.setattr(spread, "EXTRACT_TIMEOUT_S", 0.5)
    record = tmp_path / "pid"
    script = ("import subprocess, sys, time; child = subprocess.Popen(['sleep', '30']); "
              f"open({str(record)!r}, 'w').write(str(child.pid)); time.sleep(30)")
    with pytest.raises(StudyError, match="did not finish"):
        spread.extract(tmp_path / "draws", 1, (sys.executable, "-c", script))
    pid = int(record.read_text())
    try:
        deadline = time.monotonic() + 2
        while running(pid) and time.monotonic() < deadline:
            time.sleep(0.05)
        assert not running(pid)
    finally:
        if running(pid):
            os.kill(pid, 9)


# POINTS

def test_points_of_the_project():
    found, limit_mv = spread.points()
    assert limit_mv == 1.0
    assert [(point.corner, point.vicm) for point in found] == [
        ("tt", 0.6), ("tt", 0.9), ("ss", 0.6), ("ss", 0.9), ("ff", 0.6), ("ff", 0.9)]
    assert {point.temp for point in found if point.corner == "ss"} == {0.0}


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 0.9\ntemp = 27\n'
ROW = '[[spec]]\nname = "offset_systematic"\nmin = -1\nmax = 1\nunit = "mV"\nat = {vicm = [0.6, 0.9]}\n'


@pytest.mark.parametrize("text, words", [
    (CORNER, "appears 0 times"),
    (ROW, "no corner"),
    (CORNER + ROW.replace("at = {vicm = [0.6, 0.9]}\n", ""), "no Vicm"),
    (CORNER.replace("vdd = 0.9", "vdd = 0.81") + ROW, "0.81 V"),
    (CORNER.replace("temp = 27\n", "") + ROW, "no temp"),
])
def test_bad_limits_fail(tmp_path, text, words):
    path = tmp_path / "comparator.limits.toml"
    path.write_text(text)
    with pytest.raises(LimitsError, match=words):
        spread.points(path)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(OSError):
        spread.points(tmp_path / "absent.toml")


# DEVICE MATCH

PAIR = """* pair
.subckt pair D G S B
X0 D__1 G S B sg13_lv_nmos w=1u l=0.13u
X1 S G D__2 B sg13_lv_nmos w=1u l=0.13u
R0 D__1 D 1
R1 D__2 D 1
.ends pair
"""

KEY = ("sg13_lv_nmos", 1.0, 0.13, "G", frozenset(("D", "S")), "B")


def schematic(width):
    return Schematic({KEY: (width, {("pair", "a")})}, {("pair", "a"): {"drain": "D", "gate": "G", "source": "S",
                                                                         "bulk": "B"}})


def test_match_in_either_channel_order():
    assert spread.match(spread.parse(PAIR), schematic(2.0)) == {"X0": ("pair", "a"), "X1": ("pair", "a")}


@pytest.mark.parametrize("text", [
    PAIR.replace("X1 S G D__2 B sg13_lv_nmos w=1u", "X1 S G D__2 B sg13_lv_nmos w=0.9u"),
    PAIR.replace("X1 S G D__2 B sg13_lv_nmos w=1u", "X1 S G D__2 B sg13_lv_nmos w=1.1u"),
    PAIR.replace("X1 S G D__2 B", "X1 S D__2 G B"),
])
def test_widths_that_do_not_add_up_fail(text):
    with pytest.raises(StudyError, match="do not match the schematic"):
        spread.match(spread.parse(text), schematic(2.0))


def test_device_without_width_fails():
    with pytest.raises(NetlistError, match="no w"):
        spread.match(spread.parse(PAIR.replace(" w=1u l=0.13u\nX1", " l=0.13u\nX1")), schematic(2.0))


# SECOND CHECK
# The nodal analysis against an ngspice operating point of the same resistors, on the first
# layout's extracted netlist: 1 A into one terminal of OUTP1 with M7's drains held at 0 V.

def test_driver_resistance_against_ngspice(tmp_path):
    from kazprim.benches.spice import simulate

    netlist = spread.parse((ROOT / "tests" / "cases" / "boosted_comparator_cut.spice").read_text())
    nets = spread.joined(netlist)
    pieces = {node for element in netlist.resistors for node in element.nodes if nets.net(node) == "OUTP1"}
    drains = sorted({device.nodes[0] for device in netlist.devices if device.nodes[0] in pieces
                     and device.rest[0] == "sg13_lv_nmos" and device.nodes[1].upper().startswith("DIN")})
    targets = sorted({node for device in netlist.devices for node in device.nodes if node in pieces} - set(drains))
    assert drains and len(targets) > 3
    computed = spread.resistances(netlist, drains, targets[:3])

    wires = [f"{element.name} {element.nodes[0]} {element.nodes[1]} {element.rest[0]}"
             for element in netlist.resistors if nets.net(element.nodes[0]) == "OUTP1"]
    held = [f"vdrain{index} {node} 0 0" for index, node in enumerate(drains)]
    cell = tmp_path / "wires.spice"
    cell.write_text("* OUTP1 resistors\n" + "\n".join(wires + held) + "\n")
    for index, target in enumerate(targets[:3]):
        deck = f"""OUTP1 resistance
iprobe 0 {target} dc 1
.control
op
let ohms = v({target})
print ohms
.endc
.end
"""
        found = simulate(deck, cell, tmp_path / f"run{index}", ["ohms"])["ohms"]
        assert computed[target] > 1.0
        assert found == pytest.approx(computed[target], rel=1e-3)


# CLOCK ITEM
# On the block's own extraction, which make test writes before the tests run.

def test_clock_item_holds_the_gates_of_each_half():
    path = ROOT / "build" / "extracted" / "boosted_comparator.spice"
    netlist = spread.read(path)
    schematic = spread.schematic_devices()
    roles = spread.match(netlist, schematic)
    (clock,) = [item for item in spread.items(netlist, roles, schematic) if item.nets == ("CLKD",)]
    found = {half: {roles[name] for name, _ in side.targets} for half, side in clock.sides.items()}
    assert found == {"A": {("ms", "na")}, "B": {("ms", "nb")}}
    assert {roles[name][0] for name, _ in clock.sides["A"].drivers} == {"clkd_inverter"}
    assert clock.sides["A"].series() == (clock.sides["A"].targets, ADDED_OHMS)
