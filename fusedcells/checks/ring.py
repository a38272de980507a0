# ----------------------------------------------------------------------------
# ring.py : guard-ring rule check of analog sub-blocks
# ----------------------------------------------------------------------------
"""Every MOS gate of a named cell must sit in the hole of a closed tap ring.

An NMOS gate needs a p-tap ring, a PMOS gate (one inside n-well) an n-tap
ring.  A ring is closed when its tap shapes merge into one polygon with a
hole.  Taps are taken from the whole top cell that holds an instance, since
a ring may be drawn above the cell it surrounds.
"""

import argparse
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..tech import Layer

PREFIX = "ring:"


class RingCheckError(Exception):
    """The check could not run: unreadable input or nothing to check."""


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class GateFailure:
    polarity: str                           # NMOS or PMOS
    box: tuple[float, float, float, float]  # x0, y0, x1, y1 in um
    touches_ring: bool                      # inside a hole, but touching its ring

    @property
    def tap(self) -> str:
        return "p-tap" if self.polarity == "NMOS" else "n-tap"

    def text(self) -> str:
        x0, y0, x1, y1 = self.box
        where = f"{self.polarity} gate ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"
        if self.touches_ring:
            return f"{where} touches its {self.tap} ring"
        return f"{where} is not inside a closed {self.tap} ring"


@dataclass(frozen=True)
class InstanceResult:
    cell: str
    top: str
    x: float                    # placement origin in the top cell, um
    y: float
    orientation: str            # empty for an unrotated, unmirrored placement
    gates: int
    failures: tuple[GateFailure, ...]

    @property
    def label(self) -> str:
        turned = f" {self.orientation}" if self.orientation else ""
        return f"{self.cell} at ({self.x:.3f}, {self.y:.3f}){turned} in {self.top}"

    def sort_key(self) -> tuple:
        return (self.cell, self.top, self.x, self.y, self.orientation)


@dataclass
class Report:
    instances: list[InstanceResult] = field(default_factory=list)
    cells: int = 0

    @property
    def gates(self) -> int:
        return sum(instance.gates for instance in self.instances)

    @property
    def failed_gates(self) -> int:
        return sum(len(instance.failures) for instance in self.instances)

    @property
    def passed(self) -> bool:
        return self.failed_gates == 0

    def lines(self) -> list[str]:
        lines = []
        failing = [instance for instance in self.instances if instance.failures]
        for instance in failing:
            for failure in instance.failures:
                lines.append(f"{PREFIX} {instance.label}: {failure.text()}")
            lines.append(f"{PREFIX} {instance.label}: {len(instance.failures)} of "
                         f"{counted(instance.gates, 'gate')} outside their rings")
        scope = f"{counted(len(self.instances), 'instance')} of {counted(self.cells, 'cell')}"
        if failing:
            lines.append(f"{PREFIX} FAIL, {self.failed_gates} of {counted(self.gates, 'gate')} in "
                         f"{len(failing)} of {scope} outside their rings")
        else:
            lines.append(f"{PREFIX} PASS, {counted(self.gates, 'gate')} in {scope} inside their rings")
        return lines


