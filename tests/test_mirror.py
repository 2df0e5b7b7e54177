import re
from dataclasses import replace
from pathlib import Path

import pytest

from kazprim.benches.spice import SimulationError
from kazprim.cells import REFERENCE as CELLS
from kazprim.primitives import mirror
from kazprim.primitives.device import ParameterError, module, si_number
from kazprim.primitives.mirror import Mirror

from primitive_checks import check_end_dummies, check_netlist, locked_row, rows, run_bench, subcircuit_ports, written

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DECK = ROOT / "kazprim" / "benches" / "mirror_ratio.sp"
REFERENCE = CELLS["mirror"][1]
WIDE = Mirror(width=2.0, length=0.5, fingers=2, input_units=3, ratio=4)
FORMS = {
    "reference": REFERENCE,
    "1-to-2": replace(REFERENCE, input_units=1),
    "2-to-2": replace(REFERENCE, ratio=1),
    "2-to-6": replace(REFERENCE, ratio=3),
    "4-to-4": replace(REFERENCE, input_units=4, ratio=1),
    "3-to-12": WIDE,
}

INSTANCE = "xmirror in out 0 0 mirror"
INPUT_CURRENT = 10e-6

# On the schematic every unit is the same device at the same voltages, so a unit dropped from or
# added to the output moves the figure by exactly 100 / output units.
UNIT_CHANGE_TOLERANCE_PCT = 0.01


# UNIT LIST

def sides(found):
    return {"IN": [u for u in found if u.drain == "IN" and not u.dummy],
            "OUT": [u for u in found if u.drain == "OUT" and not u.dummy]}


def test_reference_sizes():
    assert REFERENCE == Mirror()
    assert (REFERENCE.model, REFERENCE.width, REFERENCE.length, REFERENCE.fingers) == ("sg13_lv_nmos", 1.0, 1.0, 1)
    assert (REFERENCE.input_units, REFERENCE.ratio) == (2, 2)


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_unit_counts(params):
    found = sides(mirror.units(params))
    assert len(found["IN"]) == params.input_units
    assert len(found["OUT"]) == params.input_units * params.ratio


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_centroids_coincide(params):
    found = sides(mirror.units(params))
    centroids = {side: sum(u.column for u in line) / len(line) for side, line in found.items()}
    assert centroids["IN"] == centroids["OUT"]


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_row_is_a_palindrome(params):
    (line,) = rows(mirror.units(params)).values()
    drains = [u.drain for u in line]
    assert drains == drains[::-1]


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_dummy_ends_the_row(params):
    check_end_dummies(mirror.units(params), {0: "B"})


@pytest.mark.parametrize("input_units, ratio, expected", [
    (2, 2, "OIOOIO"),
    (1, 2, "OIO"),
    (1, 4, "OOIOO"),
    (2, 1, "OIIO"),
    (3, 2, "OOIOIOIOO"),
    (4, 1, "OIOIIOIO"),
    (2, 3, "OOIOOIOO"),
])
def test_arrangement_spreads_the_inputs(input_units, ratio, expected):
    assert mirror.arrangement(replace(REFERENCE, input_units=input_units, ratio=ratio)) == expected


@pytest.mark.parametrize("params", FORMS.values(), ids=FORMS)
def test_terminals(params):
    for u in mirror.units(params):
        assert u.model == params.model
        assert (u.width, u.length, u.fingers) == (params.width, params.length, params.fingers)
        if not u.dummy:
            side = "IN" if u.name.startswith("in") else "OUT"
            assert (u.drain, u.gate, u.source, u.bulk) == (side, "IN", "S", "B"), u.name


# NETLIST

def sizes(params):
    return {params.model: (params.width, params.length, params.fingers)}


def test_written_ports():
    text = (BUILD / "netlist" / "mirror.spice").read_text()
    assert subcircuit_ports(text, "mirror") == ("IN", "OUT", "S", "B")


def test_written_sizes():
    text = (BUILD / "netlist" / "mirror.spice").read_text()
    check_netlist(text, mirror.units(REFERENCE), sizes(REFERENCE))


def test_fresh_sizes():
    check_netlist(written(mirror, WIDE, "mirror_fresh"), mirror.units(WIDE), sizes(WIDE))


# PARAMETER CHECKS

