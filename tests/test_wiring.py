import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kazprim.checks.extracted import NetlistError, net
from kazprim.checks.wiring import BudgetError, PendingError, check, main, read_pending, read_table, wiring
from wire_capacitance import ac_capacitance, one_net_wires

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "kazprim" / "blocks" / "wiring_budget.toml"

# The netlist that signoff extract wrote from the GDS of commit 2b5ffbe (the layout of issue 8), with
# every device and resistor, and of its capacitors only those that keep each budgeted net under 80 %
# of its budget, taken in file order.
CASE = ROOT / "tests" / "cases" / "boosted_comparator_cut.spice"

# One net of each budget class
CLASS_NETS = {"first-stage outputs": "DIN", "latch nodes": "OUTP1", "buffers and output ports": "OUTN",
              "clock cells": "CLKD", "tail": "TAIL", "clock input": "CLK"}

FEMTO = 1e-15
STEP_F = 0.01 * FEMTO

PENDING = """# Everything of the specification that is not built or not met yet, a row each.

comparator:spec:energy                  on the extracted netlist 443.0 fJ
kazprim:check:wiring_budget             the extracted wiring of each inner net is not held to its budget yet
"""


@pytest.fixture
def netlist(tmp_path):
    return Path(shutil.copy(CASE, tmp_path / "block.spice"))


def budget_of(name):
    return read_table(TABLE).budgets[name][1]


def piece(path, name):
    return next(node for line in path.read_text().splitlines() if line[:1] in ("C", "c")
                for node in line.split()[1:3] if net(node).casefold() == name.casefold())


def with_line(path, line):
    lines = path.read_text().splitlines(keepends=True)
    end = next(index for index, text in enumerate(lines) if text.lower().startswith(".ends"))
    lines.insert(end, line + "\n")
    path.write_text("".join(lines))
    return path


def with_capacitor(path, first, second, farads, element="Cadded"):
    return with_line(path, f"{element} {piece(path, first)} {piece(path, second)} {farads!r}")


def to_sum(path, name, farads, element="Cadded"):
    """The netlist with a capacitor from net name to VSS that brings the net's sum to farads."""
    added = farads - wiring(path)[name]
    assert added > 0, f"{name} already carries more than {farads * 1e15:.3f} fF"
    return with_capacitor(path, name, "VSS", added, element)


def pending_file(tmp_path, *nets):
    path = tmp_path / "pending"
    path.write_text(PENDING + "".join(f"kazprim:check:wiring_budget:{name}   over its budget\n" for name in nets))
    return path


def run(netlist, table=TABLE, pending=None):
    arguments = ["--budget", str(table), str(netlist)]
    return main(arguments + (["--pending", str(pending)] if pending else []))


def rows_by_net(netlist, table=TABLE, pending=None):
    rows, strays = check(netlist, table, pending)
    return {row.net: row for row in rows}, strays


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the text once"
    return text.replace(old, new)


def table_file(tmp_path, text):
    path = tmp_path / "budget.toml"
    path.write_text(text)
    return path


# THE CASE WITHIN ITS BUDGETS

def test_case_passes_every_budget(netlist, tmp_path):
    rows, strays = rows_by_net(netlist, pending=pending_file(tmp_path))
    assert strays == []
    assert {row.verdict for row in rows.values() if row.budget is not None} == {"pass"}
    assert run(netlist, pending=pending_file(tmp_path)) == 0


def test_table_holds_the_architecture_budgets():
    table = read_table(TABLE)
    found = {name: budget / FEMTO for name, (_, budget) in table.budgets.items()}
    assert found == pytest.approx({"DIP": 3, "DIN": 3, "OUTP1": 5, "OUTN1": 5, "LP": 5, "LN": 5, "LPB": 3,
                                   "LNB": 3, "OUTP": 3, "OUTN": 3, "CLKB": 3, "CLKD": 3, "TAIL": 3, "CLK": 10})
    assert sorted(table.unbudgeted) == ["INN", "INP", "VDD", "VSS"]


