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
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..benches.spice import SimulationError, simulate
from ..blocks import comparator
from ..primitives.device import kit_path
from . import netlist_edit

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "kazprim" / "benches"
WIRING_BUDGET = ROOT / "kazprim" / "blocks" / "wiring_budget.toml"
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

# SIZING TARGETS
# Design review R11: on the schematic with the wiring budgets, at both Vicm. A delay bench that sees
# no decision prints the compare phase, so a decision is a delay below it.
ENERGY_TARGET_FJ = 140.0
DELAY_TARGET_NS = 1.35
COMPARE_NS = 2.0
DECIDED_BELOW_NS = COMPARE_NS - 0.001

# CROSSINGS
# Process, temperature, VDD and the scale of the budget capacitors, which stand for the wiring. The
# first three are the corners of the specification, and tt and ss give the delays of the steps table.
CROSSINGS = (
    ("tt", 27, 0.9, 1.0), ("ss", 0, 0.9, 1.0), ("ff", 85, 0.9, 1.0),
    ("ss", 0, 0.81, 1.0), ("ff", 85, 0.81, 1.0), ("ss", 85, 0.9, 1.0), ("ff", 0, 0.9, 1.0),
    ("sf", 0, 0.81, 1.0), ("sf", 85, 0.81, 1.0), ("fs", 0, 0.81, 1.0), ("fs", 85, 0.81, 1.0),
    ("ss", 0, 0.9, 0.8), ("ss", 0, 0.9, 1.2), ("ff", 85, 0.9, 0.8), ("ff", 85, 0.9, 1.2),
)

# COST PER NET
# 1 fF more on both nets of a pair, per fF. On one side alone it also moves the 1 mV decision.
EXTRA_FF = 1.0
COST_NETS = (("DIN", "DIP"), ("OUTP1", "OUTN1"), ("LP", "LN"), ("LPB", "LNB"), ("OUTP", "OUTN"),
             ("CLKB",), ("CLKD",), ("TAIL",))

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


# WIRING BUDGET

def budget_nets(path=WIRING_BUDGET):
    """The wiring budget of every budgeted net in fF."""
    try:
        with open(path, "rb") as source:
            classes = tomllib.load(source).get("class", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"unreadable wiring budget {path}: {error}") from error
    found = {}
    for entry in classes:
        if "nets" not in entry or "budget_ff" not in entry:
            raise StudyError(f"{path}: class {entry.get('name', '?')} has no nets or no budget_ff")
        for net in entry["nets"]:
            if net in found:
                raise StudyError(f"{path}: net {net} stands in two classes")
            found[net] = float(entry["budget_ff"])
    if not found:
        raise StudyError(f"{path}: no budgeted net")
    return found


def with_capacitors(text, femtofarads, block=BLOCK):
    for net, value in femtofarads.items():
        text = netlist_edit.add_capacitor(text, block, net, "VSS", value * 1e-15, prefix="cbudget")
    return text


def with_extra(text, budget, nets):
    """The netlist with every budget capacitor and EXTRA_FF more on each of nets."""
    return with_capacitors(text, {**budget, **{net: budget[net] + EXTRA_FF for net in nets}})


def cost_per_ff(loaded_fj, extra_fj, nets):
    return (extra_fj - loaded_fj) / (EXTRA_FF * len(nets))


def loaded_text(params):
    """The schematic with every net's wiring budget as a capacitor to VSS."""
    return with_capacitors(netlist_text(params), budget_nets())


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


def search_deck(vicm, steps=SEARCH_STEPS, span=SEARCH_SPAN_MV, vdd=VDD):
    text = deck("offset", vicm, vdd)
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


def run_bench(runner, netlist, name, figure, vicm, count=1, process="tt", temp=27, vdd=VDD):
    folder, cell = cell_for(runner, name, netlist)
    found = simulate(deck(name, vicm, vdd), cell, folder, [figure], process=process, temp=temp,
                     counts={figure: count})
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
    text = loaded_text(params)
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
    """Energy, delay at every crossing and cost per net, on the schematic with the wiring budgets."""
    budget = budget_nets()
    plain = netlist_text(params)
    loaded = with_capacitors(plain, budget)
    jobs = {}
    for vicm in VICM:
        jobs["energy", vicm] = lambda vicm=vicm: run_bench(runner, loaded, "energy", "energy_fj", vicm)
        for point in CROSSINGS:
            process, temp, vdd, scale = point
            text = with_capacitors(plain, {net: value * scale for net, value in budget.items()})
            jobs[point, vicm] = lambda text=text, vicm=vicm, process=process, temp=temp, vdd=vdd: max(
                run_bench(runner, text, "delay", "delay_ns", vicm, count=2, process=process, temp=temp, vdd=vdd))
        for nets in COST_NETS:
            more = with_extra(plain, budget, nets)
            jobs[nets, vicm] = lambda more=more, vicm=vicm: run_bench(runner, more, "energy", "energy_fj", vicm)
    values = dict(zip(jobs, runner.all(list(jobs.values()))))

    found = {}
    for vicm in VICM:
        energy = values["energy", vicm]
        found[vicm] = {
            "energy_fj": energy,
            "delay_ns": values[CROSSINGS[0], vicm],
            "delay_ss_ns": values[CROSSINGS[1], vicm],
            "crossings": [values[point, vicm] for point in CROSSINGS],
            "cost": {", ".join(nets): cost_per_ff(energy, values[nets, vicm], nets) for nets in COST_NETS},
        }
    return found


