import hashlib
import json
import math

import pytest

from kazprim.primitives.device import Unit
from kazprim.study import conventional as study
from kazprim.study.conventional import StudyError
from kazprim.study.offset_budget import deck

# HIGHEST RATE

@pytest.mark.parametrize("passed, rate", [
    ({0.25: True, 0.4: True, 0.5: False}, 0.4),
    ({0.5: False, 0.4: True, 0.25: True}, 0.4),
    ({0.25: True, 0.4: False, 0.5: False}, 0.25),
    ({0.5: False, 0.4: False, 0.25: True}, 0.25),
    ({0.25: False, 0.4: False}, None),
])
def test_highest_rate_in_either_order(passed, rate):
    assert study.highest_rate(passed) == rate


def test_bisection_stops_below_the_first_failing_rate():
    threshold = 0.33
    found, passed = study.bisect_rates(lambda rate: rate <= threshold)
    assert found == 0.315
    assert len(passed) <= math.ceil(math.log2(len(study.RATES_GHZ) + 1))
    assert 0.4 not in [rate for rate, ok in passed.items() if ok]


@pytest.mark.parametrize("run, found", [(lambda rate: False, None), (lambda rate: True, study.RATES_GHZ[-1])])
def test_bisection_at_the_ends_of_the_list(run, found):
    assert study.bisect_rates(run)[0] == found


# SIGNOFF VALUES

GOOD = "row,where,value,unit,netlist\ndelay,tt vicm=0.6,1.157,ns,layout\ndelay,ss vicm=0.6,1.428,ns,layout\n"


def test_signoff_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(GOOD)
    assert study.signoff_rows(path) == {"delay": [("tt vicm=0.6", 1.157, "ns"), ("ss vicm=0.6", 1.428, "ns")]}


@pytest.mark.parametrize("text, words", [
    (None, "no signoff values"),
    ("", "does not begin"),
    ("row,where,value\ndelay,tt,1.0\n", "does not begin"),
    (GOOD + "delay,ff vicm=0.6,fast,ns,layout\n", "has no number"),
    (GOOD + "delay,ff vicm=0.6,nan,ns,layout\n", "not finite"),
    (GOOD + "delay,ff vicm=0.6,1.0,ns\n", "4 fields"),
    ("row,where,value,unit,netlist\n", "holds no row"),
])
def test_missing_or_garbled_signoff_values_fail(tmp_path, text, words):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=words):
        study.signoff_rows(path)


# OFFSET SPLIT

def alternating(size, count=40):
    return [size if index % 2 else -size for index in range(count)]


def test_split_that_adds_up_lies_within_its_standard_error():
    # 3^2 + 4^2 = 5^2; each sample variance is size^2 40/39, with a standard error of s^2 sqrt(2/39)
    gap, error = study.squares_gap(alternating(5), alternating(3), alternating(4))
    scale = 40 / 39
    by_hand = math.sqrt(sum((size ** 2 * scale * math.sqrt(2 / 39)) ** 2 for size in (5, 3, 4)))
    assert gap == pytest.approx(0.0, abs=1e-9)
    assert error == pytest.approx(by_hand)


def test_split_with_a_doubled_part_lies_far_outside():
    gap, error = study.squares_gap(alternating(5), alternating(3), alternating(8))
    assert gap == pytest.approx((25 - 9 - 64) * 40 / 39)
    assert abs(gap) > 3 * error


# FIGURE OF MERIT

@pytest.mark.parametrize("rate, sigma, power, figure", [
    # thesis table 3.6 at 0.6 V: 0.5 GHz x (600 / 8.5)^2 / 17 uW, and 1.1 GHz x (600 / 10)^2 / 34 uW
    (0.5, 8.5, 17.0, 146.55),
    (1.1, 10.0, 34.0, 116.47),
])
def test_merit_against_the_thesis(rate, sigma, power, figure):
    found, watts = study.merit(rate, 600, sigma, power / rate)
    assert watts == pytest.approx(power)
    assert found == pytest.approx(figure, abs=0.01)


# DECKS

