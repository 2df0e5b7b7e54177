import sys
from pathlib import Path

import hdl21 as h

from .cells import BLOCKS, REFERENCE


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, (module, params) in {**REFERENCE, **BLOCKS}.items():
        with open(folder / f"{name}.spice", "w") as out:
            h.netlist(module.netlist(params, name), out, fmt="spice")


if __name__ == "__main__":
    main(sys.argv[1])
