from dataclasses import dataclass, replace

from ..primitives.device import ParameterError, Unit, check_mos
from ..primitives.inverter import Inverter
from ..primitives.pair import PairAbba
from ..primitives.tgate import TgatePair

PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
SWITCH_GATES = ("first_stage", "clkb")


@dataclass(frozen=True)
class Tail:
    width: float = 0.5
    length: float = 0.13
    fingers: int = 1
    model: str = "sg13_lv_nmos"


@dataclass(frozen=True)
class BoostedComparator:
    tail: Tail = Tail(width=1.15)
    input_pair: PairAbba = PairAbba(width=2.0, length=0.26, fingers=1, units=4, ring=False)
    reset_pair: PairAbba = PairAbba(model="sg13_lv_pmos", width=0.75, length=0.13, fingers=1, units=2,
                                    ring=False, shared_gate=True)
    latch_input: PairAbba = PairAbba(width=2.75, length=0.13, fingers=2, units=2, ring=False)
    latch_nmos: PairAbba = PairAbba(width=1.5, length=0.13, fingers=2, units=2, ring=False)
    latch_pmos: PairAbba = PairAbba(model="sg13_lv_pmos", width=1.5, length=0.16, fingers=2, units=2, ring=False)
    switches: TgatePair = TgatePair(nmos_width=0.675, nmos_length=0.16, nmos_fingers=2,
                                    pmos_width=0.3, pmos_length=0.13, ring=False)
    switch_gate: str = "first_stage"
    clock_inverter: Inverter = Inverter(nmos_width=1.5, nmos_fingers=2, pmos_width=1.0, ring=False)
    delay_inverter: Inverter = Inverter(nmos_width=1.0, pmos_width=1.5, pmos_fingers=2, ring=False)
    buffer_first: Inverter = Inverter(nmos_width=0.6, pmos_width=1.5, matched=True, ring=False)
    buffer_second: Inverter = Inverter(nmos_width=2.75, pmos_width=2.0, ring=False)


# DEVICE TABLE
# Each thesis device is one side of a group: the group's instance and the prefix of its units.
DEVICES = {
    "Mt": ("mt", "m"),
    "Mi+": ("mi", "a"),
    "Mi-": ("mi", "b"),
    "Mr+": ("mr", "a"),
    "Mr-": ("mr", "b"),
    "M7": ("m78", "a"),
    "M8": ("m78", "b"),
    "M1": ("m12", "a"),
    "M2": ("m12", "b"),
    "M3": ("m34", "a"),
    "M4": ("m34", "b"),
    "Ms3": ("ms", "na"),
    "Ms4": ("ms", "nb"),
    "Ms1": ("ms", "pa"),
    "Ms2": ("ms", "pb"),
    "Mb+": ("buffer_first", "na"),
    "Mb-": ("buffer_first", "nb"),
    "Mbp+": ("buffer_first", "pa"),
    "Mbp-": ("buffer_first", "pb"),
}


def check(params):
    if params.switch_gate not in SWITCH_GATES:
        raise ParameterError(f"switch_gate must be one of {', '.join(SWITCH_GATES)}, not {params.switch_gate!r}")
    check_shared(params)
    if params.latch_nmos.model != "sg13_lv_nmos" or params.latch_nmos.shared_gate:
        raise ParameterError("latch_nmos must be an NMOS pair with two gates")
    if params.latch_pmos.model != "sg13_lv_pmos" or params.latch_pmos.shared_gate:
        raise ParameterError("latch_pmos must be a PMOS pair with two gates")
    if params.switches.shared_pmos_gate != (params.switch_gate == "clkb"):
        raise ParameterError("the switches share their PMOS gate exactly when switch_gate is clkb")


def check_tail(tail, model, part):
    if tail.model != model:
        raise ParameterError(f"{part} must be of model {model}, not {tail.model}")
    check_mos(tail.model, tail.width, tail.length, tail.fingers, part=part)


