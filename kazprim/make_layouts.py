import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kazprim.blocks import comparator
from kazprim.cells import BLOCKS, REFERENCE
from kazprim.primitives.draw import write_cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ringless = folder / "ringless"
    ringless.mkdir(exist_ok=True)
    for name, (module, params) in REFERENCE.items():
        write_cell(module, params, name, folder / f"{name}.gds")
        if hasattr(params, "ring"):
            write_cell(module, replace(params, ring=False), name, ringless / f"{name}.gds")

    for name, (module, params) in BLOCKS.items():
        write_cell(module, params, name, folder / f"{name}.gds")

    # COMPARATOR GROUPS
    # Each group of the block at its own sizes, with no ring, as the block places it.
    groups = folder / "groups"
    groups.mkdir(exist_ok=True)
    for instance, (kind, params, _) in comparator.groups(comparator.BoostedComparator()).items():
        if kind != "tail":
            write_cell(comparator.primitive(kind), params, f"boosted_comparator_{instance}", groups / f"{instance}.gds")


main(out)  # noqa: F821, set by klayout -rd out=FOLDER
