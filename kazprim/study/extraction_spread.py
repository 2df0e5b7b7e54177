import argparse
import hashlib
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..benches.spice import SimulationError, simulate
from ..blocks import comparator
from ..checks.capacitance import LimitsError, read_limit
from ..checks.extracted import NetlistError, net
from ..primitives.device import si_number
from .offset_budget import BLOCK, ROOT, VDD, Runner, commit, deck, run_search

CONFIG = "signoff/comparator.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
GDS = ROOT / "build" / "gds" / f"{BLOCK}.gds"
EXTRACTED = ROOT / "build" / "extracted" / f"{BLOCK}.spice"
FOLDER = ROOT / "build" / "spread"
EXTRACT_COMMAND = ("signoff", "extract", CONFIG, BLOCK)
EXTRACT_TIMEOUT_S = 600
DRAWS = 5
WORKERS = 2

# SEARCH
# 12 halvings of +-4 mV leave an interval of 0.002 mV, against 0.125 mV for the bench's own 10 over +-64 mV.
SPAN_MV = 4.0
STEPS = 12
RESOLUTION_MV = 2 * SPAN_MV / 2 ** STEPS

# BOUNDS
SHORTED_BOUND_MV = 0.5
RESISTIVE_BOUND_MV = 0.25
NAMED_SHARE_MV = 0.05
# 50 ohm behind the drains of M7 moved the offset beyond the 4 mV search span
ADDED_OHMS = 10.0
PER_OHM_CORNER = "tt"
PER_OHM_VICM = 0.6

# HALVES
# A device belongs to the half of the block whose differential nets its drain or source reach.
HALVES = {
    "A": ("DIN", "OUTP1", "LP", "LPB", "OUTP"),
    "B": ("DIP", "OUTN1", "LN", "LNB", "OUTN"),
}

# DRIVERS
# Each differential pair, A net first, with the thesis devices whose drains drive each net.
PAIRS = (
    (("DIN", ("Mi+",)), ("DIP", ("Mi-",))),
    (("OUTP1", ("M7",)), ("OUTN1", ("M8",))),
    (("LP", ("M3",)), ("LN", ("M4",))),
    (("LPB", ("Mb+", "Mbp+")), ("LNB", ("Mb-", "Mbp-"))),
)
SUPPLIES = ("VDD", "VSS")

# CLOCKS
# A clock that both halves share, with the instance that drives it. Its item compares the largest
# resistance from the driver's drains to the gates of each half.
CLOCKS = (("CLKD", "clkd_inverter"),)

# SHARES
# The two nets of a pair are shorted together. Shorting one side alone leaves the whole resistance
# of the other as an imbalance, which read beyond -4 mV for OUTN1 at ff and Vicm 0.6 V.
SHARE_PAIRS = (("DIN", "DIP"), ("OUTP1", "OUTN1"), ("LP", "LN"), ("LPB", "LNB"), ("OUTP", "OUTN"), ("INP", "INN"))

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("drain", "gate", "source", "bulk")
CHANNEL = (0, 2)


class StudyError(RuntimeError):
    pass


# NETLIST

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    rest: tuple

    def line(self):
        return " ".join((self.name, *self.nodes, *self.rest))


