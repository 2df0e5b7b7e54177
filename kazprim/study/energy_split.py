import argparse
import json
import re
import shutil
import sys
import time
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

from ..benches.spice import SimulationError, simulate
from ..blocks import comparator
from ..checks.extracted import NetlistError
from . import extraction_spread as spread
from . import netlist_edit, offset_budget
from .offset_budget import (BLOCK, EXTRA_FF, ROOT, VDD, Runner, budget_nets, cell_for, commit, cost_per_ff, deck,
                            netlist_text, run_bench, with_capacitors, with_extra)

EXTRACTED = ROOT / "build" / "extracted" / f"{BLOCK}.spice"
GDS = ROOT / "build" / "gds" / f"{BLOCK}.gds"
FOLDER = ROOT / "build" / "energy_split"
RUNS = ROOT / "doc" / "energy_split"
WORKERS = 2

SUPPLY = "VDD"
GROUND = "VSS"
VICM = (0.6, 0.9)
CORNER = "tt"
TEMP = 27

SUM_BOUND = 0.02

# HAND CHECK
# INP > INN on the bench, so OUTN falls once a decision and is pulled high again in reset.
HAND_NET = "OUTN"
HAND_VICM = 0.6
HAND_BOUND = 0.25

# GROUPS
# The instances that draw from VDD, in the order of the report. mt, mi, m78 and m12 have no VDD node.
GROUPS = {
    "first-stage reset": ("mr",),
    "latch PMOS pair": ("m34",),
    "switches": ("ms",),
    "first buffer": ("buffer_first",),
    "second buffer": ("buffer_second_a", "buffer_second_b"),
    "clock cells": ("clkb_inverter", "clkd_inverter"),
}
UNASSIGNED = "unassigned"
WIRING = "wiring capacitors on VDD"

NETLISTS = {
    "schematic": "schematic",
    "budget": "with budget capacitors",
    "extracted": "extracted",
}


class StudyError(RuntimeError):
    pass


# NETLIST EDITS
# A source runs from the supply to the moved node, so its current is positive where VDD delivers charge.

def element_nodes(words):
    """Positions of the nodes of an element line: up to the subcircuit or model name, or the two of a
    two-terminal element."""
    if words[0][0].lower() == "x":
        names = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
        if not names:
            raise netlist_edit.EditError(f"instance {words[0]} names no subcircuit")
        return range(1, names[-1])
    return range(1, 3)


def split_instances(text, name=BLOCK, supply=SUPPLY):
    """The supply node of each instance of subcircuit name moved to supply_<instance>, behind a 0 V source.
    Returns the netlist and each source's instance."""
    lines = netlist_edit.statements(text)
    first, last = netlist_edit.body(lines, name)
    sources = {}
    for index in range(first, last):
        words = lines[index].split()
        positions = [position for position in element_nodes(words) if words[position].upper() == supply]
        if not positions:
            continue
        if words[0][0].lower() != "x":
            raise netlist_edit.EditError(f"{words[0]} of {name} lies on {supply} and is no instance")
        instance = words[0][1:]
        node = f"{supply}_{instance}"
        for position in positions:
            words[position] = node
        lines[index] = " ".join(words)
        sources[f"vsplit_{instance}".lower()] = (instance, node)
    if not sources:
        raise netlist_edit.EditError(f"no instance of {name} lies on {supply}")
    lines[last:last] = [f"{source} {supply} {node} 0" for source, (_, node) in sources.items()]
    return "\n".join(lines) + "\n", {source: instance for source, (instance, _) in sources.items()}


def split_terminals(netlist, supply=SUPPLY):
    """Each device or capacitor terminal on the supply of a flat netlist moved to a node of its own behind a
    0 V source. Returns the netlist text and each source's (element, terminal)."""
    if supply not in netlist.ports:
        raise NetlistError(f"{netlist.name} has no port {supply}")
    nets = spread.joined(netlist)
    sources, added = {}, []

    def moved(element, names):
        nodes = list(element.nodes)
        for position, node in enumerate(nodes):
            if nets.net(node) != supply:
                continue
            terminal = names[position]
            nodes[position] = f"{supply}_{element.name}_{terminal}"
            source = f"vsplit_{element.name}_{terminal}".lower()
            added.append(spread.Element(source, (node, nodes[position]), ("0",)))
            sources[source] = (element.name, terminal)
        return replace(element, nodes=tuple(nodes))

    devices = [moved(device, spread.TERMINALS) for device in netlist.devices]
    if not sources:
        raise NetlistError(f"no device of {netlist.name} lies on {supply}")
    capacitors = [moved(capacitor, ("1", "2")) for capacitor in netlist.capacitors]
    lines = replace(netlist, devices=devices, capacitors=capacitors).text().splitlines()
    lines[-1:-1] = [element.line() for element in added]
    return "\n".join(lines) + "\n", sources


