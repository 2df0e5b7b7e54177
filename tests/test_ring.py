import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kazprim.checks import ring
from kazprim.primitives.draw import LAYERS

ROOT = Path(__file__).resolve().parent.parent
GUARD = ROOT / "build" / "gds" / "guard_ring.gds"
TIE = ROOT / "build" / "gds" / "guard_ring_nwell.gds"
PAIR = ROOT / "build" / "gds" / "pair_abba.gds"
ACTIV, CONT, METAL1, PIN, TEXT, PSD = (LAYERS[name] for name in ("Activ", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "pSD"))
NWELL = (31, 0)

# The reference ring surrounds the box (0, 0) to (8, 5) um with a 0.4 um loop.
RIGHT_SIDE_GAP = db.Box(7900, 2000, 8500, 3000)
CORNER_NOTCH = db.Box(-400, -400, -150, -100)
HOLE_CENTRE = (4000, 2500)


def damaged(tmp_path, *changes, source=GUARD):
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cell()
    for change in changes:
        change(layout, cell)
    cell.name = "guard_ring"
    path = tmp_path / "guard_ring.gds"
    layout.write(str(path))
    return path


def reasons_of(path, alone=True, nwell=False):
    return ring.check(path, "guard_ring", alone=alone, nwell=nwell)


def mentions(reasons, words):
    return any(words in reason for reason in reasons)


# DAMAGE

def cut(area, *layers):
    def change(layout, cell):
        for layer in layers:
            shapes = cell.shapes(layout.layer(*layer))
            kept = db.Region(shapes) - db.Region(area)
            shapes.clear()
            shapes.insert(kept)
    return change


def relabel(place=None, layers=(PIN, TEXT)):
    def change(layout, cell):
        for layer in layers:
            shapes = cell.shapes(layout.layer(*layer))
            for shape in list(shapes.each(db.Shapes.STexts)):
                text = shape.text
                shapes.erase(shape)
                if place:
                    shapes.insert(db.Text(text.string, db.Trans(*place)))
    return change


def add(layer, shape):
    def change(layout, cell):
        cell.shapes(layout.layer(*layer)).insert(shape)
    return change


def drop_contacts(area):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*CONT))
        for shape in list(shapes.each()):
            if area.contains(shape.bbox().center()):
                shapes.erase(shape)
    return change


def redraw_psd(grow):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*PSD))
        activ = db.Region(cell.shapes(layout.layer(*ACTIV)))
        shapes.clear()
        shapes.insert(activ.sized(grow))
    return change


def redraw_nwell(grow):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*NWELL))
        outer = db.Region(cell.shapes(layout.layer(*ACTIV))).bbox()
        shapes.clear()
        shapes.insert(outer.enlarged(grow))
    return change


# BUILT CELLS

def test_built_ring_passes():
    assert reasons_of(GUARD) == []


def test_pair_ring_passes_when_shared():
    assert ring.check(PAIR, "pair_abba", alone=False) == []


def test_pair_fails_as_a_ring_alone():
    assert mentions(ring.check(PAIR, "pair_abba"), "Activ holds 6 shapes besides the ring")


def test_built_tie_passes():
    assert ring.check(TIE, "guard_ring_nwell", nwell=True) == []


def test_kinds_are_not_mistaken():
    assert mentions(ring.check(TIE, "guard_ring_nwell"), "pSD does not enclose the Activ ring")
    assert mentions(ring.check(TIE, "guard_ring_nwell"), "NWell overlaps the substrate ring")
    assert mentions(ring.check(GUARD, "guard_ring", nwell=True), "pSD lies over the NWell tie")
    assert mentions(ring.check(GUARD, "guard_ring", nwell=True), "NWell over the Activ ring is 0 pieces")


# DAMAGED COPIES

