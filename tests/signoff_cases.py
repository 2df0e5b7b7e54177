import importlib.util
import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


# CASE SCRIPTS

def load_cases(script):
    spec = importlib.util.spec_from_file_location(Path(script).stem, script)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_each(cases, folder, suffix, write):
    """Writes each case by write(name, case, path) to NAME + suffix in folder, cleared of older files of that suffix."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"*{suffix}"):
        old.unlink()
    for name, case in cases.items():
        write(name, case, folder / f"{name}{suffix}")


# KLAYOUT AND SIGNOFF

def run_klayout(script, folder):
    return subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"out={folder}"], cwd=ROOT,
                          env={**os.environ, "KLAYOUT_PATH": str(KLAYOUT_PATH)}, capture_output=True, text=True,
                          timeout=300)


def run_signoff(config, report, checks):
    # A report left by an earlier run must not be judged in place of this one's
    Path(report).unlink(missing_ok=True)
    return subprocess.run(["signoff", "run", str(Path(config).relative_to(ROOT)), "--only", checks], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)


# REPORTS

def items_by_cell(path, check):
    """The items of one check in a report as (rule, status, text) by cell, or None and why they cannot be read."""
    path = Path(path)
    if not path.is_file():
        return None, [f"no report {path}"]

    try:
        report = json.loads(path.read_text())
        found = {}
        for item in report["checks"][check]["items"]:
            cell, _, rule = item["name"].partition("/")
            found.setdefault(cell, []).append((rule, item["status"], item.get("text", "")))
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        return None, [f"cannot read the {check} items of {path}: {error!r}"]
    return found, []