# GROUPS OF SOURCES

def group_of(instance):
    """The instance's group, or the instance itself as a line of its own."""
    return next((group for group, instances in GROUPS.items() if instance in instances), instance)


def instance_groups(sources):
    return {source: group_of(instance) for source, instance in sources.items()}


def terminal_groups(sources, netlist, roles):
    """Each extracted source's group: the group of its device's role, unassigned where the device matched
    no single role, and the wiring line for a capacitor."""
    devices = {device.name for device in netlist.devices}
    found = {}
    for source, (element, _) in sources.items():
        if element not in devices:
            found[source] = WIRING
        elif roles.get(element) is None:
            found[source] = UNASSIGNED
        else:
            found[source] = group_of(roles[element][0])
    return found


def lines_of(groups):
    """The report's lines: the groups in their order, then any other line, then unassigned and wiring."""
    present = set(groups)
    tail = (UNASSIGNED, WIRING)
    others = sorted(present - set(GROUPS) - set(tail))
    return [line for line in (*GROUPS, *others, *tail) if line in present]


def parts(energies, groups):
    found = {}
    for source, value in energies.items():
        found[groups[source]] = found.get(groups[source], 0.0) + value
    return {line: found[line] for line in lines_of(found)}


# DECK
# Each source's lines are the bench's own measure and energy lines with its names put in, so that the
# window and the count of decisions stay those of the bench.

MEASURE = re.compile(r"^meas tran supply_charge integ supply_current from=\S+ to=\S+$", re.MULTILINE)
ENERGY = re.compile(r"^let energy_fj = supply_charge \* .+$", re.MULTILINE)


def figure(source):
    return f"energy_{source.removeprefix('vsplit_')}"


def split_deck(vicm, sources):
    text = deck("energy", vicm)
    if "let supply_current = -i(vsupply)" not in text:
        raise StudyError("the energy bench does not integrate -i(vsupply)")
    measures, energies = MEASURE.findall(text), ENERGY.findall(text)
    if len(measures) != 1 or len(energies) != 1:
        raise StudyError(f"the energy bench has {len(measures)} supply_charge measures and {len(energies)} "
                         "energy_fj lines, expected one each")

    added = []
    for source in sources:
        tag = source.removeprefix("vsplit_")
        added += [
            f"let current_{tag} = i(v.xdut.{source})",
            measures[0].replace("supply_charge", f"charge_{tag}").replace("supply_current", f"current_{tag}"),
            energies[0].replace("supply_charge", f"charge_{tag}").replace("energy_fj", figure(source)),
            f"print {figure(source)}",
        ]
    head, ending, rest = text.partition("\n.endc")
    if not ending:
        raise StudyError("the energy bench has no .endc")
    return head + "\n" + "\n".join(added) + ending + rest


def energies_of(figures, sources):
    return {source: figures[figure(source)] for source in sources}


def run_split(runner, text, sources, vicm, tag):
    folder, cell = cell_for(runner, tag, text)
    found = simulate(split_deck(vicm, sources), cell, folder, [figure(source) for source in sources],
                     process=CORNER, temp=TEMP)
    return energies_of(found, sources)


# CHECKS

def sum_deviation(split, bench):
    """The parts' sum against the bench figure, as a fraction of the bench figure."""
    if bench <= 0:
        raise StudyError(f"the bench figure {bench:g} fJ is not above zero")
    return (sum(split.values()) - bench) / bench


