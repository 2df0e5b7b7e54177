import argparse
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .extracted import NetlistError, capacitors, net

PAIRS = (("DIP", "DIN"), ("LP", "LN"), ("OUTP1", "OUTN1"))

# BOUND
# The budget's capacitor step, and the part of the offset_systematic limit that one pair's wiring may take.
STEP_F = 0.1e-15
SECTION = "Offset per 0.1 fF"
SHARE = 3
LIMIT_SPEC = "offset_systematic"

# Three pairs at a third of the whole limit each could add up to all of it, so the pairs share the
# half of the limit that is left for capacitance, and the resistive share keeps the rest (design review R15).
CAPACITANCE_PART = 0.5

SHIFT_HEADER = re.compile(r"^shift at (\d+(?:\.\d+)?) V \(mV\)$")
SHIFT = re.compile(r"^[-+]?\d+(?:\.\d+)?$")
BELOW = re.compile(r"^below (\d+(?:\.\d+)?)$")


class BudgetError(ValueError):
    pass


class LimitsError(ValueError):
    pass


# NETLIST

def coupling(path):
    pairs = defaultdict(float)
    for first, second, value in capacitors(path):
        first, second = net(first), net(second)
        if first != second:
            pairs[tuple(sorted((first, second)))] += value
    if not pairs:
        raise NetlistError(f"{path}: no capacitor between two nets")
    return dict(pairs)


def totals(pairs):
    found = defaultdict(float)
    for (first, second), value in pairs.items():
        found[first] += value
        found[second] += value
    return dict(found)


def total(found, name, path):
    # Magic writes inner nets in lower case and keeps the case of the ports.
    matches = sorted(key for key in found if key.casefold() == name.casefold())
    if not matches:
        raise NetlistError(f"{path}: net {name} has no capacitance")
    if len(matches) > 1:
        raise NetlistError(f"{path}: net {name} matches {', '.join(matches)}")
    return found[matches[0]]


def balance(path, nets):
    found = totals(coupling(path))
    rows = []
    for first, second in nets:
        one, two = total(found, first, path), total(found, second, path)
        difference = one - two
        larger = first if difference > 0 else second
        rows.append((first, second, one, two, difference, larger))
    return rows


# BUDGET

def section(lines, title, path):
    starts = [index for index, line in enumerate(lines) if line.strip() == f"## {title}"]
    if len(starts) != 1:
        raise BudgetError(f"{path}: section {title!r} appears {len(starts)} times, not once")
    end = next((index for index in range(starts[0] + 1, len(lines)) if lines[index].startswith("#")), len(lines))
    return lines[starts[0] + 1:end]


def table(lines, path):
    rows, blocks, inside = [], 0, False
    for line in lines:
        if line.startswith("|"):
            blocks += not inside
            inside = True
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        else:
            inside = False
    if blocks != 1:
        raise BudgetError(f"{path}: section {SECTION!r} holds {blocks} tables, not one")
    if len(rows) < 3 or not all(set(cell) <= set("-: ") and cell for cell in rows[1]):
        raise BudgetError(f"{path}: the table of {SECTION!r} has no header, rule and rows")
    return rows[0], rows[2:]


def shift(text, node, path):
    """Offset shift in mV for 0.1 fF, or None with the resolution where the study found it below."""
    if SHIFT.match(text):
        value = float(text)
        if value == 0:
            raise BudgetError(f"{path}: {node} has a shift of {text} that is not marked as below the resolution")
        return value, None
    below = BELOW.match(text)
    if below:
        return None, float(below.group(1))
    raise BudgetError(f"{path}: {node} has an unreadable shift {text!r}")


def read_budget(path, nodes):
    """Per node, the shift at each Vicm (None below the resolution), and the resolution the study printed."""
    lines = Path(path).read_text().splitlines()
    header, rows = table(section(lines, SECTION, path), path)
    if header[0] != "node":
        raise BudgetError(f"{path}: the table of {SECTION!r} begins with {header[0]!r}, not node")
    vicms = []
    for cell in header[1:]:
        match = SHIFT_HEADER.match(cell)
        if not match:
            raise BudgetError(f"{path}: unreadable column {cell!r} in {SECTION!r}")
        vicms.append(float(match.group(1)))
    if not vicms:
        raise BudgetError(f"{path}: the table of {SECTION!r} has no shift column")

    found, resolution = {}, 0.0
    for row in rows:
        if len(row) != len(header):
            raise BudgetError(f"{path}: row {' | '.join(row)} has {len(row)} cells, not {len(header)}")
        node = row[0].casefold()
        if node in found:
            raise BudgetError(f"{path}: node {row[0]} appears twice in {SECTION!r}")
        found[node] = {}
        for vicm, cell in zip(vicms, row[1:]):
            value, below = shift(cell, row[0], path)
            found[node][vicm] = value
            resolution = max(resolution, below or 0.0)

    missing = [name for name in nodes if name.casefold() not in found]
    if missing:
        raise BudgetError(f"{path}: {SECTION!r} has no row for {', '.join(missing)}")
    return {name: found[name.casefold()] for name in nodes}, resolution


# LIMITS

