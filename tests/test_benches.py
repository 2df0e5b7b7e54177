import re
from pathlib import Path

import pytest

from kazprim.benches.spice import FIGURE_LINE, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "kazprim" / "benches"
NETLIST = ROOT / "build" / "netlist" / "boosted_comparator.spice"

INSTANCE = "xdut inp inn clk outp outn vdd 0 boosted_comparator"
NOMINAL = "vdd=0.9 vicm=0.6 window_ns=2.0"
LOW_SUPPLY = "vdd=0.81 vicm=0.6 window_ns=2.0"

DRIVER = "xdriver clk pulse driver 0 sg13g2_buf_4"
IDEAL_CLOCK = "vclk clk 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)"

DELAY_LIMIT_NS = 1.5
COMPARE_PHASE_NS = 2.0
SEARCH_RESOLUTION_MV = 0.125


# DECKS AND WRAPPERS

def deck(name, parameters, cell="boosted_comparator"):
    """The bench with the parameters signoff would give it, its comparator replaced by cell."""
    title, rest = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    assert rest.count(INSTANCE) == 1, f"the {name} bench's comparator instance has changed"
    rest = rest.replace(INSTANCE, INSTANCE.replace("boosted_comparator", cell))
    return f"{title}\n.param {parameters}\n{rest}"


def wrapper(folder, body):
    """A copy of the block netlist with a subcircuit wrapped_comparator around it."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST.read_text()
                       + "\n.SUBCKT wrapped_comparator INP INN CLK OUTP OUTN VDD VSS\n"
                       + body + "\n.ENDS\n")
    return netlist


def shifted(folder, millivolts):
    """The block behind a source in series with INP, so its own input is vin - millivolts."""
    return wrapper(folder, f"vshift INP shifted dc {millivolts}m\n"
                           "xcore shifted INN CLK OUTP OUTN VDD VSS boosted_comparator")


def swapped(folder):
    return wrapper(folder, "xcore INN INP CLK OUTP OUTN VDD VSS boosted_comparator")


def printed(folder, name):
    """Every value printed under name in a run's log, in order, each read as the runner reads figures."""
    output = (folder / "run.log").read_text()
    count = sum(1 for line in output.splitlines()
                if (match := FIGURE_LINE.match(line)) and match.group(1) == name)
    values = read_figures(output, [name], {name: count})[name]
    return [values] if count == 1 else values


def run(text, netlist, folder):
    """One nominal run at tt, 27 C; the runner fails on any ngspice error or a non-zero exit."""
    simulate(text, netlist, folder, [], process="tt", temp=27)
    return folder


# DELAY

@pytest.fixture(scope="module")
def delay_clean(tmp_path_factory):
    return printed(run(deck("delay", NOMINAL), NETLIST, tmp_path_factory.mktemp("delay") / "run"), "delay_ns")


def test_delay_prints_both_signs(delay_clean):
    assert len(delay_clean) == 2
    assert all(0 < value < DELAY_LIMIT_NS for value in delay_clean)


