from dataclasses import dataclass

from .device import ParameterError, Unit, check_flag, check_mos, module

PORTS = ("IN", "OUT", "S", "B")
MODEL = "sg13_lv_nmos"

INPUT = "I"
OUTPUT = "O"


@dataclass(frozen=True)
class Mirror:
    model: str = MODEL
    width: float = 1.0
    length: float = 1.0
    fingers: int = 1
    input_units: int = 2
    ratio: int = 2
    ring: bool = True


def check_count(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ParameterError(f"{name} must be a whole number of at least 1, not {value!r}")


def check(params):
    check_mos(params.model, params.width, params.length, params.fingers)
    if params.model != MODEL:
        raise ParameterError(f"the mirror is an NMOS mirror of {MODEL}, not {params.model}")
    check_count("input_units", params.input_units)
    check_count("ratio", params.ratio)
    check_flag("ring", params.ring)
    arrangement(params)


def ports(params):
    return PORTS


def spread(count, length):
    """Positions for count units of one side, evenly over a half row of length places."""
    return {int((index + 0.5) * length / count) for index in range(count)}


def arrangement(params):
    """The sides of the row from left to right, I for input and O for output, a palindrome."""
    inputs = params.input_units
    outputs = params.input_units * params.ratio

    # A palindrome of two sides holds at most one side an odd number of times, at its centre.
    if inputs % 2 and outputs % 2:
        raise ParameterError(
            f"{inputs} input units and {outputs} output units are both odd, so their centroids cannot "
            "coincide; make input_units or ratio even")

    # LEFT HALF
    # A whole ratio never gives fewer output units than input units, so the inputs are spread among them.
    half = (inputs + outputs) // 2
    placed = spread(inputs // 2, half)
    left = [INPUT if place in placed else OUTPUT for place in range(half)]

    centre = [INPUT] if inputs % 2 else [OUTPUT] if outputs % 2 else []
    return "".join(left + centre + left[::-1])


def units(params):
    check(params)
    found = []
    numbers = {INPUT: 0, OUTPUT: 0}
    terminals = {INPUT: ("IN", "in"), OUTPUT: ("OUT", "out")}

    def unit(name, column, drain, gate, source, dummy=False):
        found.append(Unit(name, params.model, params.width, params.length, params.fingers,
                          drain, gate, source, "B", row=0, column=column, dummy=dummy))

    unit("dummy0", 0, "B", "B", "B", dummy=True)
    for column, side in enumerate(arrangement(params), start=1):
        drain, prefix = terminals[side]
        unit(f"{prefix}{numbers[side]}", column, drain, "IN", "S")
        numbers[side] += 1
    unit("dummy1", len(found), "B", "B", "B", dummy=True)
    return found


def netlist(params, name="mirror"):
    return module(name, ports(params), units(params))


# LAYOUT
# The gate track over the bars is IN, strapped to the IN drain track beside the axis, where the
# strap of the two S tracks lies.

STRAP_OFFSET = 410


def layout(params, cell):
    from . import rows

    plan = rows.Row(channel=("S", "IN", "OUT", "S"), gates=("IN", "B"))
    rows.place(cell, units(params), {0: plan}, ring=params.ring, labels=PORTS, straps_at={"IN": STRAP_OFFSET})
    return cell
