from pathlib import Path

import pytest

from kazprim.benches.spice import simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "reset_mismatch.sp"
NETLIST = ROOT / "build" / "netlist" / "pair_abba.spice"
NAMES = ["first", "repeated", "altered", "after_reset"]


def currents(folder, seed):
    return simulate(DECK.read_text(), NETLIST, folder, NAMES, process="tt_mismatch", seed=seed)


@pytest.fixture(scope="module")
def unseeded(tmp_path_factory):
    return currents(tmp_path_factory.mktemp("unseeded") / "run", None)


@pytest.fixture(scope="module")
def seeded(tmp_path_factory):
    return currents(tmp_path_factory.mktemp("seeded") / "run", 7)


def test_alter_keeps_the_draw(unseeded):
    assert unseeded["repeated"] == unseeded["first"]
    assert unseeded["altered"] == unseeded["first"]


def test_reset_without_seed_option_draws_again(unseeded):
    assert abs(unseeded["after_reset"] / unseeded["first"] - 1) > 1e-3


def test_reset_with_seed_option_repeats_the_draw(seeded):
    assert seeded["after_reset"] == seeded["first"]


def test_seed_option_gives_the_same_draw_twice(seeded, tmp_path):
    assert currents(tmp_path / "again", 7)["first"] == seeded["first"]
