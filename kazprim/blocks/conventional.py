from dataclasses import dataclass

from ..primitives import tgate
from ..primitives.cross import CrossPair
from ..primitives.device import GRID, ParameterError
from ..primitives.inverter import Inverter
from ..primitives.pair import PairAbba
from . import comparator
from .comparator import PITCH, PORTS, Group, Middle, Tail

# Six fingers of 1.2 um lie within the track stack of the reset row and leave it narrower than
# the PMOS latch pair's row. Four fingers of 1.8 um would make the reset row 50 nm taller.
LATCH_TAIL_FINGERS = 6


@dataclass(frozen=True)
class ConventionalComparator:
    tail: Tail
    input_pair: PairAbba
    reset_pair: PairAbba
    latch_input: PairAbba
    latch_nmos: CrossPair
    latch_pmos: CrossPair
    latch_tail: Tail
    clock_inverter: Inverter
    delay_inverter: Inverter
    buffer_first: Inverter
    buffer_second: Inverter


# FROM THE BOOSTED BLOCK
# Every device that both blocks hold keeps its size. The latch tail takes the total width of the
# switches Ms1 to Ms4 and their width-weighted mean length on the grid, so that the sums of W
# times L agree as well.

def cross_pair(pair):
    return CrossPair(model=pair.model, width=pair.width, length=pair.length, fingers=pair.fingers,
                     units=pair.units, ring=False)


def switch_sizes(switches):
    """Total width in um and sum of W times L in um2 of the four switch devices."""
    active = [u for u in tgate.units(switches) if not u.dummy]
    return sum(u.total_width for u in active), sum(u.total_width * u.length for u in active)


def latch_tail(switches, fingers):
    width, area = switch_sizes(switches)
    length = round(area / width / GRID) * GRID
    return Tail(width=round(width / fingers, 6), length=round(length, 6), fingers=fingers, model="sg13_lv_pmos")


def from_boosted(params, tail_fingers=LATCH_TAIL_FINGERS):
    comparator.check(params)
    found = ConventionalComparator(
        tail=params.tail,
        input_pair=params.input_pair,
        reset_pair=params.reset_pair,
        latch_input=params.latch_input,
        latch_nmos=cross_pair(params.latch_nmos),
        latch_pmos=cross_pair(params.latch_pmos),
        latch_tail=latch_tail(params.switches, tail_fingers),
        clock_inverter=params.clock_inverter,
        delay_inverter=params.delay_inverter,
        buffer_first=params.buffer_first,
        buffer_second=params.buffer_second,
    )

    # The size balance is held by the tests, not here: a planted fault that changes the boosted
    # block's units must still let both blocks build.
    check(found)
    return found


def check(params):
    comparator.check_shared(params)
    for name, model in (("latch_nmos", "sg13_lv_nmos"), ("latch_pmos", "sg13_lv_pmos")):
        if getattr(params, name).model != model:
            raise ParameterError(f"{name} must be a cross pair of model {model}")
    comparator.check_tail(params.latch_tail, "sg13_lv_pmos", "latch_tail")

    # an odd finger count puts a source at one end of the tail and a drain at the other
    if params.latch_tail.fingers % 2:
        raise ParameterError(f"latch_tail fingers must be even to lie mirror-symmetric on the axis, "
                             f"not {params.latch_tail.fingers}")


# DEVICE TABLE
# The boosted block's thesis devices without the switches, and the latch tail.

DEVICES = {
    **{name: place for name, place in comparator.DEVICES.items() if place[0] != "ms"},
    "Mlt": ("mlt", "m"),
}


# CONNECTIONS

def groups(params):
    check(params)
    return {
        **comparator.first_stage(params),
        "m78": ("pair", params.latch_input, {"DA": "LP", "DB": "LN", "GA": "DIN", "GB": "DIP", "S": "VSS", "B": "VSS"}),
        "m12": ("cross", params.latch_nmos, {"DA": "LP", "DB": "LN", "S": "VSS", "B": "VSS"}),
        "m34": ("cross", params.latch_pmos, {"DA": "LP", "DB": "LN", "S": "LTAIL", "B": "VDD"}),
        "mlt": ("tail", params.latch_tail, {"D": "LTAIL", "G": "CLKB", "S": "VDD", "B": "VDD"}),
        # CLKD drives nothing here. The delay inverter stays so that both blocks hold the same devices.
        **comparator.clock_and_buffers(params),
    }


def flat_devices(params):
    return comparator.block_devices(groups(params))


def netlist(params, name="conventional_comparator"):
    return comparator.block_netlist(name, groups(params))


# SIZE BALANCE
# Both blocks hold the same device sizes: each class the same sum of W times L within
# SIZE_TOLERANCE of the boosted block's, and the latch tail the total width of the switches.
# Dummies are left out, since the switches carry six and the tail none.

