import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from kazprim.benches.spice import SimulationError
from kazprim.cells import REFERENCE as CELLS
from kazprim.primitives import moscap
from kazprim.primitives.device import ParameterError, kit_path
from kazprim.primitives.moscap import Moscap

from primitive_checks import check_netlist, locked_row, run_bench, subcircuit_ports, written

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
DECK = ROOT / "kazprim" / "benches" / "moscap_value.sp"
MODELS = kit_path("libs.tech", "ngspice", "models")
REFERENCE = CELLS["moscap"][1]
SMALL = Moscap(value=50.0, width=1.0, length=0.5)
ONE = moscap.finger_capacitance(REFERENCE)

INSTANCE = "xcap g 0 moscap"
VACUUM_PERMITTIVITY = 8.8541878e-12

# The triangle runs 0.1 V either side of VDD in 200 ns, so 1 V/us.
RAMP_V = 0.1
RAMP_S = 200e-9
SLOPE = 2 * RAMP_V / RAMP_S
RAMP_AGREEMENT = 0.005

# In inversion the channel charge and the depleted gate poly lie in series with the oxide, so the
# gate reads below the oxide figure, and the overlaps add only a little. The band fails a factor of 2.
OXIDE_BAND = (0.7, 1.0)


# UNIT LIST

def test_reference_sizes():
    assert REFERENCE == Moscap()
    assert (REFERENCE.value, REFERENCE.width, REFERENCE.length) == (100.0, 2.0, 1.0)
    assert moscap.fingers(REFERENCE) == 4


@pytest.mark.parametrize("params", [REFERENCE, SMALL, replace(REFERENCE, value=1000.0)],
                         ids=["reference", "small", "40-fingers"])
def test_one_unit_with_terminals_joined(params):
    (unit,) = moscap.units(params)
    assert (unit.model, unit.width, unit.length) == ("sg13_lv_nmos", params.width, params.length)
    assert (unit.drain, unit.gate, unit.source, unit.bulk) == ("B", "G", "B", "B")
    assert not unit.dummy
    assert unit.fingers == round(params.value / moscap.finger_capacitance(params))


# NETLIST

def test_written_ports():
    assert subcircuit_ports((BUILD / "netlist" / "moscap.spice").read_text(), "moscap") == ("G", "B")


@pytest.mark.parametrize("params, source", [
    (REFERENCE, lambda params: (BUILD / "netlist" / "moscap.spice").read_text()),
    (SMALL, lambda params: written(moscap, params, "moscap_fresh")),
], ids=["reference", "small"])
def test_netlist_sizes(params, source):
    sizes = {"sg13_lv_nmos": (params.width, params.length, moscap.fingers(params))}
    check_netlist(source(params), moscap.units(params), sizes)


# FINGER COUNT

@pytest.mark.parametrize("value, count", [
    (ONE / (1 + moscap.TOLERANCE) + 0.01, 1),
    (ONE / (1 - moscap.TOLERANCE) - 0.01, 1),
    (5.5 * ONE - 0.01, 5),
    (5.5 * ONE + 0.01, 6),
    (6.5 * ONE - 0.01, 6),
    (100.0, 4),
])
def test_fingers_accepted(value, count):
    assert moscap.fingers(replace(REFERENCE, value=value)) == count
    (unit,) = moscap.units(replace(REFERENCE, value=value))
    assert unit.fingers == count


@pytest.mark.parametrize("value, words", [
    (0.5 * ONE - 0.01, "rounds to no finger"),
    (0.5 * ONE + 0.01, r"\+99\.\d % from .* finger count, 1, beyond 10 %"),
    (ONE / (1 + moscap.TOLERANCE) - 0.01, r"\+10\.0 % from .* finger count, 1, beyond 10 %"),
    (ONE / (1 - moscap.TOLERANCE) + 0.01, r"-10\.0 % from .* finger count, 1, beyond 10 %"),
    (1.5 * ONE + 0.01, r"\+33\.\d % from .* finger count, 2, beyond 10 %"),
    (0.0, "positive number"),
    (-100.0, "positive number"),
    (math.nan, "positive number"),
    (math.inf, "positive number"),
    ("100", "positive number"),
    (None, "positive number"),
    (True, "positive number"),
])
def test_value_refused(value, words):
    with pytest.raises(ParameterError, match=words):
        moscap.units(replace(REFERENCE, value=value))
    with pytest.raises(ParameterError, match=words):
        moscap.netlist(replace(REFERENCE, value=value))


