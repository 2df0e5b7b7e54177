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


@dataclass(frozen=True)
class BoostedComparator:
    tail: Tail = Tail(width=1.2)
    input_pair: PairAbba = PairAbba(width=2.0, length=0.26, fingers=1, units=4, ring=False)
    reset_pair: PairAbba = PairAbba(model="sg13_lv_pmos", width=0.5, length=0.13, fingers=1, units=2,
                                    ring=False, shared_gate=True)
    latch_input: PairAbba = PairAbba(width=3.0, length=0.13, fingers=2, units=2, ring=False)
    latch_nmos: PairAbba = PairAbba(width=1.5, length=0.13, fingers=2, units=2, ring=False)
    latch_pmos: PairAbba = PairAbba(model="sg13_lv_pmos", width=2.0, length=0.2, fingers=2, units=2, ring=False)
    switches: TgatePair = TgatePair(nmos_width=0.75, nmos_length=0.2, nmos_fingers=2,
                                    pmos_width=0.3, pmos_length=0.13, ring=False)
    switch_gate: str = "first_stage"
    clock_inverter: Inverter = Inverter(nmos_width=1.5, nmos_fingers=2, pmos_width=1.0, ring=False)
    delay_inverter: Inverter = Inverter(nmos_width=1.0, pmos_width=1.5, pmos_fingers=4, ring=False)
    buffer_first: Inverter = Inverter(nmos_width=0.6, pmos_width=1.2, matched=True, ring=False)
    buffer_second: Inverter = Inverter(nmos_width=1.0, pmos_width=2.0, ring=False)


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
    check_mos("sg13_lv_nmos", params.tail.width, params.tail.length, params.tail.fingers, part="tail")
    for name in ("input_pair", "latch_input", "latch_nmos"):
        pair = getattr(params, name)
        if pair.model != "sg13_lv_nmos" or pair.shared_gate:
            raise ParameterError(f"{name} must be an NMOS pair with two gates")
    if params.latch_pmos.model != "sg13_lv_pmos" or params.latch_pmos.shared_gate:
        raise ParameterError("latch_pmos must be a PMOS pair with two gates")
    if params.reset_pair.model != "sg13_lv_pmos" or not params.reset_pair.shared_gate:
        raise ParameterError("reset_pair must be a PMOS pair with one shared gate")
    if params.switches.shared_pmos_gate != (params.switch_gate == "clkb"):
        raise ParameterError("the switches share their PMOS gate exactly when switch_gate is clkb")
    for name in ("clock_inverter", "delay_inverter", "buffer_second"):
        if getattr(params, name).matched:
            raise ParameterError(f"{name} is a single inverter")
    if not params.buffer_first.matched:
        raise ParameterError("buffer_first must be a matched pair of inverters")


def tail_units(tail):
    return [Unit("m0", "sg13_lv_nmos", tail.width, tail.length, tail.fingers, "D", "G", "S", "B", row=0, column=0)]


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
        "mt": ("tail", params.tail, {"D": "TAIL", "G": "CLK", "S": "VSS", "B": "VSS"}),
        "mi": ("pair", params.input_pair, {"DA": "DIN", "DB": "DIP", "GA": "INP", "GB": "INN", "S": "TAIL", "B": "VSS"}),
        "mr": ("pair", params.reset_pair, {"DA": "DIP", "DB": "DIN", "G": "CLK", "S": "VDD", "B": "VDD"}),
        "m78": ("pair", params.latch_input, {"DA": "OUTP1", "DB": "OUTN1", "GA": "DIN", "GB": "DIP", "S": "VSS", "B": "VSS"}),
        "m12": ("pair", params.latch_nmos, {"DA": "OUTP1", "DB": "OUTN1", "GA": "LN", "GB": "LP", "S": "VSS", "B": "VSS"}),
        "m34": ("pair", params.latch_pmos, {"DA": "LP", "DB": "LN", "GA": "OUTN1", "GB": "OUTP1", "S": "VDD", "B": "VDD"}),
        "ms": ("tgate", params.switches, {"XA": "LP", "YA": "OUTP1", "XB": "LN", "YB": "OUTN1", "GN": "CLKD",
                                          **pmos_gates, "VDD": "VDD", "VSS": "VSS"}),
        "clkb_inverter": ("inverter", params.clock_inverter, {"A": "CLK", "Y": "CLKB", "VDD": "VDD", "VSS": "VSS"}),
        "clkd_inverter": ("inverter", params.delay_inverter, {"A": "CLKB", "Y": "CLKD", "VDD": "VDD", "VSS": "VSS"}),
        "buffer_first": ("inverter", params.buffer_first, {"AA": "LP", "YA": "LPB", "AB": "LN", "YB": "LNB",
                                                           "VDD": "VDD", "VSS": "VSS"}),
        "buffer_second_a": ("inverter", params.buffer_second, {"A": "LPB", "Y": "OUTP", "VDD": "VDD", "VSS": "VSS"}),
        "buffer_second_b": ("inverter", params.buffer_second, {"A": "LNB", "Y": "OUTN", "VDD": "VDD", "VSS": "VSS"}),
    }
    return found


def primitive(kind):
    from ..primitives import inverter, pair, tgate

    return {"pair": pair, "tgate": tgate, "inverter": inverter}[kind]


