import math
import os
import re
import subprocess
from pathlib import Path

from ..primitives.device import KIT, kit_path, pdk_root

TIMEOUT_S = 120

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def kit_ngspice():
    return kit_path("libs.tech", "ngspice")


# DECK ASSEMBLY

def assemble(deck_text, cell_netlist, process, temp, seed=None):
    """The bench deck with the kit's MOS corner, the cell netlist and the temperature after its title line."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError("the deck has no title line")
    library = kit_ngspice() / "models" / "cornerMOSlv.lib"
    added = [
        f".lib {library} mos_{process}",
        f".include {Path(cell_netlist).resolve()}",
        f".temp {temp}",
    ]
    # mismatch is drawn while the deck is parsed, so a setseed in the control section comes too late
    if seed is not None:
        added.append(f".option seed={seed}")
    return "\n".join([lines[0], *added, *lines[1:]]) + "\n"


# OUTPUT PARSING

def read_figures(output, names, counts=None):
    """Each named figure printed as "name = number", once or as often as counts gives (then a list)."""
    counts = counts or {}
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SimulationError("ngspice reported: " + "; ".join(errors))

    printed = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            printed.setdefault(match.group(1), []).append(match.group(2))

    figures = {}
    for name in names:
        texts = printed.get(name, [])
        expected = counts.get(name, 1)
        if len(texts) != expected:
            times = "once" if expected == 1 else f"{expected} times"
            raise SimulationError(f"{name} printed {len(texts)} times, expected {times}")
        values = [number(name, text) for text in texts]
        figures[name] = values[0] if expected == 1 else values
    return figures


def number(name, text):
    fields = text.split()
    if not fields:
        raise SimulationError(f"{name} has no value")
    if not NUMBER.fullmatch(fields[0]):
        raise SimulationError(f"{name} = {fields[0]!r} is not a number")
    value = float(fields[0])
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {fields[0]!r} is not finite")
    return value


# RUN

def simulate(deck_text, cell_netlist, folder, names, process="tt", temp=27, seed=None, counts=None,
             timeout=None):
    """Run one deck in batch ngspice, one thread, in a fresh folder, and return the named figures."""
    cell_netlist = Path(cell_netlist)
    if not cell_netlist.is_file():
        raise SimulationError(f"no cell netlist at {cell_netlist}")
    return run_deck(assemble(deck_text, cell_netlist, process, temp, seed), folder, names, counts, timeout)


def run_deck(text, folder, names, counts=None, timeout=None):
    """Run an assembled deck in batch ngspice, one thread, in a fresh folder, and return the named figures."""
    if not (kit_ngspice() / ".spiceinit").is_file():
        raise SimulationError(f"no .spiceinit in {kit_ngspice()}")
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise SimulationError(f"run folder {folder} is not empty")
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says; only its own option holds it to one
    spiceinit = (kit_ngspice() / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)

    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()))
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout or TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice did not run: {error}") from error

    output = result.stdout + "\n" + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {folder / 'run.log'}")
    return read_figures(output, names, counts)