def test_pattern_deck_at_the_bench_rate_keeps_its_timing():
    text = study.pattern_deck("conventional_comparator", 0.9, 0.6, 0.25)
    assert "vclk clk 0 pulse(0 {vdd} 1n 30p 30p 1.9700n 4.0000n)" in text
    assert "vdp inp cm pulse(0.5m -0.5m 4.0000n 30p 30p 3.9700n 8.0000n)" in text
    assert "let sample = 2.9000n" in text and "let period = 4.0000n" in text
    assert "xdut inp inn clk outp outn vdd 0 conventional_comparator" in text


def test_delay_deck_stretches_the_compare_phase():
    text = study.delay_deck("boosted_comparator", 0.7, 0.7, compare_ns=10.0)
    assert "pulse(0 {vdd} 1n 30p 30p 9.9700n 20.0600n)" in text
    assert "  tran 10p 11.5000n" in text


def test_deck_without_its_cell_fails():
    with pytest.raises(StudyError, match="instantiates boosted_comparator 0 times"):
        study.with_cell("title\nxdut a b other\n", "conventional_comparator")


def test_deck_without_the_line_to_edit_fails():
    with pytest.raises(StudyError, match="expected one"):
        study.edited(deck("delay", 0.6), [(r"^vclk clk 0 sine\(.*\)$", "")])


# MISMATCH ON ONE PART

EXTRACTED = """* block, extracted
.subckt block A B G VSS
X0 A G VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 B G VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends block
"""


def flat(params):
    def unit(name, width, drain):
        return (Unit(name, "sg13_lv_nmos", width, 0.13, 1, "D", "G", "S", "B", row=0, column=0),
                {"drain": drain, "gate": "G", "source": "VSS", "bulk": "VSS"})
    return {("mi", "a0"): unit("a0", 1.0, "A"), ("m12", "a0"): unit("a0", 2.0, "B")}


@pytest.mark.parametrize("part, held", [("first stage", "X1"), ("latch", "X0")])
def test_mismatch_left_on_one_part(part, held):
    lines = study.with_mismatch_on(EXTRACTED, part, None, flat).splitlines()
    marked = [line.split()[0] for line in lines if "mm_ok=0" in line]
    assert marked == [held]


# SIDE BY SIDE

def test_side_by_side_keeps_every_value_and_marks_a_missing_row():
    run = {"signoff": {
        "boosted": {"delay": [("tt", 1.2, "ns"), ("tt", 1.1, "ns")], "pattern": [("tt", 16.0, "")]},
        "conventional": {"delay": [("tt", 1.5, "ns"), ("tt", 1.4, "ns")]},
    }}
    lines = study.signoff_table(run)
    assert "| delay | tt | 1.200 / 1.100 | 1.500 / 1.400 | ns |" in lines
    assert "| pattern | tt | 16.000 | - |  |" in lines


def test_undecided_places_are_those_at_the_compare_phase():
    run = {"signoff": {"boosted": {"delay": [("ss", 1.999, "ns"), ("ss", 2.0, "ns"), ("tt", 1.2, "ns")]},
                       "conventional": {}}}
    assert study.undecided_places(run, "boosted") == ["ss"]
    assert study.undecided_places(run, "conventional") == []


# OFFSET PER 0.1 FF

def test_node_table_reads_back_in_the_capacitance_check(tmp_path):
    from kazprim.checks.capacitance import read_budget

    shifts = {"DIP": {"0.6": -0.21, "0.9": -0.25}, "DIN": {"0.6": 0.2, "0.9": 0.24},
              "LP": {"0.6": None, "0.9": -0.05}, "LN": {"0.6": 0.01, "0.9": 0.05}}
    path = tmp_path / "conventional.md"
    path.write_text("\n".join(study.node_lines({"node_shifts_mv": shifts})) + "\n")
    found, resolution = read_budget(path, study.NODES)
    assert found["DIP"] == {0.6: -0.21, 0.9: -0.25}
    assert found["LP"] == {0.6: None, 0.9: -0.05}
    assert resolution == pytest.approx(round(study.NODE_RESOLUTION_MV, 3))


