# ----------------------------------------------------------------------------
# ring.py : guard-ring rule check of analog sub-blocks
# ----------------------------------------------------------------------------
"""The innermost closed tap ring around a MOS gate must be of its kind.

That is a p-tap ring for an NMOS gate and an n-tap ring for a PMOS gate
(one inside n-well).  An NMOS gate over deep n-well needs the deep n-well
under its whole p-tap ring, and around that an n-tap ring on the n-well
over the deep n-well's edge.  A cell assigned a deep-n-well ring has deep
n-well under every gate, and a cell assigned tap rings has none.
"""

import argparse
import sys
import traceback
from collections.abc import Iterable, Mapping
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..tech import Layer

PREFIX = "ring:"

# ring kinds a cell can be assigned; only a deep-n-well ring changes the rule
ASSIGNED = ("ptap", "ntap", "taps", "dnw")

PTAP = "p-tap"
NTAP = "n-tap"


class RingCheckError(Exception):
    """The check could not run: unreadable input or nothing to check."""


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

PROBLEMS = {
    "outside":    "is not inside a closed {tap} ring",
    "touching":   "touches a closed {ring} ring",
    "wrong_kind": "has a closed {ring} ring innermost, where {a_tap} ring is needed",
    "no_deep":    "has no deep n-well under it, although its cell is assigned a deep-n-well ring",
    "deep":       "lies over deep n-well, although its cell is assigned tap rings",
    "deep_short": "lies over deep n-well that does not cover its whole p-tap ring",
    "open_ntap":  "lies over deep n-well, but no closed n-tap ring surrounds its p-tap ring",
    "off_edge":   "lies over deep n-well, but its n-tap ring is not on an n-well over the whole deep n-well edge",
}


@dataclass(frozen=True)
class GateFailure:
    polarity: str                           # NMOS or PMOS
    box: tuple[float, float, float, float]  # x0, y0, x1, y1 in um
    problem: str                            # a key of PROBLEMS
    ring: str = ""                          # kind of the ring the problem names

    @property
    def tap(self) -> str:
        return PTAP if self.polarity == "NMOS" else NTAP

    def text(self) -> str:
        x0, y0, x1, y1 = self.box
        where = f"{self.polarity} gate ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f})"
        article = "an" if self.tap == NTAP else "a"
        problem = PROBLEMS[self.problem].format(tap=self.tap, a_tap=f"{article} {self.tap}", ring=self.ring)
        return f"{where} {problem}"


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
                         f"{counted(instance.gates, 'gate')} break the ring rule")
        scope = f"{counted(len(self.instances), 'instance')} of {counted(self.cells, 'cell')}"
        if failing:
            lines.append(f"{PREFIX} FAIL, {self.failed_gates} of {counted(self.gates, 'gate')} in "
                         f"{len(failing)} of {scope} break the ring rule")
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
class Hole:
    """One hole of a closed ring, with the ring's whole merged tap shape."""
    kind: str                   # p-tap or n-tap
    ring: kdb.Region
    hole: kdb.Region            # the hole filled
    box: kdb.Box
    area: int

    def holds(self, shape: kdb.Region) -> bool:
        return shape.bbox().inside(self.box) and (shape - self.hole).is_empty()


def closed_rings(taps: kdb.Region, kind: str) -> list[Hole]:
    found = []
    for polygon in taps.merged().each():
        ring = kdb.Region(polygon)
        for index in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(index)))
            found.append(Hole(kind, ring, kdb.Region(hole), hole.bbox(), hole.area()))
    return found


@dataclass
class TopCell:
    """Wells and rings of one top cell, read once for all its instances."""
    nwell: kdb.Region
    deep: kdb.Region
    holes: list[Hole]           # of both kinds, smallest first

    @classmethod
    def of(cls, top: kdb.Cell) -> "TopCell":
        tap = flat_region(top, tech.TAP)
        holes = closed_rings(tap & flat_region(top, tech.PSDM), PTAP)
        holes += closed_rings(tap & flat_region(top, tech.NSDM), NTAP)
        holes.sort(key=lambda hole: hole.area)
        return cls(flat_region(top, tech.NWELL).merged(), flat_region(top, tech.DNWELL).merged(), holes)

    def around(self, shape: kdb.Region) -> Hole | None:
        """The innermost closed ring whose hole holds the whole shape."""
        return next((hole for hole in self.holes if hole.holds(shape)), None)

    def touched(self, shape: kdb.Region) -> Hole | None:
        return next((hole for hole in self.holes if not hole.ring.interacting(shape).is_empty()), None)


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


