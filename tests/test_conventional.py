import re
from dataclasses import replace
from pathlib import Path

import pytest

from kazprim.benches.spice import simulate
from kazprim.blocks import comparator, conventional
from kazprim.blocks.comparator import BoostedComparator
from kazprim.primitives.device import ParameterError
from primitive_checks import check_block_sizes, flatten, nm, statements

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "netlist" / "conventional_comparator.spice"
BOOSTED_BUILT = ROOT / "build" / "netlist" / "boosted_comparator.spice"
RESOLVE = ROOT / "build" / "benches" / "conventional" / "resolve.sp"

BOOSTED = BoostedComparator()
CONVENTIONAL = conventional.from_boosted(BOOSTED)
TAIL = CONVENTIONAL.latch_tail

# The clock cells and the second buffers have no thesis names and are compared unit by unit.
UNNAMED = ("clkb_inverter", "clkd_inverter", "buffer_second_a", "buffer_second_b")
SHARED_NAMES = [name for name in conventional.DEVICES if name in comparator.DEVICES]

# Gate, drain, source and bulk of each device of thesis figure 3.29
TABLE = {
    "Mt": ("CLK", "TAIL", "VSS", "VSS"),
    "Mi+": ("INP", "DIN", "TAIL", "VSS"),
    "Mi-": ("INN", "DIP", "TAIL", "VSS"),
    "Mr+": ("CLK", "DIP", "VDD", "VDD"),
    "Mr-": ("CLK", "DIN", "VDD", "VDD"),
    "M7": ("DIN", "LP", "VSS", "VSS"),
    "M8": ("DIP", "LN", "VSS", "VSS"),
    "M1": ("LN", "LP", "VSS", "VSS"),
    "M2": ("LP", "LN", "VSS", "VSS"),
    "M3": ("LN", "LP", "LTAIL", "VDD"),
    "M4": ("LP", "LN", "LTAIL", "VDD"),
    "Mlt": ("CLKB", "LTAIL", "VDD", "VDD"),
}


def units_of(devices, instance, prefix):
    return [(u, nets) for (place, name), (u, nets) in devices.items()
            if place == instance and re.fullmatch(rf"{prefix}\d+", name)]


def sizes(units):
    return sorted((u.model, nm(u.width), nm(u.length), u.fingers) for u, _ in units)


@pytest.fixture(scope="module")
def flat():
    return conventional.flat_devices(CONVENTIONAL), comparator.flat_devices(BOOSTED)


# SAME DEVICES

@pytest.mark.parametrize("name", SHARED_NAMES)
def test_thesis_device_keeps_its_size(flat, name):
    mine, boosted = flat
    found = sizes(units_of(mine, *conventional.DEVICES[name]))
    assert found, f"{name} has no unit"
    assert found == sizes(units_of(boosted, *comparator.DEVICES[name]))


def test_every_boosted_device_but_the_switches_is_named():
    assert set(comparator.DEVICES) - set(SHARED_NAMES) == {"Ms1", "Ms2", "Ms3", "Ms4"}


@pytest.mark.parametrize("instance", UNNAMED)
def test_clock_and_buffer_units_keep_their_sizes(flat, instance):
    mine, boosted = flat
    found = {name: (u.model, nm(u.width), nm(u.length), u.fingers) for (place, name), (u, _) in mine.items()
             if place == instance}
    assert found
    assert found == {name: (u.model, nm(u.width), nm(u.length), u.fingers)
                     for (place, name), (u, _) in boosted.items() if place == instance}


# LATCH TAIL AGAINST THE SWITCHES

def active(devices, instance):
    return [u for (place, _), (u, _) in devices.items() if place == instance and not u.dummy]


def test_latch_tail_takes_the_switches_sizes(flat):
    mine, boosted = flat
    tail, switches = active(mine, "mlt"), active(boosted, "ms")
    assert len(switches) == 8 and len(tail) == 1

    # 0.675 um x 2 fingers x 2 units a side of NMOS at 0.16 um, 0.3 um x 2 units a side of PMOS at 0.13 um
    width = sum(u.total_width for u in switches)
    area = sum(u.total_width * u.length for u in switches)
    assert nm(width) == 6600 and area == pytest.approx(1.02, abs=1e-9)
    assert nm(sum(u.total_width for u in tail)) == nm(width)
    assert sum(u.total_width * u.length for u in tail) == pytest.approx(area, rel=conventional.SIZE_TOLERANCE)
    assert (tail[0].model, nm(tail[0].length)) == ("sg13_lv_pmos", 155)


def test_every_class_agrees():
    assert conventional.size_misses(BOOSTED, CONVENTIONAL) == []


@pytest.mark.parametrize("length, words", [(0.16, "+3.53%"), (0.15, "-2.94%")], ids=["longer", "shorter"])
def test_tail_one_grid_step_off_fails(length, words):
    misses = conventional.size_misses(BOOSTED, replace(CONVENTIONAL, latch_tail=replace(TAIL, length=length)))
    assert len(misses) == 1
    assert misses[0].startswith(conventional.SWITCHES) and misses[0].endswith(words)


def test_tail_one_grid_step_wider_fails_on_width():
    misses = conventional.size_misses(BOOSTED, replace(CONVENTIONAL, latch_tail=replace(TAIL, width=1.105)))
    assert misses == ["the latch tail is 6.63 um wide against 6.6 um of switches"]


