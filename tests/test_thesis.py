import json
import math

import pytest

from kazprim.benches.spice import SimulationError, read_figures
from kazprim.blocks.comparator import BoostedComparator
from kazprim.study import thesis
from kazprim.study.thesis import StudyError

LATCH, OUT1 = thesis.TIES
STEP_S = 1e-12
TAU_S = 50e-12


def matrices(g, c):
    keys = [(LATCH, LATCH), (LATCH, OUT1), (OUT1, LATCH), (OUT1, OUT1)]
    return dict(zip(keys, g)), dict(zip(keys, c))


# below and above: other time constants outside the fit window
def growth(tau, below=None, above=None, first=1e-4, sign=1, stop=0.5):
    times, values = [], []
    level = first
    while level < stop:
        times.append(len(times) * STEP_S)
        values.append(sign * level)
        rate = tau
        if below and level < thesis.FIT_LOW_V:
            rate = below
        elif above and level >= thesis.FIT_HIGH_V:
            rate = above
        level *= math.exp(STEP_S / rate)
    return times, values


# EQUATIONS

def test_levels_by_hand():
    # X 0.8, VDD 0.9 V, VA 1.0 V
    # Vx = (1.0 x 0.2 + 0.9 x 1.8) / 2.6 = 1.82 / 2.6 = 0.7
    # Vy = (1.0 x -0.2 + 0.8 x 0.9) / 2.6 = 0.52 / 2.6 = 0.2
    assert thesis.levels(0.8, 0.9, 1.0) == pytest.approx((0.7, 0.2))


@pytest.mark.parametrize("vth, expected", [
    # low (0.9 - 1.2) / 2 + 1 = 0.85, high min(0.6 / 1 + 1, 0.45 + 1) = min(1.6, 1.45)
    (0.4, (0.85, 1.45)),
    # low (0.9 - 1.5) / 2 + 1 = 0.7, high min(0.3 / 1 + 1, 0.45 + 1) = min(1.3, 1.45)
    (0.5, (0.7, 1.3)),
])
def test_printed_x_range_by_hand(vth, expected):
    assert thesis.x_range(0.9, vth, 1.0) == pytest.approx(expected)


@pytest.mark.parametrize("vth, va, expected", [
    # low (2 + 0.9 - 0.5) / (2 + 1) = 0.8, high min(1.4 / 1.1, 1.45)
    (0.5, 1.0, (0.8, 14 / 11)),
    # low 2.5 / 2.8, high min(1.5 / 0.9, 1.45)
    (0.4, 1.0, (25 / 28, 1.45)),
    # VA - VDD + 2 Vth = -0.2, so Vx never falls to Vth: low 1.8 / 1.2, high 0.9 / 1.0 + 1
    (0.1, 0.5, (1.5, 1.9)),
])
def test_exact_x_range_by_hand(vth, va, expected):
    assert thesis.x_range_exact(0.9, vth, va) == pytest.approx(expected)


def test_exact_range_meets_the_printed_one_at_large_va():
    assert thesis.x_range_exact(0.9, 0.4, 100.0) == pytest.approx(thesis.x_range(0.9, 0.4, 100.0), abs=1e-3)


@pytest.mark.parametrize("call", [lambda: thesis.levels(0.0, 0.9, 1.0), lambda: thesis.x_range(0.9, 0.4, 0.0),
                                  lambda: thesis.x_range_exact(0.9, 0.4, -1.0),
                                  lambda: thesis.time_constant(0.0, 2e-4, 1e-4)])
def test_nonpositive_parameters_fail(call):
    with pytest.raises(StudyError, match="must be positive"):
        call()


def test_time_constant_by_hand():
    # 20 fF / (500 uS - 100 uS) = 50 ps
    assert thesis.time_constant(20e-15, 500e-6, 100e-6) == pytest.approx(50e-12)
    assert thesis.time_constant(20e-15, 100e-6, 100e-6) is None
    assert thesis.time_constant(20e-15, 99e-6, 100e-6) is None


# TWO-NODE MODEL

