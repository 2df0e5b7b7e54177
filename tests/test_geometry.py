import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

from kazprim.blocks import comparator
from kazprim.checks import geometry
from kazprim.checks.geometry import LAYERS
from kazprim.checks.ring import read

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "gds"
PAIR = BUILT / "pair_abba.gds"
BLOCK = BUILT / "boosted_comparator.gds"
FAULTS = ROOT / "tests" / "faults"

# DRAWN CASES, in nm
# Each device is one finger in a cell of its own; its gate, source and drain run down
# in Metal1 to Metal2 tracks below the rows, one labelled track a net.
GATE = 260
SIDE = 500
PITCH = 2000
TRACK_GAP = 1500
TRACK_PITCH = 500
RING_MARGIN = 600
RING_WIDTH = 400
PSD_OVER = 100
NWELL_OVER = 400
ABBA = ("dummy", "DA", "DB", "DB", "DA", "dummy")


@dataclass
class Placed:
    x: int
    y: int
    nets: tuple
    kind: str
    width: int
    outside: bool


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")
        self.placed = []
        self.cells = {}

    def box(self, name, x0, y0, x1, y1, cell=None):
        (cell or self.top).shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(x0, y0, x1, y1))

    def text(self, name, string, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(db.Text(string, db.Trans(x, y)))

    def device(self, x, gate="B", source="B", drain="B", kind="NMOS", y=0, width=1000, outside=False):
        self.placed.append(Placed(x, y, (gate, source, drain), kind, width, outside))
        return self

    def row(self, sides, x=0, y=0, kind="NMOS", widths=None, moved=None):
        """Devices at PITCH from x; a dummy has every terminal on B, a side DA has drain DA, gate GA and source S."""
        for index, side in enumerate(sides):
            dx, dy = (moved or {}).get(index, (0, 0))
            width = (widths or {}).get(index, 1000)
            if side == "dummy":
                self.device(x + index * PITCH + dx, kind=kind, y=y + dy, width=width)
            else:
                self.device(x + index * PITCH + dx, "G" + side[-1], "S", side, kind, y + dy, width)
        return self

    def device_cell(self, kind, width):
        key = (kind, width)
        if key not in self.cells:
            cell = self.layout.create_cell(f"{kind.lower()}_{width}")
            half = width // 2
            self.box("Activ", -SIDE, -half, GATE + SIDE, half, cell)
            self.box("GatPoly", 0, -half - 180, GATE, half + 520, cell)
            for x0, y0 in ((-330, -80), (GATE + 170, -80), (50, half + 280)):
                self.box("Cont", x0, y0, x0 + 160, y0 + 160, cell)
            if kind == "PMOS":
                self.box("pSD", -SIDE - 180, -half - 180, GATE + SIDE + 180, half + 180, cell)
            self.cells[key] = cell
        return self.cells[key]

    def write(self, path, labels="Metal2", ring=True, gaps=(), nwell_ring=True, nwell_gaps=(),
              order=1, extra=()):
        nets = []
        for placed in self.placed:
            nets += [net for net in placed.nets if net not in nets]
        nets += [net for net in extra if net not in nets]
        lowest = min(p.y - p.width // 2 for p in self.placed) if self.placed else 0
        tracks = {net: lowest - TRACK_GAP - index * TRACK_PITCH for index, net in enumerate(nets)}
        xs = [p.x for p in self.placed] or [0]
        left, right = min(xs) - 1500, max(xs) + 1500

        # DEVICES
        for placed in sorted(self.placed, key=lambda p: p.x)[::order]:
            if not placed.outside:
                self.draw_device(placed, tracks)

        # TRACKS AND LABELS
        for net, y in tracks.items():
            self.box("Metal2", left, y - 100, right, y + 100)
            x = left + 200
            if labels == "Metal2":
                self.text("Metal2.text", net, x, y)
                self.text("Metal2.pin", net, x, y)
            elif labels in ("Metal2.pin", "Metal2.text"):
                self.text(labels, net, x, y)
            elif labels == "Metal1":
                self.via1(x, y)
                self.box("Metal1", x - 150, y - 150, x + 150, y + 150)
                self.text("Metal1.text", net, x, y)
            elif labels == "Metal3":
                self.box("Via2", x - 95, y - 95, x + 95, y + 95)
                self.box("Metal3", x - 150, y - 150, x + 150, y + 150)
                self.text("Metal3.text", net, x, y)

        # NWELL AND ITS RING
        pmos = [p for p in self.placed if p.kind == "PMOS" and not p.outside]
        if pmos:
            inner = bounds(pmos).enlarged(RING_MARGIN, RING_MARGIN)
            outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
            self.box("NWell", *corners(outer.enlarged(NWELL_OVER, NWELL_OVER)))
            if nwell_ring:
                self.ring(inner, outer, nwell_gaps, psd=False)

        # SUBSTRATE RING
        if ring:
            inner = self.top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
            self.ring(inner, inner.enlarged(RING_WIDTH, RING_WIDTH), gaps, psd=True)
        for placed in self.placed:
            if placed.outside:
                self.draw_device(placed, tracks)
        self.layout.write(str(path))
        return path

    def draw_device(self, placed, tracks):
        cell = self.device_cell(placed.kind, placed.width)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(placed.x, placed.y)))
        gate, source, drain = placed.nets
        top = placed.y + placed.width // 2
        for net, x, end in ((gate, placed.x + 130, top + 460), (source, placed.x - 250, placed.y + 100),
                            (drain, placed.x + GATE + 250, placed.y + 100)):
            self.box("Metal1", x - 100, tracks[net] - 150, x + 100, end)
            self.via1(x, tracks[net])

    def via1(self, x, y):
        self.box("Via1", x - 95, y - 95, x + 95, y + 95)

    def ring(self, inner, outer, gaps, psd):
        loop = db.Region(outer) - db.Region(inner)
        for side in gaps:
            loop -= db.Region(gap_box(inner, outer, side))
        self.top.shapes(self.layout.layer(*LAYERS["Activ"])).insert(loop)
        if psd:
            self.top.shapes(self.layout.layer(*LAYERS["pSD"])).insert(loop.sized(PSD_OVER))


