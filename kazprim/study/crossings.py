import math
import sys
import time
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from ..benches.spice import SimulationError
from ..checks.extracted import NetlistError
from . import extraction_spread as spread
from . import netlist_edit, offset_budget, saved
from . import conventional
from .conventional import DESIGNS, extracted, run_figure, with_cell
from .offset_budget import COMPARE_NS, ROOT, commit, decided, deck

RUN = ROOT / "doc" / "crossings.json"
BEFORE = ROOT / "doc" / "crossings_before.json"
PLOT = ROOT / "doc" / "crossings.png"
FOLDER = ROOT / "build" / "crossings"
WORKERS = 2

COMPARATOR_LIMITS = ROOT / "signoff" / "comparator.limits.toml"
PRIMITIVE_LIMITS = ROOT / "signoff" / "primitives.limits.toml"
PRIMITIVE_CELLS = {"pair_match": "pair_abba", "mirror_ratio": "mirror", "moscap_value": "moscap"}
PRIMITIVE_FIGURES = {"pair_match": "dvgs_mv", "mirror_ratio": "error_pct", "moscap_value": "error_pct"}

WINDOW_NS = 2.0
LOW_VDD = 0.81


class StudyError(RuntimeError):
    pass


# CROSSINGS
# The specification's ranges beyond its three corners: both temperatures at each process, the
# skewed processes, VDD down to 0.81 V, and the wiring against the transistors. The blocks have
# no passive device of their own, so their extracted wiring capacitance stands for the passives.

@dataclass(frozen=True)
class Point:
    process: str
    temp: int
    vdd: float
    wiring: float = 1.0

    @property
    def label(self):
        wiring = "" if self.wiring == 1.0 else f" C x{self.wiring:g}"
        return f"{self.process} {self.temp} C {self.vdd:g} V{wiring}"

    @property
    def tag(self):
        return f"{self.process}_{self.temp}_{self.vdd:g}_c{self.wiring:g}"

    def vicms(self):
        """Vicm 0.6 V and 0.9 V, the upper one no higher than VDD as the 0.81 V yield row takes it."""
        return (0.6, min(0.9, self.vdd))


CROSSINGS = (
    Point("ss", 0, 0.81), Point("ss", 0, 0.9), Point("ff", 85, 0.81), Point("ff", 85, 0.9),
    Point("ss", 85, 0.9), Point("ff", 0, 0.9),
    Point("sf", 0, 0.81), Point("sf", 0, 0.9), Point("sf", 85, 0.81), Point("sf", 85, 0.9),
    Point("fs", 0, 0.81), Point("fs", 0, 0.9), Point("fs", 85, 0.81), Point("fs", 85, 0.9),
    Point("ff", 85, 0.9, wiring=0.8), Point("ss", 0, 0.9, wiring=1.2),
)


# KEPT CROSSINGS
# Each crossing that failed in the run before the mend, with the corner and rows of the comparator
# configuration that run it on every landing.
CONFIGURATION = ROOT / "signoff" / "comparator.toml"
KEPT = {
    "fs 0 C 0.81 V": ("fs_cold", ("crossing_lowvdd",)),
    "fs 0 C 0.9 V": ("fs_cold", ("delay",)),
    "ss 0 C 0.9 V C x1.2": ("ss", ("crossing_wiring",)),
}


def configuration(path=CONFIGURATION):
    """Corners and rows of a configuration and of every file that it includes."""
    corners, rows = [], []
    try:
        with open(path, "rb") as source:
            found = tomllib.load(source)
        included = found.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            more_corners, more_rows = configuration(ROOT / name)
            corners += more_corners
            rows += more_rows
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"unreadable configuration {path}: {error}") from error
    return corners + found.get("corner", []), rows + found.get("spec", [])


def configuration_misses(path=CONFIGURATION, kept=KEPT):
    corners, rows = configuration(path)
    return kept_misses(kept, {corner["name"]: corner for corner in corners}, {row["name"]: row for row in rows})


def kept_misses(kept, corners, rows, points=CROSSINGS):
    """Where a kept crossing's corner and rows do not run that crossing."""
    by_label = {point.label: point for point in points}
    found = []
    for label, (corner_name, names) in kept.items():
        point = by_label.get(label)
        corner = corners.get(corner_name)
        if point is None or corner is None:
            found.append(f"{label}: {'no such crossing' if point is None else f'no corner {corner_name}'}")
            continue
        if (corner.get("process"), corner.get("temp")) != (point.process, point.temp):
            found.append(f"{label}: corner {corner_name} is {corner.get('process')} at {corner.get('temp')} C")
        for name in names:
            row = rows.get(name)
            if row is None:
                found.append(f"{label}: no row {name}")
                continue
            if corner_name not in row.get("corners", [corner_name]):
                found.append(f"{label}: row {name} does not run at {corner_name}")
            at = row.get("at", {})
            if at.get("vdd", corner.get("vdd")) != point.vdd:
                found.append(f"{label}: row {name} runs at {at.get('vdd', corner.get('vdd'))} V")
            if at.get("wiring", 1.0) != point.wiring:
                found.append(f"{label}: row {name} scales the wiring by {at.get('wiring', 1.0)}")
    return found


