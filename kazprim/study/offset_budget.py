import argparse
import dataclasses
import io
import json
import math
import os
import re
import statistics
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..benches.spice import SimulationError, simulate
from ..blocks import comparator
from ..primitives.device import kit_path
from . import netlist_edit

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "kazprim" / "benches"
BLOCK = "boosted_comparator"

VICM = (0.6, 0.9)
VDD = 0.9

# SEARCH
# 18 halvings of +-256 mV leave an interval of 0.002 mV, so a 1 mV source resolves sensitivities to 0.002.
SEARCH_STEPS = 18
SEARCH_SPAN_MV = 256.0
RESOLUTION_MV = 2 * SEARCH_SPAN_MV / 2 ** SEARCH_STEPS

GATE_SOURCE_MV = 1.0
SIZE_STEP = 0.01
EXTRA_CAPACITANCE = 0.1e-15
NODES = ("DIP", "DIN", "LP", "LN", "OUTP1", "OUTN1")
SAMPLES = 40
CROSS_CHECK = 0.30
BUDGET_MV = 6.7
LARGEST = 3

# Ordered by the table of the architecture. The second buffer stage is left out, since it
# loads only the first stage's outputs, and so are the clock inverters, which both sides share.
BUDGET_DEVICES = ("Mi+", "Mi-", "Mt", "Mr+", "Mr-", "M7", "M8", "M1", "M2", "M3", "M4",
                  "Ms3", "Ms4", "Ms1", "Ms2", "Mb+", "Mb-", "Mbp+", "Mbp-")


class StudyError(RuntimeError):
    pass


# KIT MISMATCH

def kit_mismatch():
    """delvto, factuo, dw and dl of the kit's LV mismatch library, per model."""
    path = kit_path("libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")
    text = path.read_text()
    found = {}
    for model in ("nmos", "pmos"):
        values = {}
        for key in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"^\.param\s+sg13g2_lv_{model}_{key}_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise StudyError(f"{path.name} gives no sg13g2_lv_{model}_{key}_mm")
            values[key] = float(match.group(1))
        found[f"sg13_lv_{model}"] = values
    return found


def side_sigmas(side_units, mismatch):
    """Threshold sigma in mV, and the current-factor, width and length sigmas as fractions."""
    model = side_units[0].model
    figures = mismatch[model]
    length = side_units[0].length
    widths = [u.total_width for u in side_units]
    width = sum(widths)
    count = len(side_units)
    return {
        "threshold_mv": figures["delvto"] * 1e3 / math.sqrt(width * length),
        "factor": figures["factuo"] / math.sqrt(width * length),
        "width": figures["dw"] * 1e6 * math.sqrt(count) / width,
        "length": figures["dl"] * 1e6 / (length * math.sqrt(count)),
        "area_um2": width * length,
    }


# SIZES

def sized(params, changes):
    """params with changes such as {"tail.width": 0.7, "switch_gate": "clkb"}."""
    groups = {}
    for key, value in changes.items():
        if "." in key:
            group, name = key.split(".", 1)
            groups.setdefault(group, {})[name] = value
        else:
            params = dataclasses.replace(params, **{key: value})
    for group, values in groups.items():
        params = dataclasses.replace(params, **{group: dataclasses.replace(getattr(params, group), **values)})
    return params


def netlist_text(params):
    import hdl21 as h

    out = io.StringIO()
    h.netlist(comparator.netlist(params, BLOCK), out, fmt="spice")
    return out.getvalue()


def side(params, device):
    instance, prefix = comparator.DEVICES[device]
    found = [u for (name, _), (u, _) in comparator.flat_devices(params).items()
             if name == instance and re.fullmatch(rf"{prefix}\d+", u.name)]
    if not found:
        raise StudyError(f"{device} has no units")
    return instance, prefix, found


# RUNS

class Runner:
    def __init__(self, folder, workers):
        self.folder = Path(folder)
        self.workers = workers
        self.count = 0
        self.lock = threading.Lock()

    def folder_for(self, tag):
        with self.lock:
            self.count += 1
            return self.folder / f"{self.count:05d}_{tag}"

    def all(self, jobs):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(lambda job: job(), jobs))


def deck(name, vicm, vdd=VDD, extra=""):
    text = (BENCHES / f"{name}.sp").read_text()
    title, rest = text.split("\n", 1)
    return f"{title}\n.param vdd={vdd} vicm={vicm} {extra}\n{rest}"


