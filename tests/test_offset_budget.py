import math

import pytest

from kazprim.blocks.comparator import BoostedComparator
from kazprim.study import netlist_edit, offset_budget
from kazprim.study.netlist_edit import EditError
from kazprim.study.offset_budget import RESOLUTION_MV, StudyError

CELL = """* two units
.SUBCKT block_pair
+ DA DB GA GB S B
xa0
+ DA GA S B
+ sg13_lv_nmos
+ w='4u' l='0.26u' ng='2' m='1'
xb0
+ DB GB S B
+ sg13_lv_nmos
+ w='4u' l='0.26u' ng='2' m='1'
xdummy0
+ B B B B
+ sg13_lv_nmos
+ w='4u' l='0.26u' ng='2' m='1'
.ENDS
"""


# NETLIST EDITS

def test_gate_source_on_one_side():
    lines = netlist_edit.statements(netlist_edit.shift_gate(CELL, "block_pair", "a", 1e-3))
    assert "xa0 DA GA_SHIFTED_A S B sg13_lv_nmos w='4u' l='0.26u' ng='2' m='1'" in lines
    assert "xb0 DB GB S B sg13_lv_nmos w='4u' l='0.26u' ng='2' m='1'" in lines
    assert lines[lines.index(".ENDS") - 1] == "vshift_a GA_SHIFTED_A GA dc 0.001"


def test_scale_one_side():
    lines = netlist_edit.statements(netlist_edit.scale(CELL, "block_pair", "b", "w", 1.01))
    assert "xb0 DB GB S B sg13_lv_nmos w=4.040000e-06 l='0.26u' ng='2' m='1'" in lines
    assert "xa0 DA GA S B sg13_lv_nmos w='4u' l='0.26u' ng='2' m='1'" in lines


def test_capacitor_on_a_port():
    lines = netlist_edit.statements(netlist_edit.add_capacitor(CELL, "block_pair", "DA", "B", 1e-16))
    assert "cextra_da DA B 1e-16" in lines


@pytest.mark.parametrize("edit, words", [
    (lambda: netlist_edit.shift_gate(CELL, "nokit_pair", "a", 1e-3), "defined 0 times"),
    (lambda: netlist_edit.shift_gate(CELL, "block_pair", "c", 1e-3), "no unit xcN"),
    (lambda: netlist_edit.scale(CELL.replace(" w='4u'", "", 1), "block_pair", "a", "w", 1.01), "has no w"),
    (lambda: netlist_edit.scale(CELL.replace("w='4u'", "w='4x'", 1), "block_pair", "a", "w", 1.01), "unreadable"),
    (lambda: netlist_edit.add_capacitor(CELL, "block_pair", "DIP", "B", 1e-16), "no net DIP"),
    (lambda: netlist_edit.shift_gate(CELL.replace(".ENDS", ""), "block_pair", "a", 1e-3), "no .ENDS"),
    (lambda: netlist_edit.statements("+ DA GA S B\n"), "continuation"),
])
def test_bad_edits_fail(edit, words):
    with pytest.raises((EditError, ValueError), match=words):
        edit()


def test_gate_source_needs_one_gate():
    text = CELL.replace("xb0\n+ DB GB", "xa1\n+ DB GB")
    with pytest.raises(EditError, match="not one"):
        netlist_edit.shift_gate(text, "block_pair", "a", 1e-3)


# SIGMAS

def test_kit_mismatch_figures():
    found = offset_budget.kit_mismatch()
    assert found["sg13_lv_nmos"]["delvto"] == pytest.approx(0.0039)
    assert found["sg13_lv_pmos"]["delvto"] == pytest.approx(0.0022)
    assert found["sg13_lv_nmos"]["dl"] == pytest.approx(2e-9)


def test_kit_mismatch_missing_figure(tmp_path, monkeypatch):
    library = tmp_path / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    library.parent.mkdir(parents=True)
    library.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    monkeypatch.setattr(offset_budget, "kit_path", lambda *parts: tmp_path.joinpath(*parts))
    with pytest.raises(StudyError, match="factuo"):
        offset_budget.kit_mismatch()


