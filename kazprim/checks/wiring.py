import argparse
import math
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .extracted import NetlistError, capacitors, net, nodes

PENDING_PREFIX = "kazprim:check:wiring_budget:"
CLASS_KEYS = {"name", "nets", "budget_ff"}


class BudgetError(ValueError):
    pass


class PendingError(ValueError):
    pass


# NETLIST

def wiring(path):
    """Each net's capacitance in farads by its upper-case name, with every net of the netlist present."""
    sums, count = defaultdict(float), 0
    for first, second, value in capacitors(path):
        count += 1
        one, two = net(first).upper(), net(second).upper()

        # a capacitor between two pieces of one net does not load it
        if one != two:
            sums[one] += value
            sums[two] += value
    if not count:
        raise NetlistError(f"{path}: no capacitor line")

    for node in nodes(path):
        sums.setdefault(net(node).upper(), 0.0)
    return dict(sums)


# BUDGET TABLE

@dataclass(frozen=True)
class Table:
    budgets: dict
    unbudgeted: dict


def read_table(path):
    """Each budgeted net with its class and budget in farads, and each unbudgeted net with its reason."""
    try:
        with open(path, "rb") as source:
            data = tomllib.load(source)
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: {error}") from error
    unknown = sorted(set(data) - {"class", "unbudgeted"})
    if unknown:
        raise BudgetError(f"{path}: unknown key {', '.join(unknown)}")
    classes = data.get("class")
    if not isinstance(classes, list) or not classes:
        raise BudgetError(f"{path}: no [[class]] of budgeted nets")

    owners = {}

    def claim(name, owner):
        if not isinstance(name, str) or not name.strip():
            raise BudgetError(f"{path}: {owner} names the net {name!r}")
        key = name.upper()
        if key in owners:
            raise BudgetError(f"{path}: net {key} appears twice, in {owners[key]} and in {owner}")
        owners[key] = owner
        return key

    budgets = {}
    for entry in classes:
        if not isinstance(entry, dict) or set(entry) != CLASS_KEYS:
            raise BudgetError(f"{path}: a [[class]] holds {sorted(entry)}, not budget_ff, name and nets")
        name, nets, budget = entry["name"], entry["nets"], entry["budget_ff"]
        if not isinstance(name, str) or not name.strip():
            raise BudgetError(f"{path}: a [[class]] has the name {name!r}")
        if not isinstance(nets, list) or not nets:
            raise BudgetError(f"{path}: class {name!r} has no list of nets")
        if isinstance(budget, bool) or not isinstance(budget, (int, float)) or not 0 < budget < math.inf:
            raise BudgetError(f"{path}: class {name!r} has budget_ff = {budget!r}")
        for item in nets:
            budgets[claim(item, f"class {name!r}")] = (name, budget * 1e-15)

    unbudgeted = data.get("unbudgeted", {})
    if not isinstance(unbudgeted, dict):
        raise BudgetError(f"{path}: unbudgeted is not a table of nets and reasons")
    reasons = {}
    for item, reason in unbudgeted.items():
        if not isinstance(reason, str) or not reason.strip():
            raise BudgetError(f"{path}: unbudgeted net {item} has no reason")
        reasons[claim(item, "[unbudgeted]")] = reason
    return Table(budgets, reasons)


# PENDING ROWS

def read_pending(path):
    """The nets of the rows kazprim:check:wiring_budget:NET. The bare row names no net and is left out."""
    found = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith(PENDING_PREFIX):
            continue
        name = fields[0][len(PENDING_PREFIX):]
        if name in found:
            raise PendingError(f"{path}: row {fields[0]} appears twice")
        found.append(name)
    return found


# CHECK

@dataclass
class Row:
    net: str
    farads: float | None
    budget: float | None
    verdict: str
    failed: bool


def judge(sums, table, pending):
    rows = []
    for name, (_, budget) in table.budgets.items():
        if name not in sums:
            rows.append(Row(name, None, budget, "absent from the netlist", True))
            continue
        over = sums[name] > budget
        if over:
            verdict, failed = ("open", False) if name in pending else ("over", True)
        else:
            verdict, failed = ("pass, drop its pending row", True) if name in pending else ("pass", False)
        rows.append(Row(name, sums[name], budget, verdict, failed))

    for name, reason in table.unbudgeted.items():
        if name not in sums:
            rows.append(Row(name, None, None, "absent from the netlist", True))
        else:
            rows.append(Row(name, sums[name], None, f"no budget, {reason}", False))

    for name in sorted(set(sums) - set(table.budgets) - set(table.unbudgeted)):
        rows.append(Row(name, sums[name], None, "not in the table", True))

    # a row that names no budgeted net, such as one in lower case, would leave nothing open
    strays = [name for name in pending if name not in table.budgets]
    return rows, strays


def check(netlist, budget, pending=None):
    table = read_table(budget)
    listed = read_pending(pending) if pending else []
    return judge(wiring(netlist), table, listed)


def print_check(rows, strays, pending):
    print("| net | wiring (fF) | budget (fF) | margin (fF) | verdict |")
    print("|---|---|---|---|---|")
    for row in rows:
        wired = "absent" if row.farads is None else f"{row.farads * 1e15:.3f}"
        budget = "none" if row.budget is None else f"{row.budget * 1e15:g}"
        if row.farads is None or row.budget is None:
            margin = "none"
        else:
            margin = f"{(row.budget - row.farads) * 1e15:+.3f}"
        print(f"| {row.net} | {wired} | {budget} | {margin} | {row.verdict} |")
    print()

    budgeted = [row for row in rows if row.budget is not None]
    counts = {verdict: sum(row.verdict == verdict for row in budgeted) for verdict in ("pass", "open", "over")}
    print(f"Each net's wiring is the sum of its capacitors over all its resistor pieces, with a coupling "
          f"capacitor counted on both of its nets. Of the {len(budgeted)} budgeted nets, {counts['pass']} pass, "
          f"{counts['open']} are open in {pending or 'no pending file'} and {counts['over']} are over their budget.")
    for name in strays:
        print(f"The pending row {PENDING_PREFIX}{name} names no budgeted net of the table.")


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python -m kazprim.checks.wiring",
        description="Each net's wiring capacitance in an extracted netlist against the wiring budget table.")
    parser.add_argument("netlist")
    parser.add_argument("--budget", required=True, help="the wiring budget table")
    parser.add_argument("--pending", help=f"the pending file, whose rows {PENDING_PREFIX}NET leave a net open")
    options = parser.parse_args(arguments)

    rows, strays = check(options.netlist, options.budget, options.pending)
    print_check(rows, strays, options.pending)
    return 1 if strays or any(row.failed for row in rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (NetlistError, BudgetError, PendingError, OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        sys.exit(1)
