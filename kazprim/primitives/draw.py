import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 rules used by the generators, in nm
CONT = 160
CONT_SPACE = 200
CONT_ACTIV = 70
CONT_POLY = 70
VIA1 = 190
PSD_ACTIV = 100


def nm(value_um):
    return int(round(value_um * 1000))


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(cell, name)).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, name, x, y, size):
    half = size // 2
    box(cell, name, x - half, y - half, x - half + size, y - half + size)


def pin(cell, metal, name, x, y, size):
    square(cell, f"{metal}.pin", x, y, size)
    for purpose in ("pin", "text"):
        cell.shapes(layer(cell, f"{metal}.{purpose}")).insert(db.Text(name, db.Trans(x, y)))


def write_cell(module, params, name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    module.layout(params, layout.create_cell(name))
    layout.write(str(path))


def pcell(layout, model_cell, width, length, fingers):
    cell = layout.create_cell(model_cell, "SG13_dev", {
        "w": f"{round(width * fingers, 4):g}u",
        "l": f"{round(length, 4):g}u",
        "ng": str(fingers),
    })
    if cell is None:
        raise RuntimeError("the kit's SG13_dev library is not loaded; set KLAYOUT_PATH to its KLayout folder")
    return cell


def shapes_of(cell, name):
    boxes = []
    index = layer(cell, name)
    for shape in cell.shapes(index).each():
        if shape.is_box():
            boxes.append(shape.box)
    return sorted(boxes, key=lambda b: (b.left, b.bottom))
