# ----------------------------------------------------------------------------
# follower.py : dump-node follower of the pump
# ----------------------------------------------------------------------------
"""Unity-gain follower that holds DMP at CPOUT.

A two-stage Miller amplifier.  The nfet_01v8_lvt pair (CPOUT on M1, FB on
M2) works into a pfet_01v8_lvt mirror, and its output N1 drives the
pfet_01v8_lvt source M6 onto DMP.  The sink M7 is a copy of the IB diode
for DC, and its gate G7 is also coupled from N1 by CB, so that M7 pulls
harder while M6 lets go.  Without it the source must swing elevenfold when
200 uA reverses through DMP.  G7 takes its DC level from IB through two
long nfets held on by VDD, which act as a resistor of about 100 kohm.

FB is the inverting input, joined to DMP by the block at the cell's edge,
so that a bench can break the loop there.

The NMOS rows sit in two p-tap rings to VSS and the PMOS rows in an n-tap
ring to VDD.  Each MiM capacitor covers one ringed group whole, so that
no capm edge crosses a device, and its bus strip lies in the gap below.
"""

from dataclasses import replace

from .. import tech
from ..draw.canvas import Canvas
from ..primitives import device_row, mim, rings
from ..primitives.device_row import RowSpec
from ..primitives.netlist import Circuit
from ..tech import snap
from . import compose
from .level_shifter import both

NAME = "follower"
PORTS = ["CPOUT", "FB", "DMP", "IB", "VDD", "VSS"]
ROUTED = ["CPOUT", "FB", "DMP", "IB", "TAIL", "N1", "N2", "G7", "VDD"]
PINNED = ("CPOUT", "FB", "DMP", "IB")


# ----------------------------------------------------------------------------
# Rows, bottom to top in each ring
# ----------------------------------------------------------------------------

# two long nfets in series from IB to G7, gates on VDD, about 100 kohm
RESISTOR = RowSpec(kind="nfet_01v8", w=0.42, l=4.0, pattern="AB", fingers=2, body="VSS",
                   sources=(("A", "IB"), ("B", "G7")), drains=both("RM"), gates=both("VDD"),
                   name=f"{NAME}_resistor")

# The IB diode D, the tail T and the sink S share one row and one source
# bus, so that no drop in VSS stands between the diode and its copies.
# IB is 20 uA, which gives 20 uA to the tail and 280 uA to the sink.
SINK = RowSpec(kind="nfet_01v8", w=2.0, l=0.5, pattern="SSSSSSSTDSSSSSSS", fingers=2, body="VSS",
               sources=(("D", "VSS"), ("S", "VSS"), ("T", "VSS")),
               drains=(("D", "IB"), ("S", "DMP"), ("T", "TAIL")),
               gates=(("D", "IB"), ("S", "G7"), ("T", "IB")), name=f"{NAME}_sink")


def quad(kind: str, w: float, l: float, drains: tuple, gates: tuple, source: str, body: str, name: str):
    """Two rows AB over BA, so that both devices share one centroid."""
    return [RowSpec(kind=kind, w=w, l=l, pattern=pattern, fingers=2, body=body, sources=both(source),
                    drains=drains, gates=gates, name=f"{name}_{index}")
            for index, pattern in enumerate(("AB", "BA"))]


# M1 on CPOUT into N1, M2 on FB into N2
PAIR = quad("nfet_01v8_lvt", 9.0, 4.0, (("A", "N1"), ("B", "N2")), (("A", "CPOUT"), ("B", "FB")),
            "TAIL", "VSS", f"{NAME}_pair")

# M4 into N1, the diode M3 into N2
LOADS = quad("pfet_01v8_lvt", 5.0, 3.0, (("A", "N1"), ("B", "N2")), both("N2"), "VDD", "VDD", f"{NAME}_loads")

SOURCE = RowSpec(kind="pfet_01v8_lvt", w=5.0, l=0.35, pattern="ABAB", fingers=2, body="VDD",
                 sources=both("VDD"), drains=both("DMP"), gates=both("N1"), name=f"{NAME}_source")

# Each group sits in its own ring under its own MiM, (top, bottom) plate nets.
# The bottom plate carries the substrate capacitance, so it goes on the node
# that minds it least.  CC is the pair's and the bias group's, CB the PMOS's.
GROUPS = [
    ("pair", "ptap", "VSS", PAIR, ("N1", "DMP")),
    ("bias", "ptap", "VSS", [RESISTOR, SINK], ("N1", "DMP")),
    ("pmos", "ntap", "VDD", LOADS + [SOURCE], ("G7", "N1")),
]

CAP_MARGIN = 0.3                # capm beyond a ring's outer edge
CAP_GAP = 1.3                   # between the met3 of two capacitors, capm.2b


def part(spec: RowSpec) -> compose.Part:
    row = device_row.build(spec)
    return compose.Part(row.name, row.canvas, row.circuit)


def group(key: str, ring: str, net: str, specs: list[RowSpec]) -> compose.Part:
    rows = [part(spec) for spec in specs]
    ports = sorted({port for row in rows for port in row.circuit.ports})
    inner = compose.stack(f"{NAME}_{key}", rows, ports)
    ringed = rings.around(inner.name, inner.canvas, inner.circuit, ring, net=net)
    return compose.Part(ringed.name, ringed.canvas, ringed.circuit)


def build() -> compose.Part:
    top = Canvas(NAME)
    circuit = Circuit(NAME, list(PORTS), body="VSS")
    y = 0.0
    for key, ring, net, specs, (plate, bottom) in GROUPS:
        ringed = group(key, ring, net, specs)
        _, _, width, height = ringed.canvas.bbox()
        spec = mim.MimSpec(w=snap(width + 2 * CAP_MARGIN), l=snap(height + 2 * CAP_MARGIN))
        cap = mim.build(spec, top=plate, bottom=bottom)

        # capacitor with its bus strip, then the group under its plate
        capm_x0, capm_y0, _, _ = cap.canvas.layer_bbox(tech.CAPM)
        top.adopt(cap.canvas, 0.0, y)
        top.adopt(ringed.canvas, snap(capm_x0 + CAP_MARGIN), snap(y + capm_y0 + CAP_MARGIN))
        y = snap(y + cap.canvas.bbox()[3] + CAP_GAP)

        for device in ringed.circuit.devices:
            circuit.devices.append(replace(device, name=f"{key}_{device.name}"))
        circuit.mim(f"{key}_{plate.lower()}_{bottom.lower()}", plate, bottom, spec.w, spec.l)

    top.normalize()
    compose.trunks(top, ROUTED, pin=PINNED)
    top.normalize()
    return compose.Part(NAME, top, circuit)
