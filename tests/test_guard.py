from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from kazprim.checks import ring
from kazprim.primitives import guard
from kazprim.primitives.device import ParameterError
from kazprim.primitives.draw import LAYERS
from kazprim.primitives.guard import GuardRing

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = GuardRing()
LAYERS = {name: LAYERS[name] for name in ("Activ", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "pSD")}

# kit rules Cnt.a, Cnt.b, Cnt.c, Cnt.g2 and pSD.c1, in nm
CONT = 160
CONT_SPACE = 180
ACTIV_OVER_CONT = 70
PSD_OVER_CONT = 90
PSD_OVER_ACTIV = 30


def nm(value_um):
    return round(value_um * 1000)


def draw(params):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("guard_ring")
    guard.layout(params, cell)
    return layout, cell


def region(layout, cell, name, merged=True):
    found = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
    return found.merged() if merged else found


def labels(layout, cell, name):
    return [(text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).each()]


# PARAMETER CHECKS

@pytest.mark.parametrize("change, words", [
    ({"box": (0.0, 0.0, 0.0, 5.0)}, "empty"),
    ({"box": (0.0, 0.0, 8.0, 0.0)}, "empty"),
    ({"box": (8.0, 0.0, 0.0, 5.0)}, "empty"),
    ({"box": (0.0, 5.0, 8.0, 0.0)}, "empty"),
    ({"width": 0.295}, "under 0.3"),
    ({"width": 0.401}, "grid"),
    ({"box": (0.001, 0.0, 8.0, 5.0)}, "grid"),
    ({"box": (0.0, 0.0, 8.0, 5.004)}, "grid"),
    ({"box": (0.0, 0.0, 1.0, 0.375), "width": 0.3}, "no room"),
    ({"box": (0.0, 0.0, 0.005, 0.005), "width": 0.3}, "no room"),
    ({"box": (0.0, 0.0, 0.275, 1.0), "width": 0.4}, "no room"),
])
def test_refused(change, words):
    params = replace(REFERENCE, **change)
    with pytest.raises(ParameterError, match=words):
        guard.units(params)
    with pytest.raises(ParameterError, match=words):
        draw(params)


@pytest.mark.parametrize("change", [
    {"width": 0.3},
    {"width": 0.405},
    {"box": (-1.005, 2.0, 0.0, 2.285)},
])
def test_accepted(change):
    assert guard.units(replace(REFERENCE, **change)) == []


def test_netlist_has_port_b_and_no_device():
    module = guard.netlist(REFERENCE)
    assert list(module.ports) == ["B"]
    assert not module.instances


# GEOMETRY

SIZES = {
    "reference": REFERENCE,
    "narrow": GuardRing(box=(1.0, 2.0, 4.5, 3.2), width=0.3),
    "short": GuardRing(box=(0.0, 0.0, 1.0, 0.38), width=0.3),
    "short_wide": GuardRing(box=(0.0, 0.0, 0.28, 1.0), width=0.4),
}


def sizes():
    return [pytest.param(params, id=name) for name, params in SIZES.items()]


@pytest.mark.parametrize("params", sizes())
def test_ring_loops(params):
    layout, cell = draw(params)
    x0, y0, x1, y1 = (nm(value) for value in params.box)
    width = nm(params.width)
    activ = region(layout, cell, "Activ")
    loop = next(activ.each())

    assert activ.count() == 1 and loop.holes() == 1
    assert loop.bbox() == db.Box(x0 - width, y0 - width, x1 + width, y1 + width)
    assert db.Polygon(list(loop.each_point_hole(0))).bbox() == db.Box(x0, y0, x1, y1)
    assert (region(layout, cell, "Metal1") ^ activ).is_empty()
    psd = region(layout, cell, "pSD")
    assert (activ - psd).is_empty()
    assert psd.enclosing_check(activ, PSD_OVER_ACTIV).is_empty()


@pytest.mark.parametrize("params", sizes())
def test_ring_contacts(params):
    layout, cell = draw(params)
    contacts = region(layout, cell, "Cont", merged=False)
    activ = region(layout, cell, "Activ")

    assert all(polygon.is_box() and polygon.bbox().width() == polygon.bbox().height() == CONT for polygon in contacts.each())
    assert contacts.not_inside(activ).is_empty()
    assert activ.enclosing_check(contacts, ACTIV_OVER_CONT).is_empty()
    assert region(layout, cell, "pSD").enclosing_check(contacts, PSD_OVER_CONT).is_empty()
    assert contacts.space_check(CONT_SPACE).is_empty()


@pytest.mark.parametrize("params", sizes())
def test_ring_label(params):
    layout, cell = draw(params)
    x0, y0, x1, _ = (nm(value) for value in params.box)
    place = ("B", (x0 + x1) // 2, y0 - nm(params.width) // 2)

    assert labels(layout, cell, "Metal1.pin") == [place]
    assert labels(layout, cell, "Metal1.text") == [place]


@pytest.mark.parametrize("params", sizes())
def test_ring_check(params):
    layout, cell = draw(params)
    assert ring.check_cell(layout, cell) == []


def test_built_cell_matches_drawing():
    built = db.Layout()
    built.read(str(ROOT / "build" / "gds" / "guard_ring.gds"))
    layout, cell = draw(REFERENCE)
    for name in LAYERS:
        assert (region(built, built.cell("guard_ring"), name) ^ region(layout, cell, name)).is_empty(), name
        assert labels(built, built.cell("guard_ring"), name) == labels(layout, cell, name), name