def test_decoupled_growing_mode_by_hand():
    # 5 fF / 100 uS = 50 ps; the OUT1 node decays, and with +100 uS on LATCH no mode grows
    g, c = matrices((-100e-6, 0.0, 0.0, 300e-6), (5e-15, 0.0, 0.0, 8e-15))
    assert thesis.natural_tau(g, c) == pytest.approx(50e-12)
    g[LATCH, LATCH] = 100e-6
    assert thesis.natural_tau(g, c) is None


def test_coupled_growing_mode_by_hand():
    # G in 100 uS [[1, -2], [-3, 2]], C in fF [[3, 1], [2, 2]], s in 1 / 10 ps:
    # (1 + 3s)(2 + 2s) - (-2 + s)(-3 + 2s) = 4s^2 + 15s - 4 = (4s - 1)(s + 4), so s = 1/4 and tau = 40 ps
    g, c = matrices((1e-4, -2e-4, -3e-4, 2e-4), (3e-15, 1e-15, 2e-15, 2e-15))
    assert thesis.natural_tau(g, c) == pytest.approx(40e-12)


def test_ringing_growth_is_a_growing_mode():
    # G in 100 uS [[-1, 2], [-2, -1]], C 1 fF on each tie: (s - 1)^2 + 4 = 0, s = 1 +- 2j in 1 / 10 ps,
    # so the envelope grows with tau = 10 ps
    g, c = matrices((-1e-4, 2e-4, -2e-4, -1e-4), (1e-15, 0.0, 0.0, 1e-15))
    assert thesis.natural_tau(g, c) == pytest.approx(10e-12)


def test_growing_ratio_by_hand():
    # -C^-1 G = [[0, 1], [4, 0]] / 10 ps has roots +-2, and (1, 2) grows: tau 5 ps, V_OUT1 = 2 V_OUT
    g, c = matrices((0.0, -1e-4, -4e-4, 0.0), (1e-15, 0.0, 0.0, 1e-15))
    tau = thesis.natural_tau(g, c)
    assert tau == pytest.approx(5e-12)
    assert thesis.growing_ratio(g, c, tau) == pytest.approx(2.0)


def test_growing_ratio_of_a_decoupled_mode_is_zero():
    g, c = matrices((-100e-6, 0.0, 0.0, 300e-6), (5e-15, 0.0, 0.0, 8e-15))
    assert thesis.growing_ratio(g, c, 50e-12) == pytest.approx(0.0)


def test_latch_capacitance_by_hand():
    # 5 fF and 4 fF on the tie are 10 fF and 8 fF on LP, since each node moves by half the difference
    op = {"y_latch_latch_low_im": -2 * math.pi * thesis.LOW_HZ * 5e-15,
          "y_latch_latch_im": -2 * math.pi * thesis.AC_HZ * 4e-15}
    assert thesis.latch_capacitance(op) == pytest.approx((10e-15, 8e-15))


def test_tie_admittance_sign_and_factor_two():
    # source currents at omega 1e9: re in S, im = -omega C
    op = {"y_latch_latch_re": 50e-6, "y_latch_latch_im": -3e-6, "y_out1_latch_re": 10e-6, "y_out1_latch_im": 1e-6,
          "y_latch_out1_re": -20e-6, "y_latch_out1_im": 0.5e-6, "y_out1_out1_re": 40e-6, "y_out1_out1_im": -4e-6}
    g, c = thesis.tie_matrices(op, hertz=1e9 / (2 * math.pi))
    assert g[LATCH, LATCH] == pytest.approx(-50e-6) and g[LATCH, OUT1] == pytest.approx(20e-6)
    assert c[LATCH, LATCH] == pytest.approx(3e-15) and c[OUT1, LATCH] == pytest.approx(-1e-15)
    # c_out 2 (3 - 1) fF, c_out1 2 (-0.5 + 4) fF, g_out -2 (-50 - 10) uS, g_out1 -2 (20 - 40) uS
    assert thesis.equation_terms(g, c) == pytest.approx(
        {"c_out": 4e-15, "c_out1": 7e-15, "g_out": 120e-6, "g_out1": 40e-6})


# TRANSIENT FIT

