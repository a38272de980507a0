# ----------------------------------------------------------------------------
# build.py : write every view of every signed-off cell
# ----------------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

from . import cells, views
from .blocks import fastlock_cp, fl_switch, follower, level_shifter
from .primitives import device_row, mim, mirror_array, rings, switch_pair


def built_cells():
    built = [mirror_array.build(spec) for spec in cells.MIRRORS]
    built += [device_row.build(spec) for spec in cells.ROWS]
    built += [switch_pair.build(spec) for spec in cells.SWITCHES]
    built += [switch_pair.build_gate(spec) for spec in cells.GATES]
    built += [ringed_row(spec, kind) for spec, kind in cells.RINGED]
    built.append(level_shifter.build())
    built.append(fl_switch.build())
    built.append(follower.build())
    built += [mim.build(spec) for spec in cells.MIMS]
    for cell in built:
        yield cell.name, cell.canvas, cell.circuit


def schematics():
    """Blocks that have a schematic and no layout yet."""
    block = fastlock_cp.build()
    yield block.name, block.module


def ringed_row(spec, kind: str) -> rings.Ringed:
    row = device_row.build(spec)
    return rings.around(row.name, row.canvas, row.circuit, kind)


def ringed_cells() -> dict[str, str]:
    """Cells that hold their own guard rings, each with the ring kind it is assigned."""
    assigned = {ringed_row(spec, kind).name: kind for spec, kind in cells.RINGED}

    # p-tap and n-tap rings
    assigned.update({name: "taps" for name in (level_shifter.NAME, fl_switch.NAME, follower.NAME)})
    return assigned


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m fusedcells.build")
    parser.add_argument("--out", default="build", help="folder for gds/, netlists/ and lef/")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("--ringed", action="store_true", help="print each cell that holds guard rings as CELL=KIND and stop")
    args = parser.parse_args(argv)
    if args.ringed:
        print("\n".join(f"{name}={kind}" for name, kind in ringed_cells().items()))
        return 0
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
    for name, module in schematics():
        if args.list:
            print(name)
            continue
        (out / "netlists" / f"{name}.spice").write_text(views.module_text(name, module))
        print(f"built {name} (schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
