# ----------------------------------------------------------------------------
# ring_clearance.py : gate one grid step clear of, touching or over a ring
# ----------------------------------------------------------------------------

from fusedcells import tech
from fusedcells.draw.canvas import Canvas
from fusedcells.tech import snap
from ring_shapes import GATE_WIDTH, mos, tap_ring, write

# the gate's top edge is at GATE_WIDTH; the ring's hole top edge moves around it
LEFT, BOTTOM, RIGHT = -1.0, -1.0, 1.15


def ring_at(path, hole_top):
    # poly over tap is no gate, so the endcap may cross the ring
    dut = Canvas("dut")
    mos(dut, "n", 0.0, 0.0)
    tap_ring(dut, "p", (LEFT, BOTTOM, RIGHT, snap(hole_top)))
    return write(dut, path)


def one_step_clear(path):
    return ring_at(path, GATE_WIDTH + tech.GRID)


def touching(path):
    return ring_at(path, GATE_WIDTH)


def overlapping(path):
    return ring_at(path, GATE_WIDTH - 0.05)
