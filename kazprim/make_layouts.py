import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import klayout.db as db

from kazprim.cells import REFERENCE


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (module, params) in REFERENCE.items():
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = layout.create_cell(name)
        module.layout(params, cell)
        layout.write(str(folder / f"{name}.gds"))


main(out)  # noqa: F821, set by klayout -rd out=FOLDER
