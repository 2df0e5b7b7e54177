import json
import tomllib

import pytest

from kazprim.primitives import cross, inverter, mirror, moscap, pair, tgate
from kazprim.primitives.pair import PairAbba
from kazprim.primitives.tgate import TgatePair

from signoff_cases import ROOT, items_by_cell, load_cases, run_klayout, run_signoff

CASES = ROOT / "tests" / "cases"
SCRIPT = CASES / "layout_sizes.py"
CONFIGS = {"ring": CASES / "layout_sizes.toml", "ringless": CASES / "layout_sizes_ringless.toml"}
REPORTS = {"ring": ROOT / "build" / "signoff" / "layout_sizes" / "report.json",
           "ringless": ROOT / "build" / "signoff" / "layout_sizes_ringless" / "report.json"}
FOLDER = ROOT / "build" / "cases" / "layout_sizes"

sizes = load_cases(SCRIPT)
RING = {name: case for name, case in sizes.CASES.items() if case.ring}
RINGLESS = {name: case for name, case in sizes.CASES.items() if not case.ring}


def match_text(case):
    return f"{len(case.module.units(case.params))} devices and {len(case.module.ports(case.params))} ports match"


# REPORT READING

def strays(found, cases, check):
    return [f"the report holds {check} items of {name}, which is no case"
            for name in sorted(set(found) - set(cases))]


def drc_faults(path, cases):
    """What keeps the kit's DRC of the cases from being clean, or from failing exactly each case's expected rules."""
    found, reasons = items_by_cell(path, "drc")
    if found is None:
        return reasons
    reasons = strays(found, cases, "drc")
    for name, case in cases.items():
        if name not in found:
            reasons.append(f"the report holds no drc item of {name}")
            continue
        failed = {rule: text for rule, status, text in found[name] if status != "pass"}
        if not case.fails:
            reasons += [f"{name} fails {rule or 'its drc'}: {text}" for rule, text in failed.items()]
            if not failed and found[name] != [("", "pass", "no violation")]:
                reasons.append(f"{name} has drc items {found[name]}, not one pass")
        elif set(failed) != case.fails:
            reasons.append(f"{name} fails {rules(failed)}, not exactly {rules(case.fails)}")
        elif [status for _, status, _ in found[name]] != ["fail"] * len(case.fails):
            reasons.append(f"{name} has drc items {found[name]}, not one fail of each of {rules(case.fails)}")
    return reasons


def rules(names):
    return ", ".join(name or "its drc" for name in sorted(names)) or "no rule"


def lvs_faults(path, cases):
    """What keeps the LVS of any case from one pass that matches all its devices and ports."""
    found, reasons = items_by_cell(path, "lvs")
    if found is None:
        return reasons
    reasons = strays(found, cases, "lvs")
    for name, case in cases.items():
        if name not in found:
            reasons.append(f"the report holds no lvs item of {name}")
        elif found[name] != [("", "pass", match_text(case))]:
            reasons += [f"{name} lvs {status}: {text}" for _, status, text in found[name]]
            reasons.append(f"{name} has lvs items {found[name]}, not one pass of {match_text(case)}")
    return reasons


# CONFIGURATIONS

def test_configurations_list_every_case():
    ring = tomllib.loads(CONFIGS["ring"].read_text())
    ringless = tomllib.loads(CONFIGS["ringless"].read_text())

    assert ring["library"]["cells"] == list(RING)
    assert ring["library"]["layout"] == "build/cases/layout_sizes/{cell}.gds"
    assert ring["library"]["schematic"] == "build/cases/layout_sizes/{cell}.spice"
    assert ringless["library"]["cells"] == list(RINGLESS)
    assert ringless["library"]["layout"] == "build/cases/layout_sizes/{cell}.gds"
    assert "schematic" not in ringless["library"]
    assert (ring["kind"], ring["kit"]) == (ringless["kind"], ringless["kit"]) == ("analog", "ihp-sg13g2")


def widths_and_lengths(case):
    return {(u.width, u.length, u.fingers, u.model) for u in case.module.units(case.params)}


def units_a_side(params):
    if isinstance(params, TgatePair):
        return {params.nmos_units, params.pmos_units}
    return {getattr(params, "units", None)} - {None}


def test_cases_stress_the_placer():
    drawn = set().union(*(widths_and_lengths(case) for case in sizes.CASES.values()))
    sides = set().union(*(units_a_side(case.params) for case in sizes.CASES.values()))

    assert {w for w, _, _, _ in drawn} >= {0.15, 0.3, 0.305, 0.5, 2.0, 4.0}
    assert {length for _, length, _, _ in drawn} >= {0.13, 0.2, 1.0}
    assert {f for _, _, f, _ in drawn} >= {1, 2, 3}
    assert {m for *_, m in drawn} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert sides == {2, 4}
    assert len(sizes.CASES) <= 34


