# ----------------------------------------------------------------------------
# ring_pmos.py : PMOS in an n-tap ring and in a p-tap ring
# ----------------------------------------------------------------------------

from fusedcells.draw.canvas import Canvas
from ring_shapes import HOLE, mos, tap_ring, write


def pmos_in_ntap(path):
    dut = Canvas("dut")
    mos(dut, "p", 0.0, 0.0)
    tap_ring(dut, "n", HOLE)
    return write(dut, path)


def pmos_in_ptap(path):
    dut = Canvas("dut")
    mos(dut, "p", 0.0, 0.0, well=True)
    tap_ring(dut, "p", HOLE)
    return write(dut, path)