def check_shared(params):
    """The groups that the boosted and the conventional comparator both hold."""
    check_tail(params.tail, "sg13_lv_nmos", "tail")
    for name in ("input_pair", "latch_input"):
        pair = getattr(params, name)
        if pair.model != "sg13_lv_nmos" or pair.shared_gate:
            raise ParameterError(f"{name} must be an NMOS pair with two gates")
    if params.reset_pair.model != "sg13_lv_pmos" or not params.reset_pair.shared_gate:
        raise ParameterError("reset_pair must be a PMOS pair with one shared gate")
    for name in ("clock_inverter", "delay_inverter", "buffer_second"):
        if getattr(params, name).matched:
            raise ParameterError(f"{name} is a single inverter")
    if not params.buffer_first.matched:
        raise ParameterError("buffer_first must be a matched pair of inverters")


def tail_units(tail):
    return [Unit("m0", tail.model, tail.width, tail.length, tail.fingers, "D", "G", "S", "B", row=0, column=0)]


# CONNECTIONS
# Each group: primitive kind, parameters, and its ports on the block's nets.

def groups(params):
    check(params)
    if params.switch_gate == "clkb":
        pmos_gates = {"GP": "CLKB"}
    else:
        # thesis section 3.3.2: DIN opens the switch on the side whose M7 it drives
        pmos_gates = {"GPA": "DIN", "GPB": "DIP"}
    found = {
        **first_stage(params),
        "m78": ("pair", params.latch_input, {"DA": "OUTP1", "DB": "OUTN1", "GA": "DIN", "GB": "DIP", "S": "VSS", "B": "VSS"}),
        "m12": ("pair", params.latch_nmos, {"DA": "OUTP1", "DB": "OUTN1", "GA": "LN", "GB": "LP", "S": "VSS", "B": "VSS"}),
        "m34": ("pair", params.latch_pmos, {"DA": "LP", "DB": "LN", "GA": "OUTN1", "GB": "OUTP1", "S": "VDD", "B": "VDD"}),
        "ms": ("tgate", params.switches, {"XA": "LP", "YA": "OUTP1", "XB": "LN", "YB": "OUTN1", "GN": "CLKD",
                                          **pmos_gates, "VDD": "VDD", "VSS": "VSS"}),
        **clock_and_buffers(params),
    }
    return found


def first_stage(params):
    return {
        "mt": ("tail", params.tail, {"D": "TAIL", "G": "CLK", "S": "VSS", "B": "VSS"}),
        "mi": ("pair", params.input_pair, {"DA": "DIN", "DB": "DIP", "GA": "INP", "GB": "INN", "S": "TAIL", "B": "VSS"}),
        "mr": ("pair", params.reset_pair, {"DA": "DIP", "DB": "DIN", "G": "CLK", "S": "VDD", "B": "VDD"}),
    }


def clock_and_buffers(params):
    return {
        "clkb_inverter": ("inverter", params.clock_inverter, {"A": "CLK", "Y": "CLKB", "VDD": "VDD", "VSS": "VSS"}),
        "clkd_inverter": ("inverter", params.delay_inverter, {"A": "CLKB", "Y": "CLKD", "VDD": "VDD", "VSS": "VSS"}),
        "buffer_first": ("inverter", params.buffer_first, {"AA": "LP", "YA": "LPB", "AB": "LN", "YB": "LNB",
                                                           "VDD": "VDD", "VSS": "VSS"}),
        "buffer_second_a": ("inverter", params.buffer_second, {"A": "LPB", "Y": "OUTP", "VDD": "VDD", "VSS": "VSS"}),
        "buffer_second_b": ("inverter", params.buffer_second, {"A": "LNB", "Y": "OUTN", "VDD": "VDD", "VSS": "VSS"}),
    }


def primitive(kind):
    from ..primitives import cross, inverter, pair, tgate

    return {"pair": pair, "cross": cross, "tgate": tgate, "inverter": inverter}[kind]


def group_units(kind, params):
    return tail_units(params) if kind == "tail" else primitive(kind).units(params)


