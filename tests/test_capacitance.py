import subprocess
import sys
from pathlib import Path

import pytest

from kazprim.checks.capacitance import BudgetError, LimitsError, balance, check, coupling, main, totals
from kazprim.checks.extracted import NetlistError, farads, net
from wire_capacitance import ac_capacitance, one_net_wires

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "boosted_comparator.spice"
BUDGET_REPORT = ROOT / "doc" / "offset_budget.md"
LIMITS_FILE = ROOT / "signoff" / "comparator.limits.toml"


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


NETLIST = """* two nets
.subckt cell DA DB B
X0 DA__1 G S B sg13_lv_nmos w=2u l=0.26u
C0 DA__1 B 1.5e-16
C1 DA__2 B 0.1f
C2 DB B 2e-16
C3 DA__1 DA__2 5f
C4 DA DB 1e-16
.ends
"""


def test_suffixes():
    assert farads("0.1f") == pytest.approx(1e-16)
    assert farads("1.5e-16") == pytest.approx(1.5e-16)
    assert farads("2p") == pytest.approx(2e-12)


def test_pieces_join_and_self_coupling_drops(tmp_path):
    pairs = coupling(write(tmp_path, NETLIST))
    assert pairs[("B", "DA")] == pytest.approx(2.5e-16)
    assert pairs[("DA", "DB")] == pytest.approx(1e-16)
    assert ("DA", "DA") not in pairs


def test_larger_in_both_orders(tmp_path):
    path = write(tmp_path, NETLIST)
    first = balance(path, [("DA", "DB")])[0]
    second = balance(path, [("DB", "DA")])[0]
    assert first[4] == pytest.approx(0.5e-16) and first[5] == "DA"
    assert second[4] == pytest.approx(-0.5e-16) and second[5] == "DA"


@pytest.mark.parametrize("text", ["2fF", "2x", "f", ""])
def test_unreadable_number_fails(text):
    with pytest.raises(NetlistError):
        farads(text)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(NetlistError):
        coupling(write(tmp_path, NETLIST.replace("2e-16", "2e-16x")))


@pytest.mark.parametrize("line, match", [("C2 DB B", "3 fields"), ("C2 DB B 2e-16 1e-16", "5 fields")],
                         ids=["short", "long"])
def test_wrong_field_count_fails(tmp_path, line, match):
    with pytest.raises(NetlistError, match=match):
        coupling(write(tmp_path, NETLIST.replace("C2 DB B 2e-16", line)))


def test_no_capacitor_fails(tmp_path):
    with pytest.raises(NetlistError):
        coupling(write(tmp_path, ".subckt cell A B\n.ends\n"))


