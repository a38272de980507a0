# ----------------------------------------------------------------------------
# rings.py : p-tap, n-tap and deep-n-well guard rings
# ----------------------------------------------------------------------------
"""Guard rings drawn around a box, alone or around another cell.

A tap ring is a closed tap annulus with licons at pitch along its centre
line, a closed li1 ring over them and a closed met1 ring that carries the
net.  An n-tap ring fills its whole outline with n-well, so that the PMOS
inside share the well.  A deep-n-well ring is a deep n-well under an
n-well ring with an n-tap ring in it, around an isolated p-well that has
its own p-tap ring and net.
"""

import math
from dataclasses import dataclass

from .. import tech
from ..draw.canvas import Canvas
from ..tech import snap
from .netlist import Circuit, size_tag

Box = tuple[float, float, float, float]

RING_WIDTH = snap(tech.LICON_SIZE + 2 * tech.LICON_TAP_ENCL_END)     # 0.41
CONTACT_PITCH = snap(tech.LICON_SIZE + tech.LICON_SPACE)             # 0.34
MCON_PITCH = snap(tech.MCON_SIZE + tech.MCON_SPACE)                  # 0.36
METAL_WIDTH = 0.32
CLEARANCE = 0.51                # ring hole beyond a cell's bounding box, for psd.2 to its taps

# deep-n-well ring, as drawn in the planning probes that passed both decks
DNW_NWELL_OUTSIDE = 0.40        # n-well beyond the deep n-well (nwell.5a)
DNW_NWELL_INSIDE = 1.03         # n-well hole edge inside the deep n-well (nwell.6)
DNW_PTAP_GAP = 0.57             # p-tap ring to the n-well hole

KINDS = ("ptap", "ntap", "dnw")


@dataclass(frozen=True)
class RingSpec:
    kind: str                   # ptap, ntap or dnw
    inner_w: float              # hole width, um
    inner_h: float              # hole height, um
    width: float = RING_WIDTH
    pitch: float = CONTACT_PITCH
    net: str = ""               # default VSS for ptap, VDD otherwise
    pwell: str = "PW"           # isolated p-well net of a dnw ring

    @property
    def ring_net(self) -> str:
        return self.net or ("VSS" if self.kind == "ptap" else "VDD")

    @property
    def ports(self) -> list[str]:
        return [self.ring_net, self.pwell] if self.kind == "dnw" else [self.ring_net]

    def tag(self) -> str:
        """Ring width and pitch, where they differ from the defaults."""
        tag = ""
        if abs(self.width - RING_WIDTH) > 1e-9:
            tag += f"_rw{size_tag(self.width)}"
        if abs(self.pitch - CONTACT_PITCH) > 1e-9:
            tag += f"_p{size_tag(self.pitch)}"
        return tag

    def cell_name(self) -> str:
        return f"{self.kind}_ring_{size_tag(self.inner_w)}x{size_tag(self.inner_h)}{self.tag()}"


def check_spec(spec: RingSpec) -> None:
    if spec.kind not in KINDS:
        raise ValueError(f"ring kind {spec.kind!r} is not one of {', '.join(KINDS)}")
    if spec.width < RING_WIDTH - 1e-9:
        raise ValueError(f"ring width {spec.width} um is below the contacted tap width {RING_WIDTH} um")
    if abs(round(spec.width / (2 * tech.GRID)) * 2 * tech.GRID - spec.width) > 1e-9:
        raise ValueError(f"ring width {spec.width} um must be a multiple of 0.01 um, so that its centre line is on grid")
    if spec.pitch < CONTACT_PITCH - 1e-9 or abs(snap(spec.pitch) - spec.pitch) > 1e-9:
        raise ValueError(f"contact pitch {spec.pitch} um must be on grid and at least {CONTACT_PITCH} um")
    if min(spec.inner_w, spec.inner_h) < 1.0:
        raise ValueError(f"ring hole {spec.inner_w} x {spec.inner_h} um is below 1 um")
    if spec.kind == "dnw" and spec.pwell == spec.ring_net:
        raise ValueError("the isolated p-well needs a net of its own")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def grow(box: Box, by: float) -> Box:
    return (snap(box[0] - by), snap(box[1] - by), snap(box[2] + by), snap(box[3] + by))


