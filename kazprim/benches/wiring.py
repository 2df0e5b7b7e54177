import math
import os
import sys
from pathlib import Path

from ..checks.extracted import NetlistError
from ..study.crossings import scaled_wiring
from ..study.extraction_spread import StudyError
from .spice import SimulationError, run_deck

BENCHES = Path(__file__).resolve().parent

# Each bench that runs with scaled wiring, with the figure it prints and how often.
FIGURES = {"delay_continuous": ("delay_ns", 16)}


class BenchError(RuntimeError):
    pass


# SETTINGS FROM SIGNOFF

def setting(environment, name):
    value = environment.get(f"SIGNOFF_{name}", "").strip()
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def factor_of(text):
    try:
        factor = float(text)
    except ValueError as error:
        raise BenchError(f"the wiring factor {text!r} is not a number") from error
    if not math.isfinite(factor) or factor <= 0:
        raise BenchError(f"the wiring factor {text!r} is not a positive number")
    return factor


def existing(text):
    path = Path(text)
    if not path.is_file():
        raise BenchError(f"no file at {path}")
    return path


# DECK

def deck(bench, header, netlist):
    """The project's bench with signoff's header (models, temperature, parameters) and the scaled cells."""
    title, rest = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run(bench, environment):
    folder = Path(setting(environment, "DIR"))
    factor = factor_of(setting(environment, "WIRING"))
    header = existing(setting(environment, "HEADER"))
    netlist = existing(setting(environment, "NETLIST"))

    scaled = folder / "scaled.spice"
    scaled.write_text(scaled_wiring(netlist.read_text(), factor, str(netlist)))
    name, count = FIGURES[bench]
    values = run_deck(deck(bench, header, scaled), folder / "run", [name], {name: count})[name]
    return name, values if count > 1 else [values]


def main(arguments, environment=os.environ):
    if len(arguments) != 1 or arguments[0] not in FIGURES:
        print(f"usage: python -m kazprim.benches.wiring {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    try:
        name, values = run(arguments[0], environment)
    except (BenchError, SimulationError, NetlistError, StudyError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for value in values:
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