@pytest.mark.parametrize("sign", [1, -1])
def test_fit_recovers_a_known_tau(sign):
    tau, start, end = thesis.regeneration_tau(*growth(TAU_S, sign=sign))
    assert tau == pytest.approx(TAU_S, rel=0.02)
    # 1e-4 exp(t / 50 ps) reaches 10 mV at 230.3 ps and 200 mV at 380.0 ps
    assert (start, end) == pytest.approx((231e-12, 380e-12))


def test_fit_keeps_to_its_window():
    times, values = growth(TAU_S, below=20e-12, above=200e-12)
    assert thesis.regeneration_tau(times, values)[0] == pytest.approx(TAU_S, rel=0.02)

    # the same record fitted from 1 mV or up to 400 mV
    for window in ({"low": 0.001}, {"high": 0.4}):
        tau = thesis.regeneration_tau(times, values, **window)[0]
        assert tau is not None and tau != pytest.approx(TAU_S, rel=0.02)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_two_is_caught(factor):
    tau = thesis.regeneration_tau(*growth(TAU_S * factor))[0]
    assert tau == pytest.approx(TAU_S * factor, rel=0.02)
    assert tau != pytest.approx(TAU_S, rel=0.02)


def test_fit_takes_the_last_rise():
    # above 10 mV, back below it, then the rise that decides
    times, values = growth(TAU_S)
    values[:3] = [0.015, 0.02, 0.005]
    assert thesis.regeneration_tau(times, values)[:2] == pytest.approx((TAU_S, 231e-12))


@pytest.mark.parametrize("times, values, words", [
    (*growth(TAU_S, stop=0.15), "never grows past 200 mV"),
    (*growth(TAU_S, first=0.011), "at the first sample"),
    ([0.0, 100e-12, 200e-12], [0.001, 0.05, 0.3], "only 1 samples"),
])
def test_no_tau_without_growth_through_the_window(times, values, words):
    tau, reason = thesis.regeneration_tau(times, values)
    assert tau is None and words in reason


def test_record_of_unequal_lengths_fails():
    with pytest.raises(StudyError, match="one value a time"):
        thesis.regeneration_tau([0.0, 1e-12, 2e-12], [0.0, 0.1])


# DECISION DELAY

def clocked(out, clk=(0, 0, 0.9, 0.9, 0.9, 0.9)):
    # CLK through 0.45 V at 1.05 ns, OUT at 1.55 ns
    return {"time": [0, 1.0e-9, 1.1e-9, 1.5e-9, 1.6e-9, 3e-9], "clk": list(clk), "out": [0, 0, 0, 0, out, out]}


def test_decision_delay_by_hand():
    assert thesis.decision_delay(clocked(0.9), 0.9) == pytest.approx((0.5e-9, 1.55e-9))
    assert thesis.decision_delay(clocked(-0.9), 0.9, sign=-1) == pytest.approx((0.5e-9, 1.55e-9))


def test_wrong_sign_or_late_decision_gives_no_delay():
    assert thesis.decision_delay(clocked(-0.9), 0.9) == (None, None)
    # CLK falls through 0.45 V at 1.3 ns, before OUT decides
    assert thesis.decision_delay(clocked(0.9, clk=(0, 0, 0.9, 0, 0, 0)), 0.9) == (None, None)


def test_phase_one_by_hand():
    # CLK through 0.45 V at 1.05 ns; LP and LN dip to 0.3 V at 1.5 ns, 0.45 ns after it; DIP and DIN
    # at 0.2 V halfway between 1.5 ns and 1.6 ns
    table = {**clocked(0.9), "common": [0.9, 0.9, 0.8, 0.3, 0.5, 0.6], "first": [0.9, 0.9, 0.9, 0.3, 0.1, 0.0],
             "latch": [0, 0, 0, 0.01, 0.1, 0.9]}
    found = thesis.phase_one(table, 0.9, [1.1, 1.55])
    assert (found["common_low_v"], found["common_low_ns"]) == pytest.approx((0.3, 0.45))
    assert found["first_over_fit_v"] == pytest.approx([0.9, 0.2])
    assert thesis.phase_one(table, 0.9, None)["first_over_fit_v"] is None


