from pathlib import Path

import pytest

from kazprim.benches.spice import simulate

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "kazprim" / "benches"
NETLIST = ROOT / "build" / "netlist" / "boosted_comparator.spice"

VDD = 0.9
PARAMETERS = f".param vdd={VDD} vicm=0.6"

DELAY_LIMIT_NS = 1.5
STEP_AGREEMENT_NS = 2e-3

AVERAGE_START = 8e-9
AVERAGE_STOP = 40e-9
CYCLES = 8
ENERGY_AGREEMENT = 0.10
LOAD = 5e-15


# DECKS

def deck(name):
    title, rest = (BENCHES / f"{name}.sp").read_text().split("\n", 1)
    return f"{title}\n{PARAMETERS}\n{rest}"


def substituted(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the deck exactly once"
    return text.replace(old, new)


# DELAY AT A 1 PS STEP

def test_delay_at_1ps_agrees_with_10ps(tmp_path):
    coarse = deck("delay")
    fine = substituted(coarse, "tran 10p", "tran 1p")
    delays = {}
    for name, text in (("10ps", coarse), ("1ps", fine)):
        delays[name] = simulate(text, NETLIST, tmp_path / name, ["delay_ns"], process="tt",
                                counts={"delay_ns": 2})["delay_ns"]

    # a decision missed at both steps would print the compare phase twice and agree
    for values in delays.values():
        assert all(0 < value < DELAY_LIMIT_NS for value in values)
    for coarse_ns, fine_ns in zip(delays["10ps"], delays["1ps"]):
        assert abs(coarse_ns - fine_ns) < STEP_AGREEMENT_NS


# ENERGY FROM A SENSE SOURCE

def trapezoid(rows, start, stop):
    """The integral of a sampled waveform from start to stop, interpolated at both ends."""
    def value(time):
        for (t0, y0), (t1, y1) in zip(rows, rows[1:]):
            if t0 <= time <= t1:
                return y0 + (y1 - y0) * (time - t0) / (t1 - t0)
        raise AssertionError(f"the waveform does not reach {time:g} s")

    inside = [(t, y) for t, y in rows if start < t < stop]
    points = [(start, value(start)), *inside, (stop, value(stop))]
    return sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(points, points[1:]))


def waveform(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        assert len(fields) == 2, f"{path.name}: {line!r}"
        rows.append((float(fields[0]), float(fields[1])))
    assert len(rows) > 100, f"{path.name} holds {len(rows)} points"
    assert all(t1 > t0 for (t0, _), (t1, _) in zip(rows, rows[1:]))
    return rows


def test_energy_agrees_with_the_sense_source_current(tmp_path):
    text = substituted(deck("energy"), "vsupply vdd 0 {vdd}\n", "vsupply vdd_in 0 {vdd}\nvsense vdd vdd_in 0\n")
    text = substituted(text, "print energy_fj\n", "print energy_fj\nwrdata supply_current.txt i(vsense)\n")
    folder = tmp_path / "run"
    printed = simulate(text, NETLIST, folder, ["energy_fj"], process="tt")["energy_fj"]

    rows = [(t, -current) for t, current in waveform(folder / "supply_current.txt")]
    integrated = trapezoid(rows, AVERAGE_START, AVERAGE_STOP) * VDD / CYCLES * 1e15

    # For scale: the 5 fF on the output that falls each cycle alone takes C VDD^2 = 5 fF x 0.81 V^2 = 4.05 fJ.
    assert printed > LOAD * VDD ** 2 * 1e15
    assert integrated == pytest.approx(printed, rel=ENERGY_AGREEMENT)
