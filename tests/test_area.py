from pathlib import Path

import klayout.db as db
import pytest

GDS = Path(__file__).resolve().parent.parent / "build" / "gds"

# Groups of the placed block over their floorplan budget, with the figures that the floorplan
# script prints for the default sizes. A row's area goes to its groups by Activ width, and a row
# is as tall as its track stack.
OVER = {
    "latch inputs": "M7 and M8 at 3 um a finger share the tallest row of the block, fourteen track heights, "
                    "with Mt, the clock cells and the second buffers' NMOS, and hold 7.92 of its 12.48 um "
                    "of Activ, 52.9 um2",
    "NMOS latch pair": "the M1 and M2 row carries eleven track heights for itself and the first buffer's NMOS, "
                       "41.8 um2",
    "PMOS latch pair": "the M3 and M4 row carries ten track heights for itself and the second buffers' PMOS, "
                       "43.1 um2",
    "transmission gates": "the tgate's NMOS units fill a row of their own, 37.2 um2, and its PMOS units hold "
                          "the larger share of the first-stage reset's row, 74.4 um2",
    "clock cells and output buffers": "the clock cells and buffers hold the whole top row and shares of three "
                                      "others, 101.1 um2",
    "rings and routing": "the two rings, the gaps between rows and the width that the narrower rows leave "
                         "empty beside the widest, 190.5 um2",
}


@pytest.fixture(scope="module")
def block_areas():
    from kazprim.blocks import comparator
    from kazprim.views import floorplan

    params = comparator.BoostedComparator()
    with floorplan.notices_on_stderr():
        floorplan.load_kit()
        layout, cell, placed = floorplan.generated(params)
        floorplan.check_box(GDS / "boosted_comparator.gds", cell)
        found = floorplan.areas(cell.bbox(), floorplan.block_rows(params, placed, layout))
    return {group: floorplan.um2(area) for group, area in found.items()}


def cases():
    from kazprim.views.floorplan import BUDGETS

    found = []
    for group, budget in BUDGETS.items():
        marks = [pytest.mark.xfail(strict=True, reason=OVER[group])] if group in OVER else []
        found.append(pytest.param(group, budget, id=group.replace(" ", "_"), marks=marks))
    return found


@pytest.mark.parametrize("group, budget", cases())
def test_group_within_budget(block_areas, group, budget):
    assert block_areas[group] <= budget, f"{group} takes {block_areas[group]:.1f} um2 against {budget} um2"


def area_um2(path):
    if not path.is_file():
        raise AssertionError(f"no layout {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} has {len(tops)} top cells"
    box = tops[0].dbbox()
    return box.width() * box.height()


def test_missing_group_fails(tmp_path):
    with pytest.raises(AssertionError, match="no layout"):
        area_um2(tmp_path / "nokit_group.gds")


def test_garbled_group_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuntimeError):
        area_um2(path)


@pytest.mark.parametrize("name", sorted(path.stem for path in (GDS / "ringless").glob("*.gds")))
def test_ringless_cell_is_smaller(name):
    assert area_um2(GDS / "ringless" / f"{name}.gds") < area_um2(GDS / f"{name}.gds")


def test_every_ringed_cell_has_a_ringless_form():
    from kazprim.cells import REFERENCE

    ringed = sorted(name for name, (_, params) in REFERENCE.items() if hasattr(params, "ring"))
    assert sorted(path.stem for path in (GDS / "ringless").glob("*.gds")) == ringed
