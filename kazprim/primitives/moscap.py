import math
from dataclasses import dataclass

from .device import ParameterError, Unit, check_flag, check_mos, module

PORTS = ("G", "B")
MODEL = "sg13_lv_nmos"

# Gate to bulk capacitance in inversion, in fF per um2 of gate. The moscap_value bench read 99.11 fF
# on the schematic of the reference cell (8 um2 of gate) at tt, 27 C, VGS = 0.9 V.
CAPACITANCE_PER_UM2 = 12.39

# The value must lie within this fraction of what the whole fingers give.
TOLERANCE = 0.10


@dataclass(frozen=True)
class Moscap:
    value: float = 100.0
    width: float = 2.0
    length: float = 1.0
    ring: bool = True


def finger_capacitance(params):
    return CAPACITANCE_PER_UM2 * params.width * params.length


def fingers(params):
    # half up, so that a value midway between two counts takes the larger
    return math.floor(params.value / finger_capacitance(params) + 0.5)


def check(params):
    check_mos(MODEL, params.width, params.length, 1)
    check_flag("ring", params.ring)
    value = params.value
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ParameterError(f"value must be a positive number of fF, not {value!r}")

    count = fingers(params)
    one = finger_capacitance(params)
    if count < 1:
        raise ParameterError(f"value {value:g} fF rounds to no finger; one finger of {params.width:g} um by "
                             f"{params.length:g} um gives {one:.3g} fF")
    given = count * one
    if abs(given / value - 1) > TOLERANCE:
        raise ParameterError(f"value {value:g} fF is {100 * (given / value - 1):+.1f} % from the {given:.4g} fF "
                             f"of the nearest finger count, {count}, beyond {100 * TOLERANCE:.0f} %; "
                             "change the finger size")


def ports(params):
    return PORTS


def units(params):
    check(params)
    return [Unit("cap0", MODEL, params.width, params.length, fingers(params), "B", "G", "B", "B", row=0, column=0)]


def netlist(params, name="moscap"):
    return module(name, ports(params), units(params))


def layout(params, cell):
    from . import rows

    plan = rows.Row(channel=("B",), gates=("G",))
    rows.place(cell, units(params), {0: plan}, ring=params.ring, labels=PORTS)
    return cell
