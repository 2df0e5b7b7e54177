import csv
import hashlib
import json
import math
import re
import statistics
import sys
import time
from dataclasses import replace
from pathlib import Path

from ..benches.spice import TIMEOUT_S, SimulationError, simulate
from ..checks.extracted import NetlistError
from . import extraction_spread as spread
from . import netlist_edit, offset_budget, saved
from .offset_budget import ROOT, cell_for, commit, search_deck

RUN = ROOT / "doc" / "conventional.json"
PLOT = ROOT / "doc" / "conventional_sweep.png"
FOLDER = ROOT / "build" / "conventional_study"
WORKERS = 2

# DESIGNS
# Each design's cell, its signoff configuration and its extracted netlist.
DESIGNS = {
    "boosted": ("boosted_comparator", "comparator"),
    "conventional": ("conventional_comparator", "conventional"),
}
BENCH_CELL = "boosted_comparator"

# SUPPLY SWEEP
# Vicm = VDD, the thesis's condition at 0.6 V (section 3.2, figure 3.4), which the specification's
# upper Vicm meets at 0.9 V.
SWEEP_VDD = (0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9)
SWEEP_CORNERS = (("tt", 27), ("ss", 0))
DELAY_COMPARE_NS = 20.0
RATES_GHZ = (0.04, 0.05, 0.063, 0.08, 0.1, 0.125, 0.16, 0.2, 0.25, 0.315, 0.4, 0.5, 0.63, 0.8, 1.0)
PATTERN_CYCLES = 16
PATTERN_SECONDS_PER_NS = 2.0

# OFFSET SPLIT
# Thesis equation 3.20 and table 3.7: the first stage is the tail, the input pair and its reset.
FIRST_STAGE = ("mt", "mi", "mr")
SPLIT_VICM = 0.6
SAMPLES = 40
SEARCH_STEPS = 10
SEARCH_SPAN_MV = 64.0

# OFFSET PER 0.1 FF
# The conventional block's own sensitivities for the capacitance balance check, on the schematic
# with the wiring budgets of the nets that it shares with the boosted block, nominal models at tt.
NODES = ("DIP", "DIN", "LP", "LN")
NODE_VICM = (0.6, 0.9)
NODE_STEPS = offset_budget.SEARCH_STEPS
NODE_SPAN_MV = offset_budget.SEARCH_SPAN_MV
NODE_RESOLUTION_MV = 2 * NODE_SPAN_MV / 2 ** NODE_STEPS

# ENERGY AND FIGURE OF MERIT
# Thesis table 3.6: speed x (VDD / sigma)^2 / power, with the power at the highest rate.
MERIT_VDD = (0.9, 0.81)
MERIT_VICM = 0.6


class StudyError(RuntimeError):
    pass


