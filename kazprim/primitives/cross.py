from dataclasses import dataclass

from .device import abba_row, check_abba, check_flag, check_mos, module

PORTS = ("DA", "DB", "S", "B")


@dataclass(frozen=True)
class CrossPair:
    model: str = "sg13_lv_nmos"
    width: float = 0.5
    length: float = 0.13
    fingers: int = 2
    units: int = 2
    ring: bool = True


def check(params):
    check_mos(params.model, params.width, params.length, params.fingers)
    check_abba("units per side", params.units)
    check_flag("ring", params.ring)


def ports(params):
    return PORTS


def units(params):
    check(params)
    sides = {"A": ("DA", "DB", "S"), "B": ("DB", "DA", "S")}
    return abba_row(params.model, params.width, params.length, params.fingers, params.units, sides, "B")


def netlist(params, name="cross_pair"):
    return module(name, ports(params), units(params))


# LAYOUT
# The gate tracks repeat the drain tracks' order, so that the strap from DA's drain track to the
# gate track of the B units is as long as DB's, and the two straps mirror each other about the axis.

STRAP_OFFSET = 410


def layout(params, cell):
    from . import rows

    plan = rows.Row(channel=("S", "DA", "DB", "S"), gates=("B", "DA", "DB", "B"))
    straps = {"DA": -STRAP_OFFSET, "DB": STRAP_OFFSET}
    rows.place(cell, units(params), {0: plan}, ring=params.ring, labels=PORTS, straps_at=straps)
    return cell