# The inputs alternate in sign, so a shift of 20 mV turns every other decision the wrong way.
# The clock driver of the continuous bench falls sooner than it rises, so CLK is high at its pin
# for about 16 ps less than the 2 ns of the ideal clock.
@pytest.mark.parametrize("bench, count, tolerance", [("delay", 2, 1e-3), ("delay_continuous", 16, 0.03)])
@pytest.mark.parametrize("millivolts, wrong", [(20, 0), (-20, 1)])
def test_a_wrong_decision_is_the_compare_phase(tmp_path, bench, count, tolerance, millivolts, wrong):
    folder = run(deck(bench, NOMINAL, "wrapped_comparator"), shifted(tmp_path / "cell", millivolts),
                 tmp_path / "run")
    values = printed(folder, "delay_ns")
    assert len(values) == count
    assert values[wrong::2] == [pytest.approx(COMPARE_PHASE_NS, abs=tolerance)] * (count // 2)
    assert all(0 < value < DELAY_LIMIT_NS for value in values[1 - wrong::2])


# CONTINUOUS DELAY

@pytest.fixture(scope="module")
def continuous_clean(tmp_path_factory):
    folder = run(deck("delay_continuous", NOMINAL), NETLIST, tmp_path_factory.mktemp("continuous") / "run")
    return printed(folder, "delay_ns")


def test_continuous_delay_prints_every_decision(continuous_clean):
    assert len(continuous_clean) == 16
    assert all(0 < value < DELAY_LIMIT_NS for value in continuous_clean)


@pytest.fixture(scope="module")
def continuous_ideal_clock(tmp_path_factory):
    text = deck("delay_continuous", NOMINAL)
    assert text.count(DRIVER) == 1, "the continuous delay bench's clock driver has changed"
    folder = run(text.replace(DRIVER, IDEAL_CLOCK), NETLIST, tmp_path_factory.mktemp("ideal") / "run")
    return printed(folder, "delay_ns")


def test_continuous_first_decision_is_the_delay_benchs(continuous_ideal_clock, delay_clean):
    # With the delay bench's clock both start from the operating point on +1 mV, so the first decisions agree.
    assert continuous_ideal_clock[0] == pytest.approx(delay_clean[0], abs=2e-3)


def test_the_clock_driver_slows_the_decision(continuous_clean, continuous_ideal_clock):
    assert continuous_clean[0] > continuous_ideal_clock[0] + 0.01


# RESOLVE

def resolve(tmp_path, parameters, netlist=None):
    cell = "boosted_comparator" if netlist is None else "wrapped_comparator"
    folder = run(deck("resolve", parameters, cell), netlist or NETLIST, tmp_path / "run")
    return printed(folder, "resolved"), printed(folder, "delay_ns")


def test_resolve_clean_block_resolves(tmp_path):
    resolved, delay = resolve(tmp_path, LOW_SUPPLY)
    assert resolved == [1]
    assert len(delay) == 1 and 0 < delay[0] < COMPARE_PHASE_NS


@pytest.mark.parametrize("millivolts", [50, -50])
def test_resolve_wrong_decision_scores_zero(tmp_path, millivolts):
    resolved, delay = resolve(tmp_path, LOW_SUPPLY, shifted(tmp_path / "cell", millivolts))
    assert resolved == [0]
    assert delay == [pytest.approx(COMPARE_PHASE_NS, abs=1e-3)]


def test_resolve_late_decision_scores_zero(tmp_path):
    resolved, delay = resolve(tmp_path, "vdd=0.81 vicm=0.6 window_ns=0.1")
    assert resolved == [0]
    assert len(delay) == 1 and 0.1 < delay[0] < COMPARE_PHASE_NS


def with_input(text, millivolts):
    """The deck with input_mv set after its own default, as signoff writes a row's at."""
    body, end = text.rsplit(".end", 1)
    return f"{body}.param input_mv={millivolts}\n.end{end}"


@pytest.mark.parametrize("millivolts, expected", [(None, 1), (30, 1), (1, 0)], ids=["default", "30mV", "1mV"])
def test_resolve_input_follows_the_row(tmp_path, millivolts, expected):
    # a 5 mV shift decides 1 mV in the wrong sign and 30 mV in the right one
    text = deck("resolve", LOW_SUPPLY, "wrapped_comparator")
    if millivolts is not None:
        text = with_input(text, millivolts)
    folder = run(text, shifted(tmp_path / "cell", 5), tmp_path / "run")
    assert printed(folder, "resolved") == [expected]


# PATTERN

def test_pattern_clean_block_is_all_correct(tmp_path):
    assert printed(run(deck("pattern", NOMINAL), NETLIST, tmp_path / "run"), "correct") == [16]


def test_pattern_inverted_inputs_are_all_wrong(tmp_path):
    folder = run(deck("pattern", NOMINAL, "wrapped_comparator"), swapped(tmp_path / "cell"), tmp_path / "run")
    assert printed(folder, "correct") == [0]


# OFFSET

def test_offset_search_lines_are_there_once():
    text = (BENCHES / "offset.sp").read_text()
    assert len(re.findall(r"^let steps = 10$", text, flags=re.MULTILINE)) == 1
    assert len(re.findall(r"^let span_mv = 64$", text, flags=re.MULTILINE)) == 1


def test_offset_search_never_resets():
    assert not re.search(r"^\s*reset\b", (BENCHES / "offset.sp").read_text(), flags=re.MULTILINE)


@pytest.fixture(scope="module")
def offset_clean(tmp_path_factory):
    folder = run(deck("offset", NOMINAL), NETLIST, tmp_path_factory.mktemp("offset") / "run")
    return printed(folder, "vos_mv")


@pytest.mark.parametrize("millivolts", [5, -7.3])
def test_offset_follows_a_series_source(tmp_path, offset_clean, millivolts):
    folder = run(deck("offset", NOMINAL, "wrapped_comparator"), shifted(tmp_path / "cell", millivolts),
                 tmp_path / "run")
    (clean,) = offset_clean
    (moved,) = printed(folder, "vos_mv")
    assert moved - clean == pytest.approx(millivolts, abs=SEARCH_RESOLUTION_MV)


@pytest.mark.parametrize("skew, loads", [(-1, (5e-15, 6e-15)), (0, (5e-15, 5e-15)), (1, (6e-15, 5e-15))])
def test_offset_loads_follow_skew(tmp_path, skew, loads):
    text = deck("offset", NOMINAL).replace("let steps = 10", "let steps = 1")
    # signoff's .param lines come after the deck's own, and the last definition holds
    text = text.replace(".param skew=0", f".param skew={skew}")
    text = text.replace("print vos_mv", "print vos_mv\nlet load_p = @cp[capacitance]\n"
                                        "let load_n = @cn[capacitance]\nprint load_p load_n")
    folder = run(text, NETLIST, tmp_path / "run")
    assert (printed(folder, "load_p"), printed(folder, "load_n")) == ([loads[0]], [loads[1]])


# ENERGY

def energy(tmp_path, extra=""):
    text = deck("energy", NOMINAL).replace("cn outn 0 5f\n", "cn outn 0 5f\n" + extra)
    (value,) = printed(run(text, NETLIST, tmp_path / "run"), "energy_fj")
    return value


def test_energy_of_an_extra_load_is_c_vdd_squared(tmp_path):
    # At +1 mV OUTN falls and is recharged from VDD once a cycle, while OUTP stays high.
    base = energy(tmp_path / "base")
    switched = energy(tmp_path / "switched", "cextra outn 0 10f\n")
    held = energy(tmp_path / "held", "cextra outp 0 10f\n")
    assert 0 < base
    assert switched - base == pytest.approx(10e-15 * 0.9 ** 2 * 1e15, rel=0.1)
    assert abs(held - base) < 1.0
