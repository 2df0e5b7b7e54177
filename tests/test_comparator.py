from dataclasses import replace
from pathlib import Path

import pytest

from kazprim.blocks import comparator
from kazprim.blocks.comparator import BoostedComparator
from kazprim.primitives.device import ParameterError
from primitive_checks import check_block_sizes, flatten, statements, written

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "netlist" / "boosted_comparator.spice"
CLKB = replace(BoostedComparator(), switch_gate="clkb",
               switches=replace(BoostedComparator().switches, shared_pmos_gate=True))

# The device table of the architecture: gate, drain, source of each thesis device.
TABLE = {
    "Mt": ("CLK", "TAIL", "VSS"),
    "Mi+": ("INP", "DIN", "TAIL"),
    "Mi-": ("INN", "DIP", "TAIL"),
    "Mr+": ("CLK", "DIP", "VDD"),
    "Mr-": ("CLK", "DIN", "VDD"),
    "M7": ("DIN", "OUTP1", "VSS"),
    "M8": ("DIP", "OUTN1", "VSS"),
    "M1": ("LN", "OUTP1", "VSS"),
    "M2": ("LP", "OUTN1", "VSS"),
    "M3": ("OUTN1", "LP", "VDD"),
    "M4": ("OUTP1", "LN", "VDD"),
    "Ms3": ("CLKD", "LP", "OUTP1"),
    "Ms4": ("CLKD", "LN", "OUTN1"),
    "Ms1": ("DIN", "LP", "OUTP1"),
    "Ms2": ("DIP", "LN", "OUTN1"),
}
PLACES = {
    "Mt": ("xmt", "xm"), "Mi+": ("xmi", "xa"), "Mi-": ("xmi", "xb"), "Mr+": ("xmr", "xa"), "Mr-": ("xmr", "xb"),
    "M7": ("xm78", "xa"), "M8": ("xm78", "xb"), "M1": ("xm12", "xa"), "M2": ("xm12", "xb"),
    "M3": ("xm34", "xa"), "M4": ("xm34", "xb"), "Ms3": ("xms", "xna"), "Ms4": ("xms", "xnb"),
    "Ms1": ("xms", "xpa"), "Ms2": ("xms", "xpb"),
}


# FLAT NETLIST

def devices(flat, name):
    instance, prefix = PLACES[name]
    return [device for device in flat
            if device[0].split(".")[0] == instance and device[0].split(".")[1][len(prefix):].isdigit()
            and device[0].split(".")[1].startswith(prefix)]


@pytest.fixture(scope="module")
def built():
    return flatten(BUILT.read_text(), "boosted_comparator")


# CONNECTIONS

def test_ports():
    header = next(s for s in statements(BUILT.read_text()) if s.split()[:2] == [".SUBCKT", "boosted_comparator"])
    assert tuple(header.split()[2:]) == comparator.PORTS == ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")


def wrong_terminals(flat):
    wrong = []
    for name, expected in TABLE.items():
        found = devices(flat, name)
        if not found:
            wrong.append(f"{name} not found")
        for path, model, nets, _ in found:
            bulk = "VDD" if model == "sg13_lv_pmos" else "VSS"
            if (nets["g"], nets["d"], nets["s"], nets["b"]) != (*expected, bulk):
                wrong.append(f"{name} ({path}) has g, d, s, b {nets['g']} {nets['d']} {nets['s']} {nets['b']}")
    return wrong


def test_device_terminals(built):
    assert wrong_terminals(built) == []


@pytest.mark.parametrize("instance, ports", [
    # M1 and M2 as a cross_pair would wire them: each gate on the other side's drain
    ("xm12", "OUTP1 OUTN1 OUTN1 OUTP1 VSS VSS"),
    # M3 and M4 with their gates on the latch nodes
    ("xm34", "LP LN LN LP VDD VDD"),
])
def test_cross_pair_wiring_is_caught(instance, ports):
    lines = statements(BUILT.read_text())
    index = next(i for i, line in enumerate(lines) if line.split()[0] == instance)
    words = lines[index].split()
    lines[index] = " ".join([words[0], ports, words[-1]])
    assert wrong_terminals(flatten("\n".join(lines), "boosted_comparator"))