def test_phase_one_stops_where_the_latch_has_parted():
    # the common level falls to 0.2 V only after LP - LN has passed 200 mV, so 0.3 V stands
    table = {**clocked(0.9), "common": [0.9, 0.9, 0.8, 0.3, 0.2, 0.6], "first": [0.9] * 6,
             "latch": [0, 0, 0, 0.01, 0.3, 0.9]}
    assert thesis.phase_one(table, 0.9, None)["common_low_v"] == pytest.approx(0.3)


def test_clock_that_never_rises_fails():
    with pytest.raises(StudyError, match="never rises"):
        thesis.decision_delay(clocked(0.9, clk=(0, 0, 0.3, 0.3, 0.3, 0.3)), 0.9)


# SWEEP BOUND

XS = [0.25, 0.5, 0.75, 1.0]


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 1, 0, 2]])
@pytest.mark.parametrize("margins, rising, expected", [
    # 0.5 + 0.01 / 0.02 x 0.25
    ([-0.03, -0.01, 0.01, 0.05], True, 0.625),
    # 0.5 + 0.03 / 0.04 x 0.25
    ([0.06, 0.03, -0.01, -0.05], False, 0.6875),
    # the first of two rising crossings, 0.25 + 0.02 / 0.04 x 0.25
    ([-0.02, 0.02, -0.02, 0.02], True, 0.375),
    ([0.01, 0.02, 0.03, 0.04], True, None),
    ([0.06, 0.03, -0.01, -0.05], True, None),
    ([-0.03, -0.01, 0.01, 0.05], False, None),
])
def test_sweep_bound(margins, rising, expected, order):
    xs, shuffled = [XS[index] for index in order], [margins[index] for index in order]
    found = thesis.sweep_bound(xs, shuffled, rising)
    assert found == (None if expected is None else pytest.approx(expected))


# SIZES

def test_block_and_swept_x():
    block = BoostedComparator()
    assert thesis.block_x(block) == pytest.approx(0.45)
    sized = thesis.with_x(block, 1.0)
    assert thesis.block_x(sized) == pytest.approx(1.0)
    assert sized.switches.nmos_width == 1.5 and sized.latch_nmos == block.latch_nmos
    assert [thesis.block_x(thesis.with_x(block, x)) for x in thesis.X_STEPS] == pytest.approx(thesis.X_STEPS)


def test_x_off_the_grid_fails():
    with pytest.raises(StudyError, match="off the 5 nm grid"):
        thesis.with_x(BoostedComparator(), 0.333)


# OPERATING POINT OUTPUT

@pytest.mark.parametrize("params", [None, BoostedComparator()])
def test_op_deck_prints_each_figure_once(params):
    lines = thesis.op_deck(0.9, 0.6, params).splitlines()
    names = [line.split()[1] for line in lines if line.startswith("print ")]
    assert sorted(names) == sorted(thesis.op_names(params is not None))


def printed(names):
    return "".join(f"{name} = 1.000000e-01\n" for name in names)


def test_printed_operating_point_is_read():
    names = thesis.op_names(True)
    assert read_figures(printed(names), names) == {name: 0.1 for name in names}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("vx = 1.000000e-01\n", ""),
    lambda text: text.replace("ms1_vdss = 1.000000e-01\n", ""),
    lambda text: text.replace("vx = 1.000000e-01", "vx = nan"),
    lambda text: text.replace("vx = 1.000000e-01", "vx = 5.7e-01x"),
    lambda text: text.replace("y_out1_latch_im = 1.000000e-01", "y_out1_latch_im ="),
])
def test_missing_or_garbled_figure_fails(edit):
    names = thesis.op_names(True)
    with pytest.raises(SimulationError):
        read_figures(edit(printed(names)), names)


# WAVEFORM TABLE

HEADER = "time v(clk) latch out1 out common first\n"
ROWS = "0.0 0.0 1e-4 -2e-4 0.0 0.9 0.9\n1e-12 0.1 1.1e-4 -2.2e-4 1e-6 0.9 0.9\n"