def test_a_slower_rate_waits_longer():
    assert study.pattern_timeout(0.04) > study.pattern_timeout(0.25) > study.TIMEOUT_S
    # 17.5 periods of 25 ns at 2 s a simulated ns
    assert study.pattern_timeout(0.04) == pytest.approx(study.TIMEOUT_S + 2.0 * 17.5 * 25)


# LOW-SUPPLY ADVANTAGE

def sweep(rates):
    rows = []
    for design, values in rates.items():
        for vdd, rate in values.items():
            rows.append({"design": design, "corner": "tt", "vdd": vdd, "vicm": vdd, "rate_ghz": rate,
                         "delay_ns": [1.0, 1.0]})
    return {"sweep": rows}


@pytest.mark.parametrize("boosted, conventional, found", [
    ({0.6: 0.1, 0.65: 0.2, 0.7: 0.3}, {0.6: 0.05, 0.65: 0.1, 0.7: 0.3}, 0.65),
    ({0.6: 0.05, 0.65: 0.2, 0.7: 0.3}, {0.6: 0.1, 0.65: 0.1, 0.7: 0.3}, None),
    ({0.6: 0.1, 0.65: 0.2, 0.7: 0.4}, {0.6: 0.05, 0.65: 0.1, 0.7: 0.3}, 0.7),
    ({0.6: None, 0.65: 0.2}, {0.6: None, 0.65: 0.1}, None),
])
def test_advantage_from_the_lowest_supply_up(boosted, conventional, found):
    assert study.advantage_from(sweep({"boosted": boosted, "conventional": conventional}), "tt") == found


@pytest.mark.parametrize("boosted, conventional, better", [(2.0, 1.0, "boosted"), (1.0, 2.0, "conventional")])
def test_merit_names_the_better_design_in_either_order(monkeypatch, boosted, conventional, better):
    rows = [{"design": "boosted", "vdd": 0.9, "merit": boosted}, {"design": "conventional", "vdd": 0.9,
                                                                   "merit": conventional}]
    monkeypatch.setattr(study, "merit_rows", lambda run: rows)
    monkeypatch.setattr(study, "MERIT_VDD", (0.9,))
    assert study.merit_lines({}) == [f"- At 0.9 V the {better} block has the higher figure of merit, 2.0 against "
                                     "1.0 GHz per uW."]


# SIGN-OFF INPUTS AGAINST THE BUILD

def signoff_report(tmp_path, files, inputs):
    for path, text in files.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text)
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"inputs": inputs}))
    return report


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def test_signoff_run_on_the_same_build_passes(tmp_path):
    files = {"build/gds/block.gds": "layout", "build/netlist/block.spice": "netlist"}
    inputs = {path: digest(text) for path, text in files.items()} | {"kazprim/benches/delay.sp": digest("other")}
    assert study.built_misses(signoff_report(tmp_path, files, inputs), tmp_path) == []


@pytest.mark.parametrize("changed", ["build/gds/block.gds", "build/netlist/block.spice"])
def test_signoff_run_on_another_build_is_named(tmp_path, changed):
    files = {"build/gds/block.gds": "layout", "build/netlist/block.spice": "netlist"}
    inputs = {path: digest(text) for path, text in files.items()}
    files[changed] = "rebuilt"
    assert study.built_misses(signoff_report(tmp_path, files, inputs), tmp_path) == [changed]


def test_signoff_run_whose_layout_is_gone_is_named(tmp_path):
    inputs = {"build/gds/block.gds": digest("layout")}
    assert study.built_misses(signoff_report(tmp_path, {}, inputs), tmp_path) == ["build/gds/block.gds"]


@pytest.mark.parametrize("text, words", [("{", "no inputs"), ('{"inputs": {"kazprim/benches/delay.sp": "00"}}',
                                                                "names no layout or netlist")],
                         ids=["garbled", "no-build"])
def test_signoff_report_without_built_inputs_fails(tmp_path, text, words):
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(study.StudyError, match=words):
        study.built_misses(report, tmp_path)