def decided(delay_ns):
    return delay_ns < DECIDED_BELOW_NS


def misses(total, figures):
    """The sizing targets that one step misses, as text; none when it meets them all."""
    found = []
    if max(total[vicm] for vicm in VICM) > BUDGET_MV:
        found.append(f"budget over {BUDGET_MV} mV")
    if max(figures[vicm]["energy_fj"] for vicm in VICM) > ENERGY_TARGET_FJ:
        found.append(f"energy over {ENERGY_TARGET_FJ:g} fJ")
    if max(figures[vicm]["delay_ss_ns"] for vicm in VICM) > DELAY_TARGET_NS:
        found.append(f"delay at ss over {DELAY_TARGET_NS} ns")
    undecided = sum(not decided(delay) for vicm in VICM for delay in figures[vicm]["crossings"])
    if undecided:
        found.append(f"{undecided} undecided")
    return found


def monte_carlo(runner, params, vicm, samples=SAMPLES):
    text = loaded_text(params)
    jobs = [lambda seed=seed: run_search(runner, text, vicm, f"sample{seed}", process="tt_mismatch", seed=seed,
                                         steps=10, span=64.0) for seed in range(1, samples + 1)]
    values = runner.all(jobs)
    return {"mean": statistics.mean(values), "sigma": statistics.stdev(values), "values": values}


# SIZING STEPS
# From the sizes of the first compact layout, each step moves one lever and keeps the ones before.

FIRST_SIZES = {
    "latch_input.width": 3.0, "latch_pmos.width": 2.0, "latch_pmos.length": 0.2, "switches.nmos_width": 0.75,
    "switches.nmos_length": 0.2, "delay_inverter.pmos_fingers": 4, "tail.width": 1.2, "buffer_first.pmos_width": 1.2,
    "buffer_second.nmos_width": 1.0, "reset_pair.width": 0.5,
}