def checked(points):
    """The points, refused where one appears twice."""
    seen = set()
    for point in points:
        if point in seen:
            raise StudyError(f"the crossing {point.label} appears twice")
        seen.add(point)
    return tuple(points)


# WIRING SCALE

def scaled_wiring(text, factor, path="extracted netlist"):
    """The extracted netlist with every capacitor times factor. Devices keep their diffusion
    areas and perimeters, and resistors their values."""
    netlist = spread.parse(text, path)
    capacitors = []
    for capacitor in netlist.capacitors:
        value = spread.value(capacitor, path)
        capacitors.append(replace(capacitor, rest=(f"{value * factor!r}",)))
    return replace(netlist, capacitors=capacitors).text()


# LIMITS

def limits_of(path, names):
    """min and max of the named rows of a limits file, by bench figure."""
    rows = configuration(path)[1]
    found = {}
    for name in names:
        matching = [row for row in rows if row.get("name") == name]
        if len(matching) != 1:
            raise StudyError(f"{path}: row {name} appears {len(matching)} times")
        found[name] = (matching[0].get("min"), matching[0].get("max"))
    return found


def within(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


# RUNS

def block_runs(runner, design, text, point):
    cell = DESIGNS[design][0]
    netlist = text if point.wiring == 1.0 else scaled_wiring(text, point.wiring, cell)
    jobs, keys = [], []
    for vicm in point.vicms():
        keys.append(("delay", vicm))
        jobs.append(lambda v=vicm: run_figure(runner, netlist, with_cell(deck("delay", v, point.vdd), cell),
                                              f"{design}_{point.tag}_delay_{v}", "delay_ns", point.process,
                                              point.temp, count=2))
        keys.append(("resolve", vicm))
        jobs.append(lambda v=vicm: run_figure(runner, netlist,
                                              with_cell(deck("resolve", v, point.vdd, f"window_ns={WINDOW_NS}"), cell),
                                              f"{design}_{point.tag}_resolve_{v}", "resolved", point.process,
                                              point.temp))
    return keys, jobs


def primitive_runs(runner, texts, point):
    jobs, keys = [], []
    for bench, cell in PRIMITIVE_CELLS.items():
        netlist = texts[cell] if point.wiring == 1.0 else scaled_wiring(texts[cell], point.wiring, cell)
        keys.append(bench)
        jobs.append(lambda b=bench, n=netlist: run_figure(runner, n, deck(b, 0.6, point.vdd), f"{b}_{point.tag}",
                                                          PRIMITIVE_FIGURES[b], point.process, point.temp))
    return keys, jobs


def study(runner, points=CROSSINGS, log=print):
    started = time.monotonic()
    points = checked(points)
    blocks = {design: extracted(cell, "make crossings") for design, (cell, _) in DESIGNS.items()}
    cells = {cell: extracted(cell, "make crossings") for cell in PRIMITIVE_CELLS.values()}

    jobs, places = [], []
    for point in points:
        for design, text in blocks.items():
            keys, found = block_runs(runner, design, text, point)
            places += [(point, design, key) for key in keys]
            jobs += found
        keys, found = primitive_runs(runner, cells, point)
        places += [(point, "primitives", key) for key in keys]
        jobs += found
    log(f"{len(jobs)} runs at {len(points)} crossings, {runner.workers} at once")
    results = spread.all_runs(runner, jobs)

    records = {}
    for (point, part, key), value in zip(places, results):
        record = records.setdefault(point.tag, {"label": point.label, "process": point.process, "temp": point.temp,
                                                "vdd": point.vdd, "wiring": point.wiring})
        name = key if isinstance(key, str) else f"{key[0]}_{key[1]:g}"
        record.setdefault(part, {})[name] = value
    return {
        "generated_by": "kazprim/study/crossings.py",
        "commit": commit(),
        "workers": runner.workers,
        "points": [records[point.tag] for point in points],
        "minutes": round((time.monotonic() - started) / 60, 1),
    }


# VERDICTS
# At 0.9 V a crossing is held to the delay row and to resolving ±30 mV; at 0.81 V to resolving
# ±30 mV within the window, as the 0.81 V yield row does. At either, a 1 mV input must be decided
# within the delay bench's compare phase.

def block_misses(point, figures, delay_max):
    found = []
    for vicm in (0.6, min(0.9, point["vdd"])):
        delays = figures[f"delay_{vicm:g}"]
        if not all(decided(value) for value in delays):
            found.append(f"no decision at 1 mV, Vicm {vicm:g} V")
        elif point["vdd"] >= 0.9 and max(delays) > delay_max:
            found.append(f"delay {max(delays):.3f} ns past {delay_max:g} ns at Vicm {vicm:g} V")
        if figures[f"resolve_{vicm:g}"] < 1:
            found.append(f"±30 mV not resolved within {WINDOW_NS:g} ns at Vicm {vicm:g} V")
    return found


def primitive_misses(figures, limits):
    return [f"{bench} {figures[bench]:+.4g} outside {limits[bench]}" for bench in PRIMITIVE_CELLS
            if not within(figures[bench], limits[bench])]


def misses(run):
    delay_max = limits_of(COMPARATOR_LIMITS, ["delay"])["delay"][1]
    limits = limits_of(PRIMITIVE_LIMITS, list(PRIMITIVE_CELLS))
    found = {}
    for point in run["points"]:
        for design in DESIGNS:
            found[point["label"], design] = block_misses(point, point[design], delay_max)
        found[point["label"], "primitives"] = primitive_misses(point["primitives"], limits)
    return found


# REPORT

def delay_cell(values):
    return " / ".join(f"{value:.3f}" if decided(value) else "none" for value in values)


def block_table(run, design, found):
    lines = ["| crossing | delay, Vicm 0.6 V (ns) | delay, upper Vicm (ns) | resolved, 0.6 V | resolved, upper | "
             "verdict |", "|---|---|---|---|---|---|"]
    for point in run["points"]:
        figures = point[design]
        upper = f"{min(0.9, point['vdd']):g}"
        verdict = "; ".join(found[point["label"], design]) or "met"
        lines.append(f"| {point['label']} | {delay_cell(figures['delay_0.6'])} | {delay_cell(figures[f'delay_{upper}'])} "
                     f"| {figures['resolve_0.6']:g} | {figures[f'resolve_{upper}']:g} | {verdict} |")
    return lines


def primitive_table(run, found):
    lines = ["| crossing | pair_match (mV) | mirror_ratio (%) | moscap_value (%) | verdict |", "|---|---|---|---|---|"]
    for point in run["points"]:
        figures = point["primitives"]
        verdict = "; ".join(found[point["label"], "primitives"]) or "met"
        lines.append(f"| {point['label']} | {figures['pair_match']:+.4f} | {figures['mirror_ratio']:+.4f} | "
                     f"{figures['moscap_value']:+.3f} | {verdict} |")
    return lines


def plot(run, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = [point["label"] for point in run["points"]]
    figure, axis = plt.subplots(figsize=(11, 4.5))
    for design, color in zip(DESIGNS, ("tab:blue", "tab:orange")):
        for vicm, marker in ((0.6, "o"), (0.9, "s")):
            xs, ys, missing = [], [], []
            for index, point in enumerate(run["points"]):
                values = point[design][f"delay_{min(vicm, point['vdd']):g}"]
                if all(decided(value) for value in values):
                    xs.append(index)
                    ys.append(max(values))
                else:
                    missing.append(index)
            axis.plot(xs, ys, marker, color=color, label=f"{design}, upper Vicm" if vicm == 0.9 else
                      f"{design}, Vicm 0.6 V", fillstyle="full" if vicm == 0.6 else "none")
            axis.plot(missing, [COMPARE_NS] * len(missing), "x", color=color)
    axis.axhline(limits_of(COMPARATOR_LIMITS, ["delay"])["delay"][1], color="gray", linestyle=":",
                 label="delay row, held at 0.9 V")
    axis.set_xticks(range(len(labels)), labels, rotation=45, ha="right", fontsize=7)
    axis.set_ylabel("delay at 1 mV, slower sign (ns); x: no decision")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.suptitle(f"Decision delay at the crossings after extraction (run at commit {run['commit']})", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def failing(found):
    return sorted({label for (label, part), items in found.items() if items and part == "boosted"})


def mended_table(before, run, found):
    """Each crossing that failed before the mend or fails now, its verdict in both runs and what keeps it."""
    earlier = misses(before)
    lines = ["| crossing | before the mend | this run | kept by |", "|---|---|---|---|"]
    for label in sorted(set(failing(earlier)) | set(failing(found))):
        then = "; ".join(earlier.get((label, "boosted"), ["not run"])) or "met"
        now = "; ".join(found.get((label, "boosted"), ["not run"])) or "met"
        if label in KEPT:
            corner, names = KEPT[label]
            kept = f"{', '.join(names)} at the corner {corner}"
        else:
            kept = "no row"
        lines.append(f"| {label} | {then} | {now} | {kept} |")
    return lines


def report(run, before):
    found = misses(run)
    broken = configuration_misses()
    if broken:
        raise StudyError("a kept crossing is not run by its rows: " + "; ".join(broken))
    lines = [
        "# Crossings",
        "",
        f"Generated by `kazprim/study/crossings.py` (`make crossings`) from the run saved in `doc/crossings.json`, made "
        f"at commit {run['commit']} with {run['workers']} ngspice runs at once in {run['minutes']} minutes. The plot "
        "`doc/crossings.png` comes from the same run. Do not edit by hand; run the study again or render the saved "
        "run with `--render`.",
        "",
        "## Method",
        "",
        "- The extracted netlists of `boosted_comparator` and `conventional_comparator`, and of the primitives' "
        "reference cells `pair_abba`, `mirror` and `moscap`, from `signoff extract`.",
        "- At each crossing, for each comparator: the delay bench (±1 mV) and the resolve bench (±30 mV within "
        f"{WINDOW_NS:g} ns) at Vicm 0.6 V and at the upper Vicm, 0.9 V or VDD where VDD is lower, as the 0.81 V "
        "yield row takes it. For the primitives: their characterisation benches.",
        "- The delays are taken with an ideal 30 ps CLK edge at the pin, each the first decision after the DC "
        "operating point.",
        "- The blocks have no passive device of their own, so their extracted wiring capacitance stands for the "
        "passives against the transistors: every capacitor of the extracted netlist is scaled, and the devices and "
        "resistors are left alone.",
        f"- At 0.9 V a crossing is held to the delay row and to resolving ±30 mV; at {LOW_VDD:g} V to resolving "
        f"±30 mV within {WINDOW_NS:g} ns, as the 0.81 V yield row does. At either, 1 mV must be decided within the "
        f"delay bench's {COMPARE_NS:g} ns compare phase. The primitives are held to their rows.",
        "- Each run has a folder of its own and one ngspice thread.",
        "",
        "## Boosted comparator",
        "",
        "![delay at the crossings](crossings.png)",
        "",
        *block_table(run, "boosted", found),
        "",
        f"At {LOW_VDD:g} V the 1 mV figures are of the first decision after the DC operating point with a 30 ps CLK "
        "edge. In continuous 250 MHz operation with CLK from `sg13g2_buf_4`, the 16 decisions of the continuous "
        "delay bench at each Vicm were made within the compare phase in every cycle at sf, 0 C, at ss, 0 C and at ss, "
        "85 C. At fs, 0 C they were made in every cycle at Vicm 0.81 V, and at 0.6 V in every cycle but the first, "
        "which started from the DC operating point and was not made before CLK fell (exploration at commit f7e5625, "
        "the sizes of this run).",
        "",
        "## Conventional comparator",
        "",
        "The comparison design's crossings are reported only.",
        "",
        *block_table(run, "conventional", found),
        "",
        "## Primitives",
        "",
        *primitive_table(run, found),
        "",
        "## Mended crossings",
        "",
        f"The run before the mend, saved in `doc/crossings_before.json`, was made at commit {before['commit']}. "
        "Each crossing that failed there or fails in this run is given below with the row of "
        "`signoff/comparator.toml` that runs it on every landing. The note *Boosted comparator*, section Crossings, gives the mend.",
        "",
        *mended_table(before, run, found),
        "",
        "## Failing crossings of the boosted comparator",
        "",
        *([f"- {label}" for label in failing(found)] or ["- None."]),
    ]
    return "\n".join(lines) + "\n"


# SAVED RUN

KEYS = ("generated_by", "commit", "workers", "points", "minutes")


def save(run, path=RUN):
    return saved.save(run, path)


def load(path=RUN):
    return saved.load(path, KEYS, StudyError)


def main(arguments):
    options = saved.options("python -m kazprim.study.crossings", RUN, WORKERS, arguments)

    saved.produce(options, FOLDER, study, save)
    run = load(options.run)
    plot(run, PLOT)
    Path(options.report).write_text(report(run, load(BEFORE)))
    print(f"wrote {options.report}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, conventional.StudyError, spread.StudyError, offset_budget.StudyError, SimulationError,
            netlist_edit.EditError, NetlistError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