def test_cases_cover_every_class():
    classes = {entry["name"]: entry["nets"] for entry in tomllib.loads(TABLE.read_text())["class"]}
    assert set(CLASS_NETS) == set(classes)
    assert all(name in classes[kind] for kind, name in CLASS_NETS.items())


# ONE NET AT ITS BUDGET

@pytest.mark.parametrize("offset, verdict, code", [(+STEP_F, "over", 1), (-STEP_F, "pass", 0)],
                         ids=["past", "inside"])
@pytest.mark.parametrize("name", CLASS_NETS.values())
def test_net_at_its_budget(netlist, tmp_path, name, offset, verdict, code):
    budget = budget_of(name)
    changed = to_sum(netlist, name, budget + offset)
    rows, _ = rows_by_net(changed)
    assert rows[name].farads == pytest.approx(budget + offset, abs=1e-21)
    assert rows[name].verdict == verdict
    assert run(changed, pending=pending_file(tmp_path)) == code


def test_margin_and_sum_by_hand(tmp_path, capsys):
    # DIN carries 1.2 fF to VSS in two pieces and 0.3 fF to DIP, and 5 fF between two of its own pieces
    netlist = tmp_path / "block.spice"
    netlist.write_text(""".subckt block VSS
R0 din din__a 10
R1 DIP dip__a 10
C0 din__a VSS 1f
C1 DIN__b VSS 0.2f
C2 din__a dip__a 3e-16
C3 din__a din__b 5f
.ends block
""")
    table = table_file(tmp_path, """[[class]]
name = "first-stage outputs"
nets = ["DIP", "DIN"]
budget_ff = 3

[unbudgeted]
VSS = "supply"
""")
    assert run(netlist, table) == 0
    printed = capsys.readouterr().out
    assert "| DIN | 1.500 | 3 | +1.500 | pass |" in printed
    assert "| DIP | 0.300 | 3 | +2.700 | pass |" in printed
    assert "| VSS | 1.200 | none | none | no budget, supply |" in printed


# PENDING ROWS

def test_bare_row_names_no_net(tmp_path):
    assert read_pending(pending_file(tmp_path)) == []
    assert read_pending(pending_file(tmp_path, "DIN", "TAIL")) == ["DIN", "TAIL"]


def test_listed_net_over_budget_is_open(netlist, tmp_path, capsys):
    changed = to_sum(netlist, "DIN", budget_of("DIN") + 0.5 * FEMTO)
    assert run(changed, pending=pending_file(tmp_path, "DIN")) == 0
    assert "| DIN | 3.500 | 3 | -0.500 | open |" in capsys.readouterr().out


def test_unlisted_net_over_budget_fails(netlist, tmp_path):
    changed = to_sum(netlist, "DIP", budget_of("DIP") + STEP_F, "Cfirst")
    changed = to_sum(changed, "DIN", budget_of("DIN") + STEP_F, "Csecond")
    rows, _ = rows_by_net(changed, pending=pending_file(tmp_path, "DIP"))
    assert (rows["DIP"].verdict, rows["DIN"].verdict) == ("open", "over")
    assert run(changed, pending=pending_file(tmp_path, "DIP")) == 1


def test_listed_net_within_budget_fails(netlist, tmp_path):
    changed = to_sum(netlist, "DIN", budget_of("DIN") - STEP_F)
    rows, _ = rows_by_net(changed, pending=pending_file(tmp_path, "DIN"))
    assert rows["DIN"].verdict == "pass, drop its pending row"
    assert run(changed, pending=pending_file(tmp_path, "DIN")) == 1