def test_cases_hold_every_form():
    cases = list(sizes.CASES.values())
    forms = {(case.module, case.ring) for case in cases}
    params = [case.params for case in cases]

    modules = (pair, cross, tgate, inverter, mirror, moscap)
    assert forms == {(module, ring) for module in modules for ring in (True, False)}
    assert any(isinstance(p, PairAbba) and p.shared_gate and p.ring for p in params)
    assert any(isinstance(p, PairAbba) and p.shared_gate and p.model == sizes.PMOS for p in params)
    assert any(isinstance(p, TgatePair) and p.shared_pmos_gate and p.ring for p in params)
    assert any(case.module is inverter and case.params.matched and case.ring for case in cases)
    assert {(c.params.input_units, c.params.ratio) for c in cases if c.module is mirror} >= {(2, 1), (2, 2), (2, 3)}
    assert {c.params.value for c in cases if c.module is moscap and c.ring} == {30.0, 500.0}


def test_ringless_cases_expect_the_latchup_rules_of_their_devices():
    assert all(not case.fails for case in RING.values())
    assert sizes.CASES["pair_ringless_w2000_l130_f2"].fails == {"LU.b"}
    assert sizes.CASES["pair_pmos_ringless_w305_l200_f3"].fails == {"LU.a"}
    assert sizes.CASES["tgate_shared_ringless_n500_p300"].fails == {"LU.a", "LU.b"}


# REPORT TESTS

def write_report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "layout_sizes", "checks": checks}))
    return path


def clean(name):
    return {"name": name, "status": "pass", "text": "no violation"}


def violation(name, rule):
    return {"name": f"{name}/{rule}", "status": "fail", "text": f"KLayout: 1 of '{rule}' at (0, 0)"}


def matched(name, case):
    return {"name": name, "status": "pass", "text": match_text(case)}


PAIR = sizes.Case(pair, PairAbba(width=0.3))
PAIR_RINGLESS = sizes.Case(pair, PairAbba(width=0.3, ring=False))
TGATE_RINGLESS = sizes.Case(tgate, TgatePair(ring=False))
DRC_CASES = {"a": PAIR, "b": PAIR_RINGLESS, "c": TGATE_RINGLESS}
LVS_CASES = {"a": PAIR, "d": sizes.Case(tgate, TgatePair())}
TGATE_DEVICES = len(tgate.units(TgatePair()))
DRC_CLEAN = [clean("a"), violation("b", "LU.b"), violation("c", "LU.a"), violation("c", "LU.b")]
NO_FILE = {"name": "b", "status": "error", "text": "no file"}
LVS_CLEAN = [matched("a", PAIR), matched("d", LVS_CASES["d"])]


def test_report_of_clean_and_expected_cases_passes(tmp_path):
    path = write_report(tmp_path, {"drc": {"items": DRC_CLEAN}, "lvs": {"items": LVS_CLEAN}})
    assert drc_faults(path, DRC_CASES) == []
    assert lvs_faults(path, LVS_CASES) == []


@pytest.mark.parametrize("items, words", [
    ([violation("a", "M1.b")] + DRC_CLEAN[1:], "a fails M1.b"),
    (DRC_CLEAN + [violation("a", "Cnt.c")], "a fails Cnt.c"),
    ([{"name": "a", "status": "fail", "text": "no file"}] + DRC_CLEAN[1:], "a fails its drc: no file"),
    ([{"name": "a", "status": "pass", "text": "1 violation waived"}] + DRC_CLEAN[1:], "not one pass"),
    ([clean("a"), clean("b")] + DRC_CLEAN[2:], "b fails no rule, not exactly LU.b"),
    (DRC_CLEAN + [violation("b", "NW.b1")], "b fails LU.b, NW.b1, not exactly LU.b"),
    ([clean("a"), violation("b", "LU.a")] + DRC_CLEAN[2:], "b fails LU.a, not exactly LU.b"),
    (DRC_CLEAN[:1] + [NO_FILE] + DRC_CLEAN[2:], "b fails its drc, not exactly LU.b"),
    (DRC_CLEAN[:3], "c fails LU.a, not exactly LU.a, LU.b"),
    (DRC_CLEAN[:2] + DRC_CLEAN[3:], "c fails LU.b, not exactly LU.a, LU.b"),
    (DRC_CLEAN + [clean("c")], "not one fail of each of LU.a, LU.b"),
    (DRC_CLEAN[1:], "no drc item of a"),
    (DRC_CLEAN[:1], "no drc item of b"),
    (DRC_CLEAN + [clean("e")], "drc items of e, which is no case"),
], ids=["violation", "violation_beside_pass", "cell_fails", "odd_pass", "latchup_missing", "extra_rule",
        "other_latchup_rule", "latchup_error", "pmos_latchup_only", "nmos_latchup_only", "pass_beside_latchup",
        "case_missing", "ringless_case_missing", "stray_case"])