@pytest.mark.parametrize("changes, words", [
    ((cut(RIGHT_SIDE_GAP, ACTIV, METAL1),), "Activ holds 0 closed loops"),
    ((cut(RIGHT_SIDE_GAP, ACTIV),), "Activ holds 0 closed loops"),
    ((cut(RIGHT_SIDE_GAP, METAL1),), "Metal1 over the Activ ring has 0 holes"),
    ((cut(RIGHT_SIDE_GAP, PSD),), "pSD does not enclose"),
    ((cut(CORNER_NOTCH, ACTIV),), "contacts lie off the ring Activ"),
    ((redraw_psd(-5),), "pSD does not enclose"),
    ((relabel(),), "no label B on 8/2"),
    ((relabel(layers=(TEXT,)),), "no label B on 8/25"),
    ((relabel(HOLE_CENTRE),), "off the ring Metal1"),
    ((relabel((4000, 5)),), "off the ring Metal1"),
    ((drop_contacts(db.Box(-400, 0, 0, 5000)),), "the left side of the ring has no contact"),
    ((add(CONT, db.Box(3920, 2420, 4080, 2580)),), "contacts lie off the ring Activ"),
    ((add(METAL1, db.Box(3000, 2000, 3500, 2500)),), "Metal1 of the cell is 2 pieces"),
    ((add(TEXT, db.Text("X", db.Trans(4000, -200))),), "label X on 8/25"),
    ((add(ACTIV, db.Box(3000, 2000, 3500, 2500)),), "Activ holds 1 shapes besides the ring"),
    ((add(PSD, db.Box(3000, 2000, 3500, 2500)),), "pSD is 2 pieces"),
    ((add(PIN, db.Box(3000, 2000, 3500, 2500)),), "pin shape lies off the ring"),
], ids=["ring_segment", "activ_segment", "metal1_segment", "psd_segment", "corner_notch", "psd_inside_activ",
        "label_removed", "text_removed", "label_in_hole", "label_just_off", "left_contacts",
        "contact_in_hole", "metal1_inside", "other_label", "activ_inside", "psd_inside", "pin_inside"])
def test_damaged_ring_fails(tmp_path, changes, words):
    reasons = reasons_of(damaged(tmp_path, *changes))
    assert mentions(reasons, words), reasons


@pytest.mark.parametrize("changes", [
    (relabel((4000, -5)),),
    (redraw_psd(0),),
], ids=["label_just_on", "psd_on_activ"])
def test_just_inside_passes(tmp_path, changes):
    assert reasons_of(damaged(tmp_path, *changes)) == []


@pytest.mark.parametrize("changes, words", [
    ((cut(RIGHT_SIDE_GAP, ACTIV, METAL1),), "Activ holds 0 closed loops"),
    ((cut(CORNER_NOTCH, ACTIV),), "contacts lie off the ring Activ"),
    ((relabel(HOLE_CENTRE),), "off the ring Metal1"),
], ids=["ring_segment", "corner_notch", "label_in_hole"])
def test_damaged_shared_ring_fails(tmp_path, changes, words):
    assert mentions(reasons_of(damaged(tmp_path, *changes), alone=False), words)


@pytest.mark.parametrize("changes", [
    (add(METAL1, db.Box(3000, 2000, 3500, 2500)),),
    (add(TEXT, db.Text("X", db.Trans(4000, -200))),),
    (add(CONT, db.Box(3920, 2420, 4080, 2580)),),
], ids=["metal1_inside", "other_label", "contact_in_hole"])
def test_shared_ring_allows_other_shapes(tmp_path, changes):
    assert reasons_of(damaged(tmp_path, *changes), alone=False) == []


# DAMAGED NWELL TIES
# The reference tie has the same loop as the substrate ring, and NWell 0.24 um past it.

@pytest.mark.parametrize("changes, words", [
    ((cut(RIGHT_SIDE_GAP, ACTIV, METAL1),), "Activ holds 0 closed loops"),
    ((cut(RIGHT_SIDE_GAP, METAL1),), "Metal1 over the Activ ring has 0 holes"),
    ((cut(CORNER_NOTCH, ACTIV),), "contacts lie off the ring Activ"),
    ((drop_contacts(db.Box(8000, 0, 8400, 5000)),), "the right side of the ring has no contact"),
    ((add(PSD, db.Box(3000, -400, 3500, 0)),), "pSD lies over the NWell tie"),
    ((add(PSD, db.Box(3000, 2000, 3500, 2500)),), "pSD is 1 pieces, and an NWell ring alone has none"),
    ((redraw_nwell(235),), "NWell encloses the ring Activ by less than 0.24 um, first at"),
    ((redraw_nwell(0),), "NWell encloses the ring Activ by less than 0.24 um"),
    ((redraw_nwell(-5),), "NWell does not cover the Activ ring"),
    ((cut(db.Box(8500, 2000, 8640, 3000), NWELL),), "NWell encloses the ring Activ by less than 0.24 um, first at 8.4"),
    ((cut(db.Box(-640, -640, 8640, 5640), NWELL),), "NWell over the Activ ring is 0 pieces"),
    ((cut(db.Box(3000, 2000, 3500, 2500), NWELL),), "NWell does not cover the inside of the ring"),
    ((cut(db.Box(-100, 2000, 100, 3000), NWELL),), "NWell does not cover the Activ ring"),
    ((add(NWELL, db.Box(20000, 0, 21000, 1000)),), "NWell is 2 pieces"),
    ((relabel(),), "no label B on 8/2"),
], ids=["ring_segment", "metal1_segment", "corner_notch", "right_contacts", "psd_on_tie", "psd_inside",
        "nwell_pulled_in", "nwell_on_activ", "nwell_inside_activ", "nwell_notch", "nwell_removed", "nwell_hole",
        "nwell_gap", "nwell_apart", "label_removed"])