def check_sum(split, bench, where):
    deviation = sum_deviation(split, bench)
    if abs(deviation) > SUM_BOUND:
        raise StudyError(f"{where}: the parts sum to {sum(split.values()):.2f} fJ against the bench's {bench:.2f} fJ, "
                         f"{deviation * 100:+.2f} %, past ±{SUM_BOUND * 100:g} %")
    return deviation


def hand_figure(vdd=VDD):
    """C VDD^2 in fJ per fF for a node that swings rail to rail once a decision."""
    return vdd ** 2


def failures(run):
    found = []
    for key, title in NETLISTS.items():
        for vicm in run["vicm"]:
            point = run["netlists"][key]["points"][vicm]
            try:
                check_sum(parts(point["sources_fj"], run["netlists"][key]["groups"]), point["bench_fj"],
                          f"{run['label']}, {title}, Vicm {vicm} V")
            except StudyError as error:
                found.append(str(error))
    if HAND_NET not in run["cost"]:
        return found + [f"{run['label']}: no cost for {HAND_NET}, so the hand check did not run"]
    cost = run["cost"][HAND_NET][f"{HAND_VICM:g}"]
    expected = hand_figure(run["vdd"])
    if abs(cost / expected - 1) > HAND_BOUND:
        found.append(f"{run['label']}: 1 fF on {HAND_NET} costs {cost:.3f} fJ at Vicm {HAND_VICM:g} V against "
                     f"C VDD^2 = {expected:.3f} fJ, past ±{HAND_BOUND * 100:g} %")
    return found


# STUDY

def fresh_extraction(extracted=EXTRACTED, gds=GDS):
    for path in (extracted, gds):
        if not path.is_file():
            raise StudyError(f"no {path}; run make all and signoff extract first")
    if extracted.stat().st_mtime < gds.stat().st_mtime:
        raise StudyError(f"{extracted} is older than {gds}; extract again")
    return extracted


def study(runner, label, log=print):
    started = time.monotonic()
    revision = commit()
    budget = budget_nets()
    schematic = netlist_text(comparator.BoostedComparator())
    loaded = with_capacitors(schematic, budget)
    path = fresh_extraction()
    extracted_text = path.read_text()
    extracted = spread.parse(extracted_text, path)
    roles = spread.match(extracted, spread.schematic_devices())

    pairs = [pair for pair in spread.SHARE_PAIRS if all(net in budget for net in pair)]
    benches = {"schematic": schematic, "budget": loaded, "extracted": extracted_text}
    splits = {}
    for key in ("schematic", "budget"):
        text, sources = split_instances(benches[key])
        splits[key] = (text, sources, instance_groups(sources))
    text, sources = split_terminals(extracted)
    splits["extracted"] = (text, sources, terminal_groups(sources, extracted, roles))

    # RUNS
    jobs = {}
    for vicm in VICM:
        for key in NETLISTS:
            jobs[key, "bench", vicm] = lambda key=key, vicm=vicm: run_bench(runner, benches[key], "energy",
                                                                               "energy_fj", vicm)
            text, sources, _ = splits[key]
            jobs[key, "split", vicm] = lambda text=text, sources=sources, key=key, vicm=vicm: run_split(
                runner, text, sources, vicm, f"split_{key}_{vicm:g}")
        for nets in [(net,) for net in budget] + pairs:
            more = with_extra(schematic, budget, nets)
            jobs[nets, "cost", vicm] = lambda more=more, vicm=vicm: run_bench(runner, more, "energy", "energy_fj",
                                                                                vicm)
    log(f"{len(jobs)} energy runs, {runner.workers} at once")
    values = dict(zip(jobs, spread.all_runs(runner, list(jobs.values()))))

    netlists = {}
    for key in NETLISTS:
        _, sources, groups = splits[key]
        netlists[key] = {
            "groups": groups,
            "terminals": {source: list(where) if isinstance(where, tuple) else where
                          for source, where in sources.items()},
            "points": {f"{vicm:g}": {"bench_fj": values[key, "bench", vicm],
                                     "sources_fj": values[key, "split", vicm]} for vicm in VICM},
        }
    def cost(nets):
        return {f"{vicm:g}": cost_per_ff(values["budget", "bench", vicm], values[nets, "cost", vicm], nets)
                for vicm in VICM}

    return {
        "generated_by": "kazprim/study/energy_split.py",
        "label": label,
        "commit": revision,
        "started": datetime.now(timezone.utc).isoformat(timespec="seconds"),
        "corner": CORNER, "temp": TEMP, "vdd": VDD,
        "vicm": [f"{vicm:g}" for vicm in VICM],
        "budget_ff": budget,
        "extra_ff": EXTRA_FF,
        "netlists": netlists,
        "cost": {net: cost((net,)) for net in budget},
        "pair_cost": [{"nets": list(pair), "fj_per_ff": cost(pair)} for pair in pairs],
        "workers": runner.workers,
        "minutes": (time.monotonic() - started) / 60,
    }