# SIGNOFF RUNS
# Each signoff run leaves spec/values.csv in its folder: a row, where it was taken, value, unit and netlist.

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def signoff_rows(path):
    """Every row's values of one signoff run, as {row: [(where, value, unit), ...]}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"no signoff values at {path}: {error}") from error
    records = list(csv.reader(lines))
    if not records or records[0] != VALUES_HEADER:
        raise StudyError(f"{path} does not begin with {','.join(VALUES_HEADER)}")
    rows = {}
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise StudyError(f"{path} line {number} has {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, _ = record
        try:
            value = float(text)
        except ValueError as error:
            raise StudyError(f"{path} line {number}: row {row} at {where} has no number ({text!r})") from error
        if not math.isfinite(value):
            raise StudyError(f"{path} line {number}: row {row} at {where} is not finite")
        rows.setdefault(row, []).append((where, value, unit))
    if not rows:
        raise StudyError(f"{path} holds no row")
    return rows


# DECKS
# The comparator's own benches with the design's cell in place, and with their clock stretched or
# sped up by editing the lines that set it, each of which must be found once.

def with_cell(text, cell):
    found, count = re.subn(rf"^(xdut\s.*\s){BENCH_CELL}\s*$", rf"\g<1>{cell}", text, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"the deck instantiates {BENCH_CELL} {count} times, expected once")
    return found


def edited(text, edits):
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise StudyError(f"the deck holds {count} lines matching {pattern!r}, expected one")
    return text


def ns(value):
    return f"{value:.4f}n"


def delay_deck(cell, vdd, vicm, compare_ns=DELAY_COMPARE_NS):
    """The delay bench with a compare phase of compare_ns, so that a slow decision still lands in it."""
    period = 2 * (compare_ns + 0.03)
    text = offset_budget.deck("delay", vicm, vdd)
    text = edited(text, [
        (r"^vclk clk 0 pulse\(.*\)$", f"vclk clk 0 pulse(0 {{vdd}} 1n 30p 30p {ns(compare_ns - 0.03)} {ns(period)})"),
        (r"^  tran 10p \S+$", f"  tran 10p {ns(1 + compare_ns + 0.5)}"),
    ])
    return with_cell(text, cell)


def pattern_deck(cell, vdd, vicm, rate_ghz):
    """The pattern bench at rate_ghz: the same 16 decisions, inputs switched a quarter period into
    each reset phase, each decision read 100 ps before CLK starts to fall."""
    period = 1 / rate_ghz
    high = period / 2 - 0.03
    switch = 1 + period / 2 + period / 4
    text = offset_budget.deck("pattern", vicm, vdd)
    text = edited(text, [
        (r"^vclk clk 0 pulse\(.*\)$", f"vclk clk 0 pulse(0 {{vdd}} 1n 30p 30p {ns(high)} {ns(period)})"),
        (r"^vdp inp cm pulse\(.*\)$", f"vdp inp cm pulse(0.5m -0.5m {ns(switch)} 30p 30p {ns(period - 0.03)} "
                                      f"{ns(2 * period)})"),
        (r"^vdn cm inn pulse\(.*\)$", f"vdn cm inn pulse(0.5m -0.5m {ns(switch)} 30p 30p {ns(period - 0.03)} "
                                      f"{ns(2 * period)})"),
        (r"^tran 10p \S+$", f"tran 10p {ns(1 + (PATTERN_CYCLES + 0.5) * period)}"),
        (r"^let sample = \S+$", f"let sample = {ns(1 + 0.03 + high - 0.1)}"),
        (r"^let period = \S+$", f"let period = {ns(period)}"),
    ])
    return with_cell(text, cell)


# SEARCHES

def highest_rate(passed):
    """The highest rate that scored every decision, from {rate: passed}; None where none did."""
    found = [rate for rate, ok in passed.items() if ok]
    return max(found) if found else None


def bisect_rates(run, rates=RATES_GHZ):
    """The highest passing rate of a sorted list, by bisection on run(rate) -> bool. It takes the
    pass and fail to be monotonic in the rate; the rates it ran are returned with it."""
    rates = sorted(rates)
    passed = {}
    low, high = 0, len(rates) - 1
    while low <= high:
        middle = (low + high) // 2
        passed[rates[middle]] = run(rates[middle])
        if passed[rates[middle]]:
            low = middle + 1
        else:
            high = middle - 1
    return highest_rate(passed), passed


# MISMATCH ON ONE PART
# The kit's mismatch is drawn per instance, and mm_ok = 0 holds an instance at its nominal.

def part_keys(params, flat):
    """The part of each matching key of the schematic, the first stage or the latch."""
    schematic = spread.schematic_devices(params, flat)
    found = {}
    for key, (_, roles) in schematic.keys.items():
        parts = {"first stage" if role[0] in FIRST_STAGE else "latch" for role in roles}
        if len(parts) != 1:
            raise StudyError(f"devices of both parts share the key {key}")
        found[key] = parts.pop()
    return schematic, found


def with_mismatch_on(text, part, params, flat, path="extracted netlist"):
    """The extracted netlist with mismatch left on the devices of one part only."""
    netlist = spread.parse(text, path)
    schematic, parts = part_keys(params, flat)
    spread.match(netlist, schematic)
    keys = spread.device_keys(netlist)
    devices = []
    for device in netlist.devices:
        if parts[keys[device.name]] != part:
            device = replace(device, rest=(*device.rest, "mm_ok=0"))
        devices.append(device)
    return replace(netlist, devices=devices).text()


def squares_gap(total, first, latch):
    """sigma_total^2 - (sigma_first^2 + sigma_latch^2) in mV^2, with its standard error for
    independent sample sets: a variance from n samples has a standard error of s^2 sqrt(2 / (n - 1))."""
    variances = {name: statistics.stdev(values) ** 2 for name, values in
                 (("total", total), ("first", first), ("latch", latch))}
    error = math.sqrt(sum((variances[name] * math.sqrt(2 / (len(values) - 1))) ** 2
                          for name, values in (("total", total), ("first", first), ("latch", latch))))
    return variances["total"] - variances["first"] - variances["latch"], error


def merit(rate_ghz, vdd_mv, sigma_mv, energy_fj):
    """Thesis table 3.6: speed x (VDD / sigma)^2 / power, in GHz per uW, with the power of one
    decision a period at the rate (fJ x GHz = uW)."""
    power_uw = energy_fj * rate_ghz
    return rate_ghz * (vdd_mv / sigma_mv) ** 2 / power_uw, power_uw


# RUNS

def extracted(cell, target="make compare"):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise StudyError(f"no extracted netlist at {path}; {target} extracts it first")
    return path.read_text()


def run_figure(runner, text, deck, tag, figure, process="tt", temp=27, seed=None, count=1, timeout=None):
    folder, cell = cell_for(runner, tag, text)
    found = simulate(deck, cell, folder, [figure], process=process, temp=temp, seed=seed, counts={figure: count},
                     timeout=timeout)
    return found[figure]


def pattern_timeout(rate_ghz):
    """A slow rate's 16 periods run long on an extracted netlist, so its time-out grows with them."""
    return TIMEOUT_S + PATTERN_SECONDS_PER_NS * (PATTERN_CYCLES + 1.5) / rate_ghz


