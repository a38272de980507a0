# ----------------------------------------------------------------------------
# ring_errors.py : inputs the ring check must refuse
# ----------------------------------------------------------------------------

from pathlib import Path

from fusedcells import tech
from fusedcells.draw.canvas import Canvas
from ring_shapes import HOLE, child, place, tap_ring, write


def garbage(path):
    Path(path).write_bytes(bytes(range(256)) * 4)
    return Path(path)


def no_gates(path):
    """dut holds a ring and diffusion but no poly crosses it."""
    top = Canvas("top")
    dut = child(top, "dut")
    dut.rect(tech.DIFF, -0.25, 0.0, 0.4, 0.65)
    dut.rect(tech.NSDM, -0.375, -0.125, 0.525, 0.775)
    tap_ring(dut, "p", HOLE)
    place(top, dut, 5.0, 5.0)
    return write(top, path)
