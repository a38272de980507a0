# ----------------------------------------------------------------------------
# fl_switch.py : fast-lock resistor switch between CPOUT and RZ
# ----------------------------------------------------------------------------
"""Charge-compensated transmission gate that joins CPOUT to RZ in fast lock.

The nfet_01v8_lvt is gated by FL and the pfet_01v8_lvt by FLB.  Each main
device M has half-size dummies X on CPOUT and Y on RZ with the opposite
gate, drawn by the transmission-gate row of the switch-pair primitive.
The nfet row sits in a p-tap ring to VSS and the pfet row above it in an
n-tap ring to VDD, and all four signal nets run on pinned met1 trunks to
the right of the rings.

The pfet sets the worst on-resistance (near 0.9 V at ss), so it has three
times the nfet's width, 12 fingers of 4/0.35 um against 4 of 4/0.15 um, for
about 360 ohm at ss after extraction.  Fingers of 4 um keep the rows half as
long as 2 um fingers would, and with them the cell's area and wiring.
"""

from dataclasses import replace

from ..draw import routing
from ..primitives import device_row, rings
from ..primitives.device_row import RowSpec
from ..primitives.switch_pair import GateSpec, gate_row
from . import compose

NAME = "fl_switch"
PORTS = ["CPOUT", "RZ", "FL", "FLB", "VDD", "VSS"]
NETS = {"A": "CPOUT", "Z": "RZ"}

SIZE = GateSpec(w=4.0, fingers_n=4, fingers_p=12)

# At exit FL falls while FLB rises, so their couplings to CPOUT and RZ
# cancel only where they are equal.  In each row the FL gate bus lies
# nearer the diffusion, so the FL trunk is kept away from the signal
# trunks and the FLB trunk runs beside the whole RZ trunk (balance).
TRUNKS = ["CPOUT", "RZ", "FLB", "FL"]


def renamed(spec: RowSpec, name: str) -> RowSpec:
    """A gate row with its A and Z nets named after the switch's ports."""
    def nets(pairs):
        return tuple((device, NETS.get(net, net)) for device, net in pairs)
    return replace(spec, sources=nets(spec.sources), drains=nets(spec.drains), name=name)


def rows(size: GateSpec = SIZE) -> list[tuple[str, str, RowSpec]]:
    """The nfet row in a p-tap ring and the pfet row in an n-tap ring, bottom to top."""
    nmos = gate_row(size.n_kind, size.w, size.l_n, size.fingers_n, "FL", "FLB", "VSS")
    pmos = gate_row(size.p_kind, size.w, size.l_p, size.fingers_p, "FLB", "FL", "VDD")
    return [
        ("ptap", "VSS", renamed(nmos, f"{NAME}_n")),
        ("ntap", "VDD", renamed(pmos, f"{NAME}_p")),
    ]


def balance(top: compose.Part, placed: dict[str, float]) -> None:
    """Run the FLB trunk on down beside the RZ trunk to its lower end."""
    (_, (_, rz_low, _, _)), = [shape for shape in top.canvas.pins["RZ"] if shape[0] == "met1"]
    (_, (_, flb_low, _, _)), = [shape for shape in top.canvas.pins["FLB"] if shape[0] == "met1"]
    if rz_low < flb_low:
        routing.vtrunk(top.canvas, placed["FLB"], rz_low, flb_low + routing.BUS)


def build(size: GateSpec = SIZE) -> compose.Part:
    groups = []
    for ring, net, spec in rows(size):
        row = device_row.build(spec)
        ringed = rings.around(row.name, row.canvas, row.circuit, ring, net=net)
        groups.append(compose.Part(ringed.name, ringed.canvas, ringed.circuit))
    top = compose.stack(NAME, groups, PORTS)
    placed = compose.trunks(top.canvas, TRUNKS, pin=tuple(TRUNKS))
    balance(top, placed)
    top.canvas.normalize()
    return top