# One grid step of the input pair's 2 um fingers is 0.25 % of its W times L.
@pytest.mark.parametrize("width, miss", [(2.015, None), (2.025, "+1.25%"), (1.985, None), (1.975, "-1.25%")],
                         ids=["inside_above", "past_above", "inside_below", "past_below"])
def test_class_just_past_the_bound_fails(width, miss):
    changed = replace(CONVENTIONAL, input_pair=replace(CONVENTIONAL.input_pair, width=width))
    misses = conventional.size_misses(BOOSTED, changed)
    if miss is None:
        assert misses == []
    else:
        assert len(misses) == 1
        assert misses[0].startswith("input pair has W times L") and misses[0].endswith(miss)


def test_unknown_instance_fails():
    u, nets = conventional.flat_devices(CONVENTIONAL)[("mlt", "m0")]
    with pytest.raises(ParameterError, match="nokit belongs to no device class"):
        conventional.class_sizes({("nokit", "m0"): (u, nets)})


# FROM THE BOOSTED BLOCK

def test_default_comes_from_the_boosted_block():
    from kazprim.cells import BLOCKS

    module, params = BLOCKS["conventional_comparator"]
    assert module is conventional and params == CONVENTIONAL


def test_switch_lengths_between_grid_steps_miss_the_balance():
    # 5.4 um at 0.13 um and 1.2 um at 0.145 um have a mean length of 0.1327 um, off the grid
    boosted = replace(BOOSTED, switches=replace(BOOSTED.switches, nmos_length=0.13, pmos_length=0.145))
    misses = conventional.size_misses(boosted, conventional.from_boosted(boosted))
    assert len(misses) == 1 and "switches or latch tail has W times L" in misses[0] and "+1.71%" in misses[0]


@pytest.mark.parametrize("fingers, words", [(3, "must be even"), (5, "must be even"), (7, "5 nm grid")])
def test_tail_fingers_that_do_not_fit_are_refused(fingers, words):
    with pytest.raises(ParameterError, match=words):
        conventional.from_boosted(BOOSTED, fingers)


@pytest.mark.parametrize("change, words", [
    ({"latch_tail": replace(TAIL, model="sg13_lv_nmos")}, "latch_tail must be of model sg13_lv_pmos"),
    ({"latch_tail": replace(TAIL, model="nokit")}, "latch_tail must be of model sg13_lv_pmos"),
    ({"tail": replace(CONVENTIONAL.tail, model="sg13_lv_pmos")}, "tail must be of model sg13_lv_nmos"),
    ({"latch_nmos": replace(CONVENTIONAL.latch_nmos, model="sg13_lv_pmos")}, "latch_nmos must be a cross pair"),
    ({"latch_pmos": replace(CONVENTIONAL.latch_pmos, model="sg13_lv_nmos")}, "latch_pmos must be a cross pair"),
    ({"reset_pair": replace(CONVENTIONAL.reset_pair, shared_gate=False)}, "shared gate"),
])
def test_refused(change, words):
    with pytest.raises(ParameterError, match=words):
        conventional.netlist(replace(CONVENTIONAL, **change))


# WRITTEN NETLIST

@pytest.fixture(scope="module")
def built():
    return flatten(BUILT.read_text(), "conventional_comparator")


def header(path, name):
    return next(s for s in statements(path.read_text()) if s.split()[:2] == [".SUBCKT", name]).split()[2:]


def test_ports_are_the_boosted_blocks():
    assert tuple(header(BUILT, "conventional_comparator")) == comparator.PORTS
    assert header(BUILT, "conventional_comparator") == header(BOOSTED_BUILT, "boosted_comparator")


def test_sizes_follow_parameters(built, flat):
    check_block_sizes(built, flat[0])


@pytest.mark.parametrize("name", TABLE)
def test_device_terminals(built, name):
    instance, prefix = conventional.DEVICES[name]
    found = [nets for path, _, nets, _ in built
             if path.split(".")[0] == f"x{instance}" and re.fullmatch(rf"x{prefix}\d+", path.split(".")[1])]
    assert found
    assert {(nets["g"], nets["d"], nets["s"], nets["b"]) for nets in found} == {TABLE[name]}


def test_delayed_clock_drives_nothing(built):
    assert [path for path, _, nets, _ in built if nets["g"] == "CLKD"] == []
    assert {path.split(".")[0] for path, _, nets, _ in built if "CLKD" in (nets["d"], nets["s"])} == {"xclkd_inverter"}


# OUTPUT SENSE
# INP above INN must leave OUTP high, as in the boosted block; the resolve bench prints 0 otherwise.

@pytest.mark.parametrize("vicm", [0.6, 0.9])
def test_resolves_in_the_boosted_blocks_sense(tmp_path, vicm):
    title, rest = RESOLVE.read_text().split("\n", 1)
    deck = f"{title}\n.param vdd=0.9 vicm={vicm} window_ns=2.0\n{rest}"
    found = simulate(deck, BUILT, tmp_path / "run", ["resolved", "delay_ns"], process="tt", temp=27)
    assert found["resolved"] == 1
    assert 0 < found["delay_ns"] < 2.0