def counted(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


# ----------------------------------------------------------------------------
# Layout reading
# ----------------------------------------------------------------------------

def read_layout(path: Path) -> kdb.Layout:
    if not path.is_file():
        raise RingCheckError(f"GDS file {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"GDS file {path} can't be read: {error}") from None
    return layout


def flat_region(cell: kdb.Cell, layer: Layer) -> kdb.Region:
    """Shapes of one layer in a cell and everything below it."""
    index = cell.layout().find_layer(layer.layer, layer.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def gates_of(cell: kdb.Cell) -> kdb.Region:
    """Poly over diffusion, one polygon for each connected gate."""
    return (flat_region(cell, tech.POLY) & flat_region(cell, tech.DIFF)).merged()


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

@dataclass
class Rings:
    """Closed rings of one tap kind in a top cell and their holes."""
    rings: kdb.Region
    holes: kdb.Region

    @classmethod
    def of(cls, taps: kdb.Region) -> "Rings":
        rings = taps.merged().with_holes(1, None, False)
        return cls(rings, rings.holes())

    def split(self, gates: kdb.Region) -> tuple[kdb.Region, kdb.Region]:
        """Gates outside every hole, and gates inside a hole that touch a ring."""
        inside, outside = gates.split_inside(self.holes)
        touching = inside.interacting(self.rings)
        return outside, touching


@dataclass
class TopCell:
    """Wells and rings of one top cell, read once for all its instances."""
    nwell: kdb.Region
    ptap: Rings
    ntap: Rings

    @classmethod
    def of(cls, top: kdb.Cell) -> "TopCell":
        tap = flat_region(top, tech.TAP)
        ptap = tap & flat_region(top, tech.PSDM)
        ntap = tap & flat_region(top, tech.NSDM)
        return cls(flat_region(top, tech.NWELL).merged(), Rings.of(ptap), Rings.of(ntap))


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------

def placements(top: kdb.Cell, target: int) -> list[kdb.ICplxTrans]:
    """Transformations of every placement of a cell under a top cell."""
    layout = top.layout()
    holders = set(layout.cell(target).caller_cells())
    found = []

    def descend(cell: kdb.Cell, outer: kdb.ICplxTrans) -> None:
        for instance in cell.each_inst():
            child = instance.cell_index
            if child != target and child not in holders:
                continue
            for member in instance.cell_inst.each_cplx_trans():
                placement = outer * member
                if child == target:
                    found.append(placement)
                else:
                    descend(layout.cell(child), placement)

    if top.cell_index() == target:
        found.append(kdb.ICplxTrans())
    else:
        descend(top, kdb.ICplxTrans())
    return found


def orientation(placement: kdb.ICplxTrans) -> str:
    """Rotation, mirror and magnification in KLayout notation, empty for none."""
    turn = kdb.ICplxTrans(1.0, placement.angle, placement.is_mirror(), 0, 0).to_s().split()[0]
    parts = [] if turn == "r0" else [turn]
    if abs(placement.mag - 1.0) > 1e-9:
        parts.append(f"*{placement.mag:g}")
    return " ".join(parts)


def gate_failures(gates: kdb.Region, top: TopCell, dbu: float) -> list[GateFailure]:
    pmos, nmos = gates.split_inside(top.nwell)
    failures = []
    for polarity, group, rings in (("NMOS", nmos, top.ptap), ("PMOS", pmos, top.ntap)):
        outside, touching = rings.split(group)
        for region, touches in ((outside, False), (touching, True)):
            for polygon in region.each():
                box = polygon.bbox().to_dtype(dbu)
                failures.append(GateFailure(polarity, (box.left, box.bottom, box.right, box.top), touches))
    failures.sort(key=lambda failure: (failure.box, failure.polarity))
    return failures


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def check(gds: str | Path, cells: list[str]) -> Report:
    """Check every instance of the named cells; raise RingCheckError if it can't."""
    names = list(dict.fromkeys(cells))
    if not names:
        raise RingCheckError("no cell named; give at least one analog sub-block")
    layout = read_layout(Path(gds))
    missing = [name for name in names if not layout.has_cell(name)]
    if missing:
        noun = "cell" if len(missing) == 1 else "cells"
        raise RingCheckError(f"{noun} {', '.join(missing)} not in {gds}")
    dbu = layout.dbu
    tops = sorted(layout.top_cells(), key=lambda cell: cell.name)
    top_cells: dict[int, TopCell] = {}
    report = Report(cells=len(names))
    for name in names:
        cell = layout.cell(name)
        gates = gates_of(cell)
        if gates.is_empty():
            raise RingCheckError(f"cell {name} in {gds} holds no MOS gate (poly over diff)")
        instances = [(top, placement) for top in tops for placement in placements(top, cell.cell_index())]
        for top, placement in instances:
            if top.cell_index() not in top_cells:
                top_cells[top.cell_index()] = TopCell.of(top)
            placed = gates.transformed(placement)
            origin = placement.disp.to_dtype(dbu)
            report.instances.append(InstanceResult(
                cell=name, top=top.name, x=round(origin.x, 3), y=round(origin.y, 3),
                orientation=orientation(placement), gates=placed.count(),
                failures=tuple(gate_failures(placed, top_cells[top.cell_index()], dbu))))
    report.instances.sort(key=InstanceResult.sort_key)
    return report


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m fusedcells.checks.ring",
        description="Check that every MOS gate of the named cells lies inside a closed tap ring of its kind.")
    parser.add_argument("gds", metavar="GDS", help="layout to check")
    parser.add_argument("cells", metavar="CELL", nargs="+", help="analog sub-block to check")
    arguments = parser.parse_args(argv)
    try:
        report = check(arguments.gds, arguments.cells)
    except RingCheckError as error:
        print(f"{PREFIX} error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # a crash must not read as a rule failure (exit 1) nor as a pass
        traceback.print_exc()
        print(f"{PREFIX} error: the check crashed on {arguments.gds}", file=sys.stderr)
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