def search_deck(vicm, steps=SEARCH_STEPS, span=SEARCH_SPAN_MV):
    text = deck("offset", vicm)
    for key, value in (("steps", steps), ("span_mv", span)):
        text, count = re.subn(rf"^let {key} = \S+$", f"let {key} = {value:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise StudyError(f"the offset bench has {count} lines 'let {key} = N', expected one")
    return text


def cell_for(runner, tag, netlist):
    """A fresh run folder and the cell netlist beside it."""
    folder = runner.folder_for(tag)
    # a tag may hold a Vicm's decimal point, which with_suffix would take for a suffix
    cell = folder.parent / f"{folder.name}.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist)
    return folder, cell


def run_search(runner, netlist, vicm, tag, process="tt", seed=None, steps=SEARCH_STEPS, span=SEARCH_SPAN_MV,
               temp=27):
    folder, cell = cell_for(runner, tag, netlist)
    return simulate(search_deck(vicm, steps, span), cell, folder, ["vos_mv"], process=process, temp=temp,
                    seed=seed)["vos_mv"]


def run_bench(runner, netlist, name, figure, vicm, count=1, process="tt", temp=27):
    folder, cell = cell_for(runner, name, netlist)
    found = simulate(deck(name, vicm), cell, folder, [figure], process=process, temp=temp, counts={figure: count})
    return found[figure]


# BUDGET

def perturbations(params, text, devices):
    """Netlists with one change each: a gate source, or the width or length of one side up by SIZE_STEP."""
    found = {}
    for device in devices:
        instance, prefix, _ = side(params, device)
        cell = f"{BLOCK}_{instance}"
        found[(device, "threshold")] = netlist_edit.shift_gate(text, cell, prefix, GATE_SOURCE_MV * 1e-3)
        found[(device, "width")] = netlist_edit.scale(text, cell, prefix, "w", 1 + SIZE_STEP)
        found[(device, "length")] = netlist_edit.scale(text, cell, prefix, "l", 1 + SIZE_STEP)
    return found


def sensitivity(shift_mv, per):
    """Offset per unit of the change, or None where the shift is below the search's resolution."""
    if abs(shift_mv) < RESOLUTION_MV:
        return None
    return shift_mv / per


def budget(runner, params, vicm, devices=BUDGET_DEVICES, nodes=()):
    text = netlist_text(params)
    mismatch = kit_mismatch()
    changed = perturbations(params, text, devices)
    for node in nodes:
        changed[(node, "capacitance")] = netlist_edit.add_capacitor(text, BLOCK, node, "VSS", EXTRA_CAPACITANCE)

    keys = list(changed)
    jobs = [lambda: run_search(runner, text, vicm, "nominal")]
    jobs += [lambda key=key: run_search(runner, changed[key], vicm, f"{key[0]}_{key[1]}") for key in keys]
    results = runner.all(jobs)
    nominal, shifts = results[0], dict(zip(keys, (value - results[0] for value in results[1:])))

    rows = []
    for device in devices:
        _, _, units = side(params, device)
        sigma = side_sigmas(units, mismatch)
        threshold = sensitivity(shifts[(device, "threshold")], GATE_SOURCE_MV)
        width = sensitivity(shifts[(device, "width")], SIZE_STEP)
        length = sensitivity(shifts[(device, "length")], SIZE_STEP)
        bound = RESOLUTION_MV / GATE_SOURCE_MV

        # a sensitivity below resolution enters the total at the resolution, never as zero
        share_threshold = abs(threshold if threshold is not None else bound) * sigma["threshold_mv"]
        factor = math.hypot(sigma["factor"], sigma["width"])
        share_factor = abs(width if width is not None else RESOLUTION_MV / SIZE_STEP) * factor
        share_length = abs(length if length is not None else RESOLUTION_MV / SIZE_STEP) * sigma["length"]
        rows.append({
            "device": device, "model": units[0].model, "area_um2": sigma["area_um2"],
            "threshold": threshold, "sigma_threshold_mv": sigma["threshold_mv"], "share_threshold": share_threshold,
            "width": width, "length": length, "sigma_factor": factor, "sigma_length": sigma["length"],
            "share_size": math.hypot(share_factor, share_length),
            "share": math.sqrt(share_threshold ** 2 + share_factor ** 2 + share_length ** 2),
        })
    node_rows = [{"node": node, "shift_mv": shifts[(node, "capacitance")],
                  "resolved": abs(shifts[(node, "capacitance")]) >= RESOLUTION_MV} for node in nodes]
    return {
        "nominal_mv": nominal,
        "rows": rows,
        "nodes": node_rows,
        "total_threshold": math.sqrt(sum(row["share_threshold"] ** 2 for row in rows)),
        "total": math.sqrt(sum(row["share"] ** 2 for row in rows)),
    }


def performance(runner, params):
    text = netlist_text(params)
    jobs = []
    for vicm in VICM:
        jobs.append(lambda vicm=vicm: max(run_bench(runner, text, "delay", "delay_ns", vicm, count=2)))
        jobs.append(lambda vicm=vicm: max(run_bench(runner, text, "delay", "delay_ns", vicm, count=2,
                                                    process="ss", temp=0)))
        jobs.append(lambda vicm=vicm: run_bench(runner, text, "energy", "energy_fj", vicm))
    values = runner.all(jobs)
    return {vicm: {"delay_ns": values[3 * index], "delay_ss_ns": values[3 * index + 1],
                   "energy_fj": values[3 * index + 2]} for index, vicm in enumerate(VICM)}


def monte_carlo(runner, params, vicm, samples=SAMPLES):
    text = netlist_text(params)
    jobs = [lambda seed=seed: run_search(runner, text, vicm, f"sample{seed}", process="tt_mismatch", seed=seed,
                                         steps=10, span=64.0) for seed in range(1, samples + 1)]
    values = runner.all(jobs)
    return {"mean": statistics.mean(values), "sigma": statistics.stdev(values), "values": values}


# SIZING STEPS
# From the architecture's first sizes, each step moves one lever and keeps the ones before.

FIRST_SIZES = {
    "tail.width": 4.0,
    "latch_input.width": 0.5, "latch_input.fingers": 1,
    "latch_nmos.width": 1.0, "latch_nmos.fingers": 1,
    "latch_pmos.width": 1.0, "latch_pmos.length": 0.13, "latch_pmos.fingers": 1,
    "switches.nmos_width": 0.5, "switches.nmos_length": 0.13, "switches.nmos_fingers": 1,
    "switches.pmos_width": 0.15,
}

STEPS = [
    ("first sizes", "the architecture's probe sizes with the block's own clock cells and buffers. "
     "M1, M2 and M3, M4 carry the largest shares", {}),
    ("tail 0.5 um", "a weak tail keeps the first stage integrating while the latch regenerates, "
     "which cuts the latch devices' sensitivities", {"tail.width": 0.5}),
    ("M7, M8 3 um", "the latch pairs still lead, and more signal current into OUTP1 and OUTN1 outweighs their mismatch",
     {"latch_input.width": 1.5}),
    ("Ms3, Ms4 1.5 um at 0.2 um", "M3 and M4 led at step 2, and a longer switch lowers their sensitivity until they "
     "leave the three largest. The delay at ss passes 1.5 ns", {"switches.nmos_width": 0.75, "switches.nmos_length": 0.2}),
    ("M3, M4 3 um at 0.2 um", "a larger PMOS latch pair brings the delay at ss back under 1.5 ns, and the total falls "
     "a little", {"latch_pmos.width": 1.5, "latch_pmos.length": 0.2}),
    ("two-finger units", "shared drains take diffusion capacitance off OUTP1, OUTN1, LP and LN, for energy and delay",
     {"latch_input.width": 0.75, "latch_input.fingers": 2, "latch_nmos.width": 0.5, "latch_nmos.fingers": 2,
      "latch_pmos.width": 0.75, "latch_pmos.fingers": 2, "switches.nmos_width": 0.375, "switches.nmos_fingers": 2}),
    ("tail 0.7 um", "spends offset margin on energy and on the delay at ss", {"tail.width": 0.7}),
    ("extracted load", "the layout put 25 fF to 35 fF of wiring on each differential node and tripled the delay. "
     "Latch pairs three and about two and a half times as wide, switches and tail to match, win back the speed, "
     "and M7 and M8 four times as wide hold the offset",
     {"tail.width": 1.2, "latch_input.width": 3.0, "latch_nmos.width": 1.5, "latch_pmos.width": 2.0,
      "switches.nmos_width": 0.75, "switches.pmos_width": 0.3}),
]

VARIANTS = {
    "first_stage": {},
    "clkb": {"switch_gate": "clkb", "switches.shared_pmos_gate": True},
}


def step_sizes(index, variant):
    changes = dict(FIRST_SIZES)
    for _, _, step in STEPS[:index + 1]:
        changes.update(step)
    changes.update(VARIANTS[variant])
    return sized(comparator.BoostedComparator(), changes)


def better(finals):
    """The variant with the lower worst budget total; within 2 % of each other, the lower worst energy."""
    def worst(name, key):
        return max(finals[name][key][vicm] for vicm in VICM)

    first, second = sorted(finals, key=lambda name: worst(name, "total"))
    if worst(second, "total") - worst(first, "total") > 0.02 * worst(first, "total"):
        return first, "its worst budget total is lower by more than 2 %"
    first, second = sorted((first, second), key=lambda name: worst(name, "energy"))
    return first, "the budget totals lie within 2 % of each other and its worst energy is lower"


# STUDY

def study(runner, log=print):
    started = commit()
    steps = []
    for index, (label, _, _) in enumerate(STEPS):
        for variant in VARIANTS:
            params = step_sizes(index, variant)
            budgets = {vicm: budget(runner, params, vicm) for vicm in VICM}
            figures = performance(runner, params)
            worst = max(VICM, key=lambda vicm: budgets[vicm]["total"])
            largest = sorted(budgets[worst]["rows"], key=lambda row: -row["share"])[:LARGEST]
            steps.append({"index": index, "label": label, "variant": variant,
                          "largest": [(row["device"], row["share"]) for row in largest], "worst_vicm": worst,
                          "total": {vicm: budgets[vicm]["total"] for vicm in VICM},
                          "total_threshold": {vicm: budgets[vicm]["total_threshold"] for vicm in VICM},
                          "energy": {vicm: figures[vicm]["energy_fj"] for vicm in VICM},
                          "figures": figures})
            log(f"step {index} {variant}: total {max(budgets[v]['total'] for v in VICM):.2f} mV")

    last = len(STEPS) - 1
    finals = {row["variant"]: row for row in steps if row["index"] == last}
    chosen, why = better(finals)
    params = step_sizes(last, chosen)
    if params != comparator.BoostedComparator():
        raise StudyError("the last sizing step of the chosen variant is not the block's default parameter object")

    final = {vicm: budget(runner, params, vicm, nodes=NODES) for vicm in VICM}
    carlo = {variant: {vicm: monte_carlo(runner, step_sizes(last, variant), vicm) for vicm in VICM}
             for variant in VARIANTS}
    return {"steps": steps, "chosen": chosen, "why": why, "final": final, "carlo": carlo, "commit": started}


# RESULTS FILE
# JSON keys are strings, so the Vicm keys are turned back into numbers on reading.

def save(result, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(result, indent=1))


def load(path):
    def numbers(value):
        if isinstance(value, dict):
            return {(float(key) if key in {str(vicm) for vicm in VICM} else key): numbers(item)
                    for key, item in value.items()}
        if isinstance(value, list):
            return [numbers(item) for item in value]
        return value

    try:
        found = numbers(json.loads(Path(path).read_text()))
    except (OSError, ValueError) as error:
        raise StudyError(f"unreadable results {path}: {error}") from error
    for key in ("steps", "chosen", "why", "final", "carlo", "commit"):
        if key not in found:
            raise StudyError(f"results {path} have no {key}")
    return found


# REPORT

def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                               text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git gives no commit: {error}") from error
    return found + (" with uncommitted changes" if dirty else "")


def shown(value, digits=2):
    return f"below {RESOLUTION_MV:.3f}" if value is None else f"{value:+.{digits}f}"


def sizes_table(params):
    lines = ["| group | devices | W per finger (um) | fingers | units a side | L (um) | W a side (um) |",
             "|---|---|---|---|---|---|---|"]
    rows = [
        ("tail", "Mt", params.tail.width, params.tail.fingers, 1, params.tail.length),
        ("input_pair", "Mi+, Mi-", params.input_pair.width, params.input_pair.fingers, params.input_pair.units,
         params.input_pair.length),
        ("reset_pair", "Mr+, Mr-", params.reset_pair.width, params.reset_pair.fingers, params.reset_pair.units,
         params.reset_pair.length),
        ("latch_input", "M7, M8", params.latch_input.width, params.latch_input.fingers, params.latch_input.units,
         params.latch_input.length),
        ("latch_nmos", "M1, M2", params.latch_nmos.width, params.latch_nmos.fingers, params.latch_nmos.units,
         params.latch_nmos.length),
        ("latch_pmos", "M3, M4", params.latch_pmos.width, params.latch_pmos.fingers, params.latch_pmos.units,
         params.latch_pmos.length),
        ("switches NMOS", "Ms3, Ms4", params.switches.nmos_width, params.switches.nmos_fingers,
         params.switches.nmos_units, params.switches.nmos_length),
        ("switches PMOS", "Ms1, Ms2", params.switches.pmos_width, params.switches.pmos_fingers,
         params.switches.pmos_units, params.switches.pmos_length),
    ]
    for name, devices, width, fingers, count, length in rows:
        lines.append(f"| {name} | {devices} | {width:g} | {fingers} | {count} | {length:g} | {width * fingers * count:g} |")
    lines.append("")
    lines.append("Each unit is one instance. The clock inverters and the two buffer stages are single inverters "
                 "and matched pairs of inverters as `kazprim/blocks/comparator.py` gives them.")
    return lines


def report(result):
    params = step_sizes(len(STEPS) - 1, result["chosen"])
    lines = [
        "# Offset budget of the boosted comparator",
        "",
        f"Generated by `kazprim/study/offset_budget.py` (`make study`). The figures come from its run at commit "
        f"{result['commit']}, and the text was written at commit {commit()}. Do not edit by hand; run the study again.",
        "",
        "## Design",
        "",
        f"The budget holds the block at the sizes below, with Ms1 and Ms2 driven from "
        f"{'DIN and DIP' if params.switch_gate == 'first_stage' else 'CLKB'}.",
        "",
        *sizes_table(params),
        "",
        "## Method",
        "",
        f"- Each device's sensitivity is the shift of the input-referred offset for a {GATE_SOURCE_MV:g} mV source "
        f"in series with its gate, found by bisection with the offset bench stepped {SEARCH_STEPS} times over "
        f"±{SEARCH_SPAN_MV:g} mV (resolution {RESOLUTION_MV:.3f} mV), nominal models at tt, 27 C, VDD {VDD} V.",
        "- The threshold sigma of each side is the kit's delvto figure over sqrt(W L), with W the side's total width.",
        f"- The kit also draws the current factor (factuo over sqrt(W L)) and each instance's width and length "
        f"(dw and dl). Their shares come from the offset shift for {SIZE_STEP * 100:g} % more width or length "
        "of one side, times the side's sigma of that fraction. The current factor is taken to act as width does.",
        "- A share is the sensitivity times the sigma, and the total is the root sum of squares of all shares. "
        "A sensitivity below the resolution is printed as such and enters the total at the resolution.",
        f"- The Monte Carlo uses the offset bench as signoff runs it (10 steps over ±64 mV), with seeds 1 to "
        f"{SAMPLES} of the kit's tt mismatch library, one fresh ngspice process a sample. It is run at the "
        "chosen size of both switch gate forms only.",
        "",
        "## Sizing steps",
        "",
        "| step | lever | Ms1, Ms2 on | total at 0.6 V (mV) | total at 0.9 V (mV) | threshold only, worst (mV) "
        "| largest shares at the worse Vicm (mV) | delay tt (ns) | delay ss (ns) | energy at 0.6 V (fJ) "
        "| energy at 0.9 V (fJ) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in result["steps"]:
        figures = row["figures"]
        largest = ", ".join(f"{device} {share:.2f}" for device, share in row["largest"])
        lines.append(
            f"| {row['index']} | {row['label']} | {'DIN, DIP' if row['variant'] == 'first_stage' else 'CLKB'} "
            f"| {row['total'][0.6]:.2f} | {row['total'][0.9]:.2f} "
            f"| {max(row['total_threshold'].values()):.2f} | {largest} "
            f"| {max(figures[v]['delay_ns'] for v in VICM):.3f} | {max(figures[v]['delay_ss_ns'] for v in VICM):.3f} "
            f"| {figures[0.6]['energy_fj']:.1f} | {figures[0.9]['energy_fj']:.1f} |")
    lines += ["", "Why each lever was moved:", ""]
    for index, (label, reason, _) in enumerate(STEPS):
        lines.append(f"{index}. {label}: {reason}.")
    lines += [
        "",
        "Delays are the slower of the +1 mV and -1 mV decisions and of the two Vicm values, at tt 27 C and ss 0 C. "
        "Energies are at tt.",
        "",
        "## Switch gate",
        "",
        f"We keep Ms1 and Ms2 on {'DIN and DIP' if result['chosen'] == 'first_stage' else 'CLKB'}, because "
        f"{result['why']}.",
        "",
        "## Budget at the chosen size",
        "",
    ]
    for vicm in VICM:
        final = result["final"][vicm]
        lines += [
            f"### Vicm {vicm} V",
            "",
            "| device | W L (um2) | sensitivity (mV/mV) | threshold sigma (mV) | threshold share (mV) "
            "| per % width (mV) | per % length (mV) | size share (mV) | share (mV) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for row in final["rows"]:
            width = None if row["width"] is None else row["width"] / 100
            length = None if row["length"] is None else row["length"] / 100
            lines.append(
                f"| {row['device']} | {row['area_um2']:.3f} | {shown(row['threshold'], 3)} "
                f"| {row['sigma_threshold_mv']:.2f} | {row['share_threshold']:.2f} | {shown(width, 3)} "
                f"| {shown(length, 3)} | {row['share_size']:.2f} | {row['share']:.2f} |")
        lines += ["", f"Total {final['total']:.2f} mV (threshold only {final['total_threshold']:.2f} mV), "
                  f"against the budget of {BUDGET_MV} mV. The nominal offset is {final['nominal_mv']:+.3f} mV.", ""]

    lines += [
        "## Offset per 0.1 fF",
        "",
        f"A capacitor of {EXTRA_CAPACITANCE * 1e15:g} fF from the node to VSS, nominal models at tt. "
        "The buffers are the load of LP and LN. A shift below the resolution gives no capacitance bound.",
        "",
        "| node | shift at 0.6 V (mV) | shift at 0.9 V (mV) |",
        "|---|---|---|",
    ]
    for index, node in enumerate(NODES):
        cells = []
        for vicm in VICM:
            row = result["final"][vicm]["nodes"][index]
            cells.append(shown(row["shift_mv"], 3) if row["resolved"] else shown(None))
        lines.append(f"| {node} | {cells[0]} | {cells[1]} |")

    lines += [
        "",
        "## Monte Carlo cross-check",
        "",
        f"The budget total must lie within {CROSS_CHECK * 100:.0f} % of the sigma of {SAMPLES} samples.",
        "",
        "| Ms1, Ms2 on | Vicm (V) | mean (mV) | sigma (mV) | budget total (mV) | budget over sigma | within |",
        "|---|---|---|---|---|---|---|",
    ]
    finals = {row["variant"]: row for row in result["steps"] if row["index"] == len(STEPS) - 1}
    for variant, runs in result["carlo"].items():
        for vicm in VICM:
            total = finals[variant]["total"][vicm]
            ratio = total / runs[vicm]["sigma"]
            lines.append(f"| {'DIN, DIP' if variant == 'first_stage' else 'CLKB'} | {vicm} "
                         f"| {runs[vicm]['mean']:+.2f} | {runs[vicm]['sigma']:.2f} | {total:.2f} | {ratio:.2f} "
                         f"| {'yes' if abs(ratio - 1) <= CROSS_CHECK else 'no'} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m kazprim.study.offset_budget")
    parser.add_argument("report")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--results", default=str(ROOT / "build" / "study" / "offset_budget.json"),
                        help="where the run's figures are written, or read with --render")
    parser.add_argument("--render", action="store_true", help="write the report from saved results, simulating nothing")
    options = parser.parse_args(arguments)
    if options.render:
        result = load(options.results)
    else:
        with tempfile.TemporaryDirectory(prefix="offset_budget_") as folder:
            result = study(Runner(folder, options.workers), log=lambda text: print(text, flush=True))
        save(result, options.results)
    Path(options.report).write_text(report(result))
    print(f"wrote {options.report}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, SimulationError, netlist_edit.EditError) as error:
        print(f"offset budget: {error}", file=sys.stderr)
        sys.exit(1)
