import difflib
from pathlib import Path

import pytest

from kazprim.benches.spice import simulate

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "kazprim" / "benches" / "offset.sp"
COPY = ROOT / "tests" / "cases" / "offset_threshold.sp"
NETLIST = ROOT / "build" / "netlist" / "boosted_comparator.spice"

PARAMETERS = ".param vdd=0.9 vicm=0.6"
SEARCH_RESOLUTION_MV = 0.125
PROBE = "  let thresholds[cycle] = @n.xdut.xmi.xa0.nsg13_lv_nmos[vto]"
READING = "  let output = v(outp) - v(outn)"
ALTER = "  alter vdp dc = $&input\n"
FIGURES = ["vos_mv", "threshold_first", "threshold_last"]


# DECKS

def deck(path):
    """The deck with the parameters the offset budget study gives it, after its title line."""
    title, rest = path.read_text().split("\n", 1)
    return f"{title}\n{PARAMETERS}\n{rest}"


def substituted(text, old, new):
    assert text.count(old) == 1, f"{old!r} is not in the deck exactly once"
    return text.replace(old, new)


def plain(text):
    """The copy for a run without .option seed, its first draw fixed by setseed and a reset."""
    return substituted(text, ".control\n", ".control\nsetseed 7\nreset\n")


def loop(lines):
    """The lines from 'let low_mv' through the end of the bisection loop."""
    start = lines.index("let low_mv = -span_mv")
    depth = 0
    for index in range(start, len(lines)):
        words = lines[index].split()
        if words[:1] in (["while"], ["if"], ["foreach"], ["repeat"], ["dowhile"]):
            depth += 1
        elif words[:1] == ["end"]:
            depth -= 1
            if depth == 0:
                return lines[start:index + 1]
    raise AssertionError("the bisection loop has no end")


# RUNS

def offset(folder, seed):
    return simulate(deck(BENCH), NETLIST, folder, ["vos_mv"], process="tt_mismatch", seed=seed)["vos_mv"]


def thresholds(folder, text, seed):
    return simulate(text, NETLIST, folder, FIGURES, process="tt_mismatch", seed=seed)


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("offsets")
    return {"seed 1": offset(folder / "seed1", 1),
            "seed 1 again": offset(folder / "seed1_again", 1),
            "seed 2": offset(folder / "seed2", 2)}


@pytest.fixture(scope="module")
def probed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probed")
    return {seed: thresholds(folder / f"seed{seed}", deck(COPY), seed) for seed in (1, 2)}


# SEEDS AND OFFSETS

def test_two_seeds_give_two_offsets(offsets):
    assert abs(offsets["seed 1"] - offsets["seed 2"]) > SEARCH_RESOLUTION_MV


def test_one_seed_gives_the_same_offset_twice(offsets):
    assert offsets["seed 1 again"] == offsets["seed 1"]


# THRESHOLD COPY OF THE BENCH

def test_copy_is_the_bench_with_the_probe_added():
    bench = BENCH.read_text().splitlines()[1:]
    copy = COPY.read_text().splitlines()[1:]
    added = []
    for tag, _, _, first, last in difflib.SequenceMatcher(None, bench, copy, autojunk=False).get_opcodes():
        assert tag in ("equal", "insert"), f"the copy departs from the bench: {tag} {copy[first:last]}"
        if tag == "insert":
            added += copy[first:last]
    assert added and all("threshold" in line for line in added)

    copy_loop = loop(copy)
    assert [line for line in copy_loop if "threshold" not in line] == loop(bench)
    assert copy_loop[copy_loop.index(READING) + 1] == PROBE


def test_copy_finds_the_bench_offset(offsets, probed):
    assert probed[1]["vos_mv"] == offsets["seed 1"]
    assert probed[2]["vos_mv"] == offsets["seed 2"]


# THRESHOLD ACROSS THE SEARCH
# vto is the zero-bias threshold of the PSP instance, so it carries the mismatch draw and not
# the bias at each decision, which moves vth by a few microvolts from step to step.

@pytest.mark.parametrize("seed", [1, 2])
def test_threshold_is_the_same_at_the_first_and_last_step(probed, seed):
    figures = probed[seed]
    assert 0.2 < figures["threshold_first"] < 0.6
    assert figures["threshold_last"] == figures["threshold_first"]


def test_threshold_moves_between_seeds(probed):
    assert probed[1]["threshold_first"] != probed[2]["threshold_first"]


# PLAIN NGSPICE
# With .option seed a reset draws the same values again (tests/test_reset_mismatch.py), so the
# seeded runs above would pass a reset in the loop. Without the option each reset draws anew.

def test_threshold_holds_without_seed_option(tmp_path):
    figures = thresholds(tmp_path / "run", plain(deck(COPY)), None)
    assert 0.2 < figures["threshold_first"] < 0.6
    assert figures["threshold_last"] == figures["threshold_first"]


def test_reset_in_the_loop_moves_the_threshold(tmp_path):
    text = substituted(plain(deck(COPY)), ALTER, "  reset\n" + ALTER)
    figures = thresholds(tmp_path / "run", text, None)
    assert figures["threshold_last"] != figures["threshold_first"]
