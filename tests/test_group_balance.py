from dataclasses import replace

import pytest

from kazprim.blocks import comparator
from kazprim.checks import capacitance
from kazprim.study import group_balance

PARAMS = comparator.BoostedComparator()


def test_every_matched_group_is_drawn_with_its_ring():
    found = group_balance.cells(PARAMS)
    assert sorted(found) == sorted(f"balance_{name}" for name in
                                   ("mi", "mr", "m78", "m12", "m34", "ms", "buffer_first"))
    assert all(params.ring for _, params in found.values())


@pytest.mark.parametrize("kind, params, pairs", [
    ("pair", PARAMS.input_pair, [("DA", "DB"), ("GA", "GB")]),
    ("pair", PARAMS.reset_pair, [("DA", "DB")]),
    ("tgate", PARAMS.switches, [("XA", "XB"), ("YA", "YB"), ("GPA", "GPB")]),
    ("tgate", replace(PARAMS.switches, shared_pmos_gate=True), [("XA", "XB"), ("YA", "YB")]),
    ("inverter", PARAMS.buffer_first, [("AA", "AB"), ("YA", "YB")]),
    ("inverter", PARAMS.clock_inverter, []),
], ids=["pair", "shared_gate", "tgate", "tgate_shared", "matched_inverter", "single_inverter"])
def test_pairs_of_each_kind(kind, params, pairs):
    assert group_balance.pairs_of(kind, params) == pairs


def test_block_nets_summed_in_both_orders():
    rows = [
        ("mi", "DA", "DB", ("DIN", "DIP"), 7.0, 6.0, 1.0),
        ("mr", "DA", "DB", ("DIP", "DIN"), 3.0, 5.0, -2.0),
    ]
    assert group_balance.by_block_net(rows) == {("DIN", "DIP"): (12.0, 9.0)}
    assert group_balance.by_block_net(rows[::-1]) == {("DIN", "DIP"): (12.0, 9.0)}


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(OSError):
        capacitance.balance(tmp_path / "nokit.spice", [("DA", "DB")])


def test_missing_net_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("C1 DA B 1f\n")
    with pytest.raises(capacitance.NetlistError, match="net DB has no capacitance"):
        capacitance.balance(netlist, [("DA", "DB")])
