# ----------------------------------------------------------------------------
# mim.py : MiM capacitor between met3 and met4
# ----------------------------------------------------------------------------
"""MiM capacitor sky130_fd_pr__cap_mim_m3_1 with its pins on met2.

The capm plate is w by l um, with w along x.  A via3 array joins it to a
met4 top plate, which reaches down past the capm to a met3 island and from
there through via2 to the TOP bus.  The met3 bottom plate reaches down to
the BOT bus through its own via2 row.  Both buses run the full width of the
cell along its lower edge, BOT above TOP, so that a parent can extend them
sideways.  Nothing is drawn below met2, so the cell can be placed over
device rows.
"""

import math
from dataclasses import dataclass

from .. import tech
from ..draw.canvas import Canvas
from ..draw.contacts import cut_positions
from ..draw.routing import BUS
from ..tech import snap
from .netlist import Circuit, size_tag

PORTS = ["TOP", "BOT"]

# ----------------------------------------------------------------------------
# Vertical plan below the capm, whose lower edge is at y = 0
# ----------------------------------------------------------------------------

# Each step below rounds its rule up by at most 0.06 um, so that the plan
# stays on round values.

# BOT bus, with its via2 row clear of the capm
BOT_Y = -snap(tech.CAPM_VIA2_SPACE + tech.VIA2_SIZE / 2 + 0.06)                       # -0.3
PLATE_BOTTOM = snap(BOT_Y - tech.VIA2_SIZE / 2 - 0.1)                                  # -0.5

# The island holds the top plate's via3 row above the TOP bus's via2 row.  Its
# distance to the capm is set by capm.11 of Magic's rules, 1.34 um, which is
# also capm.2b_a of the KLayout deck (1.2 um from the capm grown by 0.14 um).
ISLAND_TOP = -snap(tech.CAPM_M3_SPACE + 0.06)                                          # -1.4
ISLAND_VIA3_Y = snap(ISLAND_TOP - 0.1 - tech.VIA3_SIZE / 2)                            # -1.6
TOP_Y = snap(ISLAND_VIA3_Y - tech.VIA3_SIZE / 2 - tech.VIA2_SIZE / 2 - tech.VIA2_SPACE)  # -2.0
ISLAND_BOTTOM = snap(TOP_Y - tech.VIA2_SIZE / 2 - 0.1)                                 # -2.2


@dataclass(frozen=True)
class MimSpec:
    w: float                    # capm plate along x, um
    l: float                    # capm plate along y, um

    def __post_init__(self):
        check_spec(self)

    def cell_name(self) -> str:
        return f"mim_w{size_tag(self.w)}l{size_tag(self.l)}"


def check_spec(spec: MimSpec) -> None:
    for name in ("w", "l"):
        value = getattr(spec, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"MiM {name} must be a length in um, not {value!r}")
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"MiM {name} = {value} is off the {tech.GRID} um grid")
        if value < tech.CAPM_WIDTH - 1e-9:
            raise ValueError(f"MiM {name} = {value} um is below capm.1, {tech.CAPM_WIDTH} um")
        if value > tech.CAPM_SIDE_MAX + 1e-9:
            raise ValueError(f"MiM {name} = {value} um is above the kit's largest side, {tech.CAPM_SIDE_MAX} um")


@dataclass
class Mim:
    spec: MimSpec
    name: str
    canvas: Canvas
    circuit: Circuit


def via_row(canvas: Canvas, layer: tech.Layer, size: float, columns: list[float], y: float) -> None:
    half = size / 2
    for x in columns:
        canvas.rect(layer, x, y - half, x + size, y + half)


def build(spec: MimSpec, top: str = "TOP", bottom: str = "BOT") -> Mim:
    """The capacitor alone, or with its plates named after a parent's nets."""
    check_spec(spec)
    name = spec.cell_name()
    if (top, bottom) != ("TOP", "BOT"):
        name = f"{name}_{top.lower()}_{bottom.lower()}"
    canvas = Canvas(name)
    w, l = spec.w, spec.l
    left, right = -tech.M3_ENCL_CAPM, snap(w + tech.M3_ENCL_CAPM)

    # capm over the bottom plate
    canvas.rect(tech.CAPM, 0.0, 0.0, w, l)
    canvas.rect(tech.MET3, left, PLATE_BOTTOM, right, snap(l + tech.M3_ENCL_CAPM))

    # via3 array on the capm
    inset = tech.CAPM_ENCL_VIA3
    columns = cut_positions(inset, w - inset, tech.VIA3_SIZE, tech.VIA3_SPACE)
    rows = cut_positions(inset, l - inset, tech.VIA3_SIZE, tech.VIA3_SPACE)
    for y in rows:
        via_row(canvas, tech.VIA3, tech.VIA3_SIZE, columns, y + tech.VIA3_SIZE / 2)

    # top plate down to the island
    canvas.rect(tech.MET3, left, ISLAND_BOTTOM, right, ISLAND_TOP)
    via_row(canvas, tech.VIA3, tech.VIA3_SIZE, columns, ISLAND_VIA3_Y)
    encl = tech.M4_ENCL_VIA3
    canvas.rect(tech.MET4, columns[0] - encl, ISLAND_VIA3_Y - tech.VIA3_SIZE / 2 - encl,
                columns[-1] + tech.VIA3_SIZE + encl, rows[-1] + tech.VIA3_SIZE + encl)

    # via2 rows down to the buses
    edge = tech.M2_ENCL_VIA2_END
    drops = cut_positions(left + edge, right - edge, tech.VIA2_SIZE, tech.VIA2_SPACE)
    via_row(canvas, tech.VIA2, tech.VIA2_SIZE, drops, BOT_Y)
    via_row(canvas, tech.VIA2, tech.VIA2_SIZE, drops, TOP_Y)

    # buses and pins along the lower edge
    for net, y in ((bottom, BOT_Y), (top, TOP_Y)):
        canvas.pin("met2", net, left, snap(y - BUS / 2), right, snap(y + BUS / 2))

    circuit = Circuit(name, [top, bottom])
    circuit.mim("plate", top, bottom, w, l)

    canvas.normalize()
    return Mim(spec, name, canvas, circuit)
