# ----------------------------------------------------------------------------
# ring_two_rows.py : two rows with unequal gates outside their rings
# ----------------------------------------------------------------------------

from fusedcells.draw.canvas import Canvas
from ring_shapes import HOLE, child, place, row, tap_ring, write

PITCH = 3.0
ROWS = {
    # name: (gates, gates in the ring, placement)
    "row_a": (4, 1, (0.0, 0.0)),
    "row_b": (3, 2, (0.0, 10.0)),
}


def two_rows(path, order):
    """Cells are made and placed in the given order of their names."""
    top = Canvas("top")
    for name in order:
        count, ringed, (x, y) = ROWS[name]
        cell = child(top, name)
        row(cell, "n", count, PITCH)
        x0, y0, x1, y1 = HOLE
        tap_ring(cell, "p", (x0, y0, x1 + (ringed - 1) * PITCH, y1))
        place(top, cell, x, y)
    return write(top, path)
