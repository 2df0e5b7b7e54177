from dataclasses import dataclass

from .device import abba_row, check_abba, check_flag, check_mos, module

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
SHARED_GATE_PORTS = ("DA", "DB", "G", "S", "B")


@dataclass(frozen=True)
class PairAbba:
    model: str = "sg13_lv_nmos"
    width: float = 2.0
    length: float = 0.26
    fingers: int = 2
    units: int = 2
    ring: bool = True
    shared_gate: bool = False


def check(params):
    check_mos(params.model, params.width, params.length, params.fingers)
    check_abba("units per side", params.units)
    check_flag("shared_gate", params.shared_gate)


def ports(params):
    return SHARED_GATE_PORTS if params.shared_gate else PORTS


def units(params):
    check(params)
    gates = ("G", "G") if params.shared_gate else ("GA", "GB")
    sides = {"A": ("DA", gates[0], "S"), "B": ("DB", gates[1], "S")}
    return abba_row(params.model, params.width, params.length, params.fingers, params.units, sides, "B")


def netlist(params, name="pair_abba"):
    return module(name, ports(params), units(params))


# LAYOUT
# The drain tracks lie between two S tracks and the gate tracks between two bulk tracks,
# so that A and B see the same neighbours.

def plans(params):
    from . import rows

    gates = ("G", "B") if params.shared_gate else ("B", "GA", "GB", "B")
    return {0: rows.Row(channel=("S", "DA", "DB", "S"), gates=gates)}


def straps(params):
    return {}


def layout(params, cell):
    from . import rows

    rows.place(cell, units(params), plans(params), ring=params.ring, labels=ports(params))
    return cell
