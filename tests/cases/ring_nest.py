# ----------------------------------------------------------------------------
# ring_nest.py : one ring inside another, of either kind
# ----------------------------------------------------------------------------

from fusedcells import tech
from fusedcells.draw.canvas import Canvas
from ring_shapes import HOLE, RING_WIDTH, grow, implant_on_three_sides, mos, tap_ring, write

OUTER_HOLE = grow(HOLE, RING_WIDTH + 0.6)


def nested(path, polarity: str, inner: str, outer: str):
    """A MOS in a ring of kind `inner` inside a ring of kind `outer`.

    A PMOS gets its own n-well, and n-tap rings get n-well under the ring
    only, so that an NMOS stays an NMOS.
    """
    dut = Canvas("dut")
    mos(dut, polarity, 0.0, 0.0, well=polarity == "p")
    tap_ring(dut, inner, HOLE, well="annulus")
    tap_ring(dut, outer, OUTER_HOLE, well="annulus")
    return write(dut, path)


def pmos_in_ntap_short_implant(path):
    """A PMOS in an n-tap ring whose tap closes but whose top side has no nsdm."""
    dut = Canvas("dut")
    mos(dut, "p", 0.0, 0.0, well=True)
    implant_on_three_sides(dut, HOLE)
    dut.rect(tech.NWELL, *grow(HOLE, RING_WIDTH + tech.NWELL_ENCL_NTAP))
    return write(dut, path)
