import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# SG13G2 LV MOS limits, in um
MIN_WIDTH = 0.15
MIN_LENGTH = 0.13
GRID = 0.005

# The kit's PCell draws no contacts on a finger under 0.3 um that is off the 10 nm grid.
CONTACT_WIDTH = 0.3
CONTACT_GRID = 0.01


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(*parts):
    return pdk_root().joinpath(KIT, *parts)


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    name: str
    model: str
    width: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    bulk: str
    row: int
    column: int
    dummy: bool = False

    @property
    def total_width(self):
        return self.width * self.fingers


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def check_mos(model, width, length, fingers, supported=PCELLS, part=""):
    part = f"{part} " if part else ""
    if model not in KIT_MODELS:
        raise ParameterError(f"model {model} is not a device of {KIT}")
    if model not in supported:
        raise ParameterError(f"model {model} has no layout generator here; use one of {', '.join(supported)}")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ParameterError(f"{part}fingers must be a whole number of at least 1, not {fingers!r}")
    if width < MIN_WIDTH - 1e-9:
        raise ParameterError(f"{part}finger width {width} um is under the kit's minimum of {MIN_WIDTH} um")
    if not on_grid(width, GRID):
        raise ParameterError(f"{part}finger width {width} um is off the {GRID * 1000:.0f} nm grid")
    if width < CONTACT_WIDTH and not on_grid(width, CONTACT_GRID):
        raise ParameterError(f"{part}finger width {width} um under {CONTACT_WIDTH} um must be on the 10 nm grid")
    if length < MIN_LENGTH - 1e-9:
        raise ParameterError(f"{part}length {length} um is under the kit's minimum of {MIN_LENGTH} um")
    if not on_grid(length, GRID):
        raise ParameterError(f"{part}length {length} um is off the {GRID * 1000:.0f} nm grid")


def check_halves(params):
    """The NMOS and PMOS halves of a primitive that sizes them apart, as nmos_* and pmos_* fields."""
    check_mos("sg13_lv_nmos", params.nmos_width, params.nmos_length, params.nmos_fingers, part="NMOS")
    check_mos("sg13_lv_pmos", params.pmos_width, params.pmos_length, params.pmos_fingers, part="PMOS")


def check_abba(name, count):
    if not isinstance(count, int) or isinstance(count, bool) or count < 2 or count % 2:
        raise ParameterError(f"{name} must be even and at least 2 to make ABBA, not {count!r}")


def check_flag(name, value):
    if not isinstance(value, bool):
        raise ParameterError(f"{name} must be True or False, not {value!r}")


def not_drawn(form):
    return ParameterError(f"the layout of {form} is not drawn yet; only its netlist is written")


# MATCHED ROWS

def abba_row(model, width, length, fingers, count, sides, bulk, row=0, prefix="", separated=False):
    """An ABBA row of count units a side between two dummies; sides maps A and B to (drain, gate, source).

    With separated, a dummy also stands between each two units of one side, so that every unit
    has one dummy and one unit of the other side beside it. A pair whose sources are common
    needs none, since only its drains differ, and those meet drain to drain."""
    found = []

    def unit(name, drain, gate, source, dummy=False):
        found.append(Unit(f"{prefix}{name}", model, width, length, fingers,
                          drain, gate, source, bulk, row=row, column=len(found), dummy=dummy))

    def dummy():
        unit(f"dummy{sum(u.dummy for u in found)}", bulk, bulk, bulk, dummy=True)

    dummy()
    numbers = {"A": 0, "B": 0}
    order = "ABBA" * (count // 2)
    for index, side in enumerate(order):
        if separated and index and order[index - 1] == side:
            dummy()
        unit(f"{side.lower()}{numbers[side]}", *sides[side])
        numbers[side] += 1
    dummy()
    return found


# NETLIST

def module(name, ports, units):
    import hdl21 as h
    from decimal import Decimal
    from hdl21.prefix import MICRO, Prefixed
    from ihp_hdl21 import IhpMosParams
    from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

    devices = {"sg13_lv_nmos": LV_NMOS, "sg13_lv_pmos": LV_PMOS}

    def micro(value):
        return Prefixed(number=Decimal(str(round(value, 4))), prefix=MICRO)

    # Every terminal must be a port, since no primitive has an inner net.
    for u in units:
        stray = {u.drain, u.gate, u.source, u.bulk} - set(ports)
        if stray:
            raise ValueError(f"unit {u.name} of {name} has nets {', '.join(sorted(stray))} that are not ports")

    cell = h.Module(name=name)
    nets = {port: cell.add(h.Port(name=port)) for port in ports}
    for u in units:
        device = devices[u.model](IhpMosParams(w=micro(u.total_width), l=micro(u.length), ng=u.fingers))
        cell.add(device(d=nets[u.drain], g=nets[u.gate], s=nets[u.source], b=nets[u.bulk]), name=u.name)
    return cell


SI_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SI_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


def si_number(text):
    match = SI_NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SI_SCALE[match.group(2)]


def spice_number(value_um):
    return f"{round(value_um, 4):g}u"
