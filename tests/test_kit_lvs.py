import dataclasses
import os
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kazprim.cells import REFERENCE
from kazprim.checks import kit_lvs
from kazprim.primitives import guard, pair

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((ROOT / "tests" / "cases" / "kit_lvs.toml").read_text())["case"]


def case_netlist(case):
    module, params = REFERENCE[case["cell"]]
    params = dataclasses.replace(params, **case["params"])
    keep = case.get("keep_shorted", False)
    return kit_lvs.lvs_netlist(module, params, case["cell"], keep), len(kit_lvs.fingers(module, params, keep))


# KIT RUNS

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One kit run for each distinct layout and netlist, all in parallel."""
    folder = tmp_path_factory.mktemp("kit_lvs")
    distinct = {}
    for case in CASES:
        text, devices = case_netlist(case)
        distinct.setdefault((case["layout"], case["cell"], text, devices), []).append(case["name"])

    def one(indexed):
        index, (layout, cell, text, devices) = indexed
        netlist = folder / f"run{index}.cir"
        netlist.write_text(text)
        run_dir = folder / f"run{index}"
        return run_dir, kit_lvs.run(cell, ROOT / layout, netlist, run_dir, devices)

    with ThreadPoolExecutor(max_workers=min(len(distinct), len(os.sched_getaffinity(0)))) as pool:
        done = list(pool.map(one, enumerate(distinct)))
    return {name: result for result, names in zip(done, distinct.values()) for name in names}


def case_param(case):
    marks = []
    if case["observed"] != case["expect"]:
        marks.append(pytest.mark.xfail(strict=False, reason=f"listed miss, observed {case['observed']}: {case['miss']}"))
    return pytest.param(case, id=case["name"], marks=marks)


@pytest.mark.parametrize("case", [case_param(case) for case in CASES])
def test_case_meets_expectation(case, runs):
    _, verdict = runs[case["name"]]
    assert verdict.passed == (case["expect"] == "pass"), verdict.reason


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case_gives_recorded_result(case, runs):
    _, verdict = runs[case["name"]]
    assert verdict.passed == (case["observed"] == "pass"), verdict.reason
    assert case["reason"] in verdict.reason


def test_cases_are_well_formed():
    for case in CASES:
        assert case["expect"] in ("pass", "fail") and case["observed"] in ("pass", "fail"), case["name"]
        assert case["cell"] in REFERENCE, case["name"]
        assert case["observed"] == case["expect"] or case.get("miss"), case["name"]


# NETLIST

def device_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("M")]


def test_netlist_one_device_a_finger():
    lines = device_lines(kit_lvs.lvs_netlist(pair, pair.PairAbba(), "pair_abba"))
    assert len(lines) == 8
    assert {line[5] for line in lines} == {"sg13_lv_nmos"}
    assert {tuple(line[6:]) for line in lines} == {("W=2u", "L=0.26u", "ng=1")}
    assert sorted(tuple(line[1:5]) for line in lines) == sorted([("DA", "GA", "S", "B")] * 4 + [("DB", "GB", "S", "B")] * 4)


def test_netlist_four_fingers():
    lines = device_lines(kit_lvs.lvs_netlist(pair, pair.PairAbba(width=1.0, fingers=4), "pair_abba"))
    assert len(lines) == 16
    assert {line[6] for line in lines} == {"W=1u"}


def test_netlist_keeps_shorted_dummies_on_request():
    lines = device_lines(kit_lvs.lvs_netlist(pair, pair.PairAbba(), "pair_abba", keep_shorted=True))
    dummies = [line for line in lines if line[0].startswith("Mdummy")]
    assert len(lines) == 12 and len(dummies) == 4
    assert {tuple(line[1:5]) for line in dummies} == {("B", "B", "B", "B")}


def test_netlist_of_ring_has_port_b_only():
    text = kit_lvs.lvs_netlist(guard, guard.GuardRing(), "guard_ring")
    assert ".SUBCKT guard_ring B" in text.splitlines()
    assert not device_lines(text)


# REPORT

@pytest.fixture
def good(runs, tmp_path):
    run_dir, verdict = runs["pair_abba"]
    assert verdict.passed, verdict.reason
    copy = tmp_path / "good"
    shutil.copytree(run_dir, copy)
    return copy


@pytest.fixture
def bad(runs, tmp_path):
    run_dir, verdict = runs["four_fingers"]
    assert not verdict.passed
    copy = tmp_path / "bad"
    shutil.copytree(run_dir, copy)
    return copy


def judge(run_dir, devices=8, returncode=0, cell="pair_abba"):
    return kit_lvs.judge(run_dir, "pair_abba", cell, devices, returncode)


def test_report_control(good):
    assert judge(good).passed


def test_report_missing(good):
    (good / "pair_abba.lvsdb").unlink()
    verdict = judge(good)
    assert not verdict.passed and "no report" in verdict.reason


def test_report_empty(good):
    (good / "pair_abba.lvsdb").write_text("")
    assert not judge(good).passed


@pytest.mark.parametrize("text", ["#%lvsdb-klayout\nJ(\n W(pair_abba\n", "not a report\n", "#%lvsdb-klayout\n"])
def test_report_garbled(good, text):
    (good / "pair_abba.lvsdb").write_text(text)
    assert not judge(good).passed


def test_report_truncated(good):
    report = good / "pair_abba.lvsdb"
    report.write_text(report.read_text()[: report.stat().st_size // 2])
    assert not judge(good).passed


def test_log_missing(good):
    (good / "pair_abba.log").unlink()
    assert not judge(good).passed


def test_log_without_result(good):
    log = good / "pair_abba.log"
    log.write_text(log.read_text().replace(kit_lvs.MATCHED, ""))
    assert not judge(good).passed


def test_log_with_both_results(good):
    log = good / "pair_abba.log"
    log.write_text(log.read_text() + kit_lvs.MISMATCHED + "\n")
    assert not judge(good).passed


def test_log_says_mismatch_over_matching_report(good):
    log = good / "pair_abba.log"
    log.write_text(log.read_text().replace(kit_lvs.MATCHED, kit_lvs.MISMATCHED))
    verdict = judge(good)
    assert not verdict.passed and "the log says no match" in verdict.reason


def test_log_says_match_over_mismatching_report(bad):
    log = bad / "pair_abba.log"
    log.write_text(log.read_text().replace(kit_lvs.MISMATCHED, kit_lvs.MATCHED))
    verdict = judge(bad, devices=16)
    assert not verdict.passed and "the log says match" in verdict.reason


@pytest.mark.parametrize("devices", [7, 9])
def test_device_count_either_way(good, devices):
    verdict = judge(good, devices=devices)
    assert not verdict.passed and "8 devices matched" in verdict.reason


def test_other_cell(good):
    assert not judge(good, cell="pair_abab").passed


@pytest.mark.parametrize("returncode", [1, -6])
def test_exit_status(good, returncode):
    assert not judge(good, returncode=returncode).passed


# TOOL FAILURES

def fake_tool(tmp_path, body, source=""):
    script = tmp_path / "run_lvs.py"
    script.write_text("import os, shutil, sys, time\n"
                      "run_dir = next(a.split('=', 1)[1] for a in sys.argv if a.startswith('--run_dir='))\n"
                      f"source = {str(source)!r}\n" + body + "\n")
    return script


def fake_run(tmp_path, tool, **options):
    netlist = tmp_path / "pair_abba.cir"
    netlist.write_text(kit_lvs.lvs_netlist(pair, pair.PairAbba(), "pair_abba"))
    return kit_lvs.run("pair_abba", ROOT / "build" / "gds" / "pair_abba.gds", netlist, tmp_path / "run", 8,
                       tool=tool, **options)


def test_fake_tool_control(good, tmp_path):
    tool = fake_tool(tmp_path, "shutil.copytree(source, run_dir, dirs_exist_ok=True)", good)
    assert fake_run(tmp_path, tool).passed


def test_crash_after_a_good_report(good, tmp_path):
    tool = fake_tool(tmp_path, "shutil.copytree(source, run_dir, dirs_exist_ok=True)\nos.abort()", good)
    verdict = fake_run(tmp_path, tool)
    assert not verdict.passed and "exited" in verdict.reason


def test_stale_report_is_not_judged(good, tmp_path):
    shutil.copytree(good, tmp_path / "run")
    verdict = fake_run(tmp_path, fake_tool(tmp_path, "pass"))
    assert not verdict.passed and "no LVS log" in verdict.reason


def test_time_out(tmp_path):
    verdict = fake_run(tmp_path, fake_tool(tmp_path, "time.sleep(30)"), time_limit=1)
    assert not verdict.passed and "took more than" in verdict.reason


def test_missing_tool(tmp_path):
    assert not fake_run(tmp_path, tmp_path / "none.py").passed


# COMMAND LINE

def test_command_line_missing_layout(tmp_path, capsys):
    assert kit_lvs.main(["pair_abba"], build=tmp_path) != 0
    assert "pair_abba: fail (no layout" in capsys.readouterr().out


def test_command_line_unknown_cell(tmp_path, capsys):
    assert kit_lvs.main(["nokit_pair"], build=tmp_path) != 0
    assert "nokit_pair: fail" in capsys.readouterr().out


def test_command_line_without_cells():
    assert kit_lvs.main([]) != 0