# SAVED RUNS

def slug(label):
    found = re.sub(r"[^a-z0-9]+", "_", label.lower()).strip("_")
    if not found:
        raise StudyError(f"the label {label!r} gives no file name")
    return found


def save(run, folder=RUNS):
    path = Path(folder) / f"{slug(run['label'])}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(run, indent=1) + "\n")
    return path


KEYS = ("label", "commit", "started", "corner", "temp", "vdd", "vicm", "budget_ff", "extra_ff", "netlists", "cost",
        "pair_cost", "workers", "minutes")


def load(folder=RUNS):
    """Every saved run in the folder, in the order they were started."""
    paths = sorted(Path(folder).glob("*.json"))
    if not paths:
        raise StudyError(f"no saved run in {folder}")
    runs = []
    for path in paths:
        try:
            run = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise StudyError(f"unreadable run {path}: {error}") from error
        missing = [key for key in KEYS if key not in run]
        if missing:
            raise StudyError(f"run {path} has no {', '.join(missing)}")
        for key in NETLISTS:
            for vicm in run["vicm"]:
                point = run["netlists"][key]["points"][vicm]
                if set(point["sources_fj"]) != set(run["netlists"][key]["groups"]):
                    raise StudyError(f"run {path}: the sources of the {key} netlist at {vicm} V differ from its groups")
        run["file"] = path.name
        runs.append(run)
    return sorted(runs, key=lambda run: run["started"])


# REPORT

def fj(value):
    return "-" if value is None else shown(value, 2)


def shown(value, digits, sign=""):
    # rounding first keeps a tiny negative figure from printing as -0.00
    return f"{round(value, digits) + 0.0:{sign}.{digits}f}"


def split_table(run, vicm):
    split = {key: parts(run["netlists"][key]["points"][vicm]["sources_fj"], run["netlists"][key]["groups"])
             for key in NETLISTS}
    benches = {key: run["netlists"][key]["points"][vicm]["bench_fj"] for key in NETLISTS}
    lines = [
        "| group | " + " | ".join(f"{title} (fJ)" for title in NETLISTS.values())
        + " | extracted minus schematic (fJ) |",
        "|---|---|---|---|---|",
    ]
    for line in lines_of({line for found in split.values() for line in found}):
        cells = [split[key].get(line) for key in NETLISTS]
        difference = split["extracted"].get(line, 0.0) - split["schematic"].get(line, 0.0)
        lines.append(f"| {line} | " + " | ".join(fj(cell) for cell in cells) + f" | {shown(difference, 2, '+')} |")
    totals = {key: sum(split[key].values()) for key in NETLISTS}
    lines.append("| sum of the parts | " + " | ".join(fj(totals[key]) for key in NETLISTS)
                 + f" | {shown(totals['extracted'] - totals['schematic'], 2, '+')} |")
    lines.append("| energy bench | " + " | ".join(fj(benches[key]) for key in NETLISTS)
                 + f" | {shown(benches['extracted'] - benches['schematic'], 2, '+')} |")
    deviations = {key: sum_deviation(split[key], benches[key]) for key in NETLISTS}
    lines.append("| sum against bench | " + " | ".join(f"{shown(deviations[key] * 100, 2, '+')} %" for key in NETLISTS)
                 + " | |")
    return lines


