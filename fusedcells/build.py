# ----------------------------------------------------------------------------
# build.py : write every view of every signed-off cell
# ----------------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

from . import cells, views
from .primitives import device_row, mirror_array


def built_cells():
    for spec in cells.MIRRORS:
        array = mirror_array.build(spec)
        yield array.name, array.canvas, array.circuit
    for spec in cells.ROWS:
        row = device_row.build(spec)
        yield row.name, row.canvas, row.circuit


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m fusedcells.build")
    parser.add_argument("--out", default="build", help="folder for gds/, netlists/ and lef/")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if not args.list:
        for view in ("gds", "netlists", "lef"):
            shutil.rmtree(out / view, ignore_errors=True)
    for name, canvas, circuit in built_cells():
        if args.list:
            print(name)
            continue
        views.write_gds(canvas, out / "gds" / f"{name}.gds")
        views.write_netlist(circuit, out / "netlists" / f"{name}.spice")
        views.write_lef(canvas, circuit.ports, out / "lef" / f"{name}.lef")
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
