# ----------------------------------------------------------------------------
# ring_nmos.py : NMOS in deep-n-well, p-tap and n-tap rings
# ----------------------------------------------------------------------------

import ring_deep
from fusedcells.draw.canvas import Canvas
from ring_shapes import HOLE, mos, tap_ring, write


def nmos_in_deep_nwell(path):
    return ring_deep.clean(path)


def nmos_in_ptap(path):
    dut = Canvas("dut")
    mos(dut, "n", 0.0, 0.0)
    tap_ring(dut, "p", HOLE)
    return write(dut, path)


def nmos_in_ntap(path):
    # the n-well is only under the ring, so the device stays an NMOS
    dut = Canvas("dut")
    mos(dut, "n", 0.0, 0.0)
    tap_ring(dut, "n", HOLE, well="annulus")
    return write(dut, path)