def bounds(placed):
    return db.Box(min(p.x for p in placed) - SIDE, min(p.y - p.width // 2 for p in placed) - 180,
                  max(p.x for p in placed) + GATE + SIDE, max(p.y + p.width // 2 for p in placed) + 520)


def corners(box):
    return box.left, box.bottom, box.right, box.top


def gap_box(inner, outer, side):
    x, y = inner.center().x, inner.center().y
    return {
        "top": db.Box(x - 200, inner.top, x + 200, outer.top),
        "bottom": db.Box(x - 200, outer.bottom, x + 200, inner.bottom),
        "left": db.Box(outer.left, y - 200, inner.left, y + 200),
        "right": db.Box(inner.right, y - 200, outer.right, y + 200),
    }[side]


def pair(**moves):
    return Case().row(ABBA, **moves)


def verdict(path, groups=(("DA", "DB"),), cell="case"):
    return geometry.check(path, cell, list(groups))


def says(faults, words):
    return any(words in fault for fault in faults)


def cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "kazprim.checks.geometry", *map(str, args)],
                          cwd=cwd, capture_output=True, text=True)


def damage(script, path, cell, *args):
    return subprocess.run([sys.executable, str(FAULTS / script), str(path), cell, *args],
                          capture_output=True, text=True)


# CLEAN CASES

@pytest.mark.parametrize("labels", ["Metal2", "Metal2.pin", "Metal2.text", "Metal1", "Metal3"])
def test_drawn_pair_passes_with_labels_on_each_metal(tmp_path, labels):
    faults, notes = verdict(pair().write(tmp_path / "case.gds", labels=labels))
    assert faults == []
    assert says(notes, "NMOS group DA:DB: centroids 0.0 nm apart (2 and 2 fingers)")
    assert says(notes, "NMOS row at y = 0 um: dummies at both ends of 6 fingers")
    assert says(notes, "substrate ring: one closed loop around 6 NMOS fingers")


def test_built_pair_abba_passes():
    faults, notes = verdict(PAIR, cell="pair_abba")
    assert faults == []
    assert says(notes, "NMOS group DA:DB: centroids 0.0 nm apart")


def test_built_guard_ring_passes():
    faults, notes = verdict(BUILT / "guard_ring.gds", groups=(), cell="guard_ring")
    assert faults == []
    assert says(notes, "substrate ring: one closed loop")


# CENTROIDS
# Moving one of the two A fingers by d moves the A centroid by d / 2.

@pytest.mark.parametrize("move, apart, passes", [
    ((8, 0), 4.0, True),
    ((-8, 0), 4.0, True),
    ((12, 0), 6.0, False),
    ((-12, 0), 6.0, False),
    ((0, 8), 4.0, True),
    ((0, -12), 6.0, False),
    ((6, 8), 5.0, True),
    ((8, 8), 5.7, False),
])
def test_centroid_limit_is_a_distance(tmp_path, move, apart, passes):
    faults, notes = verdict(pair(moved={1: move}).write(tmp_path / "case.gds"))
    assert (faults == []) == passes
    assert says(faults + notes, f"NMOS group DA:DB: centroids {apart:.1f} nm apart")
    if not passes:
        assert says(faults, "over 5 nm")


@pytest.mark.parametrize("move", [(0, 0), (12, 0), (-12, 0)])
def test_group_order_gives_one_verdict(tmp_path, move):
    path = pair(moved={1: move}).write(tmp_path / "case.gds")
    forward, _ = verdict(path, (("DA", "DB"),))
    backward, _ = verdict(path, (("DB", "DA"),))
    assert [fault.replace("DB:DA", "DA:DB") for fault in backward] == forward


def test_centroids_weigh_each_finger_by_its_gate_area(tmp_path):
    # unweighted, the A centroid would sit 750 nm from B's
    even = Case().device(0).device(2000, "GA", "S", "DA", width=1000).device(5000, "GB", "S", "DB", width=3000)
    even.device(6500, "GA", "S", "DA", width=2000).device(9000)
    faults, notes = verdict(even.write(tmp_path / "even.gds"))
    assert faults == []
    assert says(notes, "centroids 0.0 nm apart (2 and 1 fingers)")

    # unweighted, the centroids would coincide
    uneven = Case().row(ABBA, widths={1: 2000, 2: 1500, 3: 1500, 4: 1000})
    faults, _ = verdict(uneven.write(tmp_path / "uneven.gds"))
    assert faults == ["NMOS group DA:DB: centroids 1000.0 nm apart, over 5 nm (2 and 2 fingers)"]


def test_groups_split_by_kind(tmp_path):
    # Together the two kinds would put the centroids 3 nm apart, inside the limit
    case = Case().row(ABBA)
    case.row(ABBA, x=1000, y=6000, kind="PMOS", moved={1: (12, 0)})
    faults, notes = verdict(case.write(tmp_path / "case.gds"))
    assert faults == ["PMOS group DA:DB: centroids 6.0 nm apart, over 5 nm (2 and 2 fingers)"]
    assert says(notes, "NMOS group DA:DB: centroids 0.0 nm apart")
    assert says(notes, "NWell ring: one closed loop around 6 PMOS fingers")


# DUMMIES

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sides, end", [(ABBA[1:], "left"), (ABBA[:-1], "right")])
def test_missing_dummy_at_each_end(tmp_path, sides, end, order):
    faults, _ = verdict(Case().row(sides).write(tmp_path / "case.gds", order=order))
    assert [fault for fault in faults if "dummy" in fault] == [
        f"NMOS row at y = 0 um: no dummy at the {end} end (the {end} device at x = "
        f"{(0 if end == 'left' else 8000) / 1000 + 0.13:g} um is on DA and S)"]


def test_rows_split_by_kind(tmp_path):
    # A lone PMOS beside the pair, at the same height, ends no NMOS row
    case = pair().device(14000, "G", "S", "Z", kind="PMOS")
    faults, _ = verdict(case.write(tmp_path / "case.gds"))
    assert faults == []


def test_rows_split_by_height(tmp_path):
    # A second row without dummies is no matched row; gates that only touch in y do not overlap
    case = pair().device(13000, "G", "S", "Z", y=1000)
    faults, notes = verdict(case.write(tmp_path / "case.gds"))
    assert faults == []

    joined = pair().device(13000, "G", "S", "Z", y=999)
    faults, _ = verdict(joined.write(tmp_path / "joined.gds"))
    assert says(faults, "no dummy at the right end")


def test_a_dummy_has_gate_source_and_drain_on_one_net(tmp_path):
    case = pair()
    case.placed[-1].nets = ("B", "B", "Z")
    faults, _ = verdict(case.write(tmp_path / "case.gds"))
    assert says(faults, "no dummy at the right end (the right device at x = 10.13 um is on B and Z)")


# RINGS

@pytest.mark.parametrize("side", ["top", "bottom", "left", "right"])
def test_substrate_ring_cut_on_each_side(tmp_path, side):
    faults, _ = verdict(pair().write(tmp_path / "case.gds", gaps=(side,)))
    assert faults == ["substrate ring: one piece with no hole, not one closed loop"]


@pytest.mark.parametrize("gaps", [("top", "bottom"), ("left", "right")])
def test_substrate_ring_cut_twice(tmp_path, gaps):
    faults, _ = verdict(pair().write(tmp_path / "case.gds", gaps=gaps))
    assert faults == ["substrate ring: 2 pieces, not one closed loop"]


def test_substrate_ring_around_every_device(tmp_path):
    case = pair().device(5000, y=12000, outside=True)
    faults, _ = verdict(case.write(tmp_path / "case.gds"))
    assert faults == ["substrate ring: 1 NMOS finger outside it, first at 5.13, 12 um"]


def test_nmos_without_substrate_ring(tmp_path):
    faults, _ = verdict(pair().write(tmp_path / "case.gds", ring=False))
    assert faults == ["substrate ring: none drawn, and the cell holds 6 NMOS fingers"]


def test_pmos_needs_only_its_nwell_ring(tmp_path):
    case = Case().row(ABBA, kind="PMOS")
    faults, notes = verdict(case.write(tmp_path / "case.gds", ring=False))
    assert faults == []
    assert says(notes, "NWell ring: one closed loop around 6 PMOS fingers")


@pytest.mark.parametrize("side", ["top", "bottom", "left", "right"])
def test_nwell_ring_cut_on_each_side(tmp_path, side):
    case = Case().row(ABBA, kind="PMOS")
    faults, _ = verdict(case.write(tmp_path / "case.gds", nwell_gaps=(side,)))
    assert faults == ["NWell ring: one piece with no hole, not one closed loop"]


def test_pmos_without_nwell_ring(tmp_path):
    case = Case().row(ABBA, kind="PMOS")
    faults, _ = verdict(case.write(tmp_path / "case.gds", nwell_ring=False))
    assert faults == ["NWell ring: none drawn, and the cell holds 6 PMOS fingers"]


def test_pmos_outside_nwell_ring(tmp_path):
    path = Case().row(ABBA, kind="PMOS").device(20000, kind="PMOS", outside=True).write(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.cell("case").shapes(layout.layer(*LAYERS["NWell"])).insert(db.Box(18500, -1500, 21800, 1500))
    layout.write(str(path))
    faults, _ = verdict(path)
    assert faults == ["NWell ring: 1 PMOS finger outside it, first at 20.13, 0 um"]


# GROUPS

def test_group_net_without_label(tmp_path):
    faults, _ = verdict(pair().write(tmp_path / "case.gds"), (("DA", "DC"),))
    assert "group DA:DC: no net is labelled DC" in faults


def test_group_side_without_device(tmp_path):
    faults, _ = verdict(pair().write(tmp_path / "case.gds", extra=("DC",)), (("DA", "DC"),))
    assert faults == ["NMOS group DA:DC: no device on DC"]


def test_group_without_any_device(tmp_path):
    faults, _ = verdict(pair().write(tmp_path / "case.gds", extra=("DC", "DD")), (("DC", "DD"),))
    assert faults == ["group DC:DD: no device has its source or drain on DC or DD"]


def test_group_on_one_net_twice(tmp_path):
    faults, _ = verdict(pair().write(tmp_path / "case.gds"), (("DA", "DA"),))
    assert faults == ["group DA:DA names one net twice"]


def test_device_on_both_sides(tmp_path):
    case = pair()
    case.placed[2].nets = ("GB", "DA", "DB")
    faults, _ = verdict(case.write(tmp_path / "case.gds"))
    assert says(faults, "NMOS device at 4.13, 0 um is on both DA and DB")


def test_label_on_separate_nets(tmp_path):
    path = pair().write(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("case")
    cell.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.Box(20000, 0, 21000, 300))
    cell.shapes(layout.layer(*LAYERS["Metal2.text"])).insert(db.Text("DB", db.Trans(20500, 150)))
    layout.write(str(path))
    faults, _ = verdict(path)
    assert faults == ["group DA:DB: the label DB is on 2 separate nets"]


def test_shorted_group_nets(tmp_path):
    path = pair().write(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("case")
    labels = cell.shapes(layout.layer(*LAYERS["Metal2.text"]))
    da = next(shape.text for shape in labels.each() if shape.text.string == "DA")
    labels.insert(db.Text("DB", da.trans))
    for shape in list(labels.each()):
        if shape.text.string == "DB" and shape.text.trans != da.trans:
            labels.erase(shape)
    pins = cell.shapes(layout.layer(*LAYERS["Metal2.pin"]))
    for shape in list(pins.each()):
        if shape.text.string == "DB":
            pins.erase(shape)
    layout.write(str(path))
    faults, _ = verdict(path)
    assert faults == ["group DA:DB: DA and DB are one net"]


def test_gate_neither_nmos_nor_pmos(tmp_path):
    path = pair().write(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("case")
    cell.shapes(layout.layer(*LAYERS["NWell"])).insert(db.Box(1000, -1000, 3500, 1000))
    layout.write(str(path))
    faults, _ = verdict(path)
    assert says(faults, "GatPoly over Activ at 2.13, 0 um is neither NMOS nor PMOS")


# INPUTS

def test_missing_file(tmp_path):
    faults, _ = verdict(tmp_path / "none.gds")
    assert faults == [f"no file {tmp_path / 'none.gds'}"]


@pytest.mark.parametrize("content", [b"", b"not a layout\n" * 40])
def test_unreadable_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    faults, _ = verdict(path)
    assert len(faults) == 1 and faults[0].startswith(f"cannot read {path}")


def test_missing_cell(tmp_path):
    faults, _ = verdict(pair().write(tmp_path / "case.gds"), cell="other")
    assert faults == [f"{tmp_path / 'case.gds'} holds no cell other"]


def test_empty_cell(tmp_path):
    path = Case().write(tmp_path / "case.gds", ring=False)
    faults, _ = verdict(path, groups=())
    assert faults == ["no device and no ring to check"]


# COMMAND LINE

def test_command_passes_and_fails(tmp_path):
    good = cli(pair().write(tmp_path / "good.gds"), "case", "--group", "DA:DB")
    assert good.returncode == 0, good.stdout
    assert good.stdout.startswith("pass: case")
    bad = cli(pair(moved={1: (12, 0)}).write(tmp_path / "bad.gds"), "case", "--group", "DB:DA")
    assert bad.returncode == 1
    assert "NMOS group DB:DA: centroids 6.0 nm apart, over 5 nm" in bad.stdout


@pytest.mark.parametrize("group", ["DA", "DA:", ":DB", "DA:DB:DC"])
def test_command_refuses_a_garbled_group(tmp_path, group):
    result = cli(pair().write(tmp_path / "case.gds"), "case", "--group", group)
    assert result.returncode == 2
    assert "a group is two net names as A:B" in result.stderr


def test_command_needs_a_cell(tmp_path):
    assert cli(tmp_path / "case.gds").returncode == 2
    assert cli().returncode == 2
    assert cli("--reference", tmp_path, "--group", "DA:DB").returncode == 2


def test_reference_table():
    assert geometry.REFERENCE == {
        **{cell: [("DA", "DB")] for cell in ("pair_abba", "pair_abba_pmos", "pair_abba_shared", "cross_pair")},
        "tgate_pair": [("XA", "XB")],
        "inverter_matched": [("YA", "YB")],
        "mirror": [("IN", "OUT")],
        **{cell: [] for cell in ("inverter", "moscap", "guard_ring", "guard_ring_nwell")},
    }


def test_reference_mode_fails_on_a_missing_cell(tmp_path):
    shutil.copy(BUILT / "guard_ring.gds", tmp_path / "guard_ring.gds")
    result = cli("--reference", tmp_path)
    assert result.returncode == 1
    assert "pass: guard_ring" in result.stdout
    assert f"fail: mirror\n  no file {tmp_path / 'mirror.gds'}" in result.stdout


def test_reference_mode_passes_when_every_cell_does(tmp_path, monkeypatch, capsys):
    pair().write(tmp_path / "case.gds")
    monkeypatch.setattr(geometry, "REFERENCE", {"case": [("DA", "DB")]})
    assert geometry.main(["--reference", str(tmp_path)]) == 0
    assert capsys.readouterr().out.startswith("pass: case")
    monkeypatch.setattr(geometry, "REFERENCE", {"case": [("DA", "DB")], "other": []})
    assert geometry.main(["--reference", str(tmp_path)]) == 1


# PLANTED FAULTS

def test_delete_dummy_on_a_drawn_pair(tmp_path):
    path = pair().write(tmp_path / "case.gds")
    result = damage("delete_dummy.py", path, "case")
    assert result.returncode == 0, result.stderr
    faults, _ = verdict(path)
    assert faults == ["NMOS row at y = 0 um: no dummy at the left end (the left device at x = 2.13 um is on DA and S)"]


def test_delete_dummy_on_built_pair_abba(tmp_path):
    path = Path(shutil.copy(PAIR, tmp_path / "pair_abba.gds"))
    assert damage("delete_dummy.py", path, "pair_abba").returncode == 0
    result = cli(path, "pair_abba", "--group", "DA:DB")
    assert result.returncode == 1
    assert "no dummy at the left end" in result.stdout


def test_right_dummy_deleted_from_built_pair_abba(tmp_path):
    layout = db.Layout()
    layout.read(str(PAIR))
    cell = layout.cell("pair_abba")
    max(cell.each_inst(), key=lambda instance: instance.bbox().right).delete()
    path = tmp_path / "pair_abba.gds"
    layout.write(str(path))
    faults, _ = verdict(path, cell="pair_abba")
    assert says(faults, "no dummy at the right end")
    assert not says(faults, "no dummy at the left end")


@pytest.mark.parametrize("side", ["top", "bottom", "left", "right"])
def test_delete_ring_segment_on_built_pair_abba(tmp_path, side):
    path = Path(shutil.copy(PAIR, tmp_path / "pair_abba.gds"))
    assert damage("delete_ring_segment.py", path, "pair_abba", "--side", side).returncode == 0
    result = cli(path, "pair_abba", "--group", "DA:DB")
    assert result.returncode == 1
    assert "substrate ring: one piece with no hole, not one closed loop" in result.stdout


def test_delete_ring_segment_on_a_drawn_pair(tmp_path):
    path = pair().write(tmp_path / "case.gds")
    assert damage("delete_ring_segment.py", path, "case").returncode == 0
    faults, _ = verdict(path)
    assert faults == ["substrate ring: one piece with no hole, not one closed loop"]


@pytest.mark.parametrize("script", ["delete_dummy.py", "delete_ring_segment.py"])
def test_damage_refuses_what_it_cannot_find(tmp_path, script):
    assert damage(script, tmp_path / "none.gds", "case").returncode != 0
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 40)
    assert damage(script, path, "case").returncode != 0
    assert damage(script, pair().write(tmp_path / "case.gds"), "other").returncode != 0
    empty = Case().write(tmp_path / "empty.gds", ring=False)
    result = damage(script, empty, "case")
    assert result.returncode != 0
    assert result.stderr.strip()


def test_move_unit_on_a_drawn_pair(tmp_path):
    path = pair().write(tmp_path / "case.gds")
    result = damage("move_unit.py", path, "case", "--at", "2.13,0", "--dx", "12")
    assert result.returncode == 0, result.stderr
    faults, _ = verdict(path)
    assert faults == ["NMOS group DA:DB: centroids 6.0 nm apart, over 5 nm (2 and 2 fingers)"]


@pytest.mark.parametrize("args, words", [
    (("--at", "1.13,0", "--dx", "12"), "0 device instances of case have a gate at 1.13, 0 um, not one"),
    (("--at", "2.13,0"), "give --dx or --dy"),
    (("--at", "2.13", "--dx", "12"), "a point is X,Y in um"),
    (("--dx", "12"), "--at"),
])
def test_move_unit_refuses_a_point_or_move_it_cannot_use(tmp_path, args, words):
    path = pair().write(tmp_path / "case.gds")
    before = path.read_bytes()
    result = damage("move_unit.py", path, "case", *args)
    assert result.returncode != 0
    assert words in result.stderr
    assert path.read_bytes() == before


def test_move_unit_refuses_what_it_cannot_find(tmp_path):
    move = ("--at", "2.13,0", "--dx", "12")
    assert damage("move_unit.py", tmp_path / "none.gds", "case", *move).returncode != 0
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n" * 40)
    assert damage("move_unit.py", path, "case", *move).returncode != 0
    assert damage("move_unit.py", pair().write(tmp_path / "case.gds"), "other", *move).returncode != 0


@pytest.mark.parametrize("script", ["delete_dummy.py", "delete_ring_segment.py", "move_unit.py"])
def test_damage_says_what_it_is(script):
    assert (FAULTS / script).read_text().startswith("# Deliberate test damage")


# BLOCK
# The inner nets of the block carry Metal2 text without a pin.

BLOCK_CELL = "boosted_comparator"


def block_verdict(path=BLOCK, groups=None):
    return geometry.check(path, BLOCK_CELL, list(geometry.BLOCKS[BLOCK_CELL] if groups is None else groups))


def block_copy(tmp_path):
    return Path(shutil.copy(BLOCK, tmp_path / f"{BLOCK_CELL}.gds"))


def block_unit(kind, gate, drain):
    """A point on the gate of the leftmost unit of the built block with this gate and this drain or source."""
    extraction = geometry.extract(*read(BLOCK, BLOCK_CELL))
    nets = {name: net for net, name in extraction.names.items()}
    found = [device for device in extraction.devices if device.kind == kind and not device.dummy
             and device.gate == nets[gate] and nets[drain] in (device.source, device.drain)]
    device = min(found, key=lambda device: device.x)
    return f"{device.x * extraction.dbu:g},{device.y * extraction.dbu:g}"


def swapped(faults):
    for a_name, b_name in geometry.BLOCKS[BLOCK_CELL]:
        faults = [fault.replace(f"{b_name}:{a_name}", f"{a_name}:{b_name}") for fault in faults]
    return faults


def test_blocks_table():
    assert geometry.BLOCKS == {
        "boosted_comparator": [("DIN", "DIP"), ("OUTP1", "OUTN1"), ("LP", "LN"), ("LPB", "LNB")],
        "conventional_comparator": [("DIN", "DIP"), ("LP", "LN"), ("LPB", "LNB")],
    }


def test_block_labels_are_text_without_pin():
    extraction = geometry.extract(*read(BLOCK, BLOCK_CELL))
    for name in comparator.INNER_NETS + comparator.PORTS:
        assert len(extraction.labels.get(name, ())) == 1, name
    layout, cell = read(BLOCK, BLOCK_CELL)
    pins = {text.string for metal in geometry.METALS for text in geometry.drawn(layout, cell, f"{metal}.pin", True).each()}
    assert pins.isdisjoint(comparator.INNER_NETS)


@pytest.mark.parametrize("cell", list(geometry.BLOCKS))
def test_built_block_passes(cell):
    faults, notes = geometry.check(BUILT / f"{cell}.gds", cell, geometry.BLOCKS[cell])
    assert faults == []
    for a_name, b_name in geometry.BLOCKS[cell]:
        for kind in geometry.KINDS:
            assert says(notes, f"{kind} group {a_name}:{b_name}: centroids 0.0 nm apart")
    assert says(notes, "substrate ring: one closed loop around")
    assert says(notes, "NWell ring: one closed loop around")


def test_block_dummy_rule_judges_every_row():
    extraction = geometry.extract(*read(BLOCK, BLOCK_CELL))
    rows = geometry.rows_of(extraction.devices)
    assert len(rows) == len(comparator.ROWS)

    # the clock cells stand in the middle of group rows, between group halves
    nets = {name: net for net, name in extraction.names.items()}
    clock = [row for row in rows if any(device.gate == nets["CLK"] and nets["TAIL"] in (device.source, device.drain)
                                        for device in row)]
    assert len(clock) == 1

    _, notes = block_verdict()
    judged = [note for note in notes if " row at y = " in note]
    assert len(judged) == len(rows)


def test_block_dummy_deleted(tmp_path):
    path = block_copy(tmp_path)
    assert damage("delete_dummy.py", path, BLOCK_CELL).returncode == 0
    faults, _ = block_verdict(path)
    assert len(faults) == 1
    assert "no dummy at the left end" in faults[0]
    assert faults[0].endswith("is on LP and OUTP1)")


@pytest.mark.parametrize("side", ["top", "bottom", "left", "right"])
def test_block_ring_segment_deleted(tmp_path, side):
    path = block_copy(tmp_path)
    assert damage("delete_ring_segment.py", path, BLOCK_CELL, "--side", side).returncode == 0
    faults, notes = block_verdict(path)
    assert faults == ["substrate ring: one piece with no hole, not one closed loop"]
    assert says(notes, "NWell ring: one closed loop around")


# Moving one of the two LPB fingers of the first buffer stage by d moves the LPB centroid by d / 2.
@pytest.mark.parametrize("axis, move, apart, passes", [
    ("--dx", 8, 4.0, True),
    ("--dx", 12, 6.0, False),
    ("--dx", -12, 6.0, False),
    ("--dy", -12, 6.0, False),
])
def test_block_unit_moved(tmp_path, axis, move, apart, passes):
    path = block_copy(tmp_path)
    at = block_unit("NMOS", "LP", "LPB")
    assert damage("move_unit.py", path, BLOCK_CELL, "--at", at, axis, str(move)).returncode == 0
    faults, notes = block_verdict(path)
    if passes:
        assert faults == []
        assert says(notes, f"NMOS group LPB:LNB: centroids {apart:.1f} nm apart (2 and 2 fingers)")
    else:
        assert faults == [f"NMOS group LPB:LNB: centroids {apart:.1f} nm apart, over 5 nm (2 and 2 fingers)"]


def test_block_unit_of_a_shared_group_moved_far(tmp_path):
    path = block_copy(tmp_path)
    at = block_unit("NMOS", "DIN", "OUTP1")
    assert damage("move_unit.py", path, BLOCK_CELL, "--at", at, "--dx", "60").returncode == 0
    faults, _ = block_verdict(path)
    assert len(faults) == 1
    assert faults[0].startswith("NMOS group OUTP1:OUTN1: centroids")
    assert "over 5 nm (12 and 12 fingers)" in faults[0]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="OUTP1:OUTN1 joins m78, m12 and the switches, so a 14 nm move of one M7 unit "
                          "puts M7 and M8 7 nm apart but the joined centroids only 4.0 nm")
def test_block_unit_of_a_shared_group_moved_past_its_own_limit(tmp_path):
    path = block_copy(tmp_path)
    at = block_unit("NMOS", "DIN", "OUTP1")
    assert damage("move_unit.py", path, BLOCK_CELL, "--at", at, "--dx", "14").returncode == 0

    # M7 and M8 alone, told apart by their gates
    extraction = geometry.extract(*read(path, BLOCK_CELL))
    nets = {name: net for net, name in extraction.names.items()}
    sides = [[device for device in extraction.devices if device.kind == "NMOS" and device.gate == nets[gate]
              and nets[drain] in (device.source, device.drain)] for gate, drain in (("DIN", "OUTP1"), ("DIP", "OUTN1"))]
    (ax, ay), (bx, by) = (geometry.centroid(side) for side in sides)
    apart = math.hypot(ax - bx, ay - by) * extraction.dbu * 1000
    if not apart > geometry.CENTROID_LIMIT_NM:
        pytest.fail(f"the move puts M7 and M8 only {apart:.1f} nm apart")

    faults, _ = block_verdict(path)
    assert says(faults, "over 5 nm")


@pytest.mark.parametrize("fault", ["none", "dummy", "ring", "unit"])
def test_block_group_order_gives_one_verdict(tmp_path, fault):
    path = block_copy(tmp_path)
    if fault == "dummy":
        assert damage("delete_dummy.py", path, BLOCK_CELL).returncode == 0
    elif fault == "ring":
        assert damage("delete_ring_segment.py", path, BLOCK_CELL).returncode == 0
    elif fault == "unit":
        at = block_unit("NMOS", "LP", "LPB")
        assert damage("move_unit.py", path, BLOCK_CELL, "--at", at, "--dx", "12").returncode == 0
    groups = geometry.BLOCKS[BLOCK_CELL]
    forward, _ = block_verdict(path, groups)
    backward, _ = block_verdict(path, [(b_name, a_name) for a_name, b_name in groups])
    assert swapped(backward) == forward
    reversed_list, _ = block_verdict(path, groups[::-1])
    assert sorted(reversed_list) == sorted(forward)
    assert (forward == []) == (fault == "none")


def test_blocks_mode_passes_on_the_built_block():
    result = cli("--blocks", BUILT)
    assert result.returncode == 0, result.stdout
    assert result.stdout.startswith(f"pass: {BLOCK_CELL}")
    assert f"pass: {CONVENTIONAL_CELL}" in result.stdout


def test_blocks_mode_fails_on_a_damaged_or_missing_block(tmp_path):
    missing = cli("--blocks", tmp_path)
    assert missing.returncode == 1
    assert f"fail: {BLOCK_CELL}\n  no file {tmp_path / 'boosted_comparator.gds'}" in missing.stdout

    path = block_copy(tmp_path)
    assert damage("delete_ring_segment.py", path, BLOCK_CELL).returncode == 0
    damaged = cli("--blocks", tmp_path)
    assert damaged.returncode == 1
    assert "substrate ring: one piece with no hole, not one closed loop" in damaged.stdout


# CONVENTIONAL BLOCK

CONVENTIONAL_CELL = "conventional_comparator"


def test_conventional_block_dummy_deleted(tmp_path):
    path = Path(shutil.copy(BUILT / f"{CONVENTIONAL_CELL}.gds", tmp_path / f"{CONVENTIONAL_CELL}.gds"))
    assert damage("delete_dummy.py", path, CONVENTIONAL_CELL).returncode == 0
    faults, _ = geometry.check(path, CONVENTIONAL_CELL, geometry.BLOCKS[CONVENTIONAL_CELL])
    assert len(faults) == 1
    assert "no dummy at the left end" in faults[0]
    assert faults[0].endswith("is on LP and VSS)")


@pytest.mark.parametrize("args", [
    ("--blocks", BUILT, "--group", "DIN:DIP"),
    ("--blocks", BUILT, "--reference", BUILT),
    (BLOCK, BLOCK_CELL, "--blocks", BUILT),
])
def test_blocks_mode_takes_no_cell_group_or_reference(args):
    assert cli(*args).returncode == 2