def read_limit(path):
    """The offset_systematic limit in mV as a magnitude, and the Vicm values it is held at."""
    with open(path, "rb") as source:
        data = tomllib.load(source)
    rows = [spec for spec in data.get("spec", []) if spec.get("name") == LIMIT_SPEC]
    if len(rows) != 1:
        raise LimitsError(f"{path}: [[spec]] {LIMIT_SPEC} appears {len(rows)} times, not once")
    spec = rows[0]
    if spec.get("unit") != "mV":
        raise LimitsError(f"{path}: {LIMIT_SPEC} is in {spec.get('unit')!r}, not mV")
    if "max" not in spec:
        raise LimitsError(f"{path}: {LIMIT_SPEC} has no max")

    # a lopsided row is held at its tighter side
    sides = []
    for key, sign in (("max", 1), ("min", -1)):
        if key not in spec:
            continue
        value = spec[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or sign * value <= 0:
            raise LimitsError(f"{path}: {LIMIT_SPEC} has {key} = {value!r}")
        sides.append(sign * value)

    at = spec.get("at", {})
    vicms = at.get("vicm", []) if isinstance(at, dict) else None
    if not isinstance(vicms, list) or not all(isinstance(value, (int, float)) for value in vicms):
        raise LimitsError(f"{path}: {LIMIT_SPEC} has an unreadable at {at!r}")
    return float(min(sides)), [float(value) for value in vicms]


# CHECK

@dataclass
class Row:
    first: str
    second: str
    one: float
    two: float
    difference: float
    larger: str
    shift_mv: float | None
    bound: float | None
    offset_mv: float | None
    passed: bool | None


def pair_row(entry, shifts, limit_mv):
    first, second, one, two, difference, larger = entry
    magnitudes = [abs(value) for name in (first, second) for value in shifts[name].values() if value is not None]
    if not magnitudes:
        return Row(first, second, one, two, difference, larger, None, None, None, None)
    worst = max(magnitudes)
    bound = limit_mv * CAPACITANCE_PART / SHARE / worst * STEP_F
    return Row(first, second, one, two, difference, larger, worst, bound,
               abs(difference) / STEP_F * worst, abs(difference) <= bound)


def check(netlist, budget, limits, pairs=PAIRS):
    limit_mv, vicms = read_limit(limits)
    nodes = [name for pair in pairs for name in pair]
    shifts, resolution = read_budget(budget, nodes)
    for name in nodes:
        absent = [vicm for vicm in vicms if not any(abs(vicm - key) < 1e-9 for key in shifts[name])]
        if absent:
            raise BudgetError(f"{budget}: {SECTION!r} gives no shift at Vicm {absent} where {LIMIT_SPEC} holds")
    rows = [pair_row(entry, shifts, limit_mv) for entry in balance(netlist, pairs)]
    return rows, limit_mv, resolution


def verdict(row, resolution):
    if row.passed is None:
        return f"no bound, every shift of {row.first} and {row.second} is below {resolution:.3f} mV"
    return "pass" if row.passed else "fail, past the bound"


def print_check(rows, limit_mv, resolution):
    print("| pair | first (fF) | second (fF) | difference (fF) | larger | bound (fF) | offset (mV) | verdict |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        if row.bound is None:
            bound = "no bound"
            offset = f"below {abs(row.difference) / STEP_F * resolution:.3f}"
        else:
            bound, offset = f"{row.bound * 1e15:.3f}", f"{row.offset_mv:.3f}"
        larger = row.larger if row.difference else "neither"
        print(f"| {row.first}, {row.second} | {row.one * 1e15:.3f} | {row.two * 1e15:.3f} "
              f"| {row.difference * 1e15:+.3f} | {larger} | {bound} | {offset} | {verdict(row, resolution)} |")
    print()
    left = limit_mv * CAPACITANCE_PART
    print(f"Each bound holds the pair's offset under a third of the {left:g} mV that the {LIMIT_SPEC} limit of "
          f"{limit_mv:g} mV leaves for capacitance, {left / SHARE:.3f} mV, at the larger shift per 0.1 fF "
          f"of its two nodes.")


def print_listing(path, pairs):
    print("| nets | first fF | second fF | difference fF | larger |")
    print("|---|---|---|---|---|")
    for first, second, one, two, difference, larger in balance(path, pairs):
        print(f"| {first}, {second} | {one * 1e15:.3f} | {two * 1e15:.3f} | {difference * 1e15:+.3f} | {larger} |")


# COMMAND LINE

def pair(text):
    names = text.split(":")
    if len(names) != 2 or not all(names):
        raise argparse.ArgumentTypeError(f"a pair is two net names as A:B, not {text!r}")
    return tuple(names)


def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python -m kazprim.checks.capacitance",
        description="Total capacitance of net pairs in an extracted netlist, or with --budget and --limits "
                    "the capacitance balance check of the pairs given, by default DIP and DIN, LP and LN, "
                    "OUTP1 and OUTN1.")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="*", type=pair, metavar="A:B", help="net pairs to list")
    parser.add_argument("--budget", help="the offset budget report")
    parser.add_argument("--limits", help=f"the limits file with the {LIMIT_SPEC} row")
    options = parser.parse_args(arguments)

    if options.budget or options.limits:
        if not (options.budget and options.limits):
            parser.error("the check needs both --budget and --limits")
        rows, limit_mv, resolution = check(options.netlist, options.budget, options.limits,
                                           tuple(options.pairs) or PAIRS)
        print_check(rows, limit_mv, resolution)
        return 0 if all(row.passed is not False for row in rows) else 1

    if not options.pairs:
        parser.error("give net pairs as A:B, or --budget and --limits")
    print_listing(options.netlist, options.pairs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NetlistError, BudgetError, LimitsError, OSError, ValueError) as error:
        print(f"capacitance: {error}", file=sys.stderr)
        sys.exit(1)
