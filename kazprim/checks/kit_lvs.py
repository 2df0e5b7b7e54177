import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..cells import REFERENCE
from ..primitives.device import kit_path, spice_number

TIME_LIMIT_S = 300
MATCHED = "Congratulations! Netlists match."
MISMATCHED = "ERROR : Netlists don't match"
LISTED = 4


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str


def kit_lvs():
    return kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")


# LVS NETLIST

def shorted(unit):
    return len({unit.drain, unit.gate, unit.source, unit.bulk}) == 1


def fingers(module, params, keep_shorted=False):
    # The kit's RF MOS mapping runs purge_devices on the layout netlist even under --no_simplify,
    # which drops every device with all terminals on one net (our dummies). Such fingers are left
    # out here as well, or no cell with dummies could match.
    found = []
    for unit in module.units(params):
        if shorted(unit) and not keep_shorted:
            continue
        found += [(f"{unit.name}_{index}", unit) for index in range(unit.fingers)]
    return found


def lvs_netlist(module, params, name, keep_shorted=False):
    """One M line a finger, since the kit's reader takes W (times M), L and rfmode and never ng."""
    lines = [f"* {name}, one device a finger", f".SUBCKT {name} {' '.join(module.ports(params))}"]
    for device, unit in fingers(module, params, keep_shorted):
        lines.append(f"M{device} {unit.drain} {unit.gate} {unit.source} {unit.bulk} {unit.model} "
                     f"W={spice_number(unit.width)} L={spice_number(unit.length)} ng=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


# RUN

def run(cell, layout, netlist, run_dir, devices, tool=None, time_limit=TIME_LIMIT_S):
    layout, netlist, run_dir = Path(layout), Path(netlist), Path(run_dir)
    tool = Path(tool) if tool else kit_lvs()
    if not layout.is_file():
        return Verdict(False, f"no layout {layout}")
    if not netlist.is_file():
        return Verdict(False, f"no netlist {netlist}")
    if not tool.is_file():
        return Verdict(False, f"no kit LVS script {tool}")
    if shutil.which("klayout") is None:
        return Verdict(False, "no klayout on PATH")

    # A report left from an earlier run must never be judged.
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)

    command = [sys.executable, str(tool), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", "--no_simplify"]
    try:
        with open(run_dir / "run_lvs.out", "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=time_limit)
    except subprocess.TimeoutExpired:
        return Verdict(False, f"run_lvs.py took more than {time_limit} s")
    return judge(run_dir, layout.stem, cell, devices, done.returncode)


# REPORT

def judge(run_dir, stem, cell, devices, returncode):
    run_dir = Path(run_dir)
    if returncode != 0:
        return Verdict(False, f"run_lvs.py exited with {returncode}")

    log = run_dir / f"{stem}.log"
    if not log.is_file():
        return Verdict(False, f"no LVS log {log.name}")
    text = log.read_text(errors="replace")
    said_match, said_mismatch = MATCHED in text, MISMATCHED in text
    if said_match == said_mismatch:
        return Verdict(False, f"{log.name} gives no single result line")

    report = run_dir / f"{stem}.lvsdb"
    if not report.is_file() or report.stat().st_size == 0:
        return Verdict(False, f"no report {report.name}")
    try:
        import klayout.db as db

        lvs = db.LayoutVsSchematic()
        lvs.read(str(report))
        xref = lvs.xref()
        pairs = list(xref.each_circuit_pair()) if xref else []
    except Exception as error:
        return Verdict(False, f"{report.name} unreadable: {error}")

    pair = next((p for p in pairs if p.first() and p.second()
                 and p.first().name.lower() == cell.lower() and p.second().name.lower() == cell.lower()), None)
    if pair is None:
        return Verdict(False, f"{report.name} compares no circuit {cell} in layout and schematic")

    found = tally(xref, pair, db.NetlistCrossReference.Match)
    clean = pair.status() == db.NetlistCrossReference.Match and not found["problems"]
    if said_match and clean and found["matched"] == devices:
        return Verdict(True, f"match, {devices} devices")
    if said_match and clean:
        return Verdict(False, f"{found['matched']} devices matched where the netlist has {devices}")
    if said_match:
        problems = "; ".join(found["problems"]) or pair.status()
        return Verdict(False, f"the log says match but {report.name} does not: {problems}")
    if clean:
        return Verdict(False, f"the log says no match but {report.name} holds no difference")
    return Verdict(False, "; ".join(found["problems"]) or f"no match ({pair.status()})")


def tally(xref, pair, match):
    layout_only, schematic_only, differ = [], [], []
    matched = 0
    for device in xref.each_device_pair(pair):
        first, second = device.first(), device.second()
        if first and second and device.status() == match:
            matched += 1
        elif first and second:
            differ.append(f"{second.name} ({parameters(first)} against {parameters(second)})")
        elif first:
            layout_only.append(first)
        else:
            schematic_only.append(second)
    nets = sum(1 for net in xref.each_net_pair(pair) if net.status() != match)

    problems = []
    for side, devices in (("layout", layout_only), ("schematic", schematic_only)):
        if devices:
            problems.append(f"{len(devices)} {side} devices without a partner ({unmatched(devices)})")
    if differ:
        problems.append(f"{len(differ)} device pairs do not match: {listed(differ)}")
    if nets:
        problems.append(f"{nets} nets unmatched")
    return {"matched": matched, "problems": problems}


def parameters(device):
    return " ".join(f"{name}={device.parameter(name):g}" for name in ("W", "L"))


def unmatched(devices):
    sizes = {}
    for device in devices:
        sizes[parameters(device)] = sizes.get(parameters(device), 0) + 1
    names = listed([device.expanded_name() for device in devices])
    return names + "; " + ", ".join(f"{count} at {size}" for size, count in sorted(sizes.items()))


def listed(names):
    more = f" and {len(names) - LISTED} more" if len(names) > LISTED else ""
    return ", ".join(sorted(names)[:LISTED]) + more


# COMMAND LINE

def check_cell(name, build):
    try:
        return lvs_cell(name, build)
    except Exception as error:
        return Verdict(False, f"crashed: {type(error).__name__}: {error}")


def lvs_cell(name, build):
    if name not in REFERENCE:
        return Verdict(False, f"no reference cell {name}")
    module, params = REFERENCE[name]
    folder = build / "lvs"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.cir"
    netlist.write_text(lvs_netlist(module, params, name))
    return run(name, build / "gds" / f"{name}.gds", netlist, folder / name, len(fingers(module, params)))


def main(names, build=Path("build")):
    if not names:
        print("usage: python3 -m kazprim.checks.kit_lvs CELL [CELL ...]", file=sys.stderr)
        return 2
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=min(len(names), len(os.sched_getaffinity(0)))) as pool:
        verdicts = list(pool.map(lambda name: check_cell(name, Path(build)), names))
    for name, verdict in zip(names, verdicts):
        print(f"{name}: {'pass' if verdict.passed else 'fail'} ({verdict.reason})")
    print(f"kit LVS of {len(names)} cells in {time.monotonic() - start:.1f} s")
    return 0 if all(verdict.passed for verdict in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