def test_drc_report_fault_fails(tmp_path, items, words):
    reasons = drc_faults(write_report(tmp_path, {"drc": {"items": items}}), DRC_CASES)
    assert any(words in reason for reason in reasons), reasons


MISMATCH = {"name": "d", "status": "fail", "text": "10 nets in the layout, 9 in the schematic"}


def counted(devices, ports):
    return {"name": "d", "status": "pass", "text": f"{devices} devices and {ports} ports match"}


@pytest.mark.parametrize("items, words", [
    ([LVS_CLEAN[0], MISMATCH], "d lvs fail: 10 nets"),
    ([LVS_CLEAN[0], {"name": "d", "status": "error", "text": "d has no schematic"}], "d lvs error"),
    ([LVS_CLEAN[0], counted(TGATE_DEVICES - 1, 9)], f"not one pass of {TGATE_DEVICES} devices"),
    ([LVS_CLEAN[0], counted(TGATE_DEVICES, 8)], f"not one pass of {TGATE_DEVICES} devices"),
    ([LVS_CLEAN[0], counted(TGATE_DEVICES + 1, 9)], f"not one pass of {TGATE_DEVICES} devices"),
    (LVS_CLEAN + [MISMATCH], "d lvs fail"),
    (LVS_CLEAN[1:], "no lvs item of a"),
    (LVS_CLEAN[:1], "no lvs item of d"),
    (LVS_CLEAN + [matched("e", PAIR)], "lvs items of e, which is no case"),
], ids=["mismatch", "error", "device_lost", "port_lost", "device_more", "mismatch_beside_pass", "case_missing",
        "other_case_missing", "stray_case"])
def test_lvs_report_fault_fails(tmp_path, items, words):
    reasons = lvs_faults(write_report(tmp_path, {"lvs": {"items": items}}), LVS_CASES)
    assert any(words in reason for reason in reasons), reasons


@pytest.mark.parametrize("faults", [drc_faults, lvs_faults], ids=["drc", "lvs"])
def test_missing_report_fails(tmp_path, faults):
    assert faults(tmp_path / "report.json", {"a": PAIR}) == [f"no report {tmp_path / 'report.json'}"]


@pytest.mark.parametrize("faults, check", [(drc_faults, "drc"), (lvs_faults, "lvs")], ids=["drc", "lvs"])
@pytest.mark.parametrize("text", ['{"checks": {"drc": {"items": [', '{"checks": {}}',
                                  '{"checks": {"drc": {}, "lvs": {}}}',
                                  '{"checks": {"drc": {"items": [{"status": "pass"}]}, '
                                  '"lvs": {"items": [{"status": "pass"}]}}}', "[]"],
                         ids=["truncated", "no_check", "no_items", "item_without_name", "not_a_table"])
def test_garbled_report_fails(tmp_path, faults, check, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    assert any(f"cannot read the {check} items" in reason for reason in faults(path, {"a": PAIR}))


# KIT DRC AND LVS THROUGH SIGNOFF

@pytest.fixture(scope="module")
def drawn():
    made = run_klayout(SCRIPT, FOLDER)
    assert made.returncode == 0, made.stderr
    sizes.write_netlists(FOLDER)

    assert sorted(path.stem for path in FOLDER.glob("*.gds")) == sorted(sizes.CASES)
    assert sorted(path.stem for path in FOLDER.glob("*.spice")) == sorted(sizes.CASES)
    return FOLDER


@pytest.fixture(scope="module")
def ring_run(drawn):
    return run_signoff(CONFIGS["ring"], REPORTS["ring"], "drc,lvs")


def test_cells_with_rings_meet_the_kit_drc_and_lvs(ring_run):
    log = ring_run.stdout + ring_run.stderr
    assert drc_faults(REPORTS["ring"], RING) == [], log
    assert lvs_faults(REPORTS["ring"], RING) == [], log
    assert ring_run.returncode == 0, log


def test_cells_without_rings_fail_only_the_latchup_rules(drawn):
    # Every ringless cell fails its latch-up rules, so the verdict is FAIL; an ERROR means no report.
    run = run_signoff(CONFIGS["ringless"], REPORTS["ringless"], "drc")
    assert run.returncode in (0, 1), run.stdout + run.stderr
    assert drc_faults(REPORTS["ringless"], RINGLESS) == []