def group_units(kind, params):
    return tail_units(params) if kind == "tail" else primitive(kind).units(params)


def group_ports(kind, params):
    return ("D", "G", "S", "B") if kind == "tail" else primitive(kind).ports(params)


def instance_units(params, instance):
    kind, group, _ = groups(params)[instance]
    return group_units(kind, group)


def flat_devices(params):
    """Every unit of the block with its terminals on block nets, keyed by instance and unit name."""
    found = {}
    for instance, (kind, group, nets) in groups(params).items():
        for u in instance_units(params, instance):
            found[(instance, u.name)] = (u, {terminal: nets[getattr(u, terminal)]
                                             for terminal in ("drain", "gate", "source", "bulk")})
    return found


def netlist(params, name="boosted_comparator"):
    import hdl21 as h
    from ..primitives.device import module

    check(params)
    block = h.Module(name=name)
    nets = {port: block.add(h.Port(name=port)) for port in PORTS}
    for instance, (kind, group, connections) in groups(params).items():
        for net in connections.values():
            if net not in nets:
                nets[net] = block.add(h.Signal(name=net))
        cell = module(f"{name}_{instance}", group_ports(kind, group), instance_units(params, instance))
        block.add(cell(**{port: nets[net] for port, net in connections.items()}), name=instance)
    return block


# FLOORPLAN
# Block rows bottom to top, each one row of a group. The NMOS rows lie below the NWell ring and
# the PMOS rows inside it. The clock inverters, the tail and the second buffer stage share one
# row of each kind, whose gate tracks are GATES.

ROWS = (
    ("mi", 0), ("m78", 0), ("m12", 0), ("ms", 0), ("buffer_first", 0), ("clock", 0),
    ("clock", 1), ("buffer_first", 1), ("ms", 1), ("m34", 0), ("mr", 0),
)

# The second buffer stage stands at both ends of the clock rows, A left and B right.
CLOCK_UNITS = (("buffer_second_a", "n0"), ("mt", "m0"), ("clkd_inverter", "n0"), ("clkb_inverter", "n0"),
               ("buffer_second_b", "n0"),
               ("buffer_second_a", "p0"), ("clkb_inverter", "p0"), ("clkd_inverter", "p0"), ("buffer_second_b", "p0"))

# STRAPS
# Offsets from the axis in nm. The A side of every differential net lies left of the axis and
# the B side right. CLK and TAIL share the axis in rows that do not overlap. CLKB and CLKD each
# run as a mirror pair of straps, so that all three clock nets stand symmetric about the axis.
# Straps two track pitches apart took a fifth off DIN and a quarter off LP against one pitch.

INNER_NETS = ("TAIL", "DIN", "DIP", "OUTP1", "OUTN1", "LP", "LN", "LPB", "LNB", "CLKB", "CLKD")

PITCH = 820
STRAPS = {
    "CLK": 0, "TAIL": 0,
    "CLKB": (-PITCH, PITCH), "CLKD": (-2 * PITCH, 2 * PITCH),
    "DIN": -3 * PITCH, "DIP": 3 * PITCH,
    "OUTP1": -4 * PITCH, "OUTN1": 4 * PITCH,
    "LP": -5 * PITCH, "LN": 5 * PITCH,
    "LPB": -6 * PITCH, "LNB": 6 * PITCH,
    "OUTP": -7 * PITCH, "OUTN": 7 * PITCH,
}


def block_unit(u, instance, nets, row, column):
    return replace(u, name=f"{instance}_{u.name}", drain=nets[u.drain], gate=nets[u.gate],
                   source=nets[u.source], bulk=nets[u.bulk], row=row, column=column)


def block_plan(plan, nets):
    return replace(plan, channel=tuple(nets[n] for n in plan.channel), gates=tuple(nets[n] for n in plan.gates))


GATES = ("CLK", "LPB", "LNB", "CLKB")


def clock_plans():
    from ..primitives import rows

    return {
        0: rows.Row(channel=("TAIL", "VSS", "OUTP", "OUTN", "CLKD", "CLKB"), gates=GATES),
        1: rows.Row(channel=("VDD", "OUTP", "OUTN", "CLKD", "CLKB"), gates=GATES, flipped=True),
    }


def floorplan(params):
    """The block's units and row plans, each group's rows in the order of ROWS."""
    found_groups = groups(params)
    clock = {}
    for instance, name in CLOCK_UNITS:
        u = next(u for u in instance_units(params, instance) if u.name == name)
        clock.setdefault(u.row, []).append((instance, u, found_groups[instance][2]))

    units, plans = [], {}
    for row, (instance, group_row) in enumerate(ROWS):
        if instance == "clock":
            plans[row] = clock_plans()[group_row]
            for column, (owner, u, nets) in enumerate(clock[group_row]):
                units.append(block_unit(u, owner, nets, row, column))
            continue
        kind, group, nets = found_groups[instance]
        plans[row] = block_plan(primitive(kind).plans(group)[group_row], nets)
        units += [block_unit(u, instance, nets, row, u.column) for u in instance_units(params, instance)
                  if u.row == group_row]
    return units, plans


def layout(params, cell):
    from ..primitives import rows

    units, plans = floorplan(params)
    return rows.place(cell, units, plans, ring=True, labels=PORTS, straps_at=STRAPS, names=INNER_NETS)
