import json

import pytest

from signoff_cases import ROOT, items_by_cell, load_cases, run_klayout, run_signoff

CONFIG = ROOT / "tests" / "cases" / "ring_boxes.toml"
SCRIPT = ROOT / "tests" / "cases" / "ring_boxes.py"
FOLDER = ROOT / "build" / "cases" / "ring_boxes"
REPORT = ROOT / "build" / "signoff" / "ring_boxes" / "report.json"

boxes = load_cases(SCRIPT)


def drc_faults(path, cases):
    """What keeps the kit's DRC of the cases in a signoff report from matching each case's expected rules."""
    found, reasons = items_by_cell(path, "drc")
    if found is None:
        return reasons

    reasons = [f"the report holds {name}, which is no case" for name in sorted(set(found) - set(cases))]
    for name, case in cases.items():
        if name not in found:
            reasons.append(f"the report holds no drc item of {name}")
            continue
        failed = {rule: text for rule, status, text in found[name] if status != "pass"}
        if not case.fails and failed:
            reasons += [f"{name} fails {rule or 'its drc'}: {text}" for rule, text in failed.items()]
        elif not case.fails and found[name] != [("", "pass", "no violation")]:
            reasons.append(f"{name} has drc items {found[name]}, not one pass")
        elif case.fails and set(failed) != set(case.fails):
            reasons.append(f"{name} fails {', '.join(sorted(failed)) or 'no rule'}, not {', '.join(sorted(case.fails))}")
    return reasons


# CONFIGURATION

def test_configuration_lists_every_case():
    import tomllib

    library = tomllib.loads(CONFIG.read_text())["library"]
    assert library["cells"] == list(boxes.CASES)
    assert library["layout"] == "build/cases/ring_boxes/{cell}.gds"


def test_cases_hold_odd_boxes_both_ways_at_each_width():
    rings = [case.ring for case in boxes.CASES.values()]
    for nwell in (False, True):
        for width in (0.3, 0.305, 0.4, 0.405):
            sides = {(round((x1 - x0) * 1000), round((y1 - y0) * 1000))
                     for (x0, y0, x1, y1) in (ring.box for ring in rings if ring.nwell == nwell and ring.width == width)}
            assert any(across % 10 and not up % 10 for across, up in sides), (nwell, width)
            assert any(up % 10 and not across % 10 for across, up in sides), (nwell, width)


# REPORT READING

def write_report(tmp_path, items, checks=None):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"name": "ring_boxes", "checks": checks if checks is not None else {"drc": {"items": items}}}))
    return path


def clean(name):
    return {"name": name, "status": "pass", "text": "no violation"}


def violation(name, rule):
    return {"name": f"{name}/{rule}", "status": "fail", "text": f"KLayout: 1 of '{rule}' at (0, 0)"}


CLEAN = boxes.Case(boxes.GuardRing())
FAILING = boxes.Case(boxes.GuardRing(), fails=frozenset({"pSD.d1"}))


def test_report_of_clean_and_expected_cases_passes(tmp_path):
    path = write_report(tmp_path, [clean("a"), violation("b", "pSD.d1")])
    assert drc_faults(path, {"a": CLEAN, "b": FAILING}) == []


@pytest.mark.parametrize("items, words", [
    ([violation("a", "Cnt.c_Offgrid"), violation("b", "pSD.d1")], "a fails Cnt.c_Offgrid"),
    ([clean("a"), violation("a", "Cnt.c"), violation("b", "pSD.d1")], "a fails Cnt.c"),
    ([{"name": "a", "status": "fail", "text": "no file"}, violation("b", "pSD.d1")], "a fails its drc: no file"),
    ([clean("a"), clean("b")], "b fails no rule, not pSD.d1"),
    ([clean("a"), violation("b", "pSD.d1"), violation("b", "Act.b")], "b fails Act.b, pSD.d1, not pSD.d1"),
    ([clean("a"), violation("b", "Act.b")], "b fails Act.b, not pSD.d1"),
    ([violation("b", "pSD.d1")], "no drc item of a"),
    ([clean("a")], "no drc item of b"),
    ([clean("a"), violation("b", "pSD.d1"), clean("c")], "holds c, which is no case"),
    ([{"name": "a", "status": "pass", "text": "1 violation waived"}, violation("b", "pSD.d1")], "not one pass"),
], ids=["violation", "violation_beside_pass", "cell_fails", "expected_rule_missing", "extra_rule",
        "other_rule", "case_missing", "expected_case_missing", "stray_case", "odd_pass"])
def test_report_fault_fails(tmp_path, items, words):
    reasons = drc_faults(write_report(tmp_path, items), {"a": CLEAN, "b": FAILING})
    assert any(words in reason for reason in reasons), reasons


def test_missing_report_fails(tmp_path):
    assert drc_faults(tmp_path / "report.json", {"a": CLEAN}) == [f"no report {tmp_path / 'report.json'}"]


@pytest.mark.parametrize("text", ['{"checks": {"drc": {"items": [', '{"checks": {}}', '{"checks": {"drc": {}}}',
                                  '{"checks": {"drc": {"items": [{"status": "pass"}]}}}', "[]"],
                         ids=["truncated", "no_drc", "no_items", "item_without_name", "not_a_table"])
def test_garbled_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    assert any("cannot read the drc items" in reason for reason in drc_faults(path, {"a": CLEAN}))


# KIT DRC THROUGH SIGNOFF

def test_cases_meet_the_kit_drc():
    drawn = run_klayout(SCRIPT, FOLDER)
    assert drawn.returncode == 0, drawn.stderr
    assert sorted(path.stem for path in FOLDER.glob("*.gds")) == sorted(boxes.CASES)

    # The too-close cases fail their rules, so the verdict is FAIL; an ERROR means no report.
    run = run_signoff(CONFIG, REPORT, "drc")
    assert run.returncode in (0, 1), run.stdout + run.stderr
    assert drc_faults(REPORT, boxes.CASES) == []