SIZE_TOLERANCE = 0.01
SWITCHES = "switches or latch tail"
CLASSES = {
    "mt": "first-stage tail",
    "mi": "input pair",
    "mr": "first-stage reset",
    "m78": "latch inputs",
    "m12": "NMOS latch pair",
    "m34": "PMOS latch pair",
    "ms": SWITCHES,
    "mlt": SWITCHES,
    "clkb_inverter": "clock cells",
    "clkd_inverter": "clock cells",
    "buffer_first": "output buffers",
    "buffer_second_a": "output buffers",
    "buffer_second_b": "output buffers",
}


def class_sizes(devices):
    """Total width in um and sum of W times L in um2 of the active units of each class."""
    found = {}
    for (instance, _), (u, _) in devices.items():
        if instance not in CLASSES:
            raise ParameterError(f"instance {instance} belongs to no device class")
        if u.dummy:
            continue
        width, area = found.get(CLASSES[instance], (0.0, 0.0))
        found[CLASSES[instance]] = (width + u.total_width, area + u.total_width * u.length)
    return found


def size_misses(boosted, conventional, tolerance=SIZE_TOLERANCE):
    """Each class whose sum of W times L strays past the tolerance, and a latch tail of another width."""
    reference = class_sizes(comparator.flat_devices(boosted))
    found = class_sizes(flat_devices(conventional))
    misses = [f"{name} is in one block only" for name in sorted(set(reference) ^ set(found))]
    for name in sorted(set(reference) & set(found)):
        (width, area), (other_width, other_area) = reference[name], found[name]
        if abs(other_area - area) > tolerance * area:
            misses.append(f"{name} has W times L of {other_area:.4f} um2 against {area:.4f} um2, "
                          f"{(other_area - area) / area:+.2%}")
        if name == SWITCHES and round(other_width * 1000) != round(width * 1000):
            misses.append(f"the latch tail is {other_width:g} um wide against {width:g} um of switches")
    return misses


# FLOORPLAN
# The boosted block's rows without the switch row, with the latch tail in the middle of the
# first-stage reset row where the PMOS switches stood.

ROWS = (*comparator.ROWS[1:4], (Group("mr"), Middle((("mlt", "m0"),))), *comparator.ROWS[5:])


# TRACK PLANS
# LP and LN now join M7 and M8, both cross pairs and the first buffer. A supply track parts them
# in every row, and LTAIL does over M3 and M4. Against a first plan that parted them over M1 and
# M2 alone, this cut their extracted coupling from 11.1 fF to 1.9 fF for about 23 um2 of area.
#
# LTAIL lies between DIP and DIN over the tail and between LN and LP over M3 and M4, so that both
# nets of each pair see it alike. Beside LP alone it coupled 2.9 fF into LP and 1.0 fF into LN.

def plans():
    from ..primitives.rows import Row

    boosted = comparator.plans()
    return {
        0: Row(channel=("VSS", "LP", "VSS", "LN", "VSS", "LPB", "LNB", "VSS"), gates=("VSS", "LP", "VSS", "LN", "VSS")),
        1: boosted[2],
        2: Row(channel=("VSS", "LN", "VSS", "LP", "VSS", ("OUTP", "OUTN"), "TAIL", "CLKD", "CLKB"),
               gates=("VSS", "DIN", "DIP", "VSS", ("LPB", "LNB"), ("CLKB", "CLK"))),
        3: Row(channel=("VDD", "DIP", "LTAIL", "DIN", "VDD"), gates=("CLK", "CLKB", "VDD"), flipped=True),
        4: Row(channel=("VDD", "LN", "LTAIL", "LP", "VDD", ("OUTP", "OUTN")),
               gates=("VDD", "LN", "VDD", "LP", "VDD", ("LPB", "LNB"))),
        5: Row(channel=("VDD", "LPB", "LNB", "VDD", "CLKD", "CLKB"),
               gates=("VDD", "LP", "VDD", "LN", "VDD", ("CLKB", "CLK")), flipped=True),
    }


# STRAPS
# LTAIL takes the places of OUTP1 and OUTN1 in the boosted block, two pitches from DIN and DIP
# and from LPB and LNB.

INNER_NETS = ("TAIL", "DIN", "DIP", "LP", "LN", "LPB", "LNB", "LTAIL", "CLKB", "CLKD")
STRAPS = {
    **{net: place for net, place in comparator.STRAPS.items() if net not in ("OUTP1", "OUTN1")},
    "LTAIL": (-4 * PITCH, 4 * PITCH),
}


def layout(params, cell):
    from ..primitives import rows

    units = comparator.block_units(groups(params), ROWS)
    return rows.place(cell, units, plans(), ring=True, labels=PORTS, straps_at=STRAPS, names=INNER_NETS)