def annulus(canvas: Canvas, layer: tech.Layer, outer: Box, inner: Box) -> None:
    """Four rectangles between two boxes, bottom and top full width."""
    canvas.rect(layer, outer[0], outer[1], outer[2], inner[1])
    canvas.rect(layer, outer[0], inner[3], outer[2], outer[3])
    canvas.rect(layer, outer[0], inner[1], inner[0], inner[3])
    canvas.rect(layer, inner[2], inner[1], outer[2], inner[3])


def pitch_positions(lo: float, hi: float, pitch: float) -> list[float]:
    """Centres from lo to hi, both included, at a grid pitch of at least `pitch`."""
    span = hi - lo
    count = max(1, math.floor(span / pitch + 1e-9))
    step = math.floor(span / count / tech.GRID + 1e-9) * tech.GRID
    inner = [snap(lo + k * step) for k in range(count)]
    return inner + [snap(hi)]


def ring_cuts(canvas: Canvas, layer: tech.Layer, line: Box, size: float, pitch: float) -> None:
    """Square cuts along a centre-line rectangle.

    The corners get none, because li1 over a corner cut would enclose it on
    two outer sides only, and li.5 wants both ends of one direction.
    """
    half = size / 2
    x0, y0, x1, y1 = line
    xs = pitch_positions(x0, x1, pitch)[1:-1]
    ys = pitch_positions(y0, y1, pitch)[1:-1]
    centres = [(x, y) for y in (y0, y1) for x in xs] + [(x, y) for x in (x0, x1) for y in ys]
    for x, y in centres:
        canvas.rect(layer, x - half, y - half, x + half, y + half)


def tap_ring(canvas: Canvas, inner: Box, polarity: str, net: str, width: float, pitch: float) -> Box:
    """A closed tap ring whose hole is `inner`.  Returns the tap's outer box.

    polarity "p" draws a p-tap (psdm), "n" an n-tap (nsdm).
    """
    outer = grow(inner, width)
    annulus(canvas, tech.TAP, outer, inner)
    implant = tech.PSDM if polarity == "p" else tech.NSDM
    annulus(canvas, implant, grow(outer, tech.SDM_ENCL), grow(inner, -tech.SDM_ENCL))

    line = grow(inner, width / 2)
    ring_cuts(canvas, tech.LICON, line, tech.LICON_SIZE, pitch)
    annulus(canvas, tech.LI, grow(line, tech.LI_WIDTH / 2), grow(line, -tech.LI_WIDTH / 2))
    ring_cuts(canvas, tech.MCON, line, tech.MCON_SIZE, max(pitch, MCON_PITCH))

    metal_outer, metal_inner = grow(line, METAL_WIDTH / 2), grow(line, -METAL_WIDTH / 2)
    sides = [
        (metal_outer[0], metal_outer[1], metal_outer[2], metal_inner[1]),
        (metal_outer[0], metal_inner[3], metal_outer[2], metal_outer[3]),
        (metal_outer[0], metal_inner[1], metal_inner[0], metal_inner[3]),
        (metal_inner[2], metal_inner[1], metal_outer[2], metal_inner[3]),
    ]
    for side in sides:
        canvas.pin("met1", net, *side)
    return outer


