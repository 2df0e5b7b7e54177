from dataclasses import dataclass

from .device import Unit, abba_row, check_flag, check_halves, module

PORTS = ("A", "Y", "VDD", "VSS")
MATCHED_PORTS = ("AA", "YA", "AB", "YB", "VDD", "VSS")

NMOS_ROW = 0
PMOS_ROW = 1

# Each inverter of the matched form has two units in A B B A, so twice the width of the single form.
MATCHED_UNITS = 2


@dataclass(frozen=True)
class Inverter:
    nmos_width: float = 0.5
    nmos_length: float = 0.13
    nmos_fingers: int = 1
    pmos_width: float = 1.0
    pmos_length: float = 0.13
    pmos_fingers: int = 1
    matched: bool = False
    ring: bool = True


def check(params):
    check_halves(params)
    check_flag("matched", params.matched)
    check_flag("ring", params.ring)


def ports(params):
    return MATCHED_PORTS if params.matched else PORTS


def units(params):
    check(params)
    nmos = ("sg13_lv_nmos", params.nmos_width, params.nmos_length, params.nmos_fingers)
    pmos = ("sg13_lv_pmos", params.pmos_width, params.pmos_length, params.pmos_fingers)

    if not params.matched:
        return [Unit("n0", *nmos, "Y", "A", "VSS", "VSS", row=NMOS_ROW, column=0),
                Unit("p0", *pmos, "Y", "A", "VDD", "VDD", row=PMOS_ROW, column=0)]

    # MATCHED PAIR
    nmos_sides = {"A": ("YA", "AA", "VSS"), "B": ("YB", "AB", "VSS")}
    pmos_sides = {"A": ("YA", "AA", "VDD"), "B": ("YB", "AB", "VDD")}
    return (abba_row(*nmos, MATCHED_UNITS, nmos_sides, "VSS", row=NMOS_ROW, prefix="n")
            + abba_row(*pmos, MATCHED_UNITS, pmos_sides, "VDD", row=PMOS_ROW, prefix="p"))


def netlist(params, name="inverter"):
    return module(name, ports(params), units(params))


# LAYOUT
# The PMOS row is flipped, so that the gate tracks of both rows face each other. In the matched
# form both rows keep one track order, so that the straps of a side have one length.

STRAP_OFFSET = 410


def plans(params):
    from . import rows

    if params.matched:
        return {
            NMOS_ROW: rows.Row(channel=("VSS", "YA", "YB", "VSS"), gates=("VSS", "AA", "AB", "VSS")),
            PMOS_ROW: rows.Row(channel=("VDD", "YA", "YB", "VDD"), gates=("VDD", "AA", "AB", "VDD"), flipped=True),
        }
    return {
        NMOS_ROW: rows.Row(channel=("VSS", "Y"), gates=("A",)),
        PMOS_ROW: rows.Row(channel=("Y", "VDD"), gates=("A",), flipped=True),
    }


def straps(params):
    if params.matched:
        return {"AA": -STRAP_OFFSET, "AB": STRAP_OFFSET, "YA": -2 * STRAP_OFFSET, "YB": 2 * STRAP_OFFSET}
    return {"A": -STRAP_OFFSET // 2, "Y": STRAP_OFFSET // 2}


def layout(params, cell):
    from . import rows

    rows.place(cell, units(params), plans(params), ring=params.ring, labels=ports(params), straps_at=straps(params))
    return cell
