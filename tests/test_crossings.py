import pytest

from kazprim.benches.spice import SimulationError
from kazprim.study import crossings
from kazprim.study.crossings import Point, StudyError
from kazprim.study.offset_budget import Runner

# CROSSING LIST

def test_the_crossing_list_holds_each_point_once():
    assert crossings.checked(crossings.CROSSINGS) == crossings.CROSSINGS


def test_a_duplicate_crossing_is_refused():
    points = (Point("fs", 0, 0.81), Point("ss", 0, 0.9), Point("fs", 0, 0.81))
    with pytest.raises(StudyError, match="fs 0 C 0.81 V appears twice"):
        crossings.checked(points)


def test_the_same_corner_with_scaled_wiring_is_another_point():
    points = (Point("ss", 0, 0.9), Point("ss", 0, 0.9, wiring=1.2))
    assert crossings.checked(points) == points


# WIRING SCALE

NETLIST = """* block, extracted
.subckt block A B VSS
X0 A B VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u
R0 A A__1 12.5
C0 A VSS 2e-15
C1 A B 1e-15
.ends block
"""


def test_scaling_touches_the_capacitors_alone():
    lines = crossings.scaled_wiring(NETLIST, 1.2).splitlines()
    assert "X0 A B VSS VSS sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u" in lines
    assert "R0 A A__1 12.5" in lines
    capacitors = {line.split()[0]: float(line.split()[3]) for line in lines if line.startswith("C")}
    assert capacitors == {"C0": pytest.approx(2.4e-15), "C1": pytest.approx(1.2e-15)}


# VERDICTS

def figures(delay=(1.2, 1.3), resolved=1.0, upper="0.9"):
    return {"delay_0.6": list(delay), f"delay_{upper}": list(delay), "resolve_0.6": resolved,
            f"resolve_{upper}": resolved}


@pytest.mark.parametrize("delay, count", [((1.5, 1.2), 0), ((1.2, 1.5), 0), ((1.501, 1.2), 2), ((1.2, 1.501), 2)])
def test_delay_row_at_0_9_volts_just_inside_and_past(delay, count):
    point = {"vdd": 0.9}
    assert len(crossings.block_misses(point, figures(delay), 1.5)) == count


def test_no_decision_misses_at_either_supply():
    for vdd, upper in ((0.9, "0.9"), (0.81, "0.81")):
        found = crossings.block_misses({"vdd": vdd}, figures((1.1, 2.0), upper=upper), 1.5)
        assert found and all("no decision" in item for item in found)


def test_slow_decision_at_0_81_volts_is_held_to_resolving_only():
    assert crossings.block_misses({"vdd": 0.81}, figures((1.7, 1.8), upper="0.81"), 1.5) == []
    assert len(crossings.block_misses({"vdd": 0.81}, figures((1.7, 1.8), 0.0, "0.81"), 1.5)) == 2


def test_primitive_just_past_its_row():
    limits = {"pair_match": (-0.1, 0.1), "mirror_ratio": (-0.5, 0.5), "moscap_value": (-10, 10)}
    inside = {"pair_match": 0.1, "mirror_ratio": -0.5, "moscap_value": 10.0}
    assert crossings.primitive_misses(inside, limits) == []
    past = {**inside, "pair_match": -0.1001}
    assert len(crossings.primitive_misses(past, limits)) == 1


def test_limits_without_the_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "delay"\nmax = 1.5\n')
    assert crossings.limits_of(path, ["delay"]) == {"delay": (None, 1.5)}
    with pytest.raises(StudyError, match="row resolve appears 0 times"):
        crossings.limits_of(path, ["resolve"])


# RUNS

def test_a_bench_that_printed_nothing_fails(tmp_path):
    deck = "quiet bench\nvsupply vdd 0 {vdd}\nr1 vdd 0 1k\n.param vdd=0.9\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="printed 0 times"):
        crossings.run_figure(Runner(tmp_path / "runs", 1), "* empty\n", deck, "quiet", "delay_ns")


# KEPT CROSSINGS

CORNERS = {"fs_cold": {"name": "fs_cold", "process": "fs", "temp": 0, "vdd": 0.9},
           "ss": {"name": "ss", "process": "ss", "temp": 0, "vdd": 0.9}}