def test_waveform_table_is_read(tmp_path):
    path = tmp_path / thesis.WAVEFORMS
    path.write_text(HEADER + ROWS)
    table = thesis.read_waveforms(path, 2)
    assert table["time"] == [0.0, 1e-12] and table["out1"] == [-2e-4, -2.2e-4]


@pytest.mark.parametrize("text, points, words", [
    (None, 2, "no waveform table"),
    ("", 0, "empty"),
    (HEADER + ROWS + "2e-12 0.2 1.2e-4 -2.4e-4 0.9 0.9\n", 3, "6 fields"),
    (HEADER + ROWS + "2e-12 0.2 1.2e-4 -2.4e-4 1.x 0.9 0.9\n", 3, "line 4"),
    (HEADER + ROWS + "2e-12 0.2 nan -2.4e-4 2e-6 0.9 0.9\n", 3, "not finite"),
    (HEADER + ROWS, 3, "holds 2 rows"),
    ("time v(clk) latch out out1 common first\n" + ROWS, 2, "names its columns"),
])
def test_bad_waveform_table_fails(tmp_path, text, points, words):
    path = tmp_path / thesis.WAVEFORMS
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=words):
        thesis.read_waveforms(path, points)


# CROSS-CHECKS

BASE = {"corner": "tt", "vdd": 0.9, "x": 0.5, "vx_op": 0.7, "vy_op": 0.2, "vx_settled": 0.7, "vy_settled": 0.2,
        "va_op": 10.0, "va_stepped": 10.0, "delay_study_ns": 1.0, "delay_bench_ns": 1.0}
SPANS = {"vx_settled": thesis.SETTLE_BOUND_V, "vy_settled": thesis.SETTLE_BOUND_V,
         "va_op": thesis.EARLY_BOUND * BASE["va_stepped"], "delay_study_ns": thesis.DELAY_BOUND * BASE["delay_bench_ns"]}


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("factor, count", [(0.99, 0), (1.01, 1)])
@pytest.mark.parametrize("key", list(SPANS))
def test_checks_at_their_bounds(key, factor, count, direction):
    checks = {**BASE, key: BASE[key] + direction * factor * SPANS[key]}
    assert len(thesis.check_failures(checks)) == count


@pytest.mark.parametrize("key", ["va_stepped", "delay_bench_ns"])
def test_checks_without_their_second_figure_fail(key):
    with pytest.raises(StudyError, match="cross-checks hold no"):
        thesis.check_failures({**BASE, key: None})


def test_study_without_a_decision_fails_its_check():
    assert thesis.check_failures({**BASE, "delay_study_ns": None}) == [
        "the study's transient made no decision where the delay bench did"]


# SAVED RUN

@pytest.mark.parametrize("text, words", [
    (None, "unreadable"),
    ("{", "unreadable"),
    (json.dumps({key: None for key in thesis.KEYS if key != "checks"}), "has no checks"),
    ("1", "no record of a run"),
])
def test_bad_or_missing_run_fails(tmp_path, text, words):
    path = tmp_path / "run.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=words):
        thesis.load(path)


# DELAY NOTES

def test_deep_triode_note_with_and_without_a_decision():
    assert thesis.deep_triode_note([1.9, 1.3]).endswith("the delay is 1.3 to 1.9 times the fastest step's where it decides")
    assert thesis.deep_triode_note([]).endswith("the latch decided at no corner and supply")


# BLOCK X AGAINST THE EDGE

@pytest.mark.parametrize("margins", [[(0.05, "tt", 0.9), (0.01, "ss", 0.81)], [(0.01, "ss", 0.81), (0.05, "tt", 0.9)]],
                         ids=["least-last", "least-first"])
def test_block_x_above_the_edge_names_the_least_margin(margins):
    assert thesis.block_x_against_edge(0.45, margins).endswith("by 0.01 at ss, 0.81 V at the least.")


def test_block_x_below_the_edge_names_where():
    words = thesis.block_x_against_edge(0.45, [(0.02, "tt", 0.9), (-0.06, "ff", 0.81), (-0.01, "ff", 0.9)])
    assert "lies below the simulated lower bound at ff 0.81 V (-0.06), ff 0.9 V (-0.01)" in words
