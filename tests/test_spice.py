from pathlib import Path

import pytest

from kazprim.benches import spice
from kazprim.benches.spice import SimulationError, assemble, read_figures, simulate

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "pair_abba.spice"

GOOD = """
  Measurements for DC Analysis

vgs_a               =   3.33499e-01
dvgs_mv             =  3.73092e-03

Stack = 0 bytes.
"""


# PARSER

def test_reads_named_figures():
    assert read_figures(GOOD, ["dvgs_mv", "vgs_a"]) == {"dvgs_mv": 3.73092e-03, "vgs_a": 0.333499}


def test_reads_value_with_trailing_fields():
    assert read_figures("delay_ns = 4.9e-01 at= 1.2e-09\n", ["delay_ns"]) == {"delay_ns": 0.49}


@pytest.mark.parametrize("output, reason", [
    ("vgs_a = 0.33\n", "printed 0 times"),
    ("dvgs_mv =\n", "no value"),
    ("dvgs_mv = 3.7e-0x3\n", "not a number"),
    ("dvgs_mv = 3.7m\n", "not a number"),
    ("dvgs_mv =   failed\n", "not a number"),
    ("dvgs_mv = nan\n", "not a number"),
    ("dvgs_mv = 1e999\n", "not finite"),
    ("dvgs_mv = 0.1\ndvgs_mv = 0.2\n", "printed 2 times"),
    ("dvgs_mv = 0.1\nError: measure vgs_a when(WHEN) : out of interval\n", "ngspice reported"),
    ("dvgs_mv = 0.1\n  ERROR on line 3\n", "ngspice reported"),
])
def test_bad_output_fails(output, reason):
    with pytest.raises(SimulationError, match=reason):
        read_figures(output, ["dvgs_mv"])


# DECK ASSEMBLY

def test_models_cell_and_temperature_follow_the_title(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a\n.ends\n")
    lines = assemble("title\nx1 a cell\n.end\n", cell, "ss", 0).splitlines()
    assert lines[0] == "title"
    assert lines[1].startswith(".lib ") and lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[2] == f".include {cell.resolve()}"
    assert lines[3] == ".temp 0"
    assert lines[4:] == ["x1 a cell", ".end"]


def test_deck_without_title_fails(tmp_path):
    with pytest.raises(SimulationError, match="title"):
        assemble("", tmp_path / "cell.spice", "tt", 27)


# RUNS

PROBE = """probe
xpair da db g g 0 0 {cell}
vda da 0 0.45
vdb db 0 0.45
vg g 0 0.4
.dc vg 0.1 0.7 1m
.meas dc vgs_a when i(vda)={current}
.end
"""


def test_run_returns_figure(tmp_path):
    figures = simulate(PROBE.format(cell="pair_abba", current="-10u"), SCHEMATIC, tmp_path / "run", ["vgs_a"])
    assert 0.2 < figures["vgs_a"] < 0.5
    assert (tmp_path / "run" / ".spiceinit").read_text().endswith("set num_threads=1\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="spiceinit"):
        simulate(PROBE.format(cell="pair_abba", current="-10u"), SCHEMATIC, tmp_path / "run", ["vgs_a"])


def test_failed_measure_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice reported"):
        simulate(PROBE.format(cell="pair_abba", current="-10m"), SCHEMATIC, tmp_path / "run", ["vgs_a"])


def test_ngspice_error_exit_fails(tmp_path):
    with pytest.raises(SimulationError, match="exited with"):
        simulate(PROBE.format(cell="nokit_pair", current="-10u"), SCHEMATIC, tmp_path / "run", ["vgs_a"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(PROBE.format(cell="pair_abba", current="-10u"), SCHEMATIC, tmp_path / "run", ["vgs_a"],
                 process="nokit")


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no cell netlist"):
        simulate(PROBE.format(cell="pair_abba", current="-10u"), tmp_path / "absent.spice", tmp_path / "run",
                 ["vgs_a"])


def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "TIMEOUT_S", 0.001)
    with pytest.raises(SimulationError, match="did not run"):
        simulate(PROBE.format(cell="pair_abba", current="-10u"), SCHEMATIC, tmp_path / "run", ["vgs_a"])


def test_time_out_of_the_call_fails(tmp_path):
    with pytest.raises(SimulationError, match="did not run"):
        simulate(PROBE.format(cell="pair_abba", current="-10u"), SCHEMATIC, tmp_path / "run", ["vgs_a"], timeout=0.001)


def test_used_run_folder_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text("old\n")
    with pytest.raises(SimulationError, match="not empty"):
        simulate(PROBE.format(cell="pair_abba", current="-10u"), SCHEMATIC, tmp_path / "run", ["vgs_a"])