def cost_table(run):
    lines = [
        "| net | budget (fF) | " + " | ".join(f"Vicm {vicm} V (fJ/fF)" for vicm in run["vicm"]) + " |",
        "|---|---|" + "---|" * len(run["vicm"]),
    ]
    for net, budget in run["budget_ff"].items():
        lines.append(f"| {net} | {budget:g} | " + " | ".join(shown(run["cost"][net][vicm], 3) for vicm in run["vicm"])
                     + " |")
    lines += [
        "",
        "CLK is driven by the bench's ideal clock source, so its figure shows the numerical floor of a difference. "
        "OUTP stays high when INP is above INN.",
        "",
        "A capacitor on one net of a differential pair also unbalances the pair. That shifts the decision of the "
        "1 mV input, and the decision's speed sets much of the latch's energy, so the two nets of a pair read far "
        f"apart. With {run['extra_ff']:g} fF on each net the pair stays balanced. The figure below is that energy "
        f"divided by the {2 * run['extra_ff']:g} fF added, the one to weigh a pair's wiring by.",
        "",
        "| pair | " + " | ".join(f"Vicm {vicm} V (fJ/fF)" for vicm in run["vicm"]) + " |",
        "|---|" + "---|" * len(run["vicm"]),
    ]
    for pair in run["pair_cost"]:
        lines.append(f"| {', '.join(pair['nets'])} | " + " | ".join(shown(pair["fj_per_ff"][vicm], 3)
                                                                   for vicm in run["vicm"]) + " |")
    return lines


def counts(run, key):
    found = {}
    for line in run["netlists"][key]["groups"].values():
        found[line] = found.get(line, 0) + 1
    return found


def run_section(run):
    extracted = counts(run, "extracted")
    devices = sum(number for line, number in extracted.items() if line != WIRING)
    wiring = extracted.get(WIRING, 0)
    unassigned = extracted.get(UNASSIGNED, 0)
    lines = [
        f"## {run['label'][:1].upper()}{run['label'][1:]}",
        "",
        f"The run was made at commit {run['commit']}, with {run['workers']} ngspice runs at once, and took "
        f"{run['minutes']:.1f} minutes. Its figures are saved in `doc/energy_split/{run['file']}`.",
        "",
        f"The extracted netlist gave {devices} device terminals and {wiring} capacitor terminals on VDD. "
        + (f"{unassigned} device terminals matched no single group and stand as unassigned."
           if unassigned else "Every device terminal matched a single group."),
        "",
    ]
    for vicm in run["vicm"]:
        lines += [f"### Split at Vicm {vicm} V", "", *split_table(run, vicm), ""]

    lines += [
        "### Cost per fF of wiring",
        "",
        f"Each figure is the energy with the budget capacitors and {run['extra_ff']:g} fF more on one net, less "
        f"the energy with the budget capacitors alone, per fF.",
        "",
        *cost_table(run),
        "",
        "### Hand check",
        "",
    ]
    cost = run["cost"][HAND_NET][f"{HAND_VICM:g}"]
    expected = hand_figure(run["vdd"])
    met = abs(cost / expected - 1) <= HAND_BOUND
    lines += [
        f"With INP above INN, {HAND_NET} falls once a decision and is pulled back to VDD in reset. A capacitor C on "
        f"it then takes C VDD from VDD each cycle, and the energy is C VDD² = {expected:.2f} fJ per fF at VDD "
        f"{run['vdd']:g} V. The run reads {cost:.3f} fJ per fF at Vicm {HAND_VICM:g} V, "
        f"{(cost / expected - 1) * 100:+.1f} % off, {'within' if met else 'outside'} the ±{HAND_BOUND * 100:g} % "
        "that catches a factor of 2.",
        "",
    ]
    return lines


