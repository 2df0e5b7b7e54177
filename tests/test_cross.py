from dataclasses import replace
from pathlib import Path

import pytest

from kazprim.cells import REFERENCE as CELLS
from kazprim.primitives import cross
from kazprim.primitives.cross import CrossPair
from kazprim.primitives.device import ParameterError

from primitive_checks import check_centroids, check_end_dummies, check_netlist, instances, subcircuit_ports, written

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REFERENCE = CELLS["cross_pair"][1]
PMOS = replace(REFERENCE, model="sg13_lv_pmos")
WIDE = CrossPair(width=2.0, length=1.0, fingers=3, units=4)
NARROW = CrossPair(model="sg13_lv_pmos", width=0.15, length=0.2, fingers=1, ring=False)
FORMS = {"reference": REFERENCE, "4-units": replace(REFERENCE, units=4), "pmos": PMOS, "wide": WIDE, "narrow": NARROW}


def sizes(params):
    return {params.model: (params.width, params.length, params.fingers)}


# UNIT LIST

def test_reference_sizes():
    assert REFERENCE == CrossPair()
    assert (REFERENCE.model, REFERENCE.width, REFERENCE.length, REFERENCE.fingers, REFERENCE.units) == \
        ("sg13_lv_nmos", 0.5, 0.13, 2, 2)


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_each_gate_on_the_other_drain(params):
    found = [u for u in cross.units(params) if not u.dummy]
    sides = {side: [u for u in found if u.name[0] == side] for side in "ab"}

    assert len(sides["a"]) == len(sides["b"]) == params.units
    assert len(found) == 2 * params.units
    for u in sides["a"]:
        assert (u.drain, u.gate, u.source, u.bulk) == ("DA", "DB", "S", "B"), u.name
    for u in sides["b"]:
        assert (u.drain, u.gate, u.source, u.bulk) == ("DB", "DA", "S", "B"), u.name


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_centroids_coincide(params):
    check_centroids(cross.units(params))


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_dummy_ends_the_row(params):
    check_end_dummies(cross.units(params), {0: "B"})


@pytest.mark.parametrize("units, order", [(2, "ABBA"), (4, "ABBAABBA")])
def test_abba_order(units, order):
    line = sorted(cross.units(replace(REFERENCE, units=units)), key=lambda u: u.column)
    assert "".join(u.name[0].upper() for u in line[1:-1]) == order


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_every_unit_of_one_size(params):
    for u in cross.units(params):
        assert (u.model, u.width, u.length, u.fingers) == (params.model, params.width, params.length, params.fingers)


# NETLIST

def test_written_ports():
    text = (BUILD / "netlist" / "cross_pair.spice").read_text()
    assert subcircuit_ports(text, "cross_pair") == ("DA", "DB", "S", "B")


def test_written_sizes():
    text = (BUILD / "netlist" / "cross_pair.spice").read_text()
    check_netlist(text, cross.units(REFERENCE), sizes(REFERENCE))


def test_written_netlist_crosses_the_gates():
    found = instances((BUILD / "netlist" / "cross_pair.spice").read_text())
    other = {"DA": "DB", "DB": "DA"}
    crossed = [name for name, device in found.items() if device["nets"][0] in other]

    assert len(crossed) == 2 * REFERENCE.units
    for name in crossed:
        drain, gate, source, bulk = found[name]["nets"]
        assert (gate, source, bulk) == (other[drain], "S", "B"), name


@pytest.mark.parametrize("params", [PMOS, WIDE, NARROW], ids=["pmos", "wide", "narrow"])
def test_fresh_sizes(params):
    text = written(cross, params, "cross_fresh")
    assert subcircuit_ports(text, "cross_fresh") == ("DA", "DB", "S", "B")
    check_netlist(text, cross.units(params), sizes(params))


# PARAMETER CHECKS

@pytest.mark.parametrize("base", [REFERENCE, PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("change, words", [
    ({"model": "nokit_nmos"}, "nokit_nmos is not a device"),
    ({"model": "sg13_hv_nmos"}, "sg13_hv_nmos has no layout generator"),
    ({"model": "sg13_hv_pmos"}, "sg13_hv_pmos has no layout generator"),
    ({"fingers": 0}, "at least 1"),
    ({"fingers": 2.0}, "fingers must be a whole number"),
    ({"units": 0}, "ABBA"),
    ({"units": 1}, "ABBA"),
    ({"units": 3}, "ABBA"),
    ({"units": True}, "ABBA"),
    ({"width": 0.145}, "minimum"),
    ({"width": 0.501}, "5 nm grid"),
    ({"width": 0.155}, "10 nm grid"),
    ({"width": 0.295}, "10 nm grid"),
    ({"length": 0.125}, "minimum"),
    ({"length": 0.131}, "5 nm grid"),
    ({"ring": 1}, "ring must be True or False"),
    ({"ring": None}, "ring must be True or False"),
])
def test_refused(base, change, words):
    with pytest.raises(ParameterError, match=words):
        cross.units(replace(base, **change))
    with pytest.raises(ParameterError, match=words):
        cross.netlist(replace(base, **change))


@pytest.mark.parametrize("base", [REFERENCE, PMOS], ids=["nmos", "pmos"])
@pytest.mark.parametrize("change", [
    {"fingers": 1},
    {"fingers": 3},
    {"units": 2},
    {"units": 4},
    {"width": 0.15},
    {"width": 0.16},
    {"width": 0.3},
    {"width": 0.305},
    {"length": 0.13},
    {"length": 0.135},
    {"ring": False},
])
def test_accepted(base, change):
    params = replace(base, **change)
    assert len(cross.units(params)) == 2 * params.units + 2