@pytest.mark.parametrize("name", ["VDD", "din", "SPARE", ""], ids=["unbudgeted", "lower_case", "no_net", "empty"])
def test_pending_row_without_a_budgeted_net_fails(netlist, tmp_path, capsys, name):
    changed = to_sum(netlist, "DIN", budget_of("DIN") + STEP_F)
    assert run(changed, pending=pending_file(tmp_path, "DIN", name)) == 1
    assert f"The pending row kazprim:check:wiring_budget:{name} names no budgeted net" in capsys.readouterr().out


def test_pending_row_twice_fails(netlist, tmp_path):
    with pytest.raises(PendingError, match="twice"):
        run(netlist, pending=pending_file(tmp_path, "DIN", "DIN"))


def test_missing_pending_file_fails(netlist, tmp_path):
    with pytest.raises(OSError):
        run(netlist, pending=tmp_path / "absent")


# NETS OF THE TABLE AND OF THE NETLIST

@pytest.mark.parametrize("old, new, name", [
    ('nets = ["LPB", "LNB", "OUTP", "OUTN"]', 'nets = ["LNB", "OUTP", "OUTN"]', "LPB"),
    ('VDD = "supply"\n', "", "VDD"),
], ids=["budgeted", "unbudgeted"])
def test_table_without_a_net_of_the_block_fails(netlist, tmp_path, old, new, name):
    table = table_file(tmp_path, edited(TABLE.read_text(), old, new))
    rows, _ = rows_by_net(netlist, table)
    assert rows[name].verdict == "not in the table" and rows[name].failed
    assert run(netlist, table) == 1


@pytest.mark.parametrize("name", ["TAIL", "INP"])
def test_netlist_without_a_table_net_fails(netlist, name):
    kept = [line for line in netlist.read_text().splitlines(keepends=True)
            if not any(net(field).casefold() == name.casefold() for field in line.split()[1:])]
    netlist.write_text("".join(kept))
    rows, _ = rows_by_net(netlist)
    assert rows[name].verdict == "absent from the netlist" and rows[name].failed
    assert run(netlist) == 1


# SUMS

def test_coupling_raises_both_sums(netlist):
    before = wiring(netlist)
    after = wiring(with_capacitor(netlist, "DIP", "DIN", 0.5 * FEMTO))
    assert after["DIP"] - before["DIP"] == pytest.approx(0.5 * FEMTO)
    assert after["DIN"] - before["DIN"] == pytest.approx(0.5 * FEMTO)
    assert {name: value for name, value in after.items() if name not in ("DIP", "DIN")} == \
        {name: value for name, value in before.items() if name not in ("DIP", "DIN")}


def test_capacitor_between_pieces_of_one_net_is_not_counted(netlist):
    before = wiring(netlist)
    first, second = sorted({node for line in netlist.read_text().splitlines() if line[:1] == "C"
                            for node in line.split()[1:3] if net(node) == "din"})[:2]
    after = wiring(with_line(netlist, f"Cself {first} {second.upper()} 5e-15"))
    assert after == before


def test_names_join_across_case(netlist):
    before = wiring(netlist)
    after = wiring(with_line(netlist, f"Cupper {piece(netlist, 'DIN').upper()} VSS 1e-15"))
    assert after["DIN"] - before["DIN"] == pytest.approx(FEMTO)
    assert "din" not in after


# SECOND CHECK

def test_din_sum_matches_ac_simulation(netlist, tmp_path):
    cell = one_net_wires(netlist, "DIN", tmp_path / "din_wires.spice")
    simulated = ac_capacitance(f"xdut drive {cell}", tmp_path / "din_wires.spice", tmp_path / "run")
    assert simulated == pytest.approx(wiring(netlist)["DIN"], rel=0.02)


# MISSING AND GARBLED INPUTS

@pytest.mark.parametrize("line, match", [
    ("Cbad dip__label16xn3 VSS 2fF", "unreadable capacitance '2fF'"),
    ("Cbad dip__label16xn3 VSS abc", "unreadable capacitance 'abc'"),
    ("Cbad dip__label16xn3 VSS", "3 fields, not 4"),
    ("Cbad dip__label16xn3 VSS 1f 2f", "5 fields, not 4"),
], ids=["unit_suffix", "word", "short", "long"])
def test_garbled_capacitor_line_fails(netlist, line, match):
    with pytest.raises(NetlistError, match=match):
        run(with_line(netlist, line))


