import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from kazprim.cells import REFERENCE as CELLS
from kazprim.primitives import pair
from kazprim.primitives.device import ParameterError, kit_path
from kazprim.primitives.draw import LAYERS
from kazprim.primitives.pair import PairAbba

from primitive_checks import (check_centroids, check_end_dummies, check_netlist, instances, micrometres, nm,
                              subcircuit_ports, written)

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REFERENCE = PairAbba()
SMALL = PairAbba(width=1.5, length=0.13, fingers=3)
NARROW = PairAbba(width=0.15, length=0.13, fingers=1)
PMOS = CELLS["pair_abba_pmos"][1]
SHARED = CELLS["pair_abba_shared"][1]
PMOS_SHARED = PairAbba(model="sg13_lv_pmos", width=0.5, length=0.15, fingers=4, units=4, shared_gate=True)
FORMS = {
    "nmos": REFERENCE,
    "nmos-4-units": replace(REFERENCE, units=4),
    "pmos": PMOS,
    "shared": SHARED,
    "pmos-shared-4-units": PMOS_SHARED,
}


# UNIT LIST

@pytest.mark.parametrize("units", [2, 4])
def test_centroids_coincide(units):
    found = pair.units(PairAbba(units=units))
    columns = {side: [u.column for u in found if u.gate == f"G{side}"] for side in "AB"}

    assert len(columns["A"]) == len(columns["B"]) == units
    assert sum(columns["A"]) / units == sum(columns["B"]) / units


@pytest.mark.parametrize("units", [2, 4])
def test_dummy_ends_each_row(units):
    found = pair.units(PairAbba(units=units))
    for row in {u.row for u in found}:
        line = sorted((u for u in found if u.row == row), key=lambda u: u.column)

        assert [u.column for u in line] == list(range(line[0].column, line[0].column + len(line)))
        assert line[0].dummy and line[-1].dummy
        assert not any(u.dummy for u in line[1:-1])
        for end in (line[0], line[-1]):
            assert (end.drain, end.gate, end.source, end.bulk) == ("B", "B", "B", "B")


# NETLIST

def reference_netlist(params):
    return (BUILD / "netlist" / "pair_abba.spice").read_text()


def fresh_netlist(params):
    return written(pair, params, "pair_small")


@pytest.mark.parametrize("params, source", [(REFERENCE, reference_netlist), (SMALL, fresh_netlist)],
                         ids=["reference", "3x1.5um"])
def test_netlist_sizes(params, source):
    text = source(params)
    found = instances(text)
    expected = pair.units(params)

    assert sorted(found) == sorted(f"x{u.name}" for u in expected)
    for u in expected:
        device = found[f"x{u.name}"]
        assert device["model"] == params.model
        assert device["nets"] == [u.drain, u.gate, u.source, u.bulk]
        assert nm(micrometres(device["w"])) == nm(params.width * params.fingers)
        assert nm(micrometres(device["l"])) == nm(params.length)
        assert device["ng"] == str(params.fingers)
    assert set(re.findall(r"\bm\s*=\s*'?([^'\s]+)", text)) == {"1"}


# LAYOUT

def gates_by_island(path, cell_name):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    assert cell is not None, f"{path} holds no cell {cell_name}"

    def region(layer):
        return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, poly = region(LAYERS["Activ"]), region(LAYERS["GatPoly"])
    gates = poly & activ
    diffusion = (activ - poly).edges()
    islands = []
    for island in sorted(activ.each(), key=lambda polygon: polygon.bbox().center().x):
        inside = gates.interacting(db.Region(island))
        if inside.is_empty():
            continue
        sizes = []
        for gate in inside.each():
            # W is half the gate edge shared with source and drain, L the rest
            width = (db.Edges(gate) & diffusion).length() // 2
            sizes.append((width, gate.area() // width))
        islands.append((len(sizes), sorted({w for w, _ in sizes}), sorted({l for _, l in sizes})))
    return islands


def expected_islands(params):
    return [(u.fingers, [nm(u.width)], [nm(u.length)]) for u in sorted(pair.units(params), key=lambda u: u.column)]


@pytest.fixture(scope="module")
def fresh_layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair_layouts")
    script = folder / "make.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(ROOT)!r})\n"
        "from kazprim.primitives import pair\n"
        "from kazprim.primitives.draw import write_cell\n"
        "from kazprim.primitives.pair import PairAbba\n"
        f"for name, params in {{'small': {SMALL!r}, 'narrow': {NARROW!r}}}.items():\n"
        "    write_cell(pair, params, name, f'{out}/{name}.gds')\n"
    )
    kit = kit_path("libs.tech", "klayout")
    subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"out={folder}"],
                   env={**os.environ, "KLAYOUT_PATH": str(kit)}, check=True, timeout=120)
    return folder