def instance_units(instance, kind, group):
    """The units of one instance. The netlist, the flat device list and the layout all take them
    from here, so a planted fault that changes them reaches every view."""
    return group_units(kind, group)


def group_ports(kind, params):
    return ("D", "G", "S", "B") if kind == "tail" else primitive(kind).ports(params)


def flat_devices(params):
    """Every unit of the block with its terminals on block nets, keyed by instance and unit name."""
    return block_devices(groups(params))


def block_devices(found_groups):
    found = {}
    for instance, (kind, group, nets) in found_groups.items():
        for u in instance_units(instance, kind, group):
            found[(instance, u.name)] = (u, {terminal: nets[getattr(u, terminal)]
                                             for terminal in ("drain", "gate", "source", "bulk")})
    return found


def netlist(params, name="boosted_comparator"):
    check(params)
    return block_netlist(name, groups(params))


def block_netlist(name, found_groups):
    import hdl21 as h
    from ..primitives.device import module

    block = h.Module(name=name)
    nets = {port: block.add(h.Port(name=port)) for port in PORTS}
    for instance, (kind, group, connections) in found_groups.items():
        for net in connections.values():
            if net not in nets:
                nets[net] = block.add(h.Signal(name=net))
        cell = module(f"{name}_{instance}", group_ports(kind, group), instance_units(instance, kind, group))
        block.add(cell(**{port: nets[net] for port, net in connections.items()}), name=instance)
    return block


# FLOORPLAN
# Block rows from the bottom, four NMOS rows below the NWell ring and three PMOS rows inside it.
# A row is a list of shells from its two ends inward: a group's row split about its centre, two
# units at mirror places, or the units of the middle. The input pair lies below M7 and M8, and
# its reset lies across the well edge above them, so that DIP and DIN join four groups in three rows.


@dataclass(frozen=True)
class Group:
    instance: str
    row: int = 0


@dataclass(frozen=True)
class Mirror:
    left: tuple
    right: tuple


@dataclass(frozen=True)
class Middle:
    units: tuple


ROWS = (
    (Group("ms", 0),),
    (Group("m12"), Group("buffer_first", 0)),
    (Group("mi"),),
    (Group("m78"), Mirror(("buffer_second_a", "n0"), ("buffer_second_b", "n0")),
     Middle((("clkd_inverter", "n0"), ("mt", "m0"), ("clkb_inverter", "n0")))),
    (Group("mr"), Group("ms", 1)),
    (Group("m34"), Mirror(("buffer_second_a", "p0"), ("buffer_second_b", "p0"))),
    (Group("buffer_first", 1), Middle((("clkd_inverter", "p0"), ("clkb_inverter", "p0")))),
)


# TRACK PLANS
# The latch regenerates against the coupling between LP and LN twice over. A supply track parts
# them in the rows of M1, M2 and of the reset and PMOS switches. After extraction at these sizes
# it took the delay at ss, Vicm 0.6 V, from 1.47 ns to 1.43 ns. A shield in every row of LP and
# LN would take the block past the area row.
#
# Which net of a pair lies nearer its devices sets a few tenths of an ohm between the sides. LP
# and LN take turns over rows 0, 1 and 5, which cut the largest resistive share of the systematic
# offset from 0.270 mV to 0.160 mV in the extraction spread study (commits 2d354d1 and 9d819b4).