def sweep_point(runner, design, text, corner, vdd, vicm):
    cell = DESIGNS[design][0]
    process, temp = corner
    tag = f"{design}_{process}_{vdd}_{vicm}"
    delays = run_figure(runner, text, delay_deck(cell, vdd, vicm), f"delay_{tag}", "delay_ns", process, temp,
                        count=2)

    def passes(rate):
        correct = run_figure(runner, text, pattern_deck(cell, vdd, vicm, rate), f"pattern_{tag}_{rate}", "correct",
                             process, temp, timeout=pattern_timeout(rate))
        return correct >= PATTERN_CYCLES

    rate, passed = bisect_rates(passes)
    return {"design": design, "corner": process, "vdd": vdd, "vicm": vicm, "delay_ns": delays, "rate_ghz": rate,
            "rates_run": {f"{key:g}": value for key, value in sorted(passed.items())}}


def search(runner, design, text, tag, seed, vdd=0.9, vicm=SPLIT_VICM):
    deck = with_cell(search_deck(vicm, SEARCH_STEPS, SEARCH_SPAN_MV, vdd), DESIGNS[design][0])
    found = run_figure(runner, text, deck, tag, "vos_mv", process="tt_mismatch", seed=seed)
    return spread.inside_span(found, tag, SEARCH_SPAN_MV, SEARCH_STEPS)


def schematic_text(params):
    import io

    import hdl21 as h

    from ..blocks import conventional

    out = io.StringIO()
    h.netlist(conventional.netlist(params, DESIGNS["conventional"][0]), out, fmt="spice")
    return out.getvalue()


def loaded_schematic(params, flat):
    """The conventional schematic with a capacitor of each shared net's wiring budget."""
    nets = {net for _, terminals in flat(params).values() for net in terminals.values()}
    budget = {net: value for net, value in offset_budget.budget_nets().items() if net in nets}
    return offset_budget.with_capacitors(schematic_text(params), budget, DESIGNS["conventional"][0])


def node_shifts(runner, params, flat):
    """Offset shift in mV for 0.1 fF from each node to VSS at each Vicm, None below the resolution."""
    cell = DESIGNS["conventional"][0]
    text = loaded_schematic(params, flat)
    netlists = {node: netlist_edit.add_capacitor(text, cell, node, "VSS", offset_budget.EXTRA_CAPACITANCE)
                for node in NODES}
    jobs, keys = [], []
    for vicm in NODE_VICM:
        deck = with_cell(search_deck(vicm, NODE_STEPS, NODE_SPAN_MV), cell)
        for node, netlist in (("nominal", text), *netlists.items()):
            keys.append((vicm, node))
            jobs.append(lambda n=netlist, d=deck, t=f"node_{node}_{vicm}": run_figure(runner, n, d, t, "vos_mv"))
    found = dict(zip(keys, spread.all_runs(runner, jobs)))
    shifts = {}
    for node in NODES:
        shifts[node] = {}
        for vicm in NODE_VICM:
            shift = found[vicm, node] - found[vicm, "nominal"]
            shifts[node][f"{vicm:g}"] = shift if abs(shift) >= NODE_RESOLUTION_MV else None
    return shifts


def blocks():
    from ..blocks import comparator, conventional

    boosted = comparator.BoostedComparator()
    return {"boosted": (boosted, comparator.flat_devices),
            "conventional": (conventional.from_boosted(boosted), conventional.flat_devices)}


