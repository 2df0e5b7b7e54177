from dataclasses import replace
from pathlib import Path

import pytest

from kazprim.cells import REFERENCE as CELLS
from kazprim.primitives import tgate
from kazprim.primitives.device import ParameterError
from kazprim.primitives.tgate import TgatePair

from primitive_checks import (HALF_SIZE_REFUSALS, check_centroids, check_end_dummies, check_netlist, mos_sizes,
                              subcircuit_ports, written)

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REFERENCE = CELLS["tgate_pair"][1]
SHARED = replace(REFERENCE, shared_pmos_gate=True)
UNEVEN = TgatePair(nmos_width=1.5, nmos_length=0.15, nmos_fingers=3, nmos_units=4,
                   pmos_width=0.5, pmos_length=0.2, pmos_fingers=2, pmos_units=2, shared_pmos_gate=True)
FORMS = {"reference": REFERENCE, "shared": SHARED, "uneven": UNEVEN, "pmos-4-units": replace(REFERENCE, pmos_units=4)}
BULKS = {tgate.NMOS_ROW: "VSS", tgate.PMOS_ROW: "VDD"}


# UNIT LIST

def test_reference_sizes():
    assert REFERENCE == TgatePair()
    assert (REFERENCE.nmos_width, REFERENCE.nmos_length, REFERENCE.nmos_fingers, REFERENCE.nmos_units) == (1.0, 0.13, 1, 2)
    assert (REFERENCE.pmos_width, REFERENCE.pmos_length, REFERENCE.pmos_fingers, REFERENCE.pmos_units) == (0.3, 0.13, 1, 2)


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_centroids_coincide(params):
    check_centroids(tgate.units(params))


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_dummy_ends_each_row(params):
    check_end_dummies(tgate.units(params), BULKS, separated=True)


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_row_counts(params):
    found = tgate.units(params)
    nmos = [u for u in found if u.row == tgate.NMOS_ROW]
    pmos = [u for u in found if u.row == tgate.PMOS_ROW]

    assert {u.model for u in nmos} == {"sg13_lv_nmos"}
    assert {u.model for u in pmos} == {"sg13_lv_pmos"}
    # 2n units, two end dummies and n - 1 dummies where two units of one side would meet
    assert len(nmos) == 3 * params.nmos_units + 1
    assert len(pmos) == 3 * params.pmos_units + 1


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_terminals(params):
    pmos_gates = {"A": "GP", "B": "GP"} if params.shared_pmos_gate else {"A": "GPA", "B": "GPB"}
    for u in tgate.units(params):
        if u.dummy:
            continue
        side = u.name[1].upper()
        gate, bulk = ("GN", "VSS") if u.row == tgate.NMOS_ROW else (pmos_gates[side], "VDD")
        assert (u.drain, u.gate, u.source, u.bulk) == (f"X{side}", gate, f"Y{side}", bulk), u.name


# NETLIST

def test_written_ports():
    text = (BUILD / "netlist" / "tgate_pair.spice").read_text()
    assert subcircuit_ports(text, "tgate_pair") == ("XA", "YA", "XB", "YB", "GN", "GPA", "GPB", "VDD", "VSS")


def test_shared_pmos_gate_ports():
    text = written(tgate, SHARED, "tgate_fresh")
    assert subcircuit_ports(text, "tgate_fresh") == ("XA", "YA", "XB", "YB", "GN", "GP", "VDD", "VSS")


def test_written_sizes():
    text = (BUILD / "netlist" / "tgate_pair.spice").read_text()
    check_netlist(text, tgate.units(REFERENCE), mos_sizes(REFERENCE))


@pytest.mark.parametrize("params", [SHARED, UNEVEN], ids=["shared", "uneven"])
def test_fresh_sizes(params):
    check_netlist(written(tgate, params, "tgate_fresh"), tgate.units(params), mos_sizes(params))


# PARAMETER CHECKS

@pytest.mark.parametrize("change, words", HALF_SIZE_REFUSALS + [
    ({"nmos_fingers": 1.0}, "NMOS fingers"),
    ({"nmos_units": 0}, "NMOS units per side .* ABBA"),
    ({"nmos_units": 3}, "NMOS units per side .* ABBA"),
    ({"pmos_units": 1}, "PMOS units per side .* ABBA"),
    ({"pmos_units": 3}, "PMOS units per side .* ABBA"),
    ({"shared_pmos_gate": "yes"}, "shared_pmos_gate"),
])
def test_refused(change, words):
    with pytest.raises(ParameterError, match=words):
        tgate.units(replace(REFERENCE, **change))
    with pytest.raises(ParameterError, match=words):
        tgate.netlist(replace(REFERENCE, **change))


@pytest.mark.parametrize("change", [
    {"nmos_fingers": 1},
    {"pmos_fingers": 2},
    {"nmos_units": 2},
    {"nmos_units": 4},
    {"pmos_units": 4},
    {"nmos_width": 0.15},
    {"pmos_width": 0.15},
    {"nmos_width": 0.305},
    {"pmos_width": 0.3},
    {"pmos_width": 0.29},
    {"nmos_length": 0.13},
    {"pmos_length": 0.135},
    {"shared_pmos_gate": True},
])
def test_accepted(change):
    params = replace(REFERENCE, **change)
    assert len(tgate.units(params)) == 3 * params.nmos_units + 3 * params.pmos_units + 2
