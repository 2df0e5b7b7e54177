import io
import os
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import hdl21 as h
import klayout.db as db
import pytest

from kazprim.primitives import pair
from kazprim.primitives.device import ParameterError, kit_path, si_number
from kazprim.primitives.draw import LAYERS
from kazprim.primitives.pair import PairAbba

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REFERENCE = PairAbba()
SMALL = PairAbba(width=1.5, length=0.13, fingers=3)
NARROW = PairAbba(width=0.15, length=0.13, fingers=1)


def nm(value_um):
    return round(value_um * 1000)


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
    out = io.StringIO()
    h.netlist(pair.netlist(params, "pair_small"), out, fmt="spice")
    return out.getvalue()


def statements(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def instances(text):
    found = {}
    for statement in statements(text):
        words = statement.split()
        if not words[0].lower().startswith("x"):
            continue
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        found[words[0]] = {
            "model": terminals[-1],
            "nets": terminals[:-1],
            **{key.lower(): value.strip("'") for key, value in settings.items()},
        }
    return found


def micrometres(value):
    return si_number(value.lower()) * 1e6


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

@pytest.mark.parametrize("change, words", [
    ({"fingers": 0}, "at least 1"),
    ({"units": 1}, "ABBA"),
    ({"units": 3}, "ABBA"),
    ({"width": 0.145}, "minimum"),
    ({"width": 2.001}, "5 nm grid"),
    ({"width": 0.155}, "10 nm grid"),
    ({"length": 0.125}, "minimum"),
    ({"length": 0.131}, "5 nm grid"),
    ({"model": "nokit_nmos"}, "nokit_nmos"),
])
def test_refused(change, words):
    with pytest.raises(ParameterError, match=words):
        pair.units(replace(REFERENCE, **change))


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