def study(runner, log=print):
    started = time.monotonic()
    texts = {design: extracted(cell) for design, (cell, _) in DESIGNS.items()}
    params = blocks()
    variants = {}
    for design, text in texts.items():
        block, flat = params[design]
        variants[design] = {"total": text,
                            "first stage": with_mismatch_on(text, "first stage", block, flat, DESIGNS[design][0]),
                            "latch": with_mismatch_on(text, "latch", block, flat, DESIGNS[design][0])}

    # SWEEP AND RATES
    points = [(design, corner, vdd, vdd) for design in DESIGNS for corner in SWEEP_CORNERS for vdd in SWEEP_VDD]
    points += [(design, SWEEP_CORNERS[0], vdd, MERIT_VICM) for design in DESIGNS for vdd in MERIT_VDD]
    jobs = [lambda p=point: sweep_point(runner, p[0], texts[p[0]], *p[1:]) for point in points]

    # OFFSET SPLIT AND MERIT
    keys = []
    for design in DESIGNS:
        for part in ("total", "first stage", "latch"):
            for seed in range(1, SAMPLES + 1):
                keys.append(("split", design, part, seed))
                jobs.append(lambda d=design, p=part, s=seed: search(
                    runner, d, variants[d][p], f"split_{d}_{p.replace(' ', '_')}_{s}", s))
        for seed in range(1, SAMPLES + 1):
            keys.append(("low", design, MERIT_VDD[1], seed))
            jobs.append(lambda d=design, s=seed: search(runner, d, texts[d], f"low_{d}_{s}", s, vdd=MERIT_VDD[1]))
        for vdd in MERIT_VDD:
            keys.append(("energy", design, vdd, None))
            jobs.append(lambda d=design, v=vdd: run_figure(
                runner, texts[d], with_cell(offset_budget.deck("energy", MERIT_VICM, v), DESIGNS[d][0]),
                f"energy_{d}_{v}", "energy_fj"))
    sweep_count = len(jobs) - len(keys)
    log(f"{len(jobs)} jobs, {runner.workers} at once")
    results = spread.all_runs(runner, jobs)
    shifts = node_shifts(runner, *params["conventional"])

    sweep = results[:sweep_count]
    split = {design: {part: [] for part in ("total", "first stage", "latch")} for design in DESIGNS}
    low = {design: [] for design in DESIGNS}
    energy = {design: {} for design in DESIGNS}
    for key, value in zip(keys, results[sweep_count:]):
        kind, design, what, _ = key
        if kind == "split":
            split[design][what].append(value)
        elif kind == "low":
            low[design].append(value)
        else:
            energy[design][f"{what:g}"] = value
    return {
        "generated_by": "kazprim/study/conventional.py",
        "commit": commit(),
        "workers": runner.workers,
        "sweep": sweep,
        "split": split,
        "low_supply_offset": low,
        "energy_fj": energy,
        "node_shifts_mv": shifts,
        "minutes": round((time.monotonic() - started) / 60, 1),
    }


# ANALYSIS

def decided(delay_ns, compare_ns=DELAY_COMPARE_NS):
    return delay_ns < compare_ns - 0.03 - 0.001


def sweep_rows(run, design, corner, vicm=None):
    rows = [row for row in run["sweep"] if row["design"] == design and row["corner"] == corner
            and (row["vicm"] == row["vdd"] if vicm is None else row["vicm"] == vicm)]
    return sorted(rows, key=lambda row: row["vdd"])


def worst_delay(row):
    """The slower of the two signs, or None where either made no decision in the compare phase."""
    return max(row["delay_ns"]) if all(decided(value) for value in row["delay_ns"]) else None


def advantage_from(run, corner):
    """The highest VDD at or below which the boosted latch runs faster than the conventional one at
    every lower step of the sweep, by the highest rate; None where it never does at the lowest."""
    boosted = {row["vdd"]: row["rate_ghz"] or 0.0 for row in sweep_rows(run, "boosted", corner)}
    conventional = {row["vdd"]: row["rate_ghz"] or 0.0 for row in sweep_rows(run, "conventional", corner)}
    found = None
    for vdd in sorted(boosted):
        if boosted[vdd] > conventional[vdd]:
            found = vdd
        else:
            break
    return found


def sigmas(run, design):
    return {part: statistics.stdev(values) for part, values in run["split"][design].items()}