def test_kit_mismatch_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(offset_budget, "kit_path", lambda *parts: tmp_path.joinpath(*parts))
    with pytest.raises(OSError):
        offset_budget.kit_mismatch()


def test_input_pair_sigma_by_hand():
    _, _, units = offset_budget.side(BoostedComparator(), "Mi+")
    sigma = offset_budget.side_sigmas(units, offset_budget.kit_mismatch())
    # four units of 2 um at 0.26 um: 3.9 mV um over sqrt(8 x 0.26)
    assert sigma["threshold_mv"] == pytest.approx(3.9 / math.sqrt(8 * 0.26))
    assert sigma["factor"] == pytest.approx(0.005 / math.sqrt(8 * 0.26))
    assert sigma["width"] == pytest.approx(0.004 * 2 / 8)
    assert sigma["length"] == pytest.approx(0.002 / (0.26 * 2))


# SENSITIVITY

@pytest.mark.parametrize("shift, expected", [
    (RESOLUTION_MV * 0.99, None),
    (-RESOLUTION_MV * 0.99, None),
    (RESOLUTION_MV * 1.01, RESOLUTION_MV * 1.01),
    (-RESOLUTION_MV * 1.01, -RESOLUTION_MV * 1.01),
])
def test_sensitivity_below_resolution(shift, expected):
    assert offset_budget.sensitivity(shift, 1.0) == expected


def final(total_06, total_09, energy_06, energy_09):
    return {"total": {0.6: total_06, 0.9: total_09}, "energy": {0.6: energy_06, 0.9: energy_09}}


@pytest.mark.parametrize("order", [("first_stage", "clkb"), ("clkb", "first_stage")])
def test_better_by_total_in_both_orders(order):
    finals = {order[0]: final(5.0, 5.5, 120, 130), order[1]: final(5.0, 5.7, 100, 100)}
    assert offset_budget.better(finals)[0] == order[0]
    assert offset_budget.better(dict(reversed(list(finals.items()))))[0] == order[0]


@pytest.mark.parametrize("order", [("first_stage", "clkb"), ("clkb", "first_stage")])
def test_better_by_energy_within_two_percent(order):
    finals = {order[0]: final(5.0, 5.55, 100, 110), order[1]: final(5.0, 5.5, 100, 112)}
    assert offset_budget.better(finals)[0] == order[0]
    assert offset_budget.better(dict(reversed(list(finals.items()))))[0] == order[0]


# STEPS

def test_last_step_is_the_block_default():
    assert offset_budget.step_sizes(len(offset_budget.STEPS) - 1, "first_stage") == BoostedComparator()


def test_first_step_is_the_first_compact_layout():
    params = offset_budget.step_sizes(0, "first_stage")
    assert params.tail.width == 1.2
    totals = {name: getattr(params, name).width * getattr(params, name).fingers * getattr(params, name).units
              for name in ("input_pair", "latch_input", "latch_nmos", "latch_pmos")}
    assert totals == {"input_pair": 8.0, "latch_input": 12.0, "latch_nmos": 6.0, "latch_pmos": 8.0}
    assert params.switches.nmos_length == 0.2
    assert (params.switches.nmos_width, params.latch_pmos.length) == (0.75, 0.2)
    assert params.delay_inverter.pmos_fingers == 4


def test_search_deck_needs_its_lines(tmp_path, monkeypatch):
    (tmp_path / "offset.sp").write_text("offset\n.control\nlet steps = 10\n.endc\n.end\n")
    monkeypatch.setattr(offset_budget, "BENCHES", tmp_path)
    with pytest.raises(StudyError, match="span_mv"):
        offset_budget.search_deck(0.6)


# SECOND CHECKS