def test_missing_net_fails(tmp_path):
    with pytest.raises(NetlistError):
        balance(write(tmp_path, NETLIST), [("DA", "GB")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        coupling(tmp_path / "absent.spice")


# SECOND SIMULATION

def test_total_matches_ac_simulation(tmp_path):
    extracted = Path(__file__).resolve().parents[1] / "build" / "extracted" / "pair_abba.spice"
    wires = tmp_path / "wires.spice"
    wires.write_text("".join(line for line in extracted.read_text().splitlines(keepends=True)
                             if not line[:1] in ("X", "x", "M", "m")))
    simulated = ac_capacitance("xdut drive 0 0 0 0 0 pair_abba", wires, tmp_path / "run")
    assert simulated == pytest.approx(totals(coupling(extracted))["DA"], rel=0.01)


# BALANCE CHECK

# The table of the section Offset per 0.1 fF of the report Offset budget of the boosted comparator,
# from the study's run at commit 5a46420.
BUDGET = """# Offset budget of the boosted comparator

## Offset per 0.1 fF

A capacitor of 0.1 fF from the node to VSS, nominal models at tt.

| node | shift at 0.6 V (mV) | shift at 0.9 V (mV) |
|---|---|---|
| DIP | -0.355 | -0.381 |
| DIN | +0.357 | +0.383 |
| LP | -0.055 | -0.127 |
| LN | +0.057 | +0.129 |
| OUTP1 | +0.090 | +0.135 |
| OUTN1 | -0.088 | -0.133 |

## Monte Carlo cross-check
"""

LIMITS = """kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
max = 8
unit = "mV"

[[spec]]
name = "offset_systematic"
figure = "offset.vos_mv"
min = -1
max = 1
unit = "mV"
at = {vicm = [0.6, 0.9]}
"""

# Inner nets in lower case and in pieces, as Magic writes them
BLOCK = """* six nets
.subckt block INP INN VDD VSS
C0 dip__label1xn0 VSS 20f
C1 dip__label1xn1 VDD 10f
C2 din__label2xn0 VSS 30.04f
C3 lp VSS 47f
C4 ln__label3xt0 VSS 47.1f
C5 outp1 VSS 43f
C6 outn1 VSS 43.02f
C7 dip__label1xn0 din__label2xn0 2f
.ends block
"""


def edited(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the text once"
    return text.replace(old, new)


def inputs(tmp_path, budget=BUDGET, limits=LIMITS, netlist=BLOCK):
    found = []
    for name, text in (("block.spice", netlist), ("budget.md", budget), ("limits.toml", limits)):
        (tmp_path / name).write_text(text)
        found.append(tmp_path / name)
    return found


def run(netlist, budget, limits):
    return main(["--budget", str(budget), "--limits", str(limits), str(netlist)])


@pytest.fixture
def extracted():
    assert EXTRACTED.is_file(), f"no {EXTRACTED}; run signoff extract signoff/comparator.toml boosted_comparator"
    return EXTRACTED


def with_capacitor(source, target, name, farads_added):
    lines = source.read_text().splitlines(keepends=True)
    piece = next(node for line in lines if line[:1] in ("C", "c")
                 for node in line.split()[1:3] if net(node).casefold() == name.casefold())
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines.insert(end, f"Cadded {piece} VSS {farads_added!r}\n")
    target.write_text("".join(lines))
    return target


def test_bounds_by_hand(tmp_path):
    # a third of the 0.5 mV left for capacitance, at the larger shift per 0.1 fF
    rows, limit_mv, _ = check(*inputs(tmp_path))
    assert limit_mv == 1.0
    assert rows[0].bound == pytest.approx(0.5 / 3 / 0.383 * 0.1e-15, rel=1e-9)
    assert rows[1].bound == pytest.approx(0.5 / 3 / 0.129 * 0.1e-15, rel=1e-9)
    assert rows[2].bound == pytest.approx(0.5 / 3 / 0.135 * 0.1e-15, rel=1e-9)
    assert rows[0].bound * 1e15 == pytest.approx(0.0435, abs=0.00005)


def test_totals_and_offset_by_hand(tmp_path):
    rows, _, _ = check(*inputs(tmp_path))
    assert (rows[0].one, rows[0].two) == (pytest.approx(32e-15), pytest.approx(32.04e-15))
    assert rows[0].difference == pytest.approx(-0.04e-15)
    assert rows[0].offset_mv == pytest.approx(0.04 / 0.1 * 0.383)
    assert rows[1].difference == pytest.approx(-0.1e-15)
    assert [row.passed for row in rows] == [True, True, True]


def test_table_and_exit_code(tmp_path, capsys):
    assert run(*inputs(tmp_path)) == 0
    printed = capsys.readouterr().out
    assert "| DIP, DIN | 32.000 | 32.040 | -0.040 | DIN | 0.044 | 0.153 | pass |" in printed
    assert "| LP, LN | 47.000 | 47.100 | -0.100 | LN | 0.129 | 0.129 | pass |" in printed
    assert ("Each bound holds the pair's offset under a third of the 0.5 mV that the offset_systematic limit of "
            "1 mV leaves for capacitance, 0.167 mV, at the larger shift per 0.1 fF of its two nodes.") in printed


@pytest.mark.parametrize("netlist, larger", [
    (BLOCK, "DIN"),
    (edited(BLOCK, "C2 din__label2xn0 VSS 30.04f", "C2 din__label2xn0 VSS 29.96f"), "DIP"),
], ids=["din_larger", "dip_larger"])
@pytest.mark.parametrize("pairs", [(("DIP", "DIN"),), (("DIN", "DIP"),)], ids=["dip_first", "din_first"])
def test_larger_net_in_both_orders(tmp_path, netlist, larger, pairs):
    paths = inputs(tmp_path, netlist=netlist)
    (row,) = check(*paths, pairs=pairs)[0]
    assert row.larger == larger
    assert abs(row.difference) == pytest.approx(0.04e-15)


@pytest.mark.parametrize("rows, worst", [
    ("| DIP | -0.500 | -0.381 |\n| DIN | +0.357 | +0.383 |", 0.5),
    ("| DIP | -0.355 | -0.381 |\n| DIN | +0.357 | +0.500 |", 0.5),
    ("| DIP | below 0.002 | -0.381 |\n| DIN | below 0.002 | below 0.002 |", 0.381),
], ids=["first_node_at_0.6", "second_node_at_0.9", "one_resolved"])
def test_bound_from_largest_shift(tmp_path, rows, worst):
    budget = edited(BUDGET, "| DIP | -0.355 | -0.381 |\n| DIN | +0.357 | +0.383 |", rows)
    found, _, _ = check(*inputs(tmp_path, budget=budget))
    assert found[0].shift_mv == worst
    assert found[0].bound == pytest.approx(0.5 / 3 / worst * 0.1e-15)


def test_no_bound_below_resolution(tmp_path, capsys):
    budget = edited(BUDGET, "| LP | -0.055 | -0.127 |", "| LP | below 0.002 | below 0.002 |")
    budget = edited(budget, "| LN | +0.057 | +0.129 |", "| LN | below 0.002 | below 0.002 |")
    netlist = edited(BLOCK, "C4 ln__label3xt0 VSS 47.1f", "C4 ln__label3xt0 VSS 57f")
    rows, _, _ = check(*inputs(tmp_path, budget=budget, netlist=netlist))
    assert (rows[1].shift_mv, rows[1].bound, rows[1].offset_mv, rows[1].passed) == (None, None, None, None)
    assert run(*inputs(tmp_path, budget=budget, netlist=netlist)) == 0
    (line,) = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| LP, LN")]
    assert "| -10.000 | LN | no bound | below 0.200 |" in line
    assert "no bound, every shift of LP and LN is below 0.002 mV" in line


@pytest.mark.parametrize("factor, code", [(1.01, 1), (0.99, 0)], ids=["past", "inside"])
def test_synthetic_pair_at_its_bound(tmp_path, factor, code):
    bound = 0.5 / 3 / 0.129 * 0.1
    netlist = edited(BLOCK, "C4 ln__label3xt0 VSS 47.1f", f"C4 ln__label3xt0 VSS {47 + factor * bound!r}f")
    assert run(*inputs(tmp_path, netlist=netlist)) == code


@pytest.mark.parametrize("factor, code", [(1.01, 1), (0.99, 0)], ids=["past", "inside"])
@pytest.mark.parametrize("name", ["DIP", "DIN", "LP", "LN", "OUTP1", "OUTN1"])
def test_synthetic_net_at_its_bound(tmp_path, name, factor, code):
    netlist, budget, limits = inputs(tmp_path)
    (row,) = [row for row in check(netlist, budget, limits)[0] if name in (row.first, row.second)]
    own, other = (row.one, row.two) if name == row.first else (row.two, row.one)
    changed = with_capacitor(netlist, tmp_path / "added.spice", name, other - own + factor * row.bound)
    (after,) = [found for found in check(changed, budget, limits)[0] if found.first == row.first]
    assert abs(after.difference) == pytest.approx(factor * row.bound, rel=1e-6)
    assert after.larger == name
    assert run(changed, budget, limits) == code


# REAL EXTRACTED NETLIST

@pytest.mark.parametrize("name, factor, passes", [
    pytest.param(name, factor, passes, id=f"{name}-{kind}")
    for name in ("DIP", "DIN", "LP", "LN", "OUTP1", "OUTN1")
    for kind, factor, passes in (("past", 1.01, False), ("inside", 0.99, True))])
def test_extracted_net_at_its_bound(tmp_path, extracted, name, factor, passes):
    rows, _, _ = check(extracted, BUDGET_REPORT, LIMITS_FILE)
    (row,) = [row for row in rows if name in (row.first, row.second)]
    assert row.passed, f"{row.first} and {row.second} are past their bound before anything is added"
    own, other = (row.one, row.two) if name == row.first else (row.two, row.one)

    # enough on this net to leave it the larger by factor times the bound
    added = other - own + factor * row.bound
    assert added > 0, f"{row.first} and {row.second} are too close to their bound for a case just inside"
    changed = with_capacitor(extracted, tmp_path / "added.spice", name, added)
    after = {(found.first, found.second): found for found in check(changed, BUDGET_REPORT, LIMITS_FILE)[0]}
    result = after[(row.first, row.second)]
    assert abs(result.difference) == pytest.approx(factor * row.bound, rel=1e-6)
    assert result.larger == name
    assert result.passed is passes
    assert run(changed, BUDGET_REPORT, LIMITS_FILE) == (0 if passes else 1)


def test_command_line_on_extracted(extracted):
    rows, _, _ = check(extracted, BUDGET_REPORT, LIMITS_FILE)
    done = subprocess.run([sys.executable, "-m", "kazprim.checks.capacitance", "--budget", str(BUDGET_REPORT),
                           "--limits", str(LIMITS_FILE), str(extracted)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == (0 if all(row.passed is not False for row in rows) else 1), done.stderr
    for pair in ("| DIP, DIN |", "| LP, LN |", "| OUTP1, OUTN1 |"):
        assert pair in done.stdout


def test_din_total_matches_ac_simulation(tmp_path, extracted):
    wires = tmp_path / "din_wires.spice"
    cell = one_net_wires(extracted, "DIN", wires)
    simulated = ac_capacitance(f"xdut drive {cell}", wires, tmp_path / "run")
    rows, _, _ = check(extracted, BUDGET_REPORT, LIMITS_FILE)
    assert rows[0].second == "DIN"
    assert simulated == pytest.approx(rows[0].two, rel=0.01)


# MISSING AND GARBLED INPUTS

def test_netlist_without_a_net_fails(tmp_path):
    netlist = edited(BLOCK, "C5 outp1 VSS 43f\n", "")
    with pytest.raises(NetlistError, match="net OUTP1 has no capacitance"):
        run(*inputs(tmp_path, netlist=netlist))


def test_net_in_two_cases_fails(tmp_path):
    with pytest.raises(NetlistError, match="matches"):
        run(*inputs(tmp_path, netlist=edited(BLOCK, "C6 outn1 VSS 43.02f", "C6 outn1 VSS 43.02f\nC8 OUTN1 VSS 1f")))


@pytest.mark.parametrize("budget, match", [
    (edited(BUDGET, "| LN | +0.057 | +0.129 |\n", ""), "no row for LN"),
    (edited(BUDGET, "+0.383", "+0.3x3"), "unreadable shift"),
    (edited(BUDGET, "+0.383", ""), "unreadable shift"),
    (edited(BUDGET, "+0.383 |", "+0.383 | +0.400 |"), "cells"),
    (edited(BUDGET, "+0.383", "+0.000"), "not marked as below"),
    (edited(BUDGET, "| DIP | -0.355 | -0.381 |", "| DIP | -0.355 | -0.381 |\n| dip | -0.355 | -0.381 |"), "twice"),
    (BUDGET.split("| node")[0] + "## Monte Carlo cross-check\n", "0 tables"),
    (edited(BUDGET, "## Offset per 0.1 fF", "## Offset per capacitance"), "appears 0 times"),
    (edited(BUDGET, "shift at 0.9 V (mV)", "shift at 0.9 V"), "unreadable column"),
    (edited(BUDGET, "shift at 0.9 V (mV)", "shift at 1.2 V (mV)"), "no shift at Vicm"),
    (edited(BUDGET, "|---|---|---|\n", ""), "no header, rule and rows"),
], ids=["row_missing", "garbled_number", "empty_cell", "extra_cell", "zero_shift", "duplicate_row", "no_table",
        "no_section", "garbled_header", "vicm_missing", "no_rule"])
def test_bad_budget_fails(tmp_path, budget, match):
    with pytest.raises(BudgetError, match=match):
        run(*inputs(tmp_path, budget=budget))


@pytest.mark.parametrize("limits, match", [
    (edited(LIMITS, 'name = "offset_systematic"', 'name = "offset_load"'), "appears 0 times"),
    (edited(LIMITS, "max = 1\n", ""), "no max"),
    (edited(LIMITS, "max = 1\n", 'max = "1"\n'), "max"),
    (edited(LIMITS, 'max = 1\nunit = "mV"', 'max = 1\nunit = "V"'), "not mV"),
    (LIMITS + '\n[[spec]]\nname = "offset_systematic"\nmax = 2\nunit = "mV"\n', "appears 2 times"),
], ids=["no_spec", "no_max", "text_max", "volts", "twice"])
def test_bad_limits_fail(tmp_path, limits, match):
    with pytest.raises(LimitsError, match=match):
        run(*inputs(tmp_path, limits=limits))


@pytest.mark.parametrize("old, new, limit_mv", [
    ("min = -1", "min = -0.5", 0.5),
    ("max = 1\nunit", "max = 0.5\nunit", 0.5),
    ("min = -1\nmax = 1\n", "max = 2\n", 2.0),
], ids=["min_tighter", "max_tighter", "max_alone"])
def test_tighter_side_of_the_limit_is_used(tmp_path, old, new, limit_mv):
    assert check(*inputs(tmp_path, limits=edited(LIMITS, old, new)))[1] == limit_mv


def test_unreadable_limits_file_fails(tmp_path):
    with pytest.raises(ValueError):
        run(*inputs(tmp_path, limits="[[spec]\nname = "))


@pytest.mark.parametrize("absent", ["block.spice", "budget.md", "limits.toml"])
def test_missing_input_exits_non_zero(tmp_path, absent):
    paths = inputs(tmp_path)
    (tmp_path / absent).unlink()
    done = subprocess.run([sys.executable, "-m", "kazprim.checks.capacitance", "--budget", str(paths[1]),
                           "--limits", str(paths[2]), str(paths[0])],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stderr.startswith("capacitance: ")


def test_listing_mode_keeps_its_table(tmp_path, capsys):
    assert main([str(inputs(tmp_path)[0]), "dip:din"]) == 0
    assert "| dip, din | 32.000 | 32.040 | -0.040 | din |" in capsys.readouterr().out


def test_check_of_the_pairs_given(tmp_path, capsys):
    netlist, budget, limits = inputs(tmp_path)
    assert main(["--budget", str(budget), "--limits", str(limits), str(netlist), "DIP:DIN"]) == 0
    table = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ")]
    assert len(table) == 2 and table[1].startswith("| DIP, DIN |")


def test_check_of_a_pair_that_the_budget_lacks_fails(tmp_path):
    netlist, budget, limits = inputs(tmp_path)
    with pytest.raises(BudgetError, match="no row for TAIL"):
        main(["--budget", str(budget), "--limits", str(limits), str(netlist), "DIP:TAIL"])


@pytest.mark.parametrize("arguments", [
    ["--budget", "budget.md", "block.spice"],
    ["block.spice"],
    ["block.spice", "DIP"],
], ids=["budget_alone", "no_pairs", "half_pair"])
def test_bad_command_line_fails(arguments):
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code != 0
