from pathlib import Path

import pytest

from kazprim.benches.spice import simulate

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "reset_mismatch.sp"
NETLIST = ROOT / "build" / "netlist" / "pair_abba.spice"
NAMES = ["first", "repeated", "altered", "after_reset"]


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset") / "run"
    return simulate(DECK.read_text(), NETLIST, folder, NAMES, process="tt_mismatch")


def test_alter_keeps_the_draw(currents):
    assert currents["repeated"] == currents["first"]
    assert currents["altered"] == currents["first"]


def test_reset_draws_again(currents):
    # the offset search must therefore step Vin with alter and never reset
    assert abs(currents["after_reset"] / currents["first"] - 1) > 1e-3
