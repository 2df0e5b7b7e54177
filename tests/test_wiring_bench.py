from pathlib import Path

import pytest

from kazprim.benches import wiring
from kazprim.benches.spice import kit_ngspice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "boosted_comparator.spice"

NETLIST = """* block, extracted
.subckt block A B VSS
R0 A B 12.5
C0 A VSS 2e-15
C1 B VSS 1e-15
.ends block
"""


def signoff_folder(tmp_path, netlist=NETLIST, wiring="1.2", parameters="vdd=0.9 vicm=0.6"):
    """A run folder as signoff leaves it for a command: its header, its cells and the settings."""
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {kit_ngspice() / 'models' / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n"
                      f".param {parameters}\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist)
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
            "SIGNOFF_WIRING": wiring}


# SETTINGS

@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_WIRING"])
def test_a_missing_setting_fails(tmp_path, missing, capsys):
    environment = signoff_folder(tmp_path)
    del environment[missing]
    assert wiring.main(["delay_continuous"], environment) == 1
    assert f"{missing} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("factor", ["x1.2", "0", "-1.2", "nan"])
def test_a_garbled_factor_fails(tmp_path, factor, capsys):
    assert wiring.main(["delay_continuous"], signoff_folder(tmp_path, wiring=factor)) == 1
    assert "wiring factor" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, capsys):
    environment = signoff_folder(tmp_path)
    Path(environment["SIGNOFF_NETLIST"]).unlink()
    assert wiring.main(["delay_continuous"], environment) == 1
    assert "no file at" in capsys.readouterr().err


def test_a_garbled_capacitor_fails(tmp_path, capsys):
    assert wiring.main(["delay_continuous"], signoff_folder(tmp_path, NETLIST.replace("2e-15", "2x"))) == 1
    assert "C0" in capsys.readouterr().err


def test_an_unknown_bench_is_refused(tmp_path):
    assert wiring.main(["energy"], signoff_folder(tmp_path)) == 2


# RUNS

def test_the_scaled_cells_are_what_the_deck_includes(tmp_path):
    text = wiring.deck("delay_continuous", tmp_path / "header.spice", tmp_path / "scaled.spice")
    lines = text.splitlines()
    assert lines[0].startswith("delay_continuous:")
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'scaled.spice'}"]


def test_a_bench_that_printed_nothing_fails(tmp_path, monkeypatch, capsys):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "delay_continuous.sp").write_text("quiet\nvsupply vdd 0 {vdd}\nr1 vdd 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(wiring, "BENCHES", benches)
    folder = tmp_path / "run"
    folder.mkdir()
    assert wiring.main(["delay_continuous"], signoff_folder(folder)) == 1
    assert "printed 0 times" in capsys.readouterr().err


def test_more_wiring_is_slower(tmp_path, capsys):
    # make test extracts the block before the tests
    assert EXTRACTED.is_file(), f"no extracted netlist at {EXTRACTED}"
    delays = {}
    for factor in ("1.0", "1.2"):
        folder = tmp_path / factor
        folder.mkdir()
        assert wiring.main(["delay_continuous"], signoff_folder(folder, EXTRACTED.read_text(), factor)) == 0
        printed = capsys.readouterr().out.splitlines()
        assert len(printed) == 16 and all(line.startswith("delay_ns = ") for line in printed)
        delays[factor] = max(float(line.split("=")[1]) for line in printed)
    assert 0 < delays["1.0"] < delays["1.2"] < 2.0