@dataclass
class Netlist:
    title: str
    name: str
    ports: tuple
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    devices: list = field(default_factory=list)

    def text(self):
        lines = [self.title, f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [element.line() for element in (*self.devices, *self.resistors, *self.capacitors)]
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def value(element, path):
    try:
        found = si_number(element.rest[0].lower())
    except ValueError as error:
        raise NetlistError(f"{path}: {element.name} has an unreadable value {element.rest[0]!r}") from error
    if found <= 0:
        raise NetlistError(f"{path}: {element.name} has the value {element.rest[0]}, not above zero")
    return found


def device_element(words, path):
    model = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    if not model or words[model[-1]] not in MOS_MODELS:
        raise NetlistError(f"{path}: device {words[0]} is no {' or '.join(MOS_MODELS)}")
    nodes = tuple(words[1:model[-1]])
    if len(nodes) != 4:
        raise NetlistError(f"{path}: device {words[0]} has {len(nodes)} terminals, not 4")
    return Element(words[0], nodes, tuple(words[model[-1]:]))


def parse(text, path="netlist"):
    """The flat extracted subcircuit: its title comment, ports, resistors, capacitors and MOS devices."""
    lines = [line for line in text.splitlines() if line.strip()]
    title = lines[0].strip() if lines and lines[0].lstrip().startswith("*") else "*"

    # a comment may stand between a line and its continuation, as ngspice reads it
    statements = []
    for line in lines:
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{path}: a continuation line comes first")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())

    netlist, ended = None, False
    for statement in statements:
        words = statement.split()
        first = words[0].lower()
        if ended:
            raise NetlistError(f"{path}: {statement!r} comes after .ends")
        if first == ".subckt":
            if netlist is not None or len(words) < 2:
                raise NetlistError(f"{path}: a second or empty .subckt line")
            netlist = Netlist(title, words[1], tuple(words[2:]))
        elif netlist is None:
            raise NetlistError(f"{path}: {statement!r} comes before .subckt")
        elif first == ".ends":
            ended = True
        elif first[0] in "rc":
            if len(words) != 4:
                raise NetlistError(f"{path}: {words[0]} has {len(words)} fields, not 4")
            element = Element(words[0], tuple(words[1:3]), (words[3],))
            value(element, path)
            (netlist.resistors if first[0] == "r" else netlist.capacitors).append(element)
        elif first[0] == "x":
            netlist.devices.append(device_element(words, path))
        else:
            raise NetlistError(f"{path}: unparsed line {statement!r}")
    if netlist is None or not ended:
        raise NetlistError(f"{path}: no .subckt with its .ends")
    return netlist


def read(path):
    try:
        return parse(Path(path).read_text(), path)
    except OSError as error:
        raise NetlistError(f"no netlist {path}: {error}") from error


# NETS
# Magic writes each piece of a net as NET__suffix, inner nets in lower case. The pieces are joined
# here through the resistors alone; the names only label a joined group and are checked against it.

@dataclass
class Nets:
    merged: dict
    members: dict
    by_name: dict

    def net(self, node):
        return net(self.merged.get(node, node)).upper()


def joined(netlist):
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for element in netlist.resistors:
        first, second = root(element.nodes[0]), root(element.nodes[1])
        if first != second:
            parent[first] = second

    members = defaultdict(list)
    for node in parent:
        members[root(node)].append(node)

    ports = set(netlist.ports)
    merged, groups, by_name = {}, {}, {}
    for nodes in members.values():
        held = sorted(ports.intersection(nodes))
        if len(held) > 1:
            raise NetlistError(f"resistors join the ports {', '.join(held)}")
        # a port keeps its own name, so the shorted block stays connected to its pins
        name = held[0] if held else min(nodes, key=lambda node: (len(node), node))
        names = sorted({net(node).upper() for node in nodes})
        if len(names) != 1:
            raise NetlistError(f"resistors join the nets {', '.join(names)}")
        if names[0] in by_name:
            raise NetlistError(f"net {names[0]} lies in two groups that no resistor joins")
        for node in nodes:
            merged[node] = name
        groups[name] = sorted(nodes)
        by_name[names[0]] = name
    return Nets(merged, groups, by_name)


def resistive_nets(netlist):
    return sorted(joined(netlist).by_name)


def share_groups(nets):
    """The nets to short together for each share: both nets of a pair, and every other net alone."""
    present = set(nets)
    found = []
    for pair in SHARE_PAIRS:
        held = tuple(net for net in pair if net in present)
        if len(held) == 1:
            raise NetlistError(f"{held[0]} has resistors and {(set(pair) - set(held)).pop()} none")
        if held:
            found.append(held)
    paired = {net for group in found for net in group}
    return found + [(net,) for net in sorted(present - paired)]


def label(group):
    return ", ".join(group)


def shorted(netlist, nets=None):
    """The netlist with the resistors of the named nets (all when None) dropped and their pieces merged."""
    found = joined(netlist)
    names = set(found.by_name) if nets is None else set(nets)
    absent = sorted(names - set(found.by_name))
    if absent:
        raise NetlistError(f"no resistor lies on {', '.join(absent)}")
    chosen = {found.by_name[name] for name in names}
    rename = {node: merged for node, merged in found.merged.items() if merged in chosen}

    def renamed(element):
        return replace(element, nodes=tuple(rename.get(node, node) for node in element.nodes))

    return replace(netlist,
                   resistors=[r for r in netlist.resistors if found.merged[r.nodes[0]] not in chosen],
                   capacitors=[renamed(c) for c in netlist.capacitors],
                   devices=[renamed(d) for d in netlist.devices])


def with_series(netlist, pins, ohms):
    """Each pin (device name, terminal index) moved to a node of its own behind a resistor of ohms."""
    devices = {device.name: device for device in netlist.devices}
    added = []
    for index, (name, terminal) in enumerate(pins):
        device = devices[name]
        nodes = list(device.nodes)
        old, nodes[terminal] = nodes[terminal], f"{nodes[terminal]}__series{index}"
        devices[name] = replace(device, nodes=tuple(nodes))
        added.append(Element(f"Rseries{index}", (nodes[terminal], old), (f"{ohms!r}",)))
    return replace(netlist, devices=[devices[device.name] for device in netlist.devices],
                   resistors=[*netlist.resistors, *added])


# DRAWS

def body(text):
    """The text that two draws are compared on: all of it after a first comment line."""
    lines = text.splitlines(keepends=True)
    return "".join(lines[1:]) if lines and lines[0].startswith("*") else text


def distinct(texts):
    """Indices of the draws grouped by equal netlists, in the order of their first draw."""
    groups = {}
    for index, text in enumerate(texts):
        groups.setdefault(body(text), []).append(index)
    return list(groups.values())


# EFFECTIVE RESISTANCE

def resistances(netlist, sources, targets):
    """Ohms from the source nodes, joined into one, to each target node, by nodal analysis."""
    found = joined(netlist)
    sources = set(sources)
    if not sources:
        raise NetlistError("no source node")
    groups = {found.merged.get(node, node) for node in sources | set(targets)}
    if len(groups) != 1:
        raise NetlistError(f"the sources and targets lie on {len(groups)} nets, not one")
    group = groups.pop()
    nodes = [node for node in found.members.get(group, [group]) if node not in sources]
    index = {node: position for position, node in enumerate(nodes)}

    conductance = np.zeros((len(nodes), len(nodes)))
    for element in netlist.resistors:
        if found.merged[element.nodes[0]] != group:
            continue
        siemens = 1 / value(element, netlist.name)
        first, second = (index.get(node) for node in element.nodes)
        for one, other in ((first, second), (second, first)):
            if one is not None:
                conductance[one, one] += siemens
                if other is not None:
                    conductance[one, other] -= siemens

    inner = [target for target in targets if target not in sources]
    if not inner:
        return {target: 0.0 for target in targets}
    currents = np.zeros((len(nodes), len(inner)))
    for column, target in enumerate(inner):
        currents[index[target], column] = 1.0
    voltages = np.linalg.solve(conductance, currents)
    ohms = {target: float(voltages[index[target], column]) for column, target in enumerate(inner)}
    return {target: ohms.get(target, 0.0) for target in targets}


# DEVICES
# An extracted device is matched to the schematic by model, finger width, length, gate net, bulk net
# and the two channel nets in either order, since Magic may swap drain and source. Units of one side
# of a group share all of these, so a match names the group and side (its role), not the unit.

def role_of(instance, unit):
    return instance, re.sub(r"\d+$", "", unit)


THESIS = {role: name for name, role in comparator.DEVICES.items()}


def role_name(role):
    return THESIS.get(role, f"{role[0]} {role[1]}")


@dataclass
class Schematic:
    keys: dict
    nets: dict

    def half(self, role):
        nets = self.nets[role]
        sides = {half for half, names in HALVES.items() for terminal in ("drain", "source")
                 if nets[terminal] in names}
        if len(sides) > 1:
            raise StudyError(f"{role_name(role)} reaches both halves")
        return sides.pop() if sides else None

    def terminal(self, role, position, net):
        """The schematic's name of an extracted terminal, whose drain and source Magic may have swapped."""
        if role is None or position not in CHANNEL:
            return TERMINALS[position]
        return "drain" if self.nets[role]["drain"] == net else "source"


def schematic_devices(params=None, flat_devices=comparator.flat_devices):
    """Per matching key the total finger width and the roles of the schematic's units, and each role's nets."""
    keys = defaultdict(lambda: [0.0, set()])
    nets_of = {}
    for (instance, unit), (u, nets) in flat_devices(params or comparator.BoostedComparator()).items():
        key = (u.model, round(u.width, 4), round(u.length, 4), nets["gate"],
               frozenset((nets["drain"], nets["source"])), nets["bulk"])
        keys[key][0] += u.total_width
        keys[key][1].add(role_of(instance, unit))
        nets_of[role_of(instance, unit)] = nets
    return Schematic({key: (width, roles) for key, (width, roles) in keys.items()}, nets_of)


def setting(device, key):
    for word in device.rest[1:]:
        name, _, text = word.partition("=")
        if name.lower() == key:
            try:
                return si_number(text.strip("'").lower()) * 1e6
            except ValueError as error:
                raise NetlistError(f"device {device.name} has an unreadable {key} {text!r}") from error
    raise NetlistError(f"device {device.name} has no {key}")


def device_keys(netlist):
    """Each extracted device's matching key: model, finger width, length, gate, channel nets, bulk."""
    nets = joined(netlist)
    keys = {}
    for device in netlist.devices:
        width, length = setting(device, "w"), setting(device, "l")
        drain, gate, source, bulk = (nets.net(node) for node in device.nodes)
        keys[device.name] = (device.rest[0], round(width, 4), round(length, 4), gate, frozenset((drain, source)), bulk)
    return keys


def match(netlist, schematic):
    """Each extracted device's role, or None where one key holds units of several roles."""
    schematic = schematic.keys
    keys, widths = device_keys(netlist), defaultdict(float)
    for device in netlist.devices:
        widths[keys[device.name]] += setting(device, "w")

    differences = []
    for key in sorted(set(widths) | set(schematic), key=repr):
        drawn, wanted = widths.get(key, 0.0), schematic.get(key, (0.0, set()))[0]
        if abs(drawn - wanted) > 1e-6:
            differences.append(f"{key[0]} w={key[1]} l={key[2]} gate {key[3]} channel {'/'.join(sorted(key[4]))} "
                               f"bulk {key[5]}: {drawn:g} um extracted, {wanted:g} um in the schematic")
    if differences:
        raise StudyError("the extracted devices do not match the schematic:\n  " + "\n  ".join(differences))
    return {name: next(iter(schematic[key][1])) if len(schematic[key][1]) == 1 else None
            for name, key in keys.items()}


def role_pins(netlist, roles, wanted, net):
    """The channel pins (device name, terminal index, node) of devices of the wanted roles on net."""
    nets = joined(netlist)
    ambiguous = [device.name for device in netlist.devices if roles[device.name] is None
                 and any(nets.net(device.nodes[terminal]) == net for terminal in CHANNEL)]
    pins = [(device.name, terminal, device.nodes[terminal]) for device in netlist.devices
            if roles[device.name] in wanted for terminal in CHANNEL if nets.net(device.nodes[terminal]) == net]
    if not pins:
        names = ", ".join(role_name(role) for role in wanted)
        raise StudyError(f"no channel terminal of {names} lies on {net}"
                         + (f"; {', '.join(ambiguous)} could not be told apart" if ambiguous else ""))
    return pins


# RESISTANCE ITEMS
# A pair compares the largest resistance from each net's driver to the terminals on that net. A supply
# compares, from its port, the channel terminals of the devices of each half. Pins are (device, terminal)
# and are looked up again in each netlist, so that a copy with series resistors is measured the same way.

@dataclass(frozen=True)
class Side:
    net: str
    driver: str
    port: str | None
    drivers: tuple
    targets: tuple
    shared: bool = False

    def series(self):
        """The pins that take the added resistor, and the ohms of each."""
        # a driver that both halves share would raise both sides alike
        if self.port or self.shared:
            return self.targets, ADDED_OHMS
        # k driver terminals each take k times the resistor, so that in parallel they add it once
        return self.drivers, ADDED_OHMS * len(self.drivers)


@dataclass(frozen=True)
class Item:
    label: str
    nets: tuple
    sides: dict


def items(netlist, roles, schematic):
    nets = joined(netlist)
    found = []
    for pair in PAIRS:
        sides = {}
        for half, (net, drivers) in zip(("A", "B"), pair):
            wanted = {comparator.DEVICES[name] for name in drivers}
            pins = tuple((name, terminal) for name, terminal, _ in role_pins(netlist, roles, wanted, net))
            targets = tuple((device.name, terminal) for device in netlist.devices
                            for terminal, node in enumerate(device.nodes) if nets.net(node) == net)
            sides[half] = Side(net, ", ".join(drivers), None, pins, targets)
        found.append(Item(f"{pair[0][0]}, {pair[1][0]}", (pair[0][0], pair[1][0]), sides))
    for supply in SUPPLIES:
        if supply not in netlist.ports:
            raise StudyError(f"{netlist.name} has no port {supply}")
        sides = {}
        for half in ("A", "B"):
            wanted = {role for role in schematic.nets if schematic.half(role) == half}
            pins = tuple((name, terminal) for name, terminal, _ in role_pins(netlist, roles, wanted, supply))
            sides[half] = Side(supply, f"port {supply}", supply, (), pins)
        found.append(Item(supply, (supply,), sides))
    for clock, driver in CLOCKS:
        wanted = {role for role in schematic.nets if role[0] == driver}
        pins = tuple((name, terminal) for name, terminal, _ in role_pins(netlist, roles, wanted, clock))
        sides = {}
        for half in ("A", "B"):
            targets = tuple((device.name, 1) for device in netlist.devices if roles[device.name] is not None
                            and schematic.half(roles[device.name]) == half and nets.net(device.nodes[1]) == clock)
            if not targets:
                raise StudyError(f"no gate of half {half} lies on {clock}")
            sides[half] = Side(clock, driver.replace("_", " "), None, pins, targets, shared=True)
        found.append(Item(clock, (clock,), sides))
    return found


def largest(netlist, roles, schematic, side):
    """The largest driver-to-terminal resistance of one side, and the device terminal it is at."""
    devices = {device.name: device for device in netlist.devices}
    sources = [side.port] if side.port else [devices[name].nodes[terminal] for name, terminal in side.drivers]
    ohms = resistances(netlist, sources, [devices[name].nodes[terminal] for name, terminal in side.targets])
    name, terminal = max(side.targets, key=lambda pin: ohms[devices[pin[0]].nodes[pin[1]]])
    role = roles[name]
    where = f"{role_name(role) if role else name} {schematic.terminal(role, terminal, side.net)}"
    return ohms[devices[name].nodes[terminal]], where


# SPECIFICATION

@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    temp: float
    vicm: float

    @property
    def tag(self):
        return f"{self.corner}_{self.vicm:g}"

    @property
    def label(self):
        return f"{self.corner} {self.temp:g} C, Vicm {self.vicm:g} V"


def points(path=LIMITS):
    """Every corner of the limits file at every Vicm of its offset_systematic row."""
    limit_mv, vicms = read_limit(path)
    with open(path, "rb") as source:
        corners = tomllib.load(source).get("corner", [])
    if not corners or not vicms:
        raise LimitsError(f"{path}: no corner or no Vicm for offset_systematic")
    found = []
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise LimitsError(f"{path}: corner {corner.get('name', '?')} has no {', '.join(missing)}")
        # the offset bench is assembled at the study's VDD, as the offset budget runs it
        if abs(corner["vdd"] - VDD) > 1e-9:
            raise LimitsError(f"{path}: corner {corner['name']} is at {corner['vdd']} V, the study runs at {VDD} V")
        found += [Point(corner["name"], corner["process"], float(corner["temp"]), vicm) for vicm in vicms]
    return found, limit_mv


# RUNS

def inside_span(reading, where, span=SPAN_MV, steps=STEPS):
    """A reading in the last interval at either end of the search may lie beyond it, and fails."""
    if abs(reading) > span - 2 * span / 2 ** steps:
        raise StudyError(f"{where}: {reading:+.4f} mV lies at the edge of the ±{span:g} mV search")
    return reading


def search(runner, text, point, tag):
    found = run_search(runner, text, point.vicm, f"{point.tag}_{tag}", process=point.process, temp=point.temp,
                       steps=STEPS, span=SPAN_MV)
    return inside_span(found, f"{point.label}, {tag}")


def all_runs(runner, jobs):
    """Each job's result; after the first failure the jobs not yet started are skipped, and it is raised."""
    errors = []
    lock = threading.Lock()

    def guarded(job):
        def run():
            if errors:
                return None
            try:
                return job()
            except (SimulationError, StudyError, OSError) as error:
                with lock:
                    errors.append(error)
                return None
        return run

    results = runner.all([guarded(job) for job in jobs])
    if errors:
        raise errors[0]
    return results


def pattern_time(folder, netlist_path, point):
    started = time.monotonic()
    found = simulate(deck("pattern", point.vicm), netlist_path, folder, ["correct"],
                     process=point.process, temp=point.temp)
    return time.monotonic() - started, found["correct"]


# EXTRACTIONS

def ended(process):
    """Kill the extraction's whole session, since Magic runs below signoff and would go on writing the netlist."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()


def extract(folder, draws=DRAWS, command=EXTRACT_COMMAND):
    """Each draw's netlist, copied away from the one path that every extraction writes."""
    folder.mkdir(parents=True, exist_ok=True)
    found = []
    for draw in range(1, draws + 1):
        EXTRACTED.unlink(missing_ok=True)
        try:
            process = subprocess.Popen(list(command), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                       text=True, start_new_session=True)
        except OSError as error:
            raise StudyError(f"extraction {draw} did not finish: {error}") from error
        try:
            stdout, stderr = process.communicate(timeout=EXTRACT_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            ended(process)
            raise StudyError(f"extraction {draw} did not finish: {error}") from error
        except KeyboardInterrupt:
            ended(process)
            raise
        if process.returncode != 0:
            raise StudyError(f"extraction {draw} exited with {process.returncode}:\n{stdout}{stderr}")
        if not EXTRACTED.is_file():
            raise StudyError(f"extraction {draw} wrote no {EXTRACTED}")
        path = folder / f"draw{draw}.spice"
        shutil.copyfile(EXTRACTED, path)
        found.append(path)
    return found


def digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]
    except OSError as error:
        raise StudyError(f"no GDS {path}: {error}") from error


# STUDY

def worst_point(shares):
    """The point with the largest resistive share in magnitude."""
    return max(shares, key=lambda point: abs(shares[point]))


def named_nets(net_shares, threshold=NAMED_SHARE_MV):
    return [net for net, by_point in net_shares.items() if any(abs(share) > threshold for share in by_point.values())]


def per_ohm(shift_mv, ohms):
    """Offset per ohm, and whether the shift was below the resolution, where the resolution stands in for it."""
    if abs(shift_mv) < RESOLUTION_MV:
        return RESOLUTION_MV / ohms, False
    return shift_mv / ohms, True


def bound_rows(resistance_rows, named, budget_mv=RESISTIVE_BOUND_MV):
    """Each item's bound on its A-B difference, the budget split evenly over the named items and the
    named groups of nets that no item holds."""
    named_nets = {net for group in named for net in group}
    held = {row["label"] for row in resistance_rows if set(row["nets"]) & named_nets}
    loose = [group for group in named if not any(set(group) & set(row["nets"]) for row in resistance_rows)]
    count = len(held) + len(loose)
    share = budget_mv / count if count else None
    for row in resistance_rows:
        sensitivity = max(abs(value) for value, _ in row["per_ohm"].values())
        row["sensitivity"] = sensitivity
        row["offset_mv"] = sensitivity * abs(row["difference"])
        row["named"] = row["label"] in held
        row["bound"] = share / sensitivity if row["named"] else None
        row["met"] = abs(row["difference"]) <= row["bound"] if row["named"] else None
    return resistance_rows, loose, share


def study(folder, workers, log=print):
    started = time.monotonic()
    revision, gds = commit(), digest(GDS)
    specification, limit_mv = points()
    first_point = next((point for point in specification
                        if point.corner == PER_OHM_CORNER and abs(point.vicm - PER_OHM_VICM) < 1e-9), None)
    if first_point is None:
        raise StudyError(f"the limits give no point {PER_OHM_CORNER}, Vicm {PER_OHM_VICM} V")

    shutil.rmtree(folder, ignore_errors=True)
    draws = extract(folder / "draws")
    texts = [path.read_text() for path in draws]
    groups = distinct(texts)
    netlists = [parse(text, path) for text, path in zip(texts, draws)]
    log(f"{len(groups)} distinct netlists of {len(draws)} extractions")

    netlist = netlists[0]
    schematic = schematic_devices()
    roles = match(netlist, schematic)
    for other in netlists[1:]:
        match(other, schematic)
    resistance_items = items(netlist, roles, schematic)

    seconds, correct = pattern_time(folder / "pattern", draws[0], first_point)
    log(f"pattern run {seconds:.1f} s")

    # READINGS
    runner = Runner(folder / "runs", workers)
    nets = share_groups(resistive_nets(netlist))
    variants = {"shorted": shorted(netlist).text(), "all": netlist.text()}
    variants.update({f"nets {'_'.join(group)}": shorted(netlist, group).text() for group in nets})
    variants.update({f"draw {group[0] + 1}": netlists[group[0]].text() for group in groups[1:]})
    keys = [(point, variant) for point in specification for variant in variants]
    jobs = [lambda point=point, variant=variant: search(runner, variants[variant], point, variant.replace(" ", "_"))
            for point, variant in keys]
    readings = dict(zip(keys, all_runs(runner, jobs)))
    log(f"{len(jobs)} offset searches")

    shares = {point: readings[point, "all"] - readings[point, "shorted"] for point in specification}
    net_shares = {group: {point: readings[point, "all"] - readings[point, f"nets {'_'.join(group)}"]
                          for point in specification} for group in nets}
    named = named_nets(net_shares)
    worst = worst_point(shares)

    # OFFSET PER OHM
    at = [first_point] + ([worst] if worst != first_point else [])
    rows, perturbed = [], {}
    for item in resistance_items:
        row = {"label": item.label, "nets": item.nets, "sides": item.sides, "per_ohm": {}, "shift": {}}
        for half in ("A", "B"):
            row[half], row[f"{half} at"] = largest(netlist, roles, schematic, item.sides[half])
        row["difference"] = row["A"] - row["B"]
        pins, ohms = item.sides["A"].series()
        changed = with_series(netlist, pins, ohms)
        row["added"] = ohms
        row["rise"] = largest(changed, roles, schematic, item.sides["A"])[0] - row["A"]
        perturbed[item.label] = changed.text()
        rows.append(row)

    keys = [(point, row) for point in at for row in rows]
    jobs = [lambda point=point, row=row: search(runner, perturbed[row["label"]], point,
                                                "series_" + "_".join(row["nets"]))
            for point, row in keys]
    for (point, row), reading in zip(keys, all_runs(runner, jobs)):
        row["shift"][point] = reading - readings[point, "all"]
        row["per_ohm"][point] = per_ohm(row["shift"][point], row["rise"])
    rows, loose, split = bound_rows(rows, named)
    log(f"{len(jobs)} searches with a series resistor")

    if digest(GDS) != gds:
        raise StudyError(f"{GDS.relative_to(ROOT)} changed during the study")
    return {
        "commit": revision, "gds": gds, "points": specification, "limit_mv": limit_mv, "draws": draws,
        "groups": groups, "netlists": netlists, "nets": nets, "readings": readings, "shares": shares,
        "net_shares": net_shares, "named": named, "worst": worst, "at": at, "rows": rows, "loose": loose,
        "split": split, "pattern_s": seconds, "correct": correct, "workers": workers,
        "minutes": (time.monotonic() - started) / 60,
    }


# REPORT

def mv(value):
    return f"{value:+.3f}"


def verdict(met):
    return "met" if met else "not met"


def report(result):
    specification, readings = result["points"], result["readings"]
    netlist, at, rows = result["netlists"][0], result["at"], result["rows"]
    supply = sum(1 for element in netlist.resistors if net(element.nodes[0]).upper() in SUPPLIES)
    shorted_met = all(abs(readings[point, "shorted"]) <= SHORTED_BOUND_MV for point in specification)
    share_met = all(abs(share) < RESISTIVE_BOUND_MV for share in result["shares"].values())
    worst = result["worst"]
    lines = [
        "# Extraction spread of the comparator's systematic offset",
        "",
        f"Generated by `kazprim/study/extraction_spread.py` (`make spread`) at commit {result['commit']}, from "
        f"`build/gds/{BLOCK}.gds` with SHA-256 beginning {result['gds']}. Do not edit; run the study again.",
        "",
        "## Design",
        "",
        f"Magic's extraction of one GDS is not repeatable in which resistor piece of a net it attaches each device "
        f"terminal and coupling capacitor to, so offset_systematic of `{BLOCK}` after extraction moves from draw to "
        "draw. We hold it by two readings that repeat, and report the draws only as a check:",
        "",
        f"- With every resistor shorted, the offset depends on capacitance alone and must lie within "
        f"±{SHORTED_BOUND_MV:g} mV at every corner and Vicm.",
        f"- The resistive share, the offset with every resistor against the offset with all shorted, must stay under "
        f"{RESISTIVE_BOUND_MV:g} mV. The layout holds it by keeping the largest resistance from each differential "
        "net's driver to its terminals, and the same on the supplies, equal between the A and B sides within a bound.",
        "",
        "## Method",
        "",
        f"- Each reading is an offset search with the project's offset bench (`kazprim/benches/offset.sp`), stepped "
        f"{STEPS} times over ±{SPAN_MV:g} mV, which resolves {RESOLUTION_MV:.4f} mV. A reading in the last step at "
        "either end of the span fails the study.",
        f"- The points are every corner of `signoff/comparator.limits.toml` at VDD {VDD} V with nominal models, at "
        f"each Vicm of its offset_systematic row: {', '.join(point.label for point in specification)}.",
        f"- `{' '.join(EXTRACT_COMMAND)}` ran {len(result['draws'])} times in the project folder, and each netlist "
        "was copied to `build/spread/draws`. Two netlists count as one when their text after the first line, "
        "Magic's comment, is equal. Readings 1 to 3 are taken on draw 1.",
        "- A net is shorted by joining every group of nodes that its resistors connect (union-find over the "
        "resistor ends) into one node, named after the port where the group holds one, and dropping its resistors. "
        "Every device and capacitor stays, on the merged node.",
        "- A share is the offset with all resistors less the offset with the resistors of one group of nets "
        "shorted. A group is the two nets of a differential pair, or one other net. Shorting one side of a pair "
        "alone would leave the other side's whole resistance as an imbalance, which read beyond the search span. "
        f"A group whose share passes {NAMED_SHARE_MV:g} mV in magnitude at any point is named.",
        "- The driver-to-terminal resistance is found by nodal analysis of the net's resistors, with the driver "
        "terminals joined into one node. The drivers are the drains of the input pair on DIN and DIP, of M7 and M8 "
        "on OUTP1 and OUTN1, of M3 and M4 on LP and LN and of the first buffer on LPB and LNB, and the port node on "
        "VDD and VSS. On a pair the terminals are every device terminal on the net. On a supply they are the "
        "drains and sources, on that supply, of the devices of one half (half A reaches DIN, OUTP1, LP, LPB or OUTP).",
        "- Extracted devices are told apart by matching them to the schematic's units (model, finger width, length, "
        "gate, bulk and the two channel nets in either order), with the total width of each match equal to the "
        "schematic's.",
        f"- The offset per ohm comes from a resistor in series with each driver terminal of the A net (k terminals "
        f"take k times {ADDED_OHMS:g} ohm each), or with each A terminal of a supply ({ADDED_OHMS:g} ohm each). "
        "The offset shift is divided by the rise of the A side's largest resistance that the nodal analysis gives "
        f"for the changed network. It is measured at {' and at '.join(point.label for point in at)}"
        + (", the point with the largest resistive share" if len(at) > 1 else ", which also has the largest "
           "resistive share") + ", and the larger magnitude sets the bound. A shift below the resolution enters as "
           "the resolution.",
        f"- The {RESISTIVE_BOUND_MV:g} mV are split evenly over the named pairs and supplies, and over any named "
        "group that no pair or supply holds. Each named item's bound is its part over its offset per ohm.",
        "",
        "## Extracted netlist",
        "",
        f"Draw 1 holds {len(netlist.resistors)} resistors, {supply} of them on VDD and VSS, "
        f"{len(netlist.capacitors)} capacitors and {len(netlist.devices)} devices. One 66 ns pattern run "
        f"(`kazprim/benches/pattern.sp`, tt, Vicm {PER_OHM_VICM:g} V) on it took {result['pattern_s']:.1f} s on one "
        f"ngspice thread, ngspice's start included, and decided {result['correct']:g} of 16 correctly.",
        "",
        "## Readings",
        "",
        "| corner | Vicm (V) | all shorted (mV) | all resistors (mV) | resistive share (mV) | sum of group shares (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for point in specification:
        total = sum(by_point[point] for by_point in result["net_shares"].values())
        lines.append(f"| {point.corner}, {point.temp:g} C | {point.vicm:g} | {mv(readings[point, 'shorted'])} "
                     f"| {mv(readings[point, 'all'])} | {mv(result['shares'][point])} | {mv(total)} |")
    lines += [
        "",
        f"The largest resistive share is at {worst.label}. A group's share is measured with every other resistor in "
        "place, so the shares need not add up to the total.",
        "",
        "## Shares by group of nets",
        "",
        "| nets | " + " | ".join(f"{point.corner} {point.vicm:g} V (mV)" for point in specification) + " | named |",
        "|---|" + "---|" * len(specification) + "---|",
    ]
    for group, by_point in result["net_shares"].items():
        lines.append(f"| {label(group)} | " + " | ".join(mv(by_point[point]) for point in specification)
                     + f" | {'yes' if group in result['named'] else 'no'} |")
    lines.append("")
    if not result["named"]:
        lines += [f"No group's share passes {NAMED_SHARE_MV:g} mV.", ""]

    lines += [
        "## Driver-to-terminal resistance",
        "",
        "| nets | drivers | largest A (ohm) | at | largest B (ohm) | at | A - B (ohm) | rise of A (ohm) "
        + "".join(f"| uV per ohm, {point.corner} {point.vicm:g} V " for point in at)
        + "| offset of A - B (mV) | bound (ohm) | within |",
        "|---|---|---|---|---|---|---|---" + "|---" * len(at) + "|---|---|---|",
    ]
    for row in rows:
        drivers = row["sides"]["A"].driver if row["sides"]["A"].port else \
            f"{row['sides']['A'].driver}; {row['sides']['B'].driver}"
        sensitivities = "".join(
            f"| {row['per_ohm'][point][0] * 1e3:+.3f}" if row["per_ohm"][point][1]
            else f"| below {row['per_ohm'][point][0] * 1e3:.3f}" for point in at)
        bound = f"{row['bound']:.2f}" if row["named"] else "not named"
        within = verdict(row["met"]) if row["named"] else "-"
        lines.append(f"| {row['label']} | {drivers} | {row['A']:.2f} | {row['A at']} | {row['B']:.2f} "
                     f"| {row['B at']} | {row['difference']:+.2f} | {row['rise']:.2f} {sensitivities} "
                     f"| {row['offset_mv']:.3f} | {bound} | {within} |")
    lines.append("")
    if result["split"] is not None:
        lines.append(f"Each named item may take {result['split']:.4f} mV of the {RESISTIVE_BOUND_MV:g} mV. "
                     "The offset of A - B is the difference times the larger offset per ohm.")
    else:
        lines.append("No group is named, so no item takes a part of the budget. The offset of A - B is the "
                     "difference times the larger offset per ohm.")
    if result["loose"]:
        lines.append(f"The named groups {'; '.join(label(group) for group in result['loose'])} lie on no pair or "
                     "supply above and have no resistance bound.")
    lines.append("")

    draw_rows = []
    for group in result["groups"]:
        first = group[0] + 1
        variant = "all" if first == 1 else f"draw {first}"
        values = [readings[point, variant] for point in specification]
        spread = max(abs(readings[point, variant] - readings[point, "shorted"]) for point in specification)
        draw_rows.append((group, result["netlists"][group[0]], values, spread))
    lines += [
        "## Extraction draws",
        "",
        f"The {len(result['draws'])} extractions gave {len(result['groups'])} distinct netlists. Each was simulated "
        "with all its resistors at every point. The share is taken against draw 1 with every resistor shorted.",
        "",
        "| draws | resistors | capacitors | " + " | ".join(f"{point.corner} {point.vicm:g} V (mV)"
                                                          for point in specification)
        + " | largest share (mV) |",
        "|---|---|---|" + "---|" * len(specification) + "---|",
    ]
    for group, draw, values, spread in draw_rows:
        lines.append(f"| {', '.join(str(index + 1) for index in group)} | {len(draw.resistors)} "
                     f"| {len(draw.capacitors)} | " + " | ".join(mv(value) for value in values) + f" | {spread:.3f} |")
    draws_share = max(spread for _, _, _, spread in draw_rows)
    draws_largest = max(abs(value) for _, _, values, _ in draw_rows for value in values)
    lines += ["", "## Bounds", ""]

    failed_short = [point.label for point in specification if abs(readings[point, "shorted"]) > SHORTED_BOUND_MV]
    lines.append(f"- All resistors shorted, within ±{SHORTED_BOUND_MV:g} mV: {verdict(shorted_met)}"
                 + (f", past it at {'; '.join(failed_short)}." if failed_short else " at every point."))
    largest_share = max(abs(share) for share in result["shares"].values())
    lines.append(f"- Total resistive share under {RESISTIVE_BOUND_MV:g} mV: {verdict(share_met)}, "
                 f"{largest_share:.3f} mV at most, at {worst.label}.")
    for row in rows:
        if row["named"]:
            lines.append(f"- A - B resistance of {row['label']} within {row['bound']:.2f} ohm: {verdict(row['met'])}, "
                         f"{row['difference']:+.2f} ohm.")
    for group in result["loose"]:
        lines.append(f"- {label(group)} is named but held by no resistance bound: not met.")
    if not result["named"]:
        lines.append("- No group is named, so no resistance bound applies.")
    lines.append(f"- Check of the draws: the largest share of a distinct draw is {draws_share:.3f} mV against "
                 f"{RESISTIVE_BOUND_MV:g} mV ({verdict(draws_share < RESISTIVE_BOUND_MV)}), and the largest reading "
                 f"{draws_largest:.3f} mV against the offset_systematic limit of ±{result['limit_mv']:g} mV "
                 f"({verdict(draws_largest <= result['limit_mv'])}). The draws check the bounds; they do not prove them.")
    lines += ["", f"The study took {result['minutes']:.0f} minutes with {result['workers']} ngspice runs at once.", ""]
    return "\n".join(lines)


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m kazprim.study.extraction_spread")
    parser.add_argument("report")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    options = parser.parse_args(arguments)
    if options.workers < 1:
        parser.error("--workers must be at least 1")
    result = study(FOLDER, options.workers, log=lambda text: print(text, flush=True))
    Path(options.report).parent.mkdir(parents=True, exist_ok=True)
    Path(options.report).write_text(report(result))
    print(f"wrote {options.report}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (StudyError, SimulationError, ValueError, OSError) as error:
        print(f"extraction spread: {error}", file=sys.stderr)
        sys.exit(1)
