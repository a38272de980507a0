# ----------------------------------------------------------------------------
# ring_shapes.py : MOS and guard rings drawn for the ring check
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from fusedcells import tech
from fusedcells.draw.canvas import Canvas
from fusedcells.tech import dbu, snap

Box = tuple[float, float, float, float]

RING_WIDTH = 0.41
CONTACT_PITCH = 0.34
GATE_LENGTH = 0.15
GATE_WIDTH = 0.65
SOURCE_LENGTH = 0.25            # diffusion beyond the gate on each side

# deep-n-well ring, as in fusedcells.primitives.rings
DNW_NWELL_OUTSIDE = 0.40
DNW_NWELL_INSIDE = 1.03
DNW_PTAP_GAP = 0.57
DNW_NWELL_WIDTH = DNW_NWELL_OUTSIDE + DNW_NWELL_INSIDE

# hole of a ring around one MOS whose gate starts at the origin
HOLE = (-1.0, -1.0, 1.15, 1.65)


def grow(box: Box, distance: float) -> Box:
    x0, y0, x1, y1 = box
    return (snap(x0 - distance), snap(y0 - distance), snap(x1 + distance), snap(y1 + distance))


def shifted(box: Box, dx: float, dy: float) -> Box:
    x0, y0, x1, y1 = box
    return (snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def mos(canvas: Canvas, polarity: str, x: float, y: float, well: bool = False) -> Box:
    """MOS whose gate has its lower left corner at x, y; returns the gate box."""
    gate = (x, y, snap(x + GATE_LENGTH), snap(y + GATE_WIDTH))
    diff = (snap(x - SOURCE_LENGTH), y, snap(gate[2] + SOURCE_LENGTH), gate[3])
    canvas.rect(tech.DIFF, *diff)
    canvas.rect(tech.POLY, x, snap(y - tech.POLY_ENDCAP), gate[2], snap(gate[3] + tech.POLY_ENDCAP))
    implant = tech.NSDM if polarity == "n" else tech.PSDM
    canvas.rect(implant, *grow(diff, tech.SDM_ENCL))
    if well:
        canvas.rect(tech.NWELL, *grow(diff, tech.NWELL_ENCL_PDIFF))
    return gate


def row(canvas: Canvas, polarity: str, count: int, pitch: float, well: bool = False) -> list[Box]:
    """MOS side by side along x, each on its own diffusion."""
    return [mos(canvas, polarity, snap(index * pitch), 0.0, well) for index in range(count)]


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def annulus(canvas: Canvas, layer: tech.Layer, hole: Box, width: float, gap: float = 0.0) -> None:
    """Four rectangles around a hole; a gap splits the top side at its middle."""
    left, bottom, right, top = grow(hole, width)
    inner_left, inner_bottom, inner_right, inner_top = hole
    canvas.rect(layer, left, bottom, right, inner_bottom)
    canvas.rect(layer, left, inner_bottom, inner_left, inner_top)
    canvas.rect(layer, inner_right, inner_bottom, right, inner_top)
    if gap:
        middle = snap((left + right) / 2)
        canvas.rect(layer, left, inner_top, snap(middle - gap / 2), top)
        canvas.rect(layer, snap(middle + gap / 2), inner_top, right, top)
    else:
        canvas.rect(layer, left, inner_top, right, top)


def tap_ring(canvas: Canvas, kind: str, hole: Box, gap: float = 0.0, well: str = "filled") -> Box:
    """p-tap or n-tap ring around a hole; an n-tap ring's n-well is filled, an annulus or none."""
    annulus(canvas, tech.TAP, hole, RING_WIDTH, gap)
    implant = tech.PSDM if kind == "p" else tech.NSDM
    annulus(canvas, implant, grow(hole, -tech.SDM_ENCL), RING_WIDTH + 2 * tech.SDM_ENCL)
    outline = grow(hole, RING_WIDTH)
    if kind == "n" and well == "filled":
        canvas.rect(tech.NWELL, *grow(outline, tech.NWELL_ENCL_NTAP))
    elif kind == "n" and well == "annulus":
        annulus(canvas, tech.NWELL, grow(hole, -tech.NWELL_ENCL_NTAP), RING_WIDTH + 2 * tech.NWELL_ENCL_NTAP)
    return outline


def implant_on_three_sides(canvas: Canvas, hole: Box) -> None:
    """A closed n-tap ring whose top side has no nsdm."""
    annulus(canvas, tech.TAP, hole, RING_WIDTH)
    left, bottom, right, _ = grow(hole, RING_WIDTH + tech.SDM_ENCL)
    inner_left, inner_bottom, inner_right, inner_top = grow(hole, -tech.SDM_ENCL)
    canvas.rect(tech.NSDM, left, bottom, right, inner_bottom)
    canvas.rect(tech.NSDM, left, inner_bottom, inner_left, inner_top)
    canvas.rect(tech.NSDM, inner_right, inner_bottom, right, inner_top)


# ----------------------------------------------------------------------------
# Hierarchy
# ----------------------------------------------------------------------------

def child(parent: Canvas, name: str) -> Canvas:
    return Canvas(name, parent.layout)


def place(parent: Canvas, cell: Canvas, x: float, y: float, rotation: int = 0) -> None:
    """Place a cell turned by a multiple of 90 degrees."""
    trans = kdb.Trans(rotation // 90, False, dbu(x), dbu(y))
    parent.cell.insert(kdb.CellInstArray(cell.cell.cell_index(), trans))


def place_row(parent: Canvas, cell: Canvas, x: float, y: float, columns: int, pitch: float) -> None:
    """Place a cell as one array along x."""
    trans = kdb.Trans(dbu(x), dbu(y))
    step = kdb.Vector(dbu(pitch), 0)
    parent.cell.insert(kdb.CellInstArray(cell.cell.cell_index(), trans, step, kdb.Vector(0, 0), columns, 1))


def write(canvas: Canvas, path: Path) -> Path:
    canvas.layout.write(str(path))
    return Path(path)
