import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kazprim.checks import rules

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "tests" / "cases" / "rules"


def load(name):
    spec = importlib.util.spec_from_file_location(f"rule_{name}", FOLDER / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cases = load("cases")
RECORD = tomllib.loads((FOLDER / "kit_drc.toml").read_text())
BY_NAME = {case.name: case for case in cases.CASES}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    cases.write_all(folder)
    return folder


def verdict(path):
    _, violations = rules.check(path)
    return sorted({violation.rule for violation in violations})


def draw(tmp_path, boxes, name="case"):
    return cases.write(cases.Case(name, (), tuple(boxes)), tmp_path)


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", text)]


# DRAWN CASES

@pytest.mark.parametrize("case", cases.CASES, ids=[case.name for case in cases.CASES])
def test_drawn_case(drawn, case):
    assert verdict(drawn / f"{case.name}.gds") == list(case.expect)


def test_record_holds_every_case():
    assert [entry["name"] for entry in RECORD["case"]] == list(BY_NAME)


def test_configuration_lists_every_case():
    configuration = tomllib.loads((FOLDER / "rule_cases.toml").read_text())
    assert configuration["library"]["cells"] == list(BY_NAME)


@pytest.mark.parametrize("entry", RECORD["case"], ids=[entry["name"] for entry in RECORD["case"]])
def test_record_matches_script(drawn, entry):
    assert entry["expect"] == list(BY_NAME[entry["name"]].expect)
    assert entry["own"] == verdict(drawn / f"{entry['name']}.gds")


def test_record_lists_no_miss():
    assert [entry["name"] for entry in RECORD["case"] if "miss" in entry] == []


# PLACES

def only(path):
    _, violations = rules.check(path)
    assert len(violations) == 1, violations
    return violations[0]


def test_spacing_place(drawn):
    violation = only(drawn / "m1_e_over.gds")
    assert (violation.rule, violation.layer) == ("M1.e", "Metal1")
    assert (violation.x, violation.y) == pytest.approx((1.502, 0.412))
    assert numbers(violation.detail)[:2] == [0.215, 1.005]


def test_latchup_place_is_the_farthest_part(drawn):
    violation = only(drawn / "lu_partly.gds")
    assert (violation.x, violation.y) == pytest.approx((21, 0))
    assert numbers(violation.detail)[0] == 21


@pytest.mark.parametrize("mirror", [False, True], ids=["far_end_right", "far_end_left"])
def test_latchup_farther_end_wins(tmp_path, mirror):
    sign = -1 if mirror else 1
    boxes = cases.tie(-0.5) + cases.nplus(*sorted((sign * 3, sign * 24)))
    violation = only(draw(tmp_path, boxes))
    assert (violation.x, violation.y) == pytest.approx((sign * 24, 0))
    assert numbers(violation.detail)[0] == 23.5


@pytest.mark.parametrize("mirror", [False, True], ids=["near_tie_left", "near_tie_right"])
def test_latchup_nearer_tie_counts(tmp_path, mirror):
    sign = -1 if mirror else 1
    near, far = cases.tie(sign * -21.5 - 0.5), cases.tie(sign * 24.5 - 0.5)
    violation = only(draw(tmp_path, near + far + cases.nplus(-0.5, 0.5)))
    assert (violation.x, violation.y) == pytest.approx((sign * 0.5, 0))
    assert numbers(violation.detail)[0] == 21.5


def test_latchup_each_area_alone(tmp_path):
    boxes = cases.tie() + cases.nplus(2, 4) + cases.nplus(22, 23) + cases.nplus(30, 31, 3, 4)
    _, violations = rules.check(draw(tmp_path, boxes))
    assert [(violation.x, violation.y) for violation in violations] == [pytest.approx((23, 0)), pytest.approx((31, 4))]


def test_latchup_part_inside_nwell_is_exempt(tmp_path):
    boxes = cases.tie() + cases.nplus(18, 30) + (cases.rect("NWell", 20, -1, 31, 2),)
    assert verdict(draw(tmp_path, boxes)) == []


def test_latchup_tie_inside_nwell_does_not_count(tmp_path):
    boxes = cases.tie() + cases.nplus(2, 4) + (cases.rect("NWell", -2, -1, 0.5, 2),)
    assert verdict(draw(tmp_path, boxes)) == ["LU.b"]


def test_spacing_between_two_wide_lines(tmp_path):
    boxes = (cases.rect("Metal2", 0, 0, 5, 0.5), cases.rect("Metal2", 0, 0.735, 5, 1.235))
    assert verdict(draw(tmp_path, boxes)) == ["M2.e"]


def test_spacing_inside_one_line(tmp_path):
    comb = (cases.rect("Metal1", 0, 0, 5, 0.5), cases.rect("Metal1", 0, 0.5, 0.5, 1.0),
            cases.rect("Metal1", 0.5, 0.715, 5, 1.0))
    assert verdict(draw(tmp_path, comb)) == ["M1.e"]


# BUILT CELLS

PAIR = ROOT / "build" / "gds" / "pair_abba.gds"


def test_built_pair_passes():
    assert verdict(PAIR) == []


def test_built_pair_without_tie_contacts_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(PAIR))
    cell = layout.top_cell()
    psd = db.Region(cell.begin_shapes_rec(layout.layer(*rules.LAYERS["pSD"])))
    contacts = cell.shapes(layout.layer(*rules.LAYERS["Cont"]))
    for shape in list(contacts.each()):
        if psd.interacting(db.Region(shape.polygon)).count():
            contacts.erase(shape)
    path = tmp_path / "pair_abba.gds"
    layout.write(str(path))
    assert verdict(path) == ["LU.b"]


# INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(LookupError, match="no file"):
        rules.check(tmp_path / "absent.gds")


def test_garbled_file_fails(drawn, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes((drawn / "m1_e_over.gds").read_bytes()[:60])
    with pytest.raises(LookupError, match="cannot read"):
        rules.check(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(LookupError):
        rules.check(path)


def test_file_without_cells_fails(tmp_path):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    with pytest.raises(LookupError, match="0 top cells"):
        rules.check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(LookupError, match="2 top cells"):
        rules.check(path)


# COMMAND LINE

def run(*paths):
    return subprocess.run([sys.executable, "-m", "kazprim.checks.rules", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_passes_clean_files(drawn):
    result = run(drawn / "m1_e_width.gds", drawn / "lu_inside.gds")
    assert result.returncode == 0
    assert [line.split()[0] for line in result.stdout.splitlines()] == ["pass:", "pass:"]


def test_command_prints_each_violation(drawn):
    result = run(drawn / "lu_inside.gds", drawn / "m3_e_over.gds")
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert lines[0].startswith("pass:") and lines[1].startswith("fail:")
    assert lines[2].split()[:2] == ["M3.e", "Metal3"] and " at 1.502, 0.512 um" in lines[2]


def test_command_fails_missing_file(drawn, tmp_path):
    result = run(drawn / "lu_inside.gds", tmp_path / "absent.gds")
    assert result.returncode == 1 and "no file" in result.stdout


def test_command_fails_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    result = run(path)
    assert result.returncode == 1
    assert [line for line in result.stdout.splitlines() if line.startswith("fail:")]


def test_command_needs_a_file():
    assert run().returncode != 0