def report(runs):
    lines = [
        "# Energy split of the boosted comparator",
        "",
        "Generated by `kazprim/study/energy_split.py` (`make energy LABEL=...`) from the runs saved in `doc/energy_split/`. "
        f"The text was written at commit {commit()}, and each run names its own commit. Do not edit by hand; run "
        "the study again or render its saved runs with `--render`.",
        "",
        "## Design",
        "",
        "The block draws from VDD through eight instances, taken here in six groups. The other four instances "
        "(mt, mi, m78 and m12) have no VDD node.",
        "",
        "| group | instances | VDD ports |",
        "|---|---|---|",
    ]
    connections = comparator.groups(comparator.BoostedComparator())
    for group, instances in GROUPS.items():
        ports = "; ".join(f"{instance} {', '.join(port for port, net in connections[instance][2].items() if net == SUPPLY)}"
                          for instance in instances)
        lines.append(f"| {group} | {', '.join(instances)} | {ports} |")
    first = runs[0]
    lines += [
        "",
        "## Method",
        "",
        f"- The energy bench (`kazprim/benches/energy.sp`) runs at {first['corner']}, {first['temp']:g} C, "
        f"VDD {first['vdd']:g} V, 250 MHz and 1 mV, at Vicm {' V and '.join(first['vicm'])} V. It integrates "
        "-i(vsupply) over 8 whole periods and divides by 8.",
        "- In a copy of each netlist every connection to VDD gets its own 0 V source, and the bench's own measure "
        "is repeated on each source's current over the same window. A figure that ngspice does not print fails "
        "the run.",
        "- On the schematic and the schematic with budget capacitors, the VDD node of each instance of the top "
        "subcircuit becomes VDD_<instance> behind one source.",
        "- On the extracted netlist every device terminal and capacitor terminal on a VDD node gets its own "
        "source. A device takes the group of the schematic unit it matches (model, finger width, length, gate, "
        "bulk and the two channel nets in either order). A device whose key several groups share stands as "
        "unassigned. The capacitors from VDD to other nets draw charge in one phase and give it back in the "
        "other, and stand on a line of their own.",
        "- The budget capacitors are each net's wiring budget from `kazprim/blocks/wiring_budget.toml`, from the "
        "net to VSS in the top subcircuit.",
        f"- The parts of each netlist must sum to the bench's figure on the same netlist without the sources "
        f"within ±{SUM_BOUND * 100:g} %, or the study fails.",
        "- The extracted devices carry the layout's diffusion areas, and the schematic's units leave them to the "
        "kit's model, so the extracted minus schematic column holds diffusion as well as wiring.",
        "- A dash marks a line that the netlist does not have. It counts as zero in the difference.",
        "",
        "## Runs",
        "",
        "| run | commit | " + " | ".join(f"schematic, Vicm {vicm} V (fJ)" for vicm in first["vicm"])
        + " | " + " | ".join(f"extracted, Vicm {vicm} V (fJ)" for vicm in first["vicm"]) + " |",
        "|---|---|" + "---|" * (2 * len(first["vicm"])),
    ]
    for run in runs:
        benches = [run["netlists"][key]["points"][vicm]["bench_fj"] for key in ("schematic", "extracted")
                   for vicm in run["vicm"]]
        lines.append(f"| {run['label']} | {run['commit']} | " + " | ".join(fj(value) for value in benches) + " |")
    lines.append("")
    for run in runs:
        lines += run_section(run)

    found = [failure for run in runs for failure in failures(run)]
    lines += ["## Checks", ""]
    if found:
        lines += [f"- Not met: {failure}." for failure in found]
    else:
        lines.append("Every run's parts sum to its bench figures within the bound of the method on all three "
                     "netlists at both Vicm, and its hand check holds.")
    lines.append("")
    return "\n".join(lines)


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m kazprim.study.energy_split")
    parser.add_argument("report")
    parser.add_argument("--label", help="names the run, such as 'first compact layout'; its file in the runs folder")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--runs", default=str(RUNS), help="the folder of saved runs that the report holds")
    parser.add_argument("--render", action="store_true", help="write the report from saved runs, simulating nothing")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    if not options.render and not (options.label or "").strip():
        parser.error("--label must name the run")

    if not options.render:
        shutil.rmtree(FOLDER, ignore_errors=True)
        run = study(Runner(FOLDER, options.workers), options.label.strip(), log=lambda text: print(text, flush=True))
        print(f"saved {save(run, options.runs)}")
    runs = load(options.runs)
    Path(options.report).parent.mkdir(parents=True, exist_ok=True)
    Path(options.report).write_text(report(runs))
    print(f"wrote {options.report}")

    found = [failure for run in runs for failure in failures(run)]
    for failure in found:
        print(f"energy split: {failure}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, spread.StudyError, offset_budget.StudyError, SimulationError, netlist_edit.EditError,
            NetlistError, OSError) as error:
        print(f"energy split: {error}", file=sys.stderr)
        sys.exit(1)
