import pytest

from kazprim.checks.capacitance import NetlistError, balance, coupling, farads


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


def test_short_line_fails(tmp_path):
    with pytest.raises(NetlistError):
        coupling(write(tmp_path, NETLIST.replace("C2 DB B 2e-16", "C2 DB B")))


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
    from pathlib import Path
    from kazprim.benches.spice import simulate
    from kazprim.checks.capacitance import totals

    extracted = Path(__file__).resolve().parents[1] / "build" / "extracted" / "pair_abba.spice"
    wires = tmp_path / "wires.spice"
    wires.write_text("".join(line for line in extracted.read_text().splitlines(keepends=True)
                             if not line[:1] in ("X", "x", "M", "m")))
    deck = """net capacitance of DA by AC current at 1 MHz
xdut da 0 0 0 0 0 pair_abba
vda da 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_da = -imag(i(vda)) / (2 * pi * 1e6)
print c_da
.endc
.end
"""
    simulated = simulate(deck, wires, tmp_path / "run", ["c_da"])["c_da"]
    assert simulated == pytest.approx(totals(coupling(extracted))["DA"], rel=0.01)
