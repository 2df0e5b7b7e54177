from dataclasses import replace
from pathlib import Path

import pytest

from kazprim.benches.spice import simulate
from kazprim.cells import REFERENCE as CELLS
from kazprim.primitives import inverter
from kazprim.primitives.device import ParameterError
from kazprim.primitives.inverter import Inverter

from primitive_checks import (HALF_SIZE_REFUSALS, check_centroids, check_end_dummies, check_netlist, mos_sizes,
                              subcircuit_ports, written)

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SINGLE = CELLS["inverter"][1]
MATCHED = CELLS["inverter_matched"][1]
WIDE = Inverter(nmos_width=0.8, nmos_length=0.15, nmos_fingers=2, pmos_width=1.2, pmos_length=0.13, pmos_fingers=3)
BULKS = {inverter.NMOS_ROW: "VSS", inverter.PMOS_ROW: "VDD"}


# UNIT LIST

def test_reference_forms():
    assert SINGLE == Inverter()
    assert MATCHED == replace(SINGLE, matched=True)


@pytest.mark.parametrize("params", [SINGLE, WIDE], ids=["reference", "wide"])
def test_single_has_no_dummies(params):
    found = inverter.units(params)

    assert [(u.name, u.model, u.row, u.column, u.dummy) for u in found] == [
        ("n0", "sg13_lv_nmos", inverter.NMOS_ROW, 0, False),
        ("p0", "sg13_lv_pmos", inverter.PMOS_ROW, 0, False),
    ]
    assert (found[0].drain, found[0].gate, found[0].source, found[0].bulk) == ("Y", "A", "VSS", "VSS")
    assert (found[1].drain, found[1].gate, found[1].source, found[1].bulk) == ("Y", "A", "VDD", "VDD")


@pytest.mark.parametrize("params", [MATCHED, replace(WIDE, matched=True)], ids=["reference", "wide"])
def test_matched_centroids_coincide(params):
    check_centroids(inverter.units(params))


@pytest.mark.parametrize("params", [MATCHED, replace(WIDE, matched=True)], ids=["reference", "wide"])
def test_matched_dummy_ends_each_row(params):
    check_end_dummies(inverter.units(params), BULKS)


def test_matched_rows_are_abba():
    for row, model, supply in ((inverter.NMOS_ROW, "sg13_lv_nmos", "VSS"), (inverter.PMOS_ROW, "sg13_lv_pmos", "VDD")):
        line = sorted((u for u in inverter.units(MATCHED) if u.row == row), key=lambda u: u.column)

        assert {u.model for u in line} == {model}
        assert [u.name[1:] for u in line] == ["dummy0", "a0", "b0", "b1", "a1", "dummy1"]
        for u in line[1:-1]:
            side = u.name[1].upper()
            assert (u.drain, u.gate, u.source, u.bulk) == (f"Y{side}", f"A{side}", supply, supply), u.name


# NETLIST

@pytest.mark.parametrize("name, ports", [
    ("inverter", ("A", "Y", "VDD", "VSS")),
    ("inverter_matched", ("AA", "YA", "AB", "YB", "VDD", "VSS")),
])
def test_written_ports(name, ports):
    assert subcircuit_ports((BUILD / "netlist" / f"{name}.spice").read_text(), name) == ports


@pytest.mark.parametrize("name", ["inverter", "inverter_matched"])
def test_written_sizes(name):
    params = CELLS[name][1]
    check_netlist((BUILD / "netlist" / f"{name}.spice").read_text(), inverter.units(params), mos_sizes(params))


@pytest.mark.parametrize("params", [WIDE, replace(WIDE, matched=True)], ids=["single", "matched"])
def test_fresh_sizes(params):
    check_netlist(written(inverter, params, "inverter_fresh"), inverter.units(params), mos_sizes(params))


# LEVELS

LEVELS_DECK = """inverter levels at VDD = 0.9 V
xsingle a y vdd 0 inverter
xmatched a ya a yb vdd 0 inverter_matched
vdd vdd 0 0.9
va a 0 0
.dc va 0 0.9 0.9
.meas dc y_high find v(y) at=0
.meas dc y_low find v(y) at=0.9
.meas dc ya_high find v(ya) at=0
.meas dc ya_low find v(ya) at=0.9
.meas dc yb_high find v(yb) at=0
.meas dc yb_low find v(yb) at=0.9
.end
"""


def test_levels(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((BUILD / "netlist" / "inverter.spice").read_text()
                     + (BUILD / "netlist" / "inverter_matched.spice").read_text())
    names = [f"{node}_{level}" for node in ("y", "ya", "yb") for level in ("high", "low")]
    figures = simulate(LEVELS_DECK, cells, tmp_path / "run", names)

    for node in ("y", "ya", "yb"):
        assert figures[f"{node}_high"] > 0.89, node
        assert figures[f"{node}_low"] < 0.01, node


# PARAMETER CHECKS

@pytest.mark.parametrize("matched", [False, True], ids=["single", "matched"])
@pytest.mark.parametrize("change, words", HALF_SIZE_REFUSALS + [
    ({"pmos_fingers": True}, "PMOS fingers"),
])
def test_refused(matched, change, words):
    params = replace(SINGLE, matched=matched, **change)
    with pytest.raises(ParameterError, match=words):
        inverter.units(params)
    with pytest.raises(ParameterError, match=words):
        inverter.netlist(params)


def test_matched_flag_refused():
    with pytest.raises(ParameterError, match="matched must be True or False"):
        inverter.units(replace(SINGLE, matched=1))


@pytest.mark.parametrize("matched, count", [(False, 2), (True, 12)], ids=["single", "matched"])
@pytest.mark.parametrize("change", [
    {"nmos_fingers": 1},
    {"pmos_fingers": 2},
    {"nmos_width": 0.15},
    {"pmos_width": 0.15},
    {"nmos_width": 0.16},
    {"pmos_width": 0.305},
    {"nmos_length": 0.13},
    {"pmos_length": 0.135},
])
def test_accepted(matched, count, change):
    assert len(inverter.units(replace(SINGLE, matched=matched, **change))) == count
