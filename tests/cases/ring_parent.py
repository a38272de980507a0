# ----------------------------------------------------------------------------
# ring_parent.py : rings drawn above the cell they surround
# ----------------------------------------------------------------------------

from fusedcells.draw.canvas import Canvas
from ring_shapes import HOLE, child, place, place_row, row, shifted, tap_ring, write

PITCH = 1.5
AMP_HOLE = (HOLE[0], HOLE[1], HOLE[2] + PITCH, HOLE[3])


def amp(top):
    cell = child(top, "amp")
    row(cell, "n", 2, PITCH)
    return cell


def ring_in_parent(path):
    """amp sits in mid, mid in top, and only top draws the ring."""
    top = Canvas("top")
    mid = child(top, "mid")
    place(mid, amp(top), 1.0, 2.0)
    place(top, mid, 10.0, 5.0)
    tap_ring(top, "p", shifted(AMP_HOLE, 11.0, 7.0))
    return write(top, path)


def placed_twice(path):
    """One amp through mid inside the ring, one turned by 90 degrees outside it."""
    top = Canvas("top")
    mid = child(top, "mid")
    cell = amp(top)
    place(mid, cell, 1.0, 2.0)
    place(top, mid, 10.0, 5.0)
    place(top, cell, 30.0, 5.0, rotation=90)
    tap_ring(top, "p", shifted(AMP_HOLE, 11.0, 7.0))
    return write(top, path)


def array_across_ring(path):
    """Three amps in one array, the ring around the middle one."""
    top = Canvas("top")
    place_row(top, amp(top), 0.0, 0.0, columns=3, pitch=20.0)
    tap_ring(top, "p", shifted(AMP_HOLE, 20.0, 0.0))
    return write(top, path)