STEPS = [
    ("first compact layout", "the sizes of commit a1817c8, which the seven-row layout kept. They were tripled "
     "to drive 26 fF to 35 fF of wiring on each latch node", {}),
    ("clock cells and second buffer", "budgets of 3 fF on CLKB, CLKD, OUTP and OUTN need far smaller drivers",
     {"clock_inverter.nmos_width": 0.5, "clock_inverter.nmos_fingers": 1, "clock_inverter.pmos_width": 0.5,
      "delay_inverter.nmos_width": 0.5, "delay_inverter.pmos_width": 1.0, "delay_inverter.pmos_fingers": 1,
      "buffer_second.nmos_width": 0.5, "buffer_second.pmos_width": 1.0}),
    ("latch at the schematic sizes", "the latch, switch and tail sizes that met the rows on the schematic before "
     "any layout (commit 432ff97), now with the budgets as their load",
     {"tail.width": 0.7, "latch_input.width": 0.75, "latch_nmos.width": 0.5, "latch_pmos.width": 0.75,
      "switches.nmos_width": 0.375, "switches.pmos_width": 0.15}),
    ("Ms3, Ms4 at 0.16 um", "a shorter switch keeps the latch regenerating at fs, 0 C, 0.81 V, where it settled "
     "at its balanced steady state", {"switches.nmos_length": 0.16}),
    ("first buffer 0.3 um", "the first buffer is the load of LP and LN", {"buffer_first.nmos_width": 0.3,
                                                                          "buffer_first.pmos_width": 0.6}),
    ("CLKB inverter NMOS 0.8 um", "a faster CLKB edge shortens the CLKD inverter's crowbar current and the delay "
     "at the low-supply crossings", {"clock_inverter.nmos_width": 0.8}),
    ("M1, M2 0.375 um, first buffer 0.2 um", "less load on LP, LN, OUTP1 and OUTN1 brings the energy at Vicm 0.9 V "
     "under its target", {"latch_nmos.width": 0.375, "buffer_first.nmos_width": 0.2, "buffer_first.pmos_width": 0.4}),
    ("extracted load", "the sizes of the last step decided nothing after extraction, where the layout put 25 fF to "
     "33 fF of wiring on each latch node. These are the sizes of the third attempt in the comparator note, "
     "which hold every row after extraction",
     {"tail.width": 1.2, "latch_input.width": 2.5, "latch_nmos.width": 1.5, "latch_pmos.width": 1.5,
      "switches.nmos_width": 0.75, "switches.pmos_width": 0.3, "clock_inverter.nmos_width": 1.5,
      "clock_inverter.nmos_fingers": 2, "clock_inverter.pmos_width": 1.0, "delay_inverter.nmos_width": 1.0,
      "delay_inverter.pmos_width": 1.5, "delay_inverter.pmos_fingers": 2, "buffer_first.nmos_width": 0.6,
      "buffer_first.pmos_width": 1.2, "buffer_second.nmos_width": 1.0, "buffer_second.pmos_width": 2.0}),
    ("crossings", "after extraction the block decided nothing at 1 mV at fs, 0 C, 0.81 V and missed the delay "
     "row at fs, 0 C, 0.9 V. M3 and M4 at 0.16 um, which strengthen the slow PMOS half there, and Ms3 and Ms4 at "
     "X = 0.45 together make it decide (comparator note, section Crossings). Both raise the latch's share of the "
     "offset, which M7 and M8 at 2.75 um take back in part",
     {"latch_pmos.length": 0.16, "switches.nmos_width": 0.675, "latch_input.width": 2.75}),
    ("continuous operation", "in continuous 250 MHz operation the offset at Vicm 0.9 V came near 8 mV and the 1 mV "
     "decision at ss with the wiring times 1.2 past 1.5 ns. A narrower tail lets the first stage integrate longer "
     "before the latch fires, which cuts the latch pairs' share of the offset, and faster buffers win back the "
     "delay and the margin at fs, 0 C, 0.81 V (comparator note, section Operation)",
     {"tail.width": 1.15, "buffer_first.pmos_width": 1.5, "buffer_second.nmos_width": 1.5}),
    ("CLK from sg13g2_buf_4", "with CLK from the kit's sg13g2_buf_4 the 1 mV decision at ss with the wiring times "
     "1.2 came past 1.5 ns. A wider reset pair leaves DIP and DIN nearer VDD after each decision, so the next "
     "decision starts with less of the last one's sign, and a wider second buffer NMOS pulls the deciding output "
     "down sooner (comparator note, section Operation)",
     {"reset_pair.width": 0.75, "buffer_second.nmos_width": 2.75}),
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
    chosen = comparator.BoostedComparator().switch_gate
    last = len(STEPS) - 1

    # the block's own switch gate at every step, and the other form at the last step beside it
    steps = []
    for index, (label, _, _) in enumerate(STEPS):
        for variant in VARIANTS:
            if variant != chosen and index != last:
                continue
            params = step_sizes(index, variant)
            budgets = {vicm: budget(runner, params, vicm) for vicm in VICM}
            figures = performance(runner, params)
            worst = max(VICM, key=lambda vicm: budgets[vicm]["total"])
            largest = sorted(budgets[worst]["rows"], key=lambda row: -row["share"])[:LARGEST]
            total = {vicm: budgets[vicm]["total"] for vicm in VICM}
            steps.append({"index": index, "label": label, "variant": variant,
                          "largest": [(row["device"], row["share"]) for row in largest], "worst_vicm": worst,
                          "total": total,
                          "total_threshold": {vicm: budgets[vicm]["total_threshold"] for vicm in VICM},
                          "energy": {vicm: figures[vicm]["energy_fj"] for vicm in VICM},
                          "figures": figures, "misses": misses(total, figures)})
            log(f"step {index} {variant}: total {max(total.values()):.2f} mV, "
                f"misses {', '.join(steps[-1]['misses']) or 'none'}")

    params = step_sizes(last, chosen)
    if params != comparator.BoostedComparator():
        raise StudyError("the last sizing step of the block's switch gate is not the block's default parameter object")
    finals = {row["variant"]: row for row in steps if row["index"] == last}
    lower, why = better(finals)

    final = {vicm: budget(runner, params, vicm, nodes=NODES) for vicm in VICM}
    carlo = {variant: {vicm: monte_carlo(runner, step_sizes(last, variant), vicm) for vicm in VICM}
             for variant in VARIANTS}
    return {"steps": steps, "chosen": chosen, "better": lower, "why": why, "final": final, "carlo": carlo,
            "commit": started}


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
    for key in ("steps", "chosen", "better", "why", "final", "carlo", "commit"):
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


def sizes_table(params, names=None, note=True):
    """The sizes of every group, or of the groups named."""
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
        if names is None or name in names:
            lines.append(f"| {name} | {devices} | {width:g} | {fingers} | {count} | {length:g} | "
                         f"{width * fingers * count:g} |")
    if note:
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
        "- The Monte Carlo uses the offset bench as signoff runs it (10 steps over ±64 mV), with seeds 1 to "
        f"{SAMPLES} of the kit's tt mismatch library, one fresh ngspice process a sample. It is run at the "
        "last step of both switch gate forms only.",
        "- Every run is on the schematic with each net's wiring budget from `kazprim/blocks/wiring_budget.toml` "
        "as a capacitor to VSS, so that the sensitivities and the sizing see the load that the layout adds.",
        f"- The sizing targets of design review R11 hold at both Vicm. They are a budget total of at most {BUDGET_MV} "
        f"mV, energy at tt of at most {ENERGY_TARGET_FJ:g} fJ, delay at ss and 0 C of at most {DELAY_TARGET_NS} ns, "
        f"and a decision of ±1 mV within the {COMPARE_NS:g} ns compare phase at every crossing below. The delay "
        "bench prints the compare phase where it sees no decision in the input's sign.",
        f"- The cost of a net is the energy at tt with {EXTRA_FF:g} fF more on that net, less the energy without it, "
        "per femtofarad. A differential pair takes the femtofarad on both nets, since on one side alone it also "
        "moves the 1 mV decision.",
        "",
        "## Sizing steps",
        "",
        "| step | lever | Ms1, Ms2 on | total at 0.6 V (mV) | total at 0.9 V (mV) "
        "| largest shares at the worse Vicm (mV) | delay tt (ns) | delay ss (ns) | energy at 0.6 V (fJ) "
        "| energy at 0.9 V (fJ) | crossings decided | targets missed |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in result["steps"]:
        figures = row["figures"]
        largest = ", ".join(f"{device} {share:.2f}" for device, share in row["largest"])
        count = sum(decided(delay) for v in VICM for delay in figures[v]["crossings"])
        lines.append(
            f"| {row['index']} | {row['label']} | {'DIN, DIP' if row['variant'] == 'first_stage' else 'CLKB'} "
            f"| {row['total'][0.6]:.2f} | {row['total'][0.9]:.2f} | {largest} "
            f"| {max(figures[v]['delay_ns'] for v in VICM):.3f} | {max(figures[v]['delay_ss_ns'] for v in VICM):.3f} "
            f"| {figures[0.6]['energy_fj']:.1f} | {figures[0.9]['energy_fj']:.1f} "
            f"| {count} of {len(CROSSINGS) * len(VICM)} | {', '.join(row['misses']) or 'none'} |")
    lines += ["", "Why each lever was moved:", ""]
    for index, (label, reason, _) in enumerate(STEPS):
        lines.append(f"{index}. {label}: {reason}.")
    lines += [
        "",
        "Delays are the slower of the +1 mV and -1 mV decisions and of the two Vicm values, at tt 27 C and ss 0 C. "
        "Energies are at tt.",
        "",
    ]

    form = "DIN and DIP" if result["chosen"] == "first_stage" else "CLKB"
    own = [row for row in result["steps"] if row["variant"] == result["chosen"]]
    lines += [
        "## Crossings",
        "",
        f"Delay in ns at ±1 mV, the slower of the two Vicm values, with Ms1 and Ms2 on {form}. "
        f"{COMPARE_NS:.3f} is the compare phase, where the bench saw no decision.",
        "",
        "| process | temperature (C) | VDD (V) | wiring | " + " | ".join(f"step {row['index']}" for row in own) + " |",
        "|---|---|---|---|" + "---|" * len(own),
    ]
    for index, (process, temp, vdd, scale) in enumerate(CROSSINGS):
        cells = [f"{max(row['figures'][v]['crossings'][index] for v in VICM):.3f}" for row in own]
        lines.append(f"| {process} | {temp} | {vdd} | {scale:g} x | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Cost per net",
        "",
        f"Energy per femtofarad of wiring in fJ/fF at Vicm 0.6 V and 0.9 V, with Ms1 and Ms2 on {form}.",
        "",
        "| step | " + " | ".join(", ".join(nets) for nets in COST_NETS) + " |",
        "|---|" + "---|" * len(COST_NETS),
    ]
    for row in own:
        cells = [" / ".join(f"{row['figures'][v]['cost'][', '.join(nets)]:.2f}" for v in VICM) for nets in COST_NETS]
        lines.append(f"| {row['index']} | " + " | ".join(cells) + " |")
    lines += [
        "",
        "## Switch gate",
        "",
        f"The block drives Ms1 and Ms2 from {form}, and the study sizes that form. At the last step the lower budget "
        "total, or within 2 % the lower energy, belongs to the form on "
        f"{'DIN and DIP' if result['better'] == 'first_stage' else 'CLKB'}, because {result['why']}. The other form "
        "is sized at the last step only, where both stand in the steps table, and in the Monte Carlo below.",
        "",
        "## Budget at the block's sizes",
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