@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    params = BoostedComparator()
    text = offset_budget.netlist_text(params)
    runner = offset_budget.Runner(tmp_path_factory.mktemp("searches"), workers=4)
    instance, prefix, _ = offset_budget.side(params, "Mi+")
    block = offset_budget.BLOCK
    decks = {
        "nominal": text,
        "source": netlist_edit.shift_gate(text, f"{block}_{instance}", prefix, 1e-3),
        "single": netlist_edit.add_capacitor(text, block, "DIP", "VSS", 0.1e-15),
        "double": netlist_edit.add_capacitor(text, block, "DIP", "VSS", 0.2e-15),
    }
    jobs = [lambda key=key: (key, offset_budget.run_search(runner, decks[key], 0.6, key)) for key in decks]
    return dict(runner.all(jobs))


def test_source_in_series_with_an_input_gate_is_an_input(searches):
    # 1 mV in series with Mi+'s gate is 1 mV more on INP, so the offset moves by -1 mV
    shift = searches["source"] - searches["nominal"]
    assert shift == pytest.approx(-1.0, abs=2 * RESOLUTION_MV)


def test_offset_per_capacitance_is_linear(searches):
    single = searches["single"] - searches["nominal"]
    double = searches["double"] - searches["nominal"]
    assert abs(single) > 10 * RESOLUTION_MV
    assert double == pytest.approx(2 * single, rel=0.15)


# RESULTS AND REPORT

def fake_result():
    rows = [{"device": device, "model": "sg13_lv_nmos", "area_um2": 1.0, "threshold": None if device == "Mt" else 0.5,
             "sigma_threshold_mv": 3.9, "share_threshold": 1.95, "width": 10.0, "length": None,
             "sigma_factor": 0.005, "sigma_length": 0.01, "share_size": 0.1, "share": 1.96}
            for device in offset_budget.BUDGET_DEVICES]
    nodes = [{"node": node, "shift_mv": 0.3, "resolved": node != "LP"} for node in offset_budget.NODES]
    final = {vicm: {"nominal_mv": 0.0, "rows": rows, "nodes": nodes, "total_threshold": 8.0, "total": 8.5}
             for vicm in offset_budget.VICM}
    crossings = [0.7] * (len(offset_budget.CROSSINGS) - 1) + [2.0]
    cost = {", ".join(nets): 1.5 for nets in offset_budget.COST_NETS}
    figures = {vicm: {"delay_ns": 0.7, "delay_ss_ns": 1.0, "energy_fj": 110.0, "crossings": crossings, "cost": cost}
               for vicm in offset_budget.VICM}
    steps = [{"index": index, "label": label, "variant": variant, "largest": [("M7", 1.5), ("Mi+", 1.2)],
              "worst_vicm": 0.9, "total": {0.6: 5.0, 0.9: 5.5}, "total_threshold": {0.6: 4.0, 0.9: 4.5},
              "energy": {0.6: 110.0, 0.9: 118.0}, "figures": figures, "misses": ["2 undecided"]}
             for index, (label, _, _) in enumerate(offset_budget.STEPS) for variant in offset_budget.VARIANTS]
    carlo = {variant: {vicm: {"mean": 0.5, "sigma": 5.0, "values": [0.0, 1.0]} for vicm in offset_budget.VICM}
             for variant in offset_budget.VARIANTS}
    return {"steps": steps, "chosen": "first_stage", "better": "clkb", "why": "a reason", "final": final,
            "carlo": carlo, "commit": "abcdef0"}


def test_results_round_trip(tmp_path):
    path = tmp_path / "results.json"
    offset_budget.save(fake_result(), path)
    loaded = offset_budget.load(path)
    assert loaded["final"][0.6]["total"] == 8.5
    assert loaded["steps"][0]["figures"][0.9]["delay_ss_ns"] == 1.0
    assert offset_budget.report(loaded) == offset_budget.report(fake_result())


@pytest.mark.parametrize("text, words", [("{", "unreadable"), ('{"steps": []}', "no chosen")])
def test_bad_results_fail(tmp_path, text, words):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(StudyError, match=words):
        offset_budget.load(path)


def test_missing_results_fail(tmp_path):
    with pytest.raises(StudyError, match="unreadable"):
        offset_budget.load(tmp_path / "none.json")