@pytest.mark.parametrize("text", ["", "* no elements\n.subckt block A B\n.ends block\n"], ids=["empty", "no_capacitor"])
def test_empty_netlist_fails(tmp_path, text):
    path = tmp_path / "block.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match="no capacitor line"):
        run(path)


@pytest.mark.parametrize("old, new, match", [
    ('[[class]]\nname = "tail"', '[[group]]\nname = "tail"', "unknown key group"),
    ('nets = ["DIP", "DIN"]', 'nets = ["DIP", "DIN", "TAIL"]', "net TAIL appears twice"),
    ('nets = ["DIP", "DIN"]', 'nets = ["DIP", "DIN", "din"]', "net DIN appears twice"),
    ('nets = ["DIP", "DIN"]', 'nets = ["DIP", "DIN", "VDD"]', "net VDD appears twice"),
    ('nets = ["DIP", "DIN"]', "nets = []", "no list of nets"),
    ("budget_ff = 10", 'budget_ff = "10"', "budget_ff = '10'"),
    ("budget_ff = 10", "budget_ff = 0", "budget_ff = 0"),
    ("budget_ff = 10", "budget_ff = inf", "budget_ff = inf"),
    ("budget_ff = 10", "", "not budget_ff, name and nets"),
    ('name = "tail"', 'name = "tail"\nnote = "one net"', "not budget_ff, name and nets"),
    ('INP = "the user\'s input"', 'INP = ""', "unbudgeted net INP has no reason"),
    ('nets = ["TAIL"]', 'nets = ["TAIL"', "budget.toml"),
], ids=["no_class", "twice_in_classes", "twice_in_two_cases", "budgeted_and_unbudgeted", "no_nets", "text_budget",
        "zero_budget", "infinite_budget", "no_budget", "unknown_class_key", "no_reason", "garbled"])
def test_bad_table_fails(netlist, tmp_path, old, new, match):
    with pytest.raises(BudgetError, match=match):
        run(netlist, table_file(tmp_path, edited(TABLE.read_text(), old, new)))


def test_table_without_classes_fails(netlist, tmp_path):
    with pytest.raises(BudgetError, match="no \\[\\[class\\]\\]"):
        run(netlist, table_file(tmp_path, '[unbudgeted]\nVDD = "supply"\n'))


@pytest.mark.parametrize("damage", ["no_netlist", "no_table", "no_pending", "garbled_line"])
def test_command_line_fails_on_bad_input(netlist, tmp_path, damage):
    table, pending = TABLE, pending_file(tmp_path)
    if damage == "no_netlist":
        netlist.unlink()
    elif damage == "no_table":
        table = tmp_path / "absent.toml"
    elif damage == "no_pending":
        pending.unlink()
    else:
        with_line(netlist, "Cbad dip__label16xn3 VSS 2fF")
    done = subprocess.run([sys.executable, "-m", "kazprim.checks.wiring", "--budget", str(table),
                           "--pending", str(pending), str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stderr.startswith("wiring: ")
    assert done.stdout == ""


def test_command_line_prints_every_net(netlist, tmp_path):
    done = subprocess.run([sys.executable, "-m", "kazprim.checks.wiring", "--budget", str(TABLE),
                           "--pending", str(pending_file(tmp_path)), str(netlist)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    printed = [line.split("|")[1].strip() for line in done.stdout.splitlines() if line.startswith("| ")]
    assert printed[1:] == ["DIP", "DIN", "OUTP1", "OUTN1", "LP", "LN", "LPB", "LNB", "OUTP", "OUTN", "CLKB", "CLKD",
                           "TAIL", "CLK", "VDD", "VSS", "INP", "INN"]