ROWS = {"low": {"name": "low", "corners": ["fs_cold"], "at": {"vdd": 0.81}},
        "wired": {"name": "wired", "corners": ["ss"], "at": {"wiring": 1.2}},
        "delay": {"name": "delay"}}
KEPT = {"fs 0 C 0.81 V": ("fs_cold", ("low",)), "fs 0 C 0.9 V": ("fs_cold", ("delay",)),
        "ss 0 C 0.9 V C x1.2": ("ss", ("wired",))}


def test_the_project_keeps_each_mended_crossing():
    assert crossings.configuration_misses() == []


def test_kept_rows_that_run_their_crossings_pass():
    assert crossings.kept_misses(KEPT, CORNERS, ROWS) == []


# the corner fs_cold holds two kept crossings, so a change to it misses twice
@pytest.mark.parametrize("change, words, count", [
    (lambda c, r: c["fs_cold"].update(temp=85), "is fs at 85 C", 2),
    (lambda c, r: c.pop("fs_cold"), "no corner fs_cold", 2),
    (lambda c, r: r.pop("wired"), "no row wired", 1),
    (lambda c, r: r["low"].update(corners=["ss"]), "does not run at fs_cold", 1),
    (lambda c, r: r["low"].update(at={}), "runs at 0.9 V", 1),
    (lambda c, r: r["wired"].update(at={"wiring": 0.8}), "scales the wiring by 0.8", 1),
    (lambda c, r: r["wired"].update(at={}), "scales the wiring by 1.0", 1),
], ids=["temperature", "corner", "row", "row-corner", "supply", "wiring", "no-wiring"])
def test_a_kept_crossing_that_its_rows_miss_fails(change, words, count):
    corners = {name: dict(corner) for name, corner in CORNERS.items()}
    rows = {name: dict(row) for name, row in ROWS.items()}
    change(corners, rows)
    found = crossings.kept_misses(KEPT, corners, rows)
    assert len(found) == count and all(words in item for item in found)


def test_an_unknown_kept_crossing_fails():
    assert crossings.kept_misses({"tt 27 C 0.9 V": ("ss", ("delay",))}, CORNERS, ROWS) == [
        "tt 27 C 0.9 V: no such crossing"]


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "comparator.toml"
    path.write_text("[[corner]\nname = 'fs_cold'\n")
    with pytest.raises(StudyError, match="unreadable configuration"):
        crossings.configuration(path)


def test_rows_and_corners_of_an_included_file_count(tmp_path):
    path = tmp_path / "comparator.toml"
    path.write_text('include = "signoff/comparator.limits.toml"\n'
                    '[[corner]]\nname = "fs_cold"\nprocess = "fs"\nvdd = 0.9\ntemp = 0\n')
    assert crossings.configuration_misses(path, {"fs 0 C 0.9 V": ("fs_cold", ("delay",))}) == []
    assert crossings.configuration_misses(path, {"ss 0 C 0.9 V": ("ss", ("delay",))}) == []


def test_a_missing_included_file_fails(tmp_path):
    path = tmp_path / "comparator.toml"
    path.write_text('include = "signoff/missing.limits.toml"\n')
    with pytest.raises(StudyError, match="unreadable configuration"):
        crossings.configuration(path)


# MENDED TABLE

def point(label, delay):
    primitives = {"pair_match": 0.0, "mirror_ratio": 0.0, "moscap_value": 0.0}
    return {"label": label, "vdd": 0.9, "boosted": figures(delay), "conventional": figures(), "primitives": primitives}


def test_mended_table_gives_both_runs_and_what_keeps_each():
    before = {"points": [point("fs 0 C 0.9 V", (1.2, 1.619)), point("ff 0 C 0.9 V", (0.8, 0.9))]}
    run = {"points": [point("fs 0 C 0.9 V", (1.2, 1.3)), point("ff 0 C 0.9 V", (0.8, 1.6))]}
    rows = crossings.mended_table(before, run, crossings.misses(run))[2:]
    assert rows == [
        "| ff 0 C 0.9 V | met | delay 1.600 ns past 1.5 ns at Vicm 0.6 V; delay 1.600 ns past 1.5 ns at Vicm 0.9 V "
        "| no row |",
        "| fs 0 C 0.9 V | delay 1.619 ns past 1.5 ns at Vicm 0.6 V; delay 1.619 ns past 1.5 ns at Vicm 0.9 V | met "
        "| delay at the corner fs_cold |",
    ]
