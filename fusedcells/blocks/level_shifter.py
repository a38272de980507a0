# ----------------------------------------------------------------------------
# level_shifter.py : 0.9 V to 1.8 V level shifter of the pump
# ----------------------------------------------------------------------------
"""Differential cascode voltage switch from the VDDL domain to VDD.

IN and its complement INB, from an inverter on VDDL, drive an nfet_01v8_lvt
pair whose drains X and Y are held by weak cross-coupled pfet_01v8 loads.
Y follows IN.  Both outputs come from Y alone through an inverter chain,
Y to Y1 to Y2, with OUT driven from Y1 and OUTB from Y2, so a pulse too
short to flip the latch moves neither output.

The VDDL inverter's pfet sits in its own n-well in an n-tap ring to VDDL,
every nfet in one p-tap ring to VSS, and the VDD pfets in an n-tap ring to
VDD.  The three rings are stacked with the NMOS between the two n-wells,
and the internal nets run on met1 trunks to the right of the rings.
"""

from ..primitives import device_row, rings
from ..primitives.device_row import RowSpec
from . import compose

NAME = "level_shifter"
PORTS = ["IN", "OUT", "OUTB", "VDD", "VDDL", "VSS"]
ROUTED = ["IN", "INB", "X", "Y", "Y1", "Y2", "OUT", "OUTB"]
PINNED = ("IN", "OUT", "OUTB")

INPUT_KIND = "nfet_01v8_lvt"


def both(net: str) -> tuple:
    """The same net for devices A and B, which are then one device in two halves."""
    return (("A", net), ("B", net))


def chain(kind: str, w: float, supply: str) -> RowSpec:
    """Inverter chain Y -> Y1 -> Y2, with OUT driven from Y1 and OUTB from Y2."""
    return RowSpec(kind=kind, w=w, l=0.15, pattern="RRPQSS", fingers=2, body=supply,
                   sources=(("P", supply), ("Q", supply), ("R", supply), ("S", supply)),
                   drains=(("P", "Y1"), ("Q", "Y2"), ("R", "OUT"), ("S", "OUTB")),
                   gates=(("P", "Y"), ("Q", "Y1"), ("R", "Y1"), ("S", "Y2")),
                   name=f"{NAME}_chain_{kind[0]}")


# ----------------------------------------------------------------------------
# Rows, bottom to top in each ring
# ----------------------------------------------------------------------------

VDDL_P = RowSpec(kind="pfet_01v8_lvt", w=2.0, l=0.35, pattern="AB", fingers=2, body="VDDL",
                 sources=both("VDDL"), drains=both("INB"), gates=both("IN"), name=f"{NAME}_vddl_p")

VDDL_N = RowSpec(kind="nfet_01v8_lvt", w=0.5, l=0.15, pattern="AB", fingers=2, body="VSS",
                 sources=both("VSS"), drains=both("INB"), gates=both("IN"), name=f"{NAME}_vddl_n")

# Narrow lvt fingers lose drive: at ss, -40 C and 0.8 V a 1 um finger gives about
# 13 uA/um and a 4 um finger 23 uA/um, and the pair must win against the loads.
PAIR = RowSpec(kind=INPUT_KIND, w=4.0, l=0.15, pattern="AB", fingers=2, body="VSS",
               sources=both("VSS"), drains=(("A", "X"), ("B", "Y")), gates=(("A", "IN"), ("B", "INB")),
               name=f"{NAME}_pair")

CHAIN_N = chain("nfet_01v8", 1.0, "VSS")

LOADS = RowSpec(kind="pfet_01v8", w=0.42, l=0.15, pattern="AB", fingers=2, body="VDD",
                sources=both("VDD"), drains=(("A", "X"), ("B", "Y")), gates=(("A", "Y"), ("B", "X")),
                name=f"{NAME}_loads")

CHAIN_P = chain("pfet_01v8", 2.0, "VDD")

GROUPS = [
    ("vddl", "ntap", "VDDL", [VDDL_P]),
    ("nmos", "ptap", "VSS", [VDDL_N, CHAIN_N, PAIR]),
    ("pmos", "ntap", "VDD", [LOADS, CHAIN_P]),
]


def part(spec: RowSpec) -> compose.Part:
    row = device_row.build(spec)
    return compose.Part(row.name, row.canvas, row.circuit)


def build() -> compose.Part:
    groups = []
    for key, ring, net, specs in GROUPS:
        rows = [part(spec) for spec in specs]
        ports = sorted({port for row in rows for port in row.circuit.ports})
        inner = compose.stack(f"{NAME}_{key}", rows, ports)
        ringed = rings.around(inner.name, inner.canvas, inner.circuit, ring, net=net)
        groups.append(compose.Part(ringed.name, ringed.canvas, ringed.circuit))
    top = compose.stack(NAME, groups, PORTS)
    compose.trunks(top.canvas, ROUTED, pin=PINNED)
    top.canvas.normalize()
    return top