def test_latch_nodes_are_four_nets(built):
    nets = {net for _, _, terminals, _ in built for net in terminals.values()}
    assert {"LP", "LN", "OUTP1", "OUTN1"} <= nets
    gates = {name: devices(built, name)[0][2]["g"] for name in ("M1", "M2", "M3", "M4")}
    drains = {name: devices(built, name)[0][2]["d"] for name in ("M1", "M2", "M3", "M4")}
    # no gate of the latch pairs sits on the other side's drain of its own pair, as a cross_pair would put it
    assert gates["M1"] != drains["M2"] and gates["M2"] != drains["M1"]
    assert gates["M3"] != drains["M4"] and gates["M4"] != drains["M3"]


def test_clkb_variant_gates():
    flat = flatten(written(comparator, CLKB, "boosted_comparator"), "boosted_comparator")
    for name in ("Ms1", "Ms2"):
        assert {nets["g"] for _, _, nets, _ in devices(flat, name)} == {"CLKB"}


def test_clock_and_buffers(built):
    inputs = {}
    for path, model, nets, _ in built:
        if path.startswith(("xclk", "xbuffer")) and len(set(nets.values())) > 1:
            inputs.setdefault(nets["d"], set()).add((nets["g"], model))

    def inverted(net):
        return {(net, "sg13_lv_nmos"), (net, "sg13_lv_pmos")}

    assert inputs["CLKB"] == inverted("CLK")
    assert inputs["CLKD"] == inverted("CLKB")
    for node, port in (("LP", "OUTP"), ("LN", "OUTN")):
        middle = [net for net, gates in inputs.items() if gates == inverted(node)]
        assert len(middle) == 1
        assert inputs[port] == inverted(middle[0])


# SIZES

def test_sizes_follow_parameters(built):
    check_block_sizes(built, comparator.flat_devices(BoostedComparator()))


def test_input_pair_area():
    pair = BoostedComparator().input_pair
    assert pair.width * pair.fingers * pair.units * pair.length >= 2.0


# PARAMETER CHECKS

@pytest.mark.parametrize("change, words", [
    ({"switch_gate": "nokit"}, "switch_gate"),
    ({"switch_gate": "clkb"}, "share their PMOS gate"),
    ({"reset_pair": replace(BoostedComparator().reset_pair, shared_gate=False)}, "shared gate"),
    ({"latch_pmos": replace(BoostedComparator().latch_pmos, model="sg13_lv_nmos")}, "PMOS pair"),
    ({"input_pair": replace(BoostedComparator().input_pair, shared_gate=True)}, "two gates"),
    ({"buffer_first": replace(BoostedComparator().buffer_first, matched=False)}, "matched"),
    ({"clock_inverter": replace(BoostedComparator().clock_inverter, matched=True)}, "single"),
    ({"tail": comparator.Tail(width=0.145)}, "minimum"),
    ({"tail": comparator.Tail(width=1.2, model="sg13_lv_pmos")}, "tail must be of model sg13_lv_nmos"),
])
def test_refused(change, words):
    with pytest.raises(ParameterError, match=words):
        comparator.netlist(replace(BoostedComparator(), **change))


def test_clkb_variant_accepted():
    assert comparator.groups(CLKB)["ms"][2]["GP"] == "CLKB"


# CLOCK CELLS

CLOCK_DECK = """clock: CLK to CLKD delay of the block's clock cells
xdut inp inn clk outp outn vdd 0 boosted_comparator
cp outp 0 5f
cn outn 0 5f
vsupply vdd 0 0.9
vclk clk 0 pulse(0 0.9 1n 30p 30p 1.97n 4n)
vp inp 0 0.6005
vn inn 0 0.5995
.tran 1p 3.5n
.control
run
meas tran clock_rise when v(clk)=0.45 rise=1
meas tran delayed_rise when v(xdut.clkd)=0.45 rise=1
meas tran clock_fall when v(clk)=0.45 fall=1
meas tran delayed_fall when v(xdut.clkd)=0.45 fall=1
let rise_ps = (delayed_rise - clock_rise) * 1e12
let fall_ps = (delayed_fall - clock_fall) * 1e12
print rise_ps fall_ps
.endc
.end
"""


def test_clock_delay(tmp_path):
    from kazprim.benches.spice import simulate

    found = simulate(CLOCK_DECK, BUILT, tmp_path / "run", ["rise_ps", "fall_ps"], process="tt", temp=27)
    # the architecture asks for CLKD 40 ps to 80 ps after CLK at tt; the thesis sets 60 ps
    assert 40 <= found["rise_ps"] <= 80, found

    # the small NMOS of the delay inverter makes the falling edge slow, which only has to
    # open the switches within the first quarter of the 2 ns reset phase
    assert 0 < found["fall_ps"] < 500, found
