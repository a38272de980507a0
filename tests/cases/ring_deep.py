# ----------------------------------------------------------------------------
# ring_deep.py : deep-n-well rings around one NMOS, clean and broken
# ----------------------------------------------------------------------------

from fusedcells import tech
from fusedcells.draw.canvas import Canvas
from ring_shapes import (DNW_NWELL_INSIDE, DNW_NWELL_WIDTH, DNW_PTAP_GAP, HOLE, RING_WIDTH, annulus, grow,
                         implant_on_three_sides, mos, tap_ring, write)

STEP = tech.GRID

# the rings of fusedcells.primitives.rings around HOLE
PTAP_OUTLINE = grow(HOLE, RING_WIDTH)
WELL_HOLE = grow(PTAP_OUTLINE, DNW_PTAP_GAP)
WELL_OUTLINE = grow(WELL_HOLE, DNW_NWELL_WIDTH)
DEEP = grow(WELL_HOLE, DNW_NWELL_INSIDE)
NTAP_HOLE = grow(WELL_HOLE, (DNW_NWELL_WIDTH - RING_WIDTH) / 2)

# n-well reaching 0.1 um over the p-tap ring, for a deep n-well that ends at the ring's edge
WELL_OVER_PTAP = grow(PTAP_OUTLINE, -0.1)


def isolated(path, inner="p", outer="n", ntap_gap=0.0, well_gap=0.0, deep=DEEP, well_hole=WELL_HOLE,
             outer_implant="whole"):
    """One NMOS in a deep-n-well ring; each argument breaks one part of it."""
    dut = Canvas("dut")
    mos(dut, "n", 0.0, 0.0)
    tap_ring(dut, inner, HOLE, well="none")
    if outer_implant == "whole":
        tap_ring(dut, outer, NTAP_HOLE, gap=ntap_gap, well="none")
    else:
        implant_on_three_sides(dut, NTAP_HOLE)
    annulus(dut, tech.NWELL, well_hole, WELL_OUTLINE[2] - well_hole[2], gap=well_gap)
    if deep:
        dut.rect(tech.DNWELL, *deep)
    return write(dut, path)


def clean(path):
    return isolated(path)


def ntap_slot(path):
    return isolated(path, ntap_gap=STEP)


def ntap_implant_missing(path):
    return isolated(path, outer_implant="three sides")


def nwell_slot(path):
    return isolated(path, well_gap=STEP)


def no_deep(path):
    return isolated(path, deep=None)


def swapped(path):
    return isolated(path, inner="n", outer="p")


def deep_at_ptap_edge(path):
    return isolated(path, deep=PTAP_OUTLINE, well_hole=WELL_OVER_PTAP)


def deep_pulled_in(path):
    return isolated(path, deep=grow(PTAP_OUTLINE, -STEP), well_hole=WELL_OVER_PTAP)
