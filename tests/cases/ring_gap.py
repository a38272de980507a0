# ----------------------------------------------------------------------------
# ring_gap.py : p-tap ring closed and with a gap
# ----------------------------------------------------------------------------

from fusedcells.draw.canvas import Canvas
from ring_shapes import CONTACT_PITCH, HOLE, mos, tap_ring, write


def closed(path):
    dut = Canvas("dut")
    mos(dut, "n", 0.0, 0.0)
    tap_ring(dut, "p", HOLE)
    return write(dut, path)


def gap(path):
    dut = Canvas("dut")
    mos(dut, "n", 0.0, 0.0)
    tap_ring(dut, "p", HOLE, gap=CONTACT_PITCH)
    return write(dut, path)