def test_damaged_tie_fails(tmp_path, changes, words):
    reasons = reasons_of(damaged(tmp_path, *changes, source=TIE), nwell=True)
    assert mentions(reasons, words), reasons


@pytest.mark.parametrize("changes", [
    (redraw_nwell(240),),
    (add(PSD, db.Box(3000, 2000, 3500, 2500)),),
    (add(NWELL, db.Box(20000, 0, 21000, 1000)),),
], ids=["nwell_at_rule", "psd_inside", "nwell_apart"])
def test_shared_tie_passes(tmp_path, changes):
    assert reasons_of(damaged(tmp_path, *changes, source=TIE), alone=False, nwell=True) == []


def test_just_inside_tie_passes(tmp_path):
    assert reasons_of(damaged(tmp_path, redraw_nwell(240), source=TIE), nwell=True) == []


@pytest.mark.parametrize("changes, words", [
    ((add(PSD, db.Box(3000, -400, 3500, 0)),), "pSD lies over the NWell tie"),
    ((redraw_nwell(235),), "NWell encloses the ring Activ by less than 0.24 um"),
    ((cut(RIGHT_SIDE_GAP, ACTIV, METAL1),), "Activ holds 0 closed loops"),
], ids=["psd_on_tie", "nwell_pulled_in", "ring_segment"])
def test_damaged_shared_tie_fails(tmp_path, changes, words):
    assert mentions(reasons_of(damaged(tmp_path, *changes, source=TIE), alone=False, nwell=True), words)


def test_substrate_ring_in_nwell_fails(tmp_path):
    path = damaged(tmp_path, add(NWELL, db.Box(-640, -640, 8640, 5640)))
    assert mentions(reasons_of(path), "NWell overlaps the substrate ring")
    assert not mentions(reasons_of(path, alone=False), "pSD")


# INPUTS

def test_missing_file_fails(tmp_path):
    assert mentions(reasons_of(tmp_path / "absent.gds"), "no file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "guard_ring.gds"
    path.write_bytes(GUARD.read_bytes()[:200])
    assert mentions(reasons_of(path), "cannot read")


def test_missing_cell_fails():
    assert mentions(ring.check(GUARD, "pair_abba"), "holds no cell pair_abba")


# COMMAND LINE

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "kazprim.checks.ring", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_passes_built_ring():
    result = run(GUARD, "guard_ring")
    assert (result.returncode, result.stdout.split()[0]) == (0, "pass:")


def test_command_fails_damaged_ring(tmp_path):
    result = run(damaged(tmp_path, relabel()), "guard_ring")
    assert result.returncode == 1 and "no label B" in result.stdout


def test_command_fails_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds", "guard_ring")
    assert result.returncode == 1 and "no file" in result.stdout


def test_command_shared_pair():
    assert run(PAIR, "pair_abba", "--shared").returncode == 0
    assert run(PAIR, "pair_abba").returncode == 1


def test_command_nwell():
    passed = run(TIE, "guard_ring_nwell", "--nwell")
    assert (passed.returncode, passed.stdout.split()[0]) == (0, "pass:")
    assert run(TIE, "guard_ring_nwell").returncode == 1
    assert run(GUARD, "guard_ring", "--nwell").returncode == 1


def test_command_fails_damaged_tie(tmp_path):
    result = run(damaged(tmp_path, redraw_nwell(235), source=TIE), "guard_ring", "--nwell")
    assert result.returncode == 1 and "NWell encloses the ring Activ by less than" in result.stdout