@pytest.mark.parametrize("change, words", [
    ({"width": 0.145}, "minimum"),
    ({"width": 2.001}, "5 nm grid"),
    ({"width": 0.155}, "10 nm grid"),
    ({"length": 0.125}, "minimum"),
    ({"length": 1.001}, "5 nm grid"),
])
def test_size_refused(change, words):
    with pytest.raises(ParameterError, match=words):
        moscap.units(replace(REFERENCE, **change))


# BENCH

def deck_value_ff():
    found = re.findall(r"^\.param value_ff=(\S+)$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, "the deck must set value_ff once"
    return float(found[0])


def error_pct(netlist, folder, corner_name="tt"):
    text = DECK.read_text()
    assert text.count(INSTANCE) == 1, "the deck's capacitor instance has changed"
    return run_bench(text, netlist, folder, ["error_pct"], corner_name)["error_pct"]


def ac_capacitance_ff(netlist, folder):
    return deck_value_ff() * (1 + error_pct(netlist, folder) / 100)


def test_deck_asks_for_the_reference_value():
    assert deck_value_ff() == REFERENCE.value


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_schematic_within_limit(tmp_path, corner):
    row = locked_row("moscap_value")
    value = error_pct(BUILD / "netlist" / "moscap.spice", tmp_path / "run", corner)
    assert row["min"] <= value <= row["max"]


# SECOND CHECKS

RAMP_DECK = f"""moscap ramp: gate current on a triangle through VDD
{INSTANCE}
vgate g 0 pwl(0 {{vdd-{RAMP_V}}} {RAMP_S} {{vdd+{RAMP_V}}} {2 * RAMP_S} {{vdd-{RAMP_V}}})
.tran 1n {2 * RAMP_S}
.meas tran rising find i(vgate) at={RAMP_S / 2}
.meas tran falling find i(vgate) at={1.5 * RAMP_S}
.end
"""


def ramp_capacitance_ff(netlist, folder):
    figures = run_bench(RAMP_DECK, netlist, folder, ["rising", "falling"])

    # The gate leaks the same DC current on both slopes, so their difference is the charge current alone.
    return (figures["falling"] - figures["rising"]) / (2 * SLOPE) * 1e15


def oxide_capacitance_per_um2():
    parameters = (MODELS / "sg13g2_moslv_parm.lib").read_text()
    block = parameters.split(".model sg13g2_lv_nmos_psp ", 1)[1].split(".model", 1)[0]
    (thickness,) = re.findall(r"\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", block)
    (permittivity,) = re.findall(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", block)

    corner = (MODELS / "cornerMOSlv.lib").read_text().split(".LIB mos_tt\n", 1)[1].split(".ENDL", 1)[0]
    (scale,) = re.findall(r"\.param sg13g2_lv_nmos_toxo\s*=\s*([0-9.]+)", corner)

    farads_per_m2 = float(permittivity) * VACUUM_PERMITTIVITY / (float(thickness) * float(scale))
    return farads_per_m2 * 1e3


@pytest.mark.parametrize("view", ["netlist", "extracted"])
def test_ramp_agrees_with_ac(tmp_path, view):
    netlist = BUILD / view / "moscap.spice"
    assert netlist.is_file(), f"no netlist {netlist}"
    ac = ac_capacitance_ff(netlist, tmp_path / "ac")
    ramp = ramp_capacitance_ff(netlist, tmp_path / "ramp")
    assert ramp == pytest.approx(ac, rel=RAMP_AGREEMENT)


def test_ac_against_oxide_thickness(tmp_path):
    (unit,) = moscap.units(REFERENCE)
    oxide_ff = oxide_capacitance_per_um2() * unit.width * unit.length * unit.fingers
    ac = ac_capacitance_ff(BUILD / "netlist" / "moscap.spice", tmp_path / "ac")
    assert OXIDE_BAND[0] <= ac / oxide_ff <= OXIDE_BAND[1], (ac, oxide_ff)


def test_oxide_figure_of_the_kit():
    # 3.9 x 8.854e-12 F/m over 2.2404 nm
    assert oxide_capacitance_per_um2() == pytest.approx(15.41, abs=0.01)


def test_missing_moscap_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt nokit_moscap G B\n.ends\n")
    with pytest.raises(SimulationError, match="exited with"):
        error_pct(netlist, tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt moscap G B\nxcap0 B G B\n.ends\n")
    with pytest.raises(SimulationError, match="exited with"):
        error_pct(netlist, tmp_path / "run")