def draw_ring(canvas: Canvas, spec: RingSpec, inner: Box) -> Box:
    """The ring of `spec` around `inner`.  Returns the outer box of all drawn layers."""
    if spec.kind == "ptap":
        outer = tap_ring(canvas, inner, "p", spec.ring_net, spec.width, spec.pitch)
        return grow(outer, tech.SDM_ENCL)
    if spec.kind == "ntap":
        outer = tap_ring(canvas, inner, "n", spec.ring_net, spec.width, spec.pitch)
        well = grow(outer, tech.NWELL_ENCL_NTAP)
        canvas.rect(tech.NWELL, *well)
        return well

    # isolated p-well ring, then the n-well ring over the deep n-well's edge
    ptap_outer = tap_ring(canvas, inner, "p", spec.pwell, spec.width, spec.pitch)
    hole = grow(ptap_outer, DNW_PTAP_GAP)
    nwell_width = snap(DNW_NWELL_INSIDE + DNW_NWELL_OUTSIDE)
    well = grow(hole, nwell_width)
    annulus(canvas, tech.NWELL, well, hole)
    offset = snap((nwell_width - spec.width) / 2)
    tap_ring(canvas, grow(hole, offset), "n", spec.ring_net, spec.width, spec.pitch)
    canvas.rect(tech.DNWELL, *grow(well, -DNW_NWELL_OUTSIDE))
    return well


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

@dataclass
class Ring:
    spec: RingSpec
    name: str
    canvas: Canvas
    circuit: Circuit


def build(spec: RingSpec) -> Ring:
    """A ring alone, around an empty hole of the given size."""
    check_spec(spec)
    name = spec.cell_name()
    canvas = Canvas(name)
    draw_ring(canvas, spec, (0.0, 0.0, spec.inner_w, spec.inner_h))
    canvas.normalize()
    return Ring(spec, name, canvas, Circuit(name, spec.ports, body=spec.ring_net))


def tie(canvas: Canvas, shapes: list, ring_x: float) -> None:
    """Run the cell's pins of the ring's net right to the ring's met1.

    A tap strip (met1 running along x) is extended in met1 and a bus (met2)
    in met2 with a via at the ring.  Taps that share a well or the substrate
    are not one net to LVS, which needs the metal.
    """
    for metal, (x0, y0, x1, y1) in shapes:
        if metal == "met1" and x1 - x0 > y1 - y0:
            canvas.rect(tech.MET1, x1 - 0.1, y0, ring_x, y1)
        elif metal == "met2":
            canvas.rect(tech.MET2, x1 - 0.1, y0, snap(ring_x + METAL_WIDTH / 2), y1)
            half = tech.VIA1_SIZE / 2
            y = snap((y0 + y1) / 2)
            canvas.rect(tech.VIA1, ring_x - half, y - half, ring_x + half, y + half)


@dataclass
class Ringed:
    name: str
    canvas: Canvas
    circuit: Circuit
    ring: RingSpec
    child: str


def around(name: str, canvas: Canvas, circuit: Circuit, kind: str, width: float = RING_WIDTH,
           pitch: float = CONTACT_PITCH, net: str = "", pwell: str = "PW") -> Ringed:
    """A cell placed inside a ring of the given kind.

    The cell keeps its own hierarchy, its pins are labelled again in the new
    top cell, and its devices are copied into the new schematic.  The cell
    keeps its own body nets, so give it the ring's net as its body where the
    two must join.
    """
    x0, y0, x1, y1 = canvas.bbox()
    inner = (snap(x0 - CLEARANCE), snap(y0 - CLEARANCE), snap(x1 + CLEARANCE), snap(y1 + CLEARANCE))
    spec = RingSpec(kind, snap(inner[2] - inner[0]), snap(inner[3] - inner[1]), width, pitch, net, pwell)
    check_spec(spec)
    top_name = f"{name}_{kind}{spec.tag()}"

    top = Canvas(top_name)
    top.adopt(canvas)
    draw_ring(top, spec, inner)
    tie(top, canvas.pins.get(spec.pwell if kind == "dnw" else spec.ring_net, []),
        snap(inner[2] + spec.width / 2))

    ports = list(circuit.ports)
    for port in spec.ports:
        if port not in ports:
            ports.append(port)
    ringed = Circuit(top_name, ports, body=circuit.body)
    ringed.devices = list(circuit.devices)
    top.normalize()
    return Ringed(top_name, top, ringed, spec, name)
