from dataclasses import dataclass

from .device import abba_row, check_abba, check_flag, check_halves, module

PORTS = ("XA", "YA", "XB", "YB", "GN", "GPA", "GPB", "VDD", "VSS")
SHARED_PMOS_GATE_PORTS = ("XA", "YA", "XB", "YB", "GN", "GP", "VDD", "VSS")

NMOS_ROW = 0
PMOS_ROW = 1


@dataclass(frozen=True)
class TgatePair:
    nmos_width: float = 1.0
    nmos_length: float = 0.13
    nmos_fingers: int = 1
    nmos_units: int = 2
    pmos_width: float = 0.3
    pmos_length: float = 0.13
    pmos_fingers: int = 1
    pmos_units: int = 2
    shared_pmos_gate: bool = False
    ring: bool = True


def check(params):
    check_halves(params)
    check_abba("NMOS units per side", params.nmos_units)
    check_abba("PMOS units per side", params.pmos_units)
    check_flag("shared_pmos_gate", params.shared_pmos_gate)
    check_flag("ring", params.ring)


def ports(params):
    return SHARED_PMOS_GATE_PORTS if params.shared_pmos_gate else PORTS


def units(params):
    check(params)

    # NMOS ROW
    nmos_sides = {"A": ("XA", "GN", "YA"), "B": ("XB", "GN", "YB")}
    # X and Y both differ between the sides, so each unit takes one dummy neighbour
    found = abba_row("sg13_lv_nmos", params.nmos_width, params.nmos_length, params.nmos_fingers,
                     params.nmos_units, nmos_sides, "VSS", row=NMOS_ROW, prefix="n", separated=True)

    # PMOS ROW
    gates = ("GP", "GP") if params.shared_pmos_gate else ("GPA", "GPB")
    pmos_sides = {"A": ("XA", gates[0], "YA"), "B": ("XB", gates[1], "YB")}
    found += abba_row("sg13_lv_pmos", params.pmos_width, params.pmos_length, params.pmos_fingers,
                      params.pmos_units, pmos_sides, "VDD", row=PMOS_ROW, prefix="p", separated=True)
    return found


def netlist(params, name="tgate_pair"):
    return module(name, ports(params), units(params))


# LAYOUT
# The NMOS row is flipped, so that both channels face each other and the four straps between
# them have one length. XA and XB, YA and YB are strapped as mirror pairs about the axis.
# Both ends of each channel stack are bulk tracks, since X and Y both differ between the sides.
# The track beside the devices would otherwise load YA in one row and YB in the other.

STRAP_OFFSET = 410
STRAPS = {"XA": -STRAP_OFFSET, "XB": STRAP_OFFSET, "YA": -2 * STRAP_OFFSET, "YB": 2 * STRAP_OFFSET}


def plans(params):
    from . import rows

    channel = ("YA", "XA", "XB", "YB")
    pmos_gates = ("GP", "VDD") if params.shared_pmos_gate else ("VDD", "GPA", "GPB", "VDD")
    return {
        NMOS_ROW: rows.Row(channel=("VSS", *channel, "VSS"), gates=("VSS", "GN"), flipped=True),
        PMOS_ROW: rows.Row(channel=("VDD", *channel, "VDD"), gates=pmos_gates),
    }


def straps(params):
    return STRAPS


def layout(params, cell):
    from . import rows

    rows.place(cell, units(params), plans(params), ring=params.ring, labels=ports(params), straps_at=STRAPS)
    return cell
