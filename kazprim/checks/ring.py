import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..primitives.draw import LAYERS
from ..primitives.guard import NWELL_OVER_TIE

ACTIV, CONT, PSD = LAYERS["Activ"], LAYERS["Cont"], LAYERS["pSD"]
METAL1, METAL1_PIN, METAL1_TEXT = LAYERS["Metal1"], LAYERS["Metal1.pin"], LAYERS["Metal1.text"]
LABEL_LAYERS = (METAL1, METAL1_PIN, METAL1_TEXT)


def region(layout, cell, layer, merged=True):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    return found.merged() if merged else found


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


def loop_fault(what, polygons):
    if len(polygons) != 1:
        return f"{what} is {len(polygons)} pieces, not one closed loop"
    if polygons[0].holes() != 1:
        return f"{what} has {polygons[0].holes()} holes, not one"
    return None


def on(polygons, point):
    return any(polygon.inside(point) for polygon in polygons)


def read(path, cell_name=None):
    """The layout and the named cell, or with no name its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LookupError(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LookupError(f"cannot read {path}: {error}") from error
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LookupError(f"{path} has {len(tops)} top cells, not one ({names})")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise LookupError(f"{path} holds no cell {cell_name}")
    return layout, cell


def check(path, cell_name, label="B", alone=True, nwell=False):
    try:
        layout, cell = read(path, cell_name)
    except LookupError as error:
        return [str(error)]
    return check_cell(layout, cell, label, alone, nwell)


def check_cell(layout, cell, label="B", alone=True, nwell=False):
    reasons = []
    activ = region(layout, cell, ACTIV)
    metal = region(layout, cell, METAL1)
    psd = region(layout, cell, PSD)
    well = region(layout, cell, LAYERS["NWell"])

    # ACTIV LOOP
    loops = [polygon for polygon in activ.each() if polygon.holes() > 0]
    if len(loops) != 1:
        return [f"Activ holds {len(loops)} closed loops, not one"]
    ring = db.Region(loops[0])
    if loops[0].holes() != 1:
        reasons.append(f"the Activ ring has {loops[0].holes()} holes, not one")
    if alone and activ.count() != 1:
        reasons.append(f"Activ holds {activ.count() - 1} shapes besides the ring")

    outer = loops[0].bbox()
    hole = db.Polygon(list(loops[0].each_point_hole(0))).bbox()

    # METAL1 LOOP
    band = list((metal & ring).merged().each())
    faults = [loop_fault("Metal1 over the Activ ring", band)]
    if alone:
        faults.append(loop_fault("Metal1 of the cell", list(metal.each())))
    reasons += [fault for fault in faults if fault]

    # IMPLANT AND WELL
    if nwell:
        reasons += tie_faults(layout, ring, hole, psd, well, alone)
    else:
        reasons += substrate_faults(ring, psd, well, alone)

    # CONTACTS
    # The footprint is the box between the outer edge and the hole, so that a
    # contact left in a gap or a cut corner still counts as a ring contact.
    footprint = db.Region(outer) - db.Region(hole)
    contacts = region(layout, cell, CONT, merged=False)
    selected = contacts if alone else contacts.interacting(footprint)
    off_activ = selected.not_inside(ring)
    off_metal = selected.not_inside(metal)
    if not off_activ.is_empty():
        reasons.append(f"{off_activ.count()} contacts lie off the ring Activ, first at {first_centre(layout, off_activ)}")
    if not off_metal.is_empty():
        reasons.append(f"{off_metal.count()} contacts lie outside Metal1, first at {first_centre(layout, off_metal)}")
    sides = {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    # A contact belongs to the side that holds its centre, since on a short side
    # the row may straddle the corners.
    centres = [polygon.bbox().center() for polygon in selected.inside(ring).inside(metal).each()]
    for side, area in sides.items():
        if not any(area.contains(centre) for centre in centres):
            reasons.append(f"the {side} side of the ring has no contact")

    # LABEL
    for layer in (METAL1_PIN, METAL1_TEXT):
        found = [text for text in texts(layout, cell, layer) if text.string == label]
        if not found:
            reasons.append(f"no label {label} on {layer[0]}/{layer[1]}")
        for text in found:
            point = db.Point(text.x, text.y)
            if not on(band, point):
                reasons.append(f"label {label} on {layer[0]}/{layer[1]} at {um(layout, point)} um is off the ring Metal1")

    # NOTHING ELSE
    if alone:
        for layer in LABEL_LAYERS:
            for text in texts(layout, cell, layer):
                if text.string != label:
                    reasons.append(f"label {text.string} on {layer[0]}/{layer[1]} does not belong to the ring")
        pins = region(layout, cell, METAL1_PIN)
        if not (pins - metal).is_empty():
            reasons.append("a Metal1 pin shape lies off the ring Metal1")
    return reasons


def substrate_faults(ring, psd, well, alone):
    # The generator fills a hole too small for the kit's pSD rules, so the hole may be closed.
    reasons = []
    pieces = psd.interacting(ring).count()
    if pieces != 1:
        reasons.append(f"pSD over the Activ ring is {pieces} pieces, not one")
    if not (ring - psd).is_empty():
        reasons.append("pSD does not enclose the Activ ring")
    if alone and psd.count() != 1:
        reasons.append(f"pSD is {psd.count()} pieces, not the ring alone")
    if not (ring & well).is_empty():
        reasons.append("NWell overlaps the substrate ring")
    return reasons


def tie_faults(layout, ring, hole, psd, well, alone):
    reasons = []
    if not (ring & psd).is_empty():
        reasons.append("pSD lies over the NWell tie")
    if alone and not psd.is_empty():
        reasons.append(f"pSD is {psd.count()} pieces, and an NWell ring alone has none")

    pieces = list(well.interacting(ring).each())
    if len(pieces) != 1:
        return reasons + [f"NWell over the Activ ring is {len(pieces)} pieces, not one"]
    piece = db.Region(pieces[0])
    if not (ring - piece).is_empty():
        reasons.append("NWell does not cover the Activ ring")
    elif not (db.Region(hole) - piece).is_empty():
        reasons.append("NWell does not cover the inside of the ring")
    short = piece.enclosing_check(ring, round(NWELL_OVER_TIE / layout.dbu))
    if not short.is_empty():
        where = min((pair.bbox().center() for pair in short.each()), key=lambda point: (point.x, point.y))
        reasons.append(f"NWell encloses the ring Activ by less than {NWELL_OVER_TIE} um, first at {um(layout, where)} um")
    if alone and well.count() != 1:
        reasons.append(f"NWell is {well.count()} pieces, not the ring's alone")
    return reasons


def um(layout, point):
    return f"{point.x * layout.dbu:g}, {point.y * layout.dbu:g}"


def first_centre(layout, found):
    centre = min((polygon.bbox().center() for polygon in found.each()), key=lambda point: (point.x, point.y))
    return f"{um(layout, centre)} um"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kazprim.checks.ring",
                                     description="Check that a cell holds one closed substrate or NWell ring with its label.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--label", default="B")
    parser.add_argument("--shared", action="store_true",
                        help="the cell holds other shapes inside the ring, as a primitive with its devices does")
    parser.add_argument("--nwell", action="store_true",
                        help="the ring is an NWell tie: no pSD on it, and NWell around it by NW.e")
    args = parser.parse_args(argv)
    reasons = check(args.gds, args.cell, args.label, alone=not args.shared, nwell=args.nwell)
    if reasons:
        print(f"fail: {args.cell}")
        for reason in reasons:
            print(f"  {reason}")
        return 1
    print(f"pass: {args.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