def test_reference_layout_devices():
    assert gates_by_island(BUILD / "gds" / "pair_abba.gds", "pair_abba") == expected_islands(REFERENCE)


@pytest.mark.parametrize("name, params", [("small", SMALL), ("narrow", NARROW)])
def test_fresh_layout_devices(fresh_layouts, name, params):
    assert gates_by_island(fresh_layouts / f"{name}.gds", name) == expected_islands(params)


# PARAMETER CHECKS

@pytest.mark.parametrize("change", [
    {"fingers": 1},
    {"units": 4},
    {"width": 0.15},
    {"width": 0.305},
    {"length": 0.13},
])
def test_accepted(change):
    params = replace(REFERENCE, **change)
    assert len(pair.units(params)) == 2 * params.units + 2


def test_netlist_refuses_bad_parameters():
    with pytest.raises(ParameterError):
        pair.netlist(replace(REFERENCE, units=3))


# PMOS AND SHARED GATE

def sizes(params):
    return {params.model: (params.width, params.length, params.fingers)}


def test_reference_forms_are_the_reference_sizes():
    assert PMOS == replace(REFERENCE, model="sg13_lv_pmos")
    assert SHARED == replace(REFERENCE, shared_gate=True)


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_every_form_matched(params):
    found = pair.units(params)
    check_centroids(found)
    check_end_dummies(found, {0: "B"})


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_every_form_terminals(params):
    gates = {"A": "G", "B": "G"} if params.shared_gate else {"A": "GA", "B": "GB"}
    for u in pair.units(params):
        assert u.model == params.model
        if not u.dummy:
            side = u.name[0].upper()
            assert (u.drain, u.gate, u.source, u.bulk) == (f"D{side}", gates[side], "S", "B"), u.name


@pytest.mark.parametrize("name, ports", [
    ("pair_abba", ("DA", "DB", "GA", "GB", "S", "B")),
    ("pair_abba_pmos", ("DA", "DB", "GA", "GB", "S", "B")),
    ("pair_abba_shared", ("DA", "DB", "G", "S", "B")),
])
def test_written_ports(name, ports):
    assert subcircuit_ports((BUILD / "netlist" / f"{name}.spice").read_text(), name) == ports


def test_fresh_shared_ports():
    assert subcircuit_ports(written(pair, PMOS_SHARED, "pair_fresh"), "pair_fresh") == ("DA", "DB", "G", "S", "B")


@pytest.mark.parametrize("name", ["pair_abba_pmos", "pair_abba_shared"])
def test_written_sizes(name):
    params = CELLS[name][1]
    check_netlist((BUILD / "netlist" / f"{name}.spice").read_text(), pair.units(params), sizes(params))


def test_fresh_pmos_shared_sizes():
    check_netlist(written(pair, PMOS_SHARED, "pair_fresh"), pair.units(PMOS_SHARED), sizes(PMOS_SHARED))


@pytest.mark.parametrize("base", [REFERENCE, PMOS, SHARED], ids=["nmos", "pmos", "shared"])
@pytest.mark.parametrize("change, words", [
    ({"model": "nokit_nmos"}, "nokit_nmos is not a device"),
    ({"model": "nokit_pmos"}, "nokit_pmos is not a device"),
    ({"model": "sg13_hv_nmos"}, "sg13_hv_nmos has no layout generator"),
    ({"model": "sg13_hv_pmos"}, "sg13_hv_pmos has no layout generator"),
    ({"fingers": 0}, "at least 1"),
    ({"units": 0}, "ABBA"),
    ({"units": 1}, "ABBA"),
    ({"units": 3}, "ABBA"),
    ({"width": 0.145}, "minimum"),
    ({"width": 2.001}, "5 nm grid"),
    ({"width": 0.155}, "10 nm grid"),
    ({"length": 0.125}, "minimum"),
    ({"length": 0.131}, "5 nm grid"),
    ({"shared_gate": 1}, "shared_gate"),
])
def test_every_form_refused(base, change, words):
    with pytest.raises(ParameterError, match=words):
        pair.units(replace(base, **change))
    with pytest.raises(ParameterError, match=words):
        pair.netlist(replace(base, **change))


@pytest.mark.parametrize("base", [REFERENCE, PMOS, SHARED], ids=["nmos", "pmos", "shared"])
@pytest.mark.parametrize("change", [
    {"model": "sg13_lv_nmos"},
    {"model": "sg13_lv_pmos"},
    {"fingers": 1},
    {"units": 2},
    {"units": 4},
    {"width": 0.15},
    {"width": 0.16},
    {"width": 0.305},
    {"length": 0.13},
    {"length": 0.135},
    {"shared_gate": False},
    {"shared_gate": True},
])
def test_every_form_accepted(base, change):
    params = replace(base, **change)
    assert len(pair.units(params)) == 2 * params.units + 2