def test_report_marks_what_is_below_resolution():
    text = offset_budget.report(fake_result())
    assert "| Mt | 1.000 | below 0.002 |" in text
    assert "| LP | below 0.002 | below 0.002 |" in text
    assert "| DIN, DIP | 0.6 | +0.50 | 5.00 | 5.00 | 1.00 | yes |" in text
    assert "abcdef0" in text
    assert "| ff | 85 | 0.9 | 1.2 x | 2.000 |" in text
    assert "| 28 of 30 | 2 undecided |" in text
    assert "belongs to the form on CLKB, because a reason" in text


# SIZING TARGETS

def figures_at(energy=130.0, delay_ss=1.2, crossing=1.5):
    return {vicm: {"energy_fj": energy, "delay_ss_ns": delay_ss, "delay_ns": 1.0,
                   "crossings": [crossing] * len(offset_budget.CROSSINGS)} for vicm in offset_budget.VICM}


def test_targets_met():
    assert offset_budget.misses({0.6: 6.0, 0.9: 6.7}, figures_at(140.0, 1.35, 1.998)) == []


@pytest.mark.parametrize("total, figures, words", [
    ({0.6: 6.0, 0.9: 6.71}, figures_at(), "budget over"),
    ({0.6: 6.71, 0.9: 6.0}, figures_at(), "budget over"),
    ({0.6: 6.0, 0.9: 6.0}, figures_at(energy=140.1), "energy over"),
    ({0.6: 6.0, 0.9: 6.0}, figures_at(delay_ss=1.351), "delay at ss over"),
    ({0.6: 6.0, 0.9: 6.0}, figures_at(crossing=2.0), "30 undecided"),
])
def test_targets_missed(total, figures, words):
    assert any(words in miss for miss in offset_budget.misses(total, figures))


def test_one_vicm_missing_its_target_is_a_miss():
    figures = figures_at()
    figures[0.9]["energy_fj"] = 141.0
    assert offset_budget.misses({0.6: 6.0, 0.9: 6.0}, figures) == ["energy over 140 fJ"]
    figures = figures_at()
    figures[0.6]["crossings"][3] = 2.0
    assert offset_budget.misses({0.6: 6.0, 0.9: 6.0}, figures) == ["1 undecided"]


# WIRING BUDGET

def test_budget_nets_of_the_block():
    found = offset_budget.budget_nets()
    assert found["DIN"] == 3.0 and found["LP"] == 5.0 and found["CLK"] == 10.0


@pytest.mark.parametrize("text, words", [
    ("[[class]]\nname = 'a'\nnets = ['DIN']\n", "no nets or no budget_ff"),
    ("[[class]]\nnets = ['DIN']\nbudget_ff = 3\n[[class]]\nnets = ['DIN']\nbudget_ff = 5\n", "two classes"),
    ("[[class]\n", "unreadable"),
    ("", "no budgeted net"),
    (None, "unreadable"),
])
def test_bad_or_missing_budget_fails(tmp_path, text, words):
    path = tmp_path / "budget.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=words):
        offset_budget.budget_nets(path)


def test_budget_capacitors_beside_an_extra_one():
    text = offset_budget.with_capacitors(CELL.replace("block_pair", offset_budget.BLOCK), {"DA": 3.0})
    text = netlist_edit.add_capacitor(text, offset_budget.BLOCK, "DA", "B", 1e-16)
    lines = netlist_edit.statements(text)
    assert "cbudget_da DA VSS 3.0000000000000002e-15" in lines
    assert "cextra_da DA B 1e-16" in lines


# COST PER NET

def test_cost_of_a_pair_is_per_femtofarad_added():
    assert offset_budget.cost_per_ff(100.0, 101.6, ("DIN", "DIP")) == pytest.approx(0.8)
    assert offset_budget.cost_per_ff(100.0, 99.0, ("CLKB",)) == pytest.approx(-1.0)


def test_extra_capacitance_on_the_named_nets_alone():
    text = offset_budget.with_extra(CELL.replace("block_pair", offset_budget.BLOCK), {"DA": 3.0, "DB": 3.0}, ("DB",))
    lines = netlist_edit.statements(text)
    assert "cbudget_da DA VSS 3.0000000000000002e-15" in lines
    assert "cbudget_db DB VSS 4e-15" in lines