def isolation_problem(ptap: Hole, deep: kdb.Region, top: TopCell) -> str:
    """What is wrong with the deep-n-well ring of an NMOS gate, if anything."""
    if not (ptap.ring - deep).is_empty():
        return "deep_short"

    # the next ring out is an n-tap ring on the n-well that covers the deep n-well's edge
    outer = top.around(ptap.ring)
    if outer is None or outer.kind != NTAP:
        return "open_ntap"
    edge = deep.sized(1) - deep.sized(-1)
    well = top.nwell.interacting(edge)
    if not (edge - top.nwell).is_empty() or not (outer.ring - well).is_empty():
        return "off_edge"
    return ""


def gate_problem(gate: kdb.Region, polarity: str, assigned: str, top: TopCell) -> tuple[str, str]:
    """The first rule the gate breaks, with the ring kind it names; empty when none."""
    tap = PTAP if polarity == "NMOS" else NTAP
    innermost = top.around(gate)
    if innermost is None:
        return "outside", ""
    touched = top.touched(gate)
    if touched is not None:
        return "touching", touched.kind
    if innermost.kind != tap:
        return "wrong_kind", innermost.kind

    deep = top.deep.interacting(gate)
    if assigned == "dnw" and deep.is_empty():
        return "no_deep", ""
    if assigned != "dnw" and not deep.is_empty():
        return "deep", ""
    if polarity == "NMOS" and not deep.is_empty():
        return isolation_problem(innermost, deep, top), ""
    return "", ""


def gate_failures(gates: kdb.Region, assigned: str, top: TopCell, dbu: float) -> list[GateFailure]:
    pmos, nmos = gates.split_inside(top.nwell)
    failures = []
    for polarity, group in (("NMOS", nmos), ("PMOS", pmos)):
        for polygon in group.each():
            problem, ring = gate_problem(kdb.Region(polygon), polarity, assigned, top)
            if problem:
                box = polygon.bbox().to_dtype(dbu)
                failures.append(GateFailure(polarity, (box.left, box.bottom, box.right, box.top), problem, ring))
    failures.sort(key=lambda failure: (failure.box, failure.polarity))
    return failures


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

def assignments(cells: Mapping[str, str] | Iterable[str]) -> dict[str, str]:
    """Each named cell with its ring kind, taken from the library where not given."""
    if isinstance(cells, Mapping):
        named = dict(cells)
    else:
        from ..build import ringed_cells
        library = ringed_cells()
        names = list(dict.fromkeys(cells))
        unknown = [name for name in names if name not in library]
        if unknown:
            raise RingCheckError(f"no ring kind for {', '.join(unknown)} in the library's cell list; "
                                 f"give it as CELL=KIND")
        named = {name: library[name] for name in names}
    if not named:
        raise RingCheckError("no cell named; give at least one analog sub-block")
    for name, kind in named.items():
        if kind not in ASSIGNED:
            raise RingCheckError(f"cell {name}: ring kind {kind!r} is not one of {', '.join(ASSIGNED)}")
    return named


def check(gds: str | Path, cells: Mapping[str, str] | Iterable[str]) -> Report:
    """Check every instance of the named cells; raise RingCheckError if it can't.

    cells maps each name to its assigned ring kind, or lists names whose
    kinds the library's cell list gives.
    """
    named = assignments(cells)
    layout = read_layout(Path(gds))
    missing = [name for name in named if not layout.has_cell(name)]
    if missing:
        noun = "cell" if len(missing) == 1 else "cells"
        raise RingCheckError(f"{noun} {', '.join(missing)} not in {gds}")
    dbu = layout.dbu
    tops = sorted(layout.top_cells(), key=lambda cell: cell.name)
    top_cells: dict[int, TopCell] = {}
    report = Report(cells=len(named))
    for name, assigned in named.items():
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
                failures=tuple(gate_failures(placed, assigned, top_cells[top.cell_index()], dbu))))
    report.instances.sort(key=InstanceResult.sort_key)
    return report


def cell_argument(text: str) -> tuple[str, str | None]:
    name, _, kind = text.partition("=")
    return name, kind or None


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m fusedcells.checks.ring",
        description="Check that the innermost closed tap ring around every MOS gate of the named cells "
                    "is of its kind, with the deep-n-well rule where it applies.")
    parser.add_argument("gds", metavar="GDS", help="layout to check")
    parser.add_argument("cells", metavar="CELL[=KIND]", nargs="+",
                        help=f"analog sub-block to check; KIND is one of {', '.join(ASSIGNED)}, "
                             "and the library's cell list gives it where left out")
    arguments = parser.parse_args(argv)
    try:
        named = dict(cell_argument(text) for text in arguments.cells)
        unassigned = [name for name, kind in named.items() if not kind]
        if unassigned:
            named.update(assignments(unassigned))
        report = check(arguments.gds, named)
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