def merit_rows(run):
    rows = []
    for design in DESIGNS:
        for vdd in MERIT_VDD:
            point = next(row for row in run["sweep"] if row["design"] == design and row["corner"] == "tt"
                         and math.isclose(row["vdd"], vdd) and row["vicm"] == MERIT_VICM)
            values = run["split"][design]["total"] if math.isclose(vdd, 0.9) else run["low_supply_offset"][design]
            sigma = statistics.stdev(values)
            energy = run["energy_fj"][design][f"{vdd:g}"]
            figure, power = merit(point["rate_ghz"], vdd * 1e3, sigma, energy) if point["rate_ghz"] else (None, None)
            rows.append({"design": design, "vdd": vdd, "rate_ghz": point["rate_ghz"], "sigma_mv": sigma,
                         "energy_fj": energy, "power_uw": power, "merit": figure})
    return rows


# PLOT

def plot(run, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
    styles = {"boosted": ("tab:blue", "o"), "conventional": ("tab:orange", "s")}
    lines = {"tt": "-", "ss": "--"}
    for design in DESIGNS:
        color, marker = styles[design]
        for corner, _ in SWEEP_CORNERS:
            rows = sweep_rows(run, design, corner)
            delays = [(row["vdd"], worst_delay(row)) for row in rows if worst_delay(row) is not None]
            rates = [(row["vdd"], row["rate_ghz"]) for row in rows if row["rate_ghz"]]
            label = f"{design}, {corner}"
            left.plot([v for v, _ in delays], [d for _, d in delays], marker + lines[corner], color=color, label=label)
            right.plot([v for v, _ in rates], [r for _, r in rates], marker + lines[corner], color=color, label=label)
    left.set_yscale("log")
    left.set_xlabel("VDD (V), Vicm = VDD")
    left.set_ylabel("delay at 1 mV, slower sign (ns)")
    right.set_yscale("log")
    right.set_xlabel("VDD (V), Vicm = VDD")
    right.set_ylabel("highest rate with 16 of 16 (GHz)")
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(f"Boosted and conventional comparators after extraction (run at commit {run['commit']})",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# SAVED RUN

KEYS = ("generated_by", "commit", "workers", "sweep", "split", "low_supply_offset", "energy_fj", "node_shifts_mv",
        "minutes")


# Sign-off hashes each input; the layout and netlist must be those of the build that the study ran on.
BUILT = ("build/gds/", "build/netlist/")


def built_misses(report_path, root=ROOT):
    """The built inputs of a signoff run whose files now differ from what that run read."""
    try:
        inputs = json.loads(Path(report_path).read_text())["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"no inputs in the signoff report {report_path}: {error}") from error
    built = {path: digest for path, digest in inputs.items() if path.startswith(BUILT)}
    if not built:
        raise StudyError(f"the signoff report {report_path} names no layout or netlist")
    misses = []
    for path, digest in sorted(built.items()):
        try:
            found = hashlib.sha256((Path(root) / path).read_bytes()).hexdigest()
        except OSError:
            found = None
        if found != digest:
            misses.append(path)
    return misses


def signoff_values():
    found = {}
    for design, (_, config) in DESIGNS.items():
        folder = ROOT / "build" / "signoff" / config
        misses = built_misses(folder / "report.json")
        if misses:
            raise StudyError(f"the signoff run in {folder} read another {', '.join(misses)}; run make test first")
        found[design] = signoff_rows(folder / "spec" / "values.csv")
    return found


def save(run, path=RUN):
    return saved.save(run, path)


def load(path=RUN):
    return saved.load(path, KEYS, StudyError)


# REPORT

THESIS_MERIT = (
    ("conventional", 0.5, "600 / 8.5", 17, 146.55),
    ("boosted (proposed I)", 1.1, "600 / 10", 34, 116.47),
)
THESIS_SPLIT = (("conventional", 8.5, 5.5, 5.0), ("boosted, with timing control", 10.0, 5.5, 8.0))


def number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def signoff_table(run):
    """Each row and place of either run, with every value that each run printed there."""
    lines = ["| row | where | boosted | conventional | unit |", "|---|---|---|---|---|"]
    found = {}
    for design in DESIGNS:
        for row, values in run["signoff"][design].items():
            for where, value, unit in values:
                place = found.setdefault((row, where), {"unit": unit})
                place.setdefault(design, []).append(value)
    for (row, where), values in sorted(found.items()):
        cells = [" / ".join(number(value) for value in values.get(design, [])) or "-" for design in DESIGNS]
        lines.append(f"| {row} | {where} | {cells[0]} | {cells[1]} | {values['unit']} |")
    return lines


def undecided_places(run, design):
    """Where the sign-off's delay bench saw no decision at 1 mV in its compare phase."""
    return sorted({where for where, value, _ in run["signoff"][design].get("delay", [])
                   if not offset_budget.decided(value)})


def signoff_lines(run):
    lines = []
    for design in DESIGNS:
        places = undecided_places(run, design)
        if places:
            lines.append(f"- The {design} block made no decision at 1 mV within the delay bench's compare phase at "
                         f"{', '.join(places)}, where its delay row prints the phase's length.")
    return lines


def sweep_table(run):
    header = "| VDD (V) |"
    rule = "|---|"
    for corner, _ in SWEEP_CORNERS:
        for design in DESIGNS:
            header += f" {corner} {design} delay (ns) | {corner} {design} rate (GHz) |"
            rule += "---|---|"
    lines = [header, rule]
    for vdd in SWEEP_VDD:
        line = f"| {vdd:g} |"
        for corner, _ in SWEEP_CORNERS:
            for design in DESIGNS:
                row = next(r for r in sweep_rows(run, design, corner) if math.isclose(r["vdd"], vdd))
                delay = worst_delay(row)
                rate = number(row["rate_ghz"]) if row["rate_ghz"] else f"below {RATES_GHZ[0]:g}"
                line += f" {number(delay) if delay is not None else 'no decision'} | {rate} |"
        lines.append(line)
    return lines


def split_table(run):
    lines = ["| design | sigma total (mV) | first stage (mV) | latch (mV) | root sum of squares (mV) | "
             "total^2 - parts^2 (mV^2) | its standard error (mV^2) |",
             "|---|---|---|---|---|---|---|"]
    for design in DESIGNS:
        found = sigmas(run, design)
        gap, error = squares_gap(*(run["split"][design][part] for part in ("total", "first stage", "latch")))
        lines.append(f"| {design} | {found['total']:.2f} | {found['first stage']:.2f} | {found['latch']:.2f} | "
                     f"{math.hypot(found['first stage'], found['latch']):.2f} | {gap:+.2f} | {error:.2f} |")
    return lines


def shift_cell(value):
    return f"below {NODE_RESOLUTION_MV:.3f}" if value is None else f"{value:+.3f}"


def node_lines(run):
    lines = [
        "## Offset per 0.1 fF",
        "",
        "A capacitor of 0.1 fF from the node to VSS on the conventional schematic with the wiring budgets of the "
        "nets that it shares with the boosted block, nominal models at tt. The capacitance balance check of `make "
        "test` takes its bounds for the conventional block from this table. A shift below the resolution gives no "
        "capacitance bound.",
        "",
        "| node | " + " | ".join(f"shift at {vicm:g} V (mV)" for vicm in NODE_VICM) + " |",
        "|---|" + "---|" * len(NODE_VICM),
    ]
    for node in NODES:
        lines.append(f"| {node} | " + " | ".join(shift_cell(run["node_shifts_mv"][node][f"{vicm:g}"])
                                                 for vicm in NODE_VICM) + " |")
    return lines


def split_lines(run):
    lines = []
    for design in DESIGNS:
        found = sigmas(run, design)
        samples = [run["split"][design][part] for part in ("total", "first stage", "latch")]
        gap, error = squares_gap(*samples)
        larger = "first stage" if found["first stage"] >= found["latch"] else "latch"
        verdict = ("within one standard error" if abs(gap) <= error
                   else f"{abs(gap) / error:.1f} standard errors {'below' if gap < 0 else 'above'} the parts")
        lines.append(f"- The {design} block's offset comes mostly from its {larger}: {found['first stage']:.2f} mV "
                     f"from the first stage and {found['latch']:.2f} mV from the latch, against "
                     f"{found['total']:.2f} mV with mismatch everywhere. The total's square lies {verdict}.")
    pairs = [statistics.correlation(run["split"][design]["total"],
                                    [a + b for a, b in zip(run["split"][design]["first stage"],
                                                           run["split"][design]["latch"])]) for design in DESIGNS]
    lines.append(f"- A sample's total and the sum of its two parts under the same seed correlate at {span_of(pairs)}, "
                 "not near 1, so the three sets are not one draw split in two. Each sigma carries its own sampling "
                 f"error, about {1 / math.sqrt(2 * (SAMPLES - 1)):.0%} at {SAMPLES} samples.")
    return lines


def span_of(values):
    low, high = min(values), max(values)
    return f"{low:+.2f}" if round(low, 2) == round(high, 2) else f"{low:+.2f} to {high:+.2f}"


def merit_lines(run):
    rows = merit_rows(run)
    lines = []
    for vdd in MERIT_VDD:
        pair = {row["design"]: row for row in rows if math.isclose(row["vdd"], vdd)}
        if all(pair[design]["merit"] is not None for design in DESIGNS):
            better = max(DESIGNS, key=lambda design: pair[design]["merit"])
            lines.append(f"- At {vdd:g} V the {better} block has the higher figure of merit, "
                         f"{pair[better]['merit']:.1f} against "
                         f"{min(row['merit'] for row in pair.values()):.1f} GHz per uW.")
    return lines


def merit_table(run):
    lines = ["| design | VDD (V) | highest rate (GHz) | sigma (mV) | energy (fJ) | power at the rate (uW) | "
             "figure of merit (GHz / uW) |",
             "|---|---|---|---|---|---|---|"]
    for row in merit_rows(run):
        lines.append(f"| {row['design']} | {row['vdd']:g} | {number(row['rate_ghz'])} | {row['sigma_mv']:.2f} | "
                     f"{row['energy_fj']:.1f} | {number(row['power_uw'], 1)} | {number(row['merit'], 2)} |")
    return lines


def delay_ratios(run, corner):
    """Conventional over boosted delay at each VDD where both decided."""
    boosted = {row["vdd"]: worst_delay(row) for row in sweep_rows(run, "boosted", corner)}
    conventional = {row["vdd"]: worst_delay(row) for row in sweep_rows(run, "conventional", corner)}
    return {vdd: conventional[vdd] / boosted[vdd] for vdd in sorted(boosted)
            if boosted[vdd] is not None and conventional.get(vdd) is not None}


def advantage_lines(run):
    lines = []
    for corner, _ in SWEEP_CORNERS:
        ratios = delay_ratios(run, corner)
        if ratios:
            text = ", ".join(f"{ratio:.2f} at {vdd:g} V" for vdd, ratio in ratios.items())
            lines.append(f"- At {corner} the conventional block's delay over the boosted block's is {text}, "
                         "where both decide within the stretched compare phase.")
    for corner, _ in SWEEP_CORNERS:
        found = advantage_from(run, corner)
        if found is None:
            lines.append(f"- At {corner} the boosted latch is not faster than the conventional one at "
                         f"{SWEEP_VDD[0]:g} V, the lowest step, by the highest rate.")
        elif math.isclose(found, SWEEP_VDD[-1]):
            lines.append(f"- At {corner} the boosted latch runs at the higher rate at every step from "
                         f"{SWEEP_VDD[0]:g} V to {SWEEP_VDD[-1]:g} V.")
        else:
            lines.append(f"- At {corner} the boosted latch runs at the higher rate from {found:g} V down to "
                         f"{SWEEP_VDD[0]:g} V, and not at the step above.")
    return lines


def report(run):
    lines = [
        "# Boosted and conventional comparators compared",
        "",
        f"Generated by `kazprim/study/conventional.py` (`make compare`) from the run saved in `doc/conventional.json`, "
        f"made at commit {run['commit']} with {run['workers']} ngspice runs at once in {run['minutes']} minutes. The "
        "sign-off values are those of `signoff run signoff/comparator.toml` and `signoff run "
        "signoff/conventional.toml` left in `build/signoff`, made on the layouts and netlists that the study ran on "
        "(checked by their hashes). The plot `doc/conventional_sweep.png` "
        "comes from the same run. Do not edit by hand; run the study again or render the saved run with `--render`.",
        "",
        "## Design",
        "",
        "`conventional_comparator` is the comparison design of the thesis *Implementation of Low Voltage, High "
        "Speed Dynamic Comparators* (section 3.3, figure 3.29). It keeps the boosted comparator's tail, input pair, "
        "first-stage reset, M7 and M8, clock cells and output buffers at their sizes. Its latch is two "
        "cross-coupled inverters, M1 and M2 an NMOS `cross_pair` and M3 and M4 a PMOS `cross_pair` at the boosted "
        "latch's sizes, fed from VDD by a PMOS tail on CLKB. The tail is as wide as the four switch devices that it "
        "replaces together, and as long as their width-weighted length, so that both blocks hold the same W times "
        "L in every class. M7 and M8 hold LP and LN at VSS in reset.",
        "",
        "## Method",
        "",
        "- Both designs after extraction (`signoff extract`), with the comparator's own benches and the design's "
        "cell in place.",
        "- The delays are taken with an ideal 30 ps CLK edge at the pin, each the first decision after the DC "
        "operating point.",
        f"- **Supply sweep.** VDD from {SWEEP_VDD[0]:g} V to {SWEEP_VDD[-1]:g} V in 0.05 V steps at "
        f"{' and '.join(f'{c} {t} C' for c, t in SWEEP_CORNERS)}, with Vicm = VDD, the thesis's condition at 0.6 V. "
        f"The delay bench runs with a compare phase of {DELAY_COMPARE_NS:g} ns so that a slow decision is still "
        "timed, and the slower sign is reported.",
        f"- **Highest rate.** The pattern bench's 16 decisions on alternating ±1 mV at each rate of a list from "
        f"{RATES_GHZ[0]:g} GHz to {RATES_GHZ[-1]:g} GHz, found by bisection on the list: the highest rate that "
        "scores 16 of 16, taking pass and fail to be monotonic in the rate. The clock is 50 % duty, each decision is "
        "read 100 ps before CLK starts to fall, and the inputs switch a quarter period into each reset phase.",
        f"- **Offset split.** {SAMPLES} Monte Carlo samples at tt, VDD 0.9 V, Vicm {SPLIT_VICM} V, seeds 1 to "
        f"{SAMPLES}, by the offset bench's search ({SEARCH_STEPS} steps over ±{SEARCH_SPAN_MV:g} mV), with mismatch "
        "on every device, then on the first stage only (tail, input pair and its reset, as the thesis's first "
        "stage of equation 3.20) and then on the latch only (everything else). The kit draws mismatch per "
        "instance, and `mm_ok=0` holds an instance at its nominal. Extracted devices take their part from the "
        "schematic unit that they match.",
        f"- **Figure of merit.** Thesis table 3.6: speed x (VDD / sigma)^2 / power, at tt, Vicm {MERIT_VICM} V, "
        f"VDD {' and '.join(f'{v:g} V' for v in MERIT_VDD)}. The speed is the highest rate, sigma the total of "
        f"{SAMPLES} samples at that supply, and the power the energy bench's energy per decision times the rate.",
        "",
        "## Sign-off rows side by side",
        "",
        *signoff_table(run),
        "",
        *signoff_lines(run),
        "",
        "## Delay and highest rate against VDD",
        "",
        "![delay and rate against VDD](conventional_sweep.png)",
        "",
        *sweep_table(run),
        "",
        "## Low-supply advantage",
        "",
        "The thesis finds the boosted latch faster than the conventional one at 0.6 V in 65 nm, where the "
        "conventional latch reaches less than half its rate (table 3.6). On SG13G2 after extraction:",
        "",
        *advantage_lines(run),
        "",
        "## Offset split",
        "",
        *split_table(run),
        "",
        *split_lines(run),
        "",
        "The thesis's table 3.7 at 0.6 V in 65 nm, for comparison:",
        "",
        "| design | total (mV) | first stage (mV) | latch (mV) |",
        "|---|---|---|---|",
        *(f"| {name} | {total:g} | {first:g} | {latch:g} |" for name, total, first, latch in THESIS_SPLIT),
        "",
        "## Energy and figure of merit",
        "",
        *merit_table(run),
        "",
        *merit_lines(run),
        "",
        "The thesis's table 3.6 at 0.6 V in 65 nm, for comparison:",
        "",
        "| design | rate (GHz) | accuracy | power (uW) | figure of merit |",
        "|---|---|---|---|---|",
        *(f"| {name} | {rate:g} | {accuracy} | {power:g} | {figure:g} |"
          for name, rate, accuracy, power, figure in THESIS_MERIT),
        "",
        *node_lines(run),
    ]
    return "\n".join(lines) + "\n"


def main(arguments):
    options = saved.options("python -m kazprim.study.conventional", RUN, WORKERS, arguments)

    saved.produce(options, FOLDER, study, save)
    run = load(options.run)

    # The sign-off values join the saved run once, so that the sign-off runs may go on beside the study.
    if "signoff" not in run:
        run["signoff"] = signoff_values()
        print(f"saved the sign-off values in {save(run, options.run)}")
    plot(run, PLOT)
    Path(options.report).write_text(report(run))
    print(f"wrote {options.report}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, spread.StudyError, offset_budget.StudyError, SimulationError, netlist_edit.EditError,
            NetlistError, OSError) as error:
        print(f"conventional study: {error}", file=sys.stderr)
        sys.exit(1)
