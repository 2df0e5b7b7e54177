import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazprim.cells import REFERENCE
from kazprim.primitives.draw import write_cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (module, params) in REFERENCE.items():
        write_cell(module, params, name, folder / f"{name}.gds")


main(out)  # noqa: F821, set by klayout -rd out=FOLDER
