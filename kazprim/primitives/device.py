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


def check_mos(model, width, length, fingers, supported=PCELLS):
    if model not in KIT_MODELS:
        raise ParameterError(f"model {model} is not a device of {KIT}")
    if model not in supported:
        raise ParameterError(f"model {model} has no layout generator here; use one of {', '.join(supported)}")
    if not isinstance(fingers, int) or fingers < 1:
        raise ParameterError(f"fingers must be a whole number of at least 1, not {fingers!r}")
    if width < MIN_WIDTH - 1e-9:
        raise ParameterError(f"finger width {width} um is under the kit's minimum of {MIN_WIDTH} um")
    if not on_grid(width, GRID):
        raise ParameterError(f"finger width {width} um is off the {GRID * 1000:.0f} nm grid")
    if width < CONTACT_WIDTH and not on_grid(width, CONTACT_GRID):
        raise ParameterError(f"finger width {width} um under {CONTACT_WIDTH} um must be on the 10 nm grid")
    if length < MIN_LENGTH - 1e-9:
        raise ParameterError(f"length {length} um is under the kit's minimum of {MIN_LENGTH} um")
    if not on_grid(length, GRID):
        raise ParameterError(f"length {length} um is off the {GRID * 1000:.0f} nm grid")


SI_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SI_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$")


def si_number(text):
    match = SI_NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SI_SCALE[match.group(2)]


def spice_number(value_um):
    return f"{round(value_um, 4):g}u"
