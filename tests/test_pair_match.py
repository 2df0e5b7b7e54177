from pathlib import Path

import pytest

from primitive_checks import run_bench

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "kazprim" / "benches" / "pair_match.sp"
NETLISTS = {
    "schematic": ROOT / "build" / "netlist" / "pair_abba.spice",
    "extracted": ROOT / "build" / "extracted" / "pair_abba.spice",
}

INSTANCE = "xpair da db g g 0 0 pair_abba"

# A source of +V from GA (plus) to the swept gate node lifts side A's gate by V, so side A
# reaches 10 uA at a sweep value V lower and dvgs_mv must fall by V.
SIGN = -1
TOLERANCE_MV = 0.05

# Half a sweep step puts the two crossings at opposite phases of the 0.2 mV grid, where the
# interpolation error of the when-measures is largest.
HALF_STEP_MV = 0.1
HALF_STEP_TOLERANCE_MV = 0.001


def shifted_deck(text, millivolts):
    assert text.count(INSTANCE) == 1, "the deck's pair instance has changed"
    return text.replace(INSTANCE, f"xpair da db ga g 0 0 pair_abba\nvshift ga g {millivolts}m")


def moved_as_expected(base_mv, shifted_mv, source_mv, tolerance_mv):
    return abs((shifted_mv - base_mv) - SIGN * source_mv) <= tolerance_mv


def dvgs(deck_text, netlist, folder):
    return run_bench(deck_text, netlist, folder, ["dvgs_mv"])["dvgs_mv"]


# SENSE CHECK

@pytest.mark.parametrize("base, shifted, expected", [
    (0.0, -1.0, True),
    (0.3, -0.7, True),
    (-0.3, -1.3, True),
    (0.0, -1.049, True),
    (0.0, -1.051, False),
    (0.0, -0.951, True),
    (0.0, -0.949, False),
    (0.0, 1.0, False),
    (-1.0, 0.0, False),
])
def test_sense_check(base, shifted, expected):
    assert moved_as_expected(base, shifted, 1.0, TOLERANCE_MV) is expected


def test_shifted_deck_moves_only_the_a_gate():
    text = shifted_deck(DECK.read_text(), 1)
    assert "xpair da db ga g 0 0 pair_abba\nvshift ga g 1m" in text
    assert INSTANCE not in text


# CROSS-CHECK

@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_one_millivolt_on_ga_moves_figure(view, tmp_path):
    netlist = NETLISTS[view]
    assert netlist.exists(), f"no {view} netlist; make test writes both before the tests"
    text = DECK.read_text()
    base = dvgs(text, netlist, tmp_path / "base")
    shifted = dvgs(shifted_deck(text, 1), netlist, tmp_path / "shifted")
    assert moved_as_expected(base, shifted, 1.0, TOLERANCE_MV), (base, shifted)


def test_half_step_source_is_resolved(tmp_path):
    text = DECK.read_text()
    base = dvgs(text, NETLISTS["schematic"], tmp_path / "base")
    shifted = dvgs(shifted_deck(text, HALF_STEP_MV), NETLISTS["schematic"], tmp_path / "shifted")
    assert moved_as_expected(base, shifted, HALF_STEP_MV, HALF_STEP_TOLERANCE_MV), (base, shifted)