@pytest.mark.parametrize("change, words", [
    ({"model": "nokit_nmos"}, "nokit_nmos is not a device"),
    ({"model": "sg13_lv_pmos"}, "NMOS mirror"),
    ({"model": "sg13_hv_nmos"}, "sg13_hv_nmos has no layout generator"),
    ({"fingers": 0}, "fingers must be a whole number"),
    ({"width": 0.145}, "minimum"),
    ({"width": 1.001}, "5 nm grid"),
    ({"width": 0.155}, "10 nm grid"),
    ({"length": 0.125}, "minimum"),
    ({"length": 1.001}, "5 nm grid"),
    ({"input_units": 0}, "input_units must be a whole number"),
    ({"input_units": 2.0}, "input_units must be a whole number"),
    ({"input_units": True}, "input_units must be a whole number"),
    ({"ratio": 0}, "ratio must be a whole number"),
    ({"ratio": 1.5}, "ratio must be a whole number"),
    ({"ratio": "2"}, "ratio must be a whole number"),
    ({"input_units": 1, "ratio": 1}, "1 input units and 1 output units are both odd"),
    ({"input_units": 1, "ratio": 3}, "1 input units and 3 output units are both odd"),
    ({"input_units": 3, "ratio": 1}, "3 input units and 3 output units are both odd"),
    ({"input_units": 3, "ratio": 5}, "3 input units and 15 output units are both odd"),
])
def test_refused(change, words):
    with pytest.raises(ParameterError, match=words):
        mirror.units(replace(REFERENCE, **change))
    with pytest.raises(ParameterError, match=words):
        mirror.netlist(replace(REFERENCE, **change))


@pytest.mark.parametrize("change", [
    {"fingers": 1},
    {"fingers": 3},
    {"width": 0.15},
    {"width": 0.305},
    {"length": 0.13},
    {"input_units": 1, "ratio": 2},
    {"input_units": 2, "ratio": 1},
    {"input_units": 1, "ratio": 4},
    {"input_units": 3, "ratio": 2},
    {"input_units": 2, "ratio": 3},
])
def test_accepted(change):
    params = replace(REFERENCE, **change)
    assert len(mirror.units(params)) == params.input_units * (1 + params.ratio) + 2


# BENCH

def deck_parameters():
    found = re.findall(r"^\.param ratio=(\S+) input_current=(\S+)$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, "the deck must set ratio and input_current once"
    ratio, current = found[0]
    return int(ratio), si_number(current)


def error_pct(netlist, folder, corner_name="tt"):
    text = DECK.read_text()
    assert text.count(INSTANCE) == 1, "the deck's mirror instance has changed"
    return run_bench(text, netlist, folder, ["error_pct"], corner_name)["error_pct"]


def changed_netlist(folder, found):
    import hdl21 as h

    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mirror.spice"
    with open(path, "w") as out:
        h.netlist(module("mirror", mirror.PORTS, found), out, fmt="spice")
    return path


def test_deck_asks_for_the_reference_ratio():
    ratio, current = deck_parameters()
    assert ratio == REFERENCE.ratio
    assert current == pytest.approx(INPUT_CURRENT, rel=1e-12)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schematic_within_limit(tmp_path, corner):
    row = locked_row("mirror_ratio")
    value = error_pct(BUILD / "netlist" / "mirror.spice", tmp_path / "run", corner)
    assert row["min"] <= value <= row["max"]


@pytest.mark.parametrize("change", [-1, +1], ids=["dropped", "added"])
def test_one_output_unit_moves_the_figure(tmp_path, change):
    found = mirror.units(REFERENCE)
    outputs = [u for u in found if u.drain == "OUT"]
    if change < 0:
        found = [u for u in found if u is not outputs[-1]]
    else:
        found = found + [replace(outputs[-1], name="extra0")]
    outputs_now = len(outputs) + change
    expected = 100 * (outputs_now / len(outputs) - 1)

    value = error_pct(changed_netlist(tmp_path / "cell", found), tmp_path / "run")
    assert value == pytest.approx(expected, abs=UNIT_CHANGE_TOLERANCE_PCT)


def test_missing_mirror_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt nokit_mirror IN OUT S B\n.ends\n")
    with pytest.raises(SimulationError, match="exited with"):
        error_pct(netlist, tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt mirror IN OUT S B\nxin0 IN IN S\n.ends\n")
    with pytest.raises(SimulationError, match="exited with"):
        error_pct(netlist, tmp_path / "run")
