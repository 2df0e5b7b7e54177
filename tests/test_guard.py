from dataclasses import replace
from pathlib import Path

import itertools

import klayout.db as db
import pytest

from kazprim.checks import ring
from kazprim.primitives import guard
from kazprim.primitives.device import ParameterError
from kazprim.primitives.draw import LAYERS
from kazprim.primitives.guard import GuardRing

ROOT = Path(__file__).resolve().parent.parent
REFERENCE = GuardRing()
LAYERS = {name: LAYERS[name] for name in ("Activ", "Cont", "Metal1", "Metal1.pin", "Metal1.text", "pSD")} | {"NWell": (31, 0)}

# kit rules Cnt.a, Cnt.b, Cnt.c, M1.c1, Cnt.g2, pSD.c1, NW.e, pSD.b and pSD.l, in nm and nm2
CONT = 160
CONT_SPACE = 180
ACTIV_OVER_CONT = 70
METAL1_OVER_CONT = 50
PSD_OVER_CONT = 90
PSD_OVER_ACTIV = 30
NWELL_OVER_TIE = 240
PSD_SPACE = 310
PSD_HOLE_AREA = 250_000
GRID = 5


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
    ({"box": (0.0, 0.0, 1.0, 0.27), "width": 0.405}, "no room"),
    ({"nwell": 1}, "nwell must be True or False"),
    ({"nwell": "yes"}, "nwell must be True or False"),
    ({"nwell": None}, "nwell must be True or False"),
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
    {"box": (0.0, 0.0, 1.0, 0.275), "width": 0.405},
    {"nwell": True},
    {"nwell": False},
])
def test_accepted(change):
    assert guard.units(replace(REFERENCE, **change)) == []


@pytest.mark.parametrize("params", [REFERENCE, GuardRing(nwell=True)], ids=["substrate", "nwell"])
def test_netlist_has_port_b_and_no_device(params):
    module = guard.netlist(params)
    assert list(module.ports) == ["B"]
    assert not module.instances


# GEOMETRY

SIZES = {
    "reference": REFERENCE,
    "narrow": GuardRing(box=(1.0, 2.0, 4.5, 3.2), width=0.3),
    "short": GuardRing(box=(0.0, 0.0, 1.0, 0.38), width=0.3),
    "short_wide": GuardRing(box=(0.0, 0.0, 0.28, 1.0), width=0.4),
    "odd_wide": GuardRing(box=(0.0, 0.0, 7.035, 11.8), width=0.405),
    "odd_tall": GuardRing(box=(0.0, 0.0, 11.8, 7.035), width=0.305),
    "odd_short": GuardRing(box=(-1.005, 0.0, -0.73, 1.005), width=0.405),
}


def sizes():
    return [pytest.param(replace(params, nwell=nwell), id=f"{name}{'_nwell' if nwell else ''}")
            for nwell in (False, True) for name, params in SIZES.items()]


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
    well = region(layout, cell, "NWell")
    if params.nwell:
        assert psd.is_empty()
        assert list(well.each()) == [db.Polygon(loop.bbox().enlarged(NWELL_OVER_TIE))]
    else:
        assert well.is_empty()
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
    assert region(layout, cell, "Metal1").enclosing_check(contacts, METAL1_OVER_CONT).is_empty()
    if not params.nwell:
        assert region(layout, cell, "pSD").enclosing_check(contacts, PSD_OVER_CONT).is_empty()
    assert contacts.space_check(CONT_SPACE).is_empty()


@pytest.mark.parametrize("params", sizes())
def test_ring_label(params):
    layout, cell = draw(params)
    x0, y0, x1, _ = (nm(value) for value in params.box)
    width = nm(params.width)
    # the middle of the bottom side, each coordinate down to the grid
    x, y = (x0 + x1) // (2 * GRID) * GRID, y0 - width // (2 * GRID) * GRID
    place = ("B", x, y)

    assert labels(layout, cell, "Metal1.pin") == [place]
    assert labels(layout, cell, "Metal1.text") == [place]
    pin = region(layout, cell, "Metal1.pin")
    assert pin.count() == 1 and pin.bbox().height() == pin.bbox().width() == width
    assert (pin - region(layout, cell, "Metal1")).is_empty()
    assert pin.bbox().contains(db.Point(x, y))