def plans():
    from ..primitives.rows import Row

    return {
        0: Row(channel=("VSS", "OUTN1", "LN", "LP", "OUTP1", "VSS"), gates=("VSS", "CLKD"), flipped=True),
        1: Row(channel=("VSS", "OUTP1", "OUTN1", "VSS", "LPB", "LNB", "VSS"), gates=("VSS", "LP", "VSS", "LN", "VSS")),
        2: Row(channel=("TAIL", "DIN", "DIP", "TAIL"), gates=("VSS", "INP", "INN", "VSS")),
        3: Row(channel=("VSS", "OUTP1", "OUTN1", "VSS", ("OUTP", "OUTN"), "TAIL", "CLKD", "CLKB"),
               gates=("VSS", "DIN", "DIP", "VSS", ("LPB", "LNB"), ("CLKB", "CLK"))),
        4: Row(channel=("VDD", "DIP", "OUTP1", "LP", "VDD", "LN", "OUTN1", "DIN", "VDD"),
               gates=("CLK", "VDD", "DIN", "DIP", "VDD"), flipped=True),
        5: Row(channel=("VDD", "LN", "LP", "VDD", ("OUTP", "OUTN")), gates=("VDD", "OUTN1", "OUTP1", "VDD", ("LPB", "LNB"))),
        6: Row(channel=("VDD", "LPB", "LNB", "VDD", "CLKD", "CLKB"), gates=("VDD", "LP", "LN", "VDD", ("CLKB", "CLK")),
               flipped=True),
    }


# STRAPS
# Offsets from the axis in nm. The A side of every differential net lies left of the axis and
# the B side right, two track pitches from its neighbours. CLK runs on the axis and CLKD and CLKB
# beside it. TAIL joins its two tracks of the first-stage row at both ends of that row.
# OUTP1 and OUTN1 stand inside DIN and DIP. Outside them, OUTN1's largest driver-to-terminal
# resistance ran 0.38 ohm above OUTP1's, past its bound in the extraction spread study.

INNER_NETS = ("TAIL", "DIN", "DIP", "OUTP1", "OUTN1", "LP", "LN", "LPB", "LNB", "CLKB", "CLKD")

PITCH = 820
STRAPS = {
    "CLK": 0, "CLKD": -PITCH // 2, "CLKB": -PITCH,
    "TAIL": (-2 * PITCH, 2 * PITCH),
    "LPB": -3 * PITCH, "LNB": 3 * PITCH,
    "OUTP1": -4 * PITCH, "OUTN1": 4 * PITCH,
    "DIN": -5 * PITCH, "DIP": 5 * PITCH,
    "LP": -6 * PITCH, "LN": 6 * PITCH,
    "OUTP": -7 * PITCH, "OUTN": 7 * PITCH,
}


def block_unit(u, instance, nets, row, column):
    return replace(u, name=f"{instance}_{u.name}", drain=nets[u.drain], gate=nets[u.gate],
                   source=nets[u.source], bulk=nets[u.bulk], row=row, column=column)


def row_units(found_groups, shells):
    """The units of one block row left to right, each with its instance."""

    def units_of(instance):
        kind, group, _ = found_groups[instance]
        return instance_units(instance, kind, group)

    def unit(instance, name):
        return instance, next(u for u in units_of(instance) if u.name == name)

    left, middle, right = [], [], []
    for index, shell in enumerate(shells):
        if isinstance(shell, Group):
            line = [(shell.instance, u) for u in units_of(shell.instance) if u.row == shell.row]
            line.sort(key=lambda pair: pair[1].column)
            half = len(line) // 2
            if len(line) % 2 and index != len(shells) - 1:
                raise ParameterError(f"group {shell.instance} has an odd unit count and must be the innermost")
            left += line[:half]
            middle = line[half:len(line) - half]
            right = line[len(line) - half:] + right
        elif isinstance(shell, Mirror):
            left.append(unit(*shell.left))
            right.insert(0, unit(*shell.right))
        else:
            middle = [unit(*pair) for pair in shell.units]
    return [(instance, u, found_groups[instance][2]) for instance, u in left + middle + right]


def floorplan(params):
    """The block's units and row plans."""
    return block_units(groups(params), ROWS), plans()


def block_units(found_groups, block_rows):
    units = []
    for row, shells in enumerate(block_rows):
        for column, (instance, u, nets) in enumerate(row_units(found_groups, shells)):
            units.append(block_unit(u, instance, nets, row, column))
    return units


def layout(params, cell):
    from ..primitives import rows

    units, row_plans = floorplan(params)
    return rows.place(cell, units, row_plans, ring=True, labels=PORTS, straps_at=STRAPS, names=INNER_NETS)
