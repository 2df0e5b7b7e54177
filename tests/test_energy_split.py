import pytest

from kazprim.benches.spice import SimulationError, read_figures
from kazprim.blocks.comparator import BoostedComparator
from kazprim.checks.extracted import NetlistError
from kazprim.study import energy_split as split
from kazprim.study import extraction_spread as spread
from kazprim.study.energy_split import StudyError
from kazprim.study.netlist_edit import EditError, statements
from kazprim.study.offset_budget import Runner, netlist_text, run_bench

FLAT = """* small, extracted by Magic
.subckt small A Y VDD VSS
X0 Y__1 A VSS__1 VSS__1 sg13_lv_nmos w=1u l=0.13u
X1 Y__2 A VDD__1 VDD__2 sg13_lv_pmos w=2u l=0.13u
X2 Y__2 B N VDD__2 sg13_lv_pmos w=0.3u l=0.13u
X3 Y__2 B N W sg13_lv_pmos w=0.3u l=0.13u
R0 VDD VDD__1 5
R1 VDD__1 VDD__2 5
R2 Y__1 Y__2 10
R3 VSS VSS__1 5
C0 Y__1 VDD__1 1f
C1 Y__2 VSS 2f
.ends small
"""

HIERARCHICAL = """* two cells
.SUBCKT block_inv
+ A Y VDD VSS
xn0
+ Y A VSS VSS
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
xp0
+ Y A VDD VDD
+ sg13_lv_pmos
+ w='2u' l='0.13u' ng='1' m='1'
.ENDS

.SUBCKT block_pull
+ D G S B
xm0
+ D G S B
+ sg13_lv_nmos
+ w='1u' l='0.13u' ng='1' m='1'
.ENDS

.SUBCKT block
+ IN OUT VDD VSS
xinv
+ IN OUT VDD VSS
+ block_inv
xpull
+ OUT IN VSS VSS
+ block_pull
.ENDS
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith("*")}


# FLAT EDIT

def test_each_terminal_on_vdd_gets_a_source():
    text, sources = split.split_terminals(spread.parse(FLAT))
    assert sources == {"vsplit_x1_source": ("X1", "source"), "vsplit_x1_bulk": ("X1", "bulk"),
                       "vsplit_x2_bulk": ("X2", "bulk"), "vsplit_c0_2": ("C0", "2")}
    found = lines_of(text)
    assert found["X1"].split()[1:5] == ["Y__2", "A", "VDD_X1_source", "VDD_X1_bulk"]
    assert found["vsplit_x1_source"] == "vsplit_x1_source VDD__1 VDD_X1_source 0"
    assert found["C0"] == "C0 Y__1 VDD_C0_2 1f"
    assert sorted(name for name in found if name[0] == "X") == ["X0", "X1", "X2", "X3"]


def test_devices_off_vdd_are_left_alone():
    found = lines_of(split.split_terminals(spread.parse(FLAT))[0])
    assert found["X0"] == "X0 Y__1 A VSS__1 VSS__1 sg13_lv_nmos w=1u l=0.13u"
    assert found["X3"] == "X3 Y__2 B N W sg13_lv_pmos w=0.3u l=0.13u"
    # the switch-like PMOS keeps its channel and gate, and only its well moves
    assert found["X2"] == "X2 Y__2 B N VDD_X2_bulk sg13_lv_pmos w=0.3u l=0.13u"


def test_flat_netlist_without_a_vdd_device_fails():
    text = FLAT.replace("X1 Y__2 A VDD__1 VDD__2", "X1 Y__2 A N W").replace("X2 Y__2 B N VDD__2", "X2 Y__2 B N W")
    with pytest.raises(NetlistError, match="no device of small lies on VDD"):
        split.split_terminals(spread.parse(text))


def test_unmatched_device_and_capacitor_have_lines_of_their_own():
    netlist = spread.parse(FLAT)
    _, sources = split.split_terminals(netlist)
    roles = {"X0": ("mi", "a"), "X1": ("m34", "a"), "X2": None, "X3": ("ms", "pa")}
    assert split.terminal_groups(sources, netlist, roles) == {
        "vsplit_x1_source": "latch PMOS pair", "vsplit_x1_bulk": "latch PMOS pair",
        "vsplit_x2_bulk": split.UNASSIGNED, "vsplit_c0_2": split.WIRING}


# HIERARCHICAL EDIT

def test_instance_on_vdd_moves_to_its_own_node():
    text, sources = split.split_instances(HIERARCHICAL, "block")
    assert sources == {"vsplit_inv": "inv"}
    lines = statements(text)
    assert "xinv IN OUT VDD_inv VSS block_inv" in lines
    assert "vsplit_inv VDD VDD_inv 0" in lines
    assert "xp0 Y A VDD VDD sg13_lv_pmos w='2u' l='0.13u' ng='1' m='1'" in lines


def test_instance_without_vdd_is_unchanged():
    assert "xpull OUT IN VSS VSS block_pull" in statements(split.split_instances(HIERARCHICAL, "block")[0])


def test_hierarchical_netlist_without_a_vdd_instance_fails():
    text = HIERARCHICAL.replace("+ IN OUT VDD VSS\n+ block_inv", "+ IN OUT VSS VSS\n+ block_inv")
    with pytest.raises(EditError, match="no instance of block lies on VDD"):
        split.split_instances(text, "block")


def test_element_on_vdd_outside_an_instance_fails():
    text = HIERARCHICAL.replace("+ block_pull\n.ENDS", "+ block_pull\ncload OUT VDD 1f\n.ENDS")
    with pytest.raises(EditError, match="cload of block lies on VDD"):
        split.split_instances(text, "block")


def test_block_instances_fall_in_the_six_groups():
    _, sources = split.split_instances(netlist_text(BoostedComparator()))
    assert set(split.instance_groups(sources).values()) == set(split.GROUPS)


# DECK

def test_each_source_is_integrated_over_the_bench_window():
    deck = split.split_deck(0.6, ["vsplit_mr", "vsplit_x4_bulk"])
    assert "let current_mr = i(v.xdut.vsplit_mr)" in deck
    assert "meas tran charge_x4_bulk integ current_x4_bulk from=8n to=40n" in deck
    assert "let energy_x4_bulk = charge_x4_bulk * v(vdd)[0] / 8 * 1e15" in deck
    assert deck.index("print energy_mr") < deck.index(".endc")


def test_bench_without_its_measure_fails(monkeypatch):
    monkeypatch.setattr(split, "deck", lambda name, vicm: "energy\n.control\nlet supply_current = -i(vsupply)\n.endc\n")
    with pytest.raises(StudyError, match="0 supply_charge measures"):
        split.split_deck(0.6, ["vsplit_mr"])


SOURCES = ["vsplit_mr", "vsplit_m34"]


def test_printed_figures_are_read():
    output = "energy_mr = 6.044180e+01\nenergy_m34 = 1.794694e+02\n"
    found = split.energies_of(read_figures(output, [split.figure(source) for source in SOURCES]), SOURCES)
    assert found == {"vsplit_mr": 60.4418, "vsplit_m34": 179.4694}


@pytest.mark.parametrize("output", [
    "energy_mr = 6.044180e+01\n",
    "energy_mr = 6.044180e+01\nenergy_m34 = 1.79e+0x2\n",
    "energy_mr = 6.044180e+01\nenergy_m34 = nan\n",
    "energy_mr = 6.044180e+01\nenergy_m34 =\n",
    "energy_mr = 6.044180e+01\nError: RHS \"i(v.xdut.vsplit_m34)\" invalid\n",
])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(SimulationError):
        read_figures(output, [split.figure(source) for source in SOURCES])


# SUM CHECK

@pytest.mark.parametrize("total", [98.01, 101.99])
def test_parts_within_two_percent_pass(total):
    assert abs(split.check_sum({"a": 60.0, "b": total - 60.0}, 100.0, "test")) <= 0.02


@pytest.mark.parametrize("total", [97.99, 102.01])
def test_parts_just_past_two_percent_fail(total):
    with pytest.raises(StudyError, match="past ±2 %"):
        split.check_sum({"a": 60.0, "b": total - 60.0}, 100.0, "test")


# SAVED RUNS

def saved_run(bench=100.0, outn=0.8):
    point = {"bench_fj": bench, "sources_fj": {"vsplit_mr": 40.0, "vsplit_m34": 60.0}}
    netlist = {"groups": {"vsplit_mr": "first-stage reset", "vsplit_m34": "latch PMOS pair"},
               "terminals": {"vsplit_mr": "mr", "vsplit_m34": "m34"}, "points": {"0.6": point, "0.9": point}}
    return {"label": "test sizes", "commit": "abc1234", "started": "2000-01-01T00:00:00+00:00", "corner": "tt",
            "temp": 27, "vdd": 0.9, "vicm": ["0.6", "0.9"], "budget_ff": {"OUTN": 3.0}, "extra_ff": 1.0,
            "netlists": {key: netlist for key in split.NETLISTS}, "cost": {"OUTN": {"0.6": outn, "0.9": outn}},
            "pair_cost": [], "workers": 1, "minutes": 1.0}


def test_saved_run_renders_with_its_label_and_commit(tmp_path):
    split.save(saved_run(), tmp_path)
    runs = split.load(tmp_path)
    assert [run["file"] for run in runs] == ["test_sizes.json"]
    text = split.report(runs)
    assert "## Test sizes" in text and "| test sizes | abc1234 |" in text
    assert split.failures(runs[0]) == []


@pytest.mark.parametrize("run, words", [(saved_run(bench=103.0), "past ±2 %"), (saved_run(outn=0.4), "C VDD^2")])
def test_saved_run_off_its_checks_fails(run, words):
    assert any(words in failure for failure in split.failures(run))


@pytest.mark.parametrize("factor, passes", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_hand_check_at_its_bound(factor, passes):
    found = split.failures(saved_run(outn=0.81 * factor))
    assert (found == []) is passes


def test_empty_runs_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="no saved run"):
        split.load(tmp_path)


# REAL SPLIT

def test_schematic_parts_sum_to_the_bench(tmp_path):
    text = netlist_text(BoostedComparator())
    edited, sources = split.split_instances(text)
    runner = Runner(tmp_path, 2)
    energies, bench = runner.all([lambda: split.run_split(runner, edited, sources, 0.6, "split"),
                                  lambda: run_bench(runner, text, "energy", "energy_fj", 0.6)])
    parts = split.parts(energies, split.instance_groups(sources))
    assert list(parts) == list(split.GROUPS)
    assert abs(split.check_sum(parts, bench, "schematic, Vicm 0.6 V")) <= split.SUM_BOUND