@pytest.mark.parametrize("params", sizes())
def test_ring_check(params):
    layout, cell = draw(params)
    assert ring.check_cell(layout, cell, nwell=params.nwell) == []


@pytest.mark.parametrize("name, params", [("guard_ring", REFERENCE), ("guard_ring_nwell", GuardRing(nwell=True))])
def test_built_cell_matches_drawing(name, params):
    built = db.Layout()
    built.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    layout, cell = draw(params)
    for layer in LAYERS:
        assert (region(built, built.cell(name), layer) ^ region(layout, cell, layer)).is_empty(), layer
        assert labels(built, built.cell(name), layer) == labels(layout, cell, layer), layer


# SUBSTRATE PSD HOLE
# The hole of the pSD loop is the box less 0.1 um a side, filled under pSD.b or pSD.l.

@pytest.mark.parametrize("sides, open_hole", [
    ((0.51, 1.01), True),
    ((0.505, 1.01), False),
    ((1.01, 0.505), False),
    ((0.51, 1.0), False),
    ((1.0, 0.51), False),
    ((0.51, 0.51), False),
    ((0.695, 0.695), False),
    ((0.7, 0.7), True),
], ids=["open", "narrow", "narrow_turned", "small", "small_turned", "square", "square_just_small", "square_open"])
def test_psd_hole(sides, open_hole):
    layout, cell = draw(GuardRing(box=(0.0, 0.0, *sides), width=0.3))
    psd = list(region(layout, cell, "pSD").each())

    assert len(psd) == 1
    assert psd[0].holes() == (1 if open_hole else 0)
    if open_hole:
        hole = db.Polygon(list(psd[0].each_point_hole(0))).bbox()
        assert min(hole.width(), hole.height()) >= PSD_SPACE and hole.area() >= PSD_HOLE_AREA


# GRID OVER MANY BOXES

def sweep():
    for width in (0.3, 0.305, 0.31, 0.4, 0.405, 0.5, 0.695):
        shortest = round(max(0.68 - width, 0.005), 3)
        sides = (shortest, round(shortest + 0.005, 3), 0.505, 0.51, 1.005, 7.035, 11.8)
        for x0, (across, up) in itertools.product((0.0, -1.005), itertools.product(sides, repeat=2)):
            yield GuardRing(box=(x0, 0.505, round(x0 + across, 3), round(0.505 + up, 3)), width=width)


def off_grid(layout, cell):
    found = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [shape.text.trans.disp]
            else:
                points = list(shape.polygon.each_point_hull())
            found += [(layout.get_info(index).to_s(), point) for point in points if point.x % GRID or point.y % GRID]
    return found


@pytest.mark.parametrize("nwell", [False, True], ids=["substrate", "nwell"])
def test_every_box_on_grid(nwell):
    faults = {}
    for params in sweep():
        params = replace(params, nwell=nwell)
        layout, cell = draw(params)
        contacts = region(layout, cell, "Cont", merged=False)
        activ = region(layout, cell, "Activ")
        found = off_grid(layout, cell)
        found += ring.check_cell(layout, cell, nwell=nwell)
        if not activ.enclosing_check(contacts, ACTIV_OVER_CONT).is_empty():
            found.append("Cnt.c")
        if not region(layout, cell, "Metal1").enclosing_check(contacts, METAL1_OVER_CONT).is_empty():
            found.append("M1.c1")
        if not contacts.space_check(CONT_SPACE).is_empty():
            found.append("Cnt.b")
        if nwell and not region(layout, cell, "NWell").enclosing_check(activ, NWELL_OVER_TIE).is_empty():
            found.append("NW.e")
        if not nwell and not region(layout, cell, "pSD").enclosing_check(contacts, PSD_OVER_CONT).is_empty():
            found.append("Cnt.g2")
        if found:
            faults[params] = found[:3]
    assert not faults, list(faults.items())[:5]
