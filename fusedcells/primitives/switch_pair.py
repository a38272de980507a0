# ----------------------------------------------------------------------------
# switch_pair.py : current-steering switch pairs and transmission gates
# ----------------------------------------------------------------------------
"""Switch pairs and charge-compensated transmission gates.

A switch pair is two devices of one kind on a common source S that steer
its current to DA or DB, drawn as a device row.  With fingers a multiple
of four the row is ABBA, so both switches see the same surroundings.

A transmission gate joins A and Z through an nfet gated by EN and a pfet
gated by ENB.  Each device has half-size dummies on both sides, with source
and drain on one node and the opposite gate, so that the channel charge
that a device pushes out at turn-off is taken up by its dummies as they
turn on.  The nfet row and the pfet row sit side by side with their buses
joined.
"""

from dataclasses import dataclass, replace

from .. import tech
from ..draw.canvas import Canvas
from ..tech import device_kind, snap
from . import device_row
from .device_row import RowSpec
from .netlist import Circuit, size_tag


# ----------------------------------------------------------------------------
# Switch pair
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SwitchSpec:
    kind: str
    w: float                    # finger width, um
    l: float
    fingers: int = 4            # per switch
    body: str = "B"

    def cell_name(self) -> str:
        kind = device_kind(self.kind)
        vt = "lvt" if self.kind.endswith("_lvt") else ""
        return f"switch_{kind.polarity}{vt}_f{self.fingers}_w{size_tag(self.w)}l{size_tag(self.l)}"

    def row(self) -> RowSpec:
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"fingers per switch must be an even number of 2 or more, not {self.fingers!r}")
        if self.fingers % 4 == 0:
            pattern, per_unit = "ABBA", self.fingers // 2
        else:
            pattern, per_unit = "AB", self.fingers
        return RowSpec(kind=self.kind, w=self.w, l=self.l, pattern=pattern, fingers=per_unit,
                       sources=(("A", "S"), ("B", "S")), body=self.body, name=self.cell_name())


def build(spec: SwitchSpec) -> device_row.DeviceRow:
    return device_row.build(spec.row())


# ----------------------------------------------------------------------------
# Transmission gate
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class GateSpec:
    w: float                    # finger width of both devices, um
    fingers_n: int = 4
    fingers_p: int = 8
    l_n: float = 0.15
    l_p: float = 0.35
    n_kind: str = "nfet_01v8_lvt"
    p_kind: str = "pfet_01v8_lvt"

    def cell_name(self) -> str:
        vt = "lvt" if self.n_kind.endswith("_lvt") and self.p_kind.endswith("_lvt") else ""
        return (f"tgate{vt}_n{self.fingers_n}p{self.fingers_p}_w{size_tag(self.w)}"
                f"_ln{size_tag(self.l_n)}lp{size_tag(self.l_p)}")


PORTS = ["A", "Z", "EN", "ENB", "VDD", "VSS"]
ROW_GAP = 1.0                   # between the nfet row and the pfet row's n-well


def gate_row(kind: str, w: float, l: float, fingers: int, gate: str, other: str, body: str) -> RowSpec:
    """One polarity of the gate: main device M from A to Z, dummies X on A and Y on Z.

    Units are two fingers, so M has fingers / 2 units and each dummy a
    quarter of that, which makes each dummy half the size of M.
    """
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 4 or fingers % 4:
        raise ValueError(f"fingers of each gate device must be a multiple of 4, not {fingers!r}, "
                         "so that its two half-size dummies have whole units")
    units = fingers // 2
    pattern = "X" * (units // 2) + "M" * units + "Y" * (units // 2)
    return RowSpec(kind=kind, w=w, l=l, pattern=pattern, fingers=2, body=body,
                   sources=(("M", "A"), ("X", "A"), ("Y", "Z")),
                   drains=(("M", "Z"), ("X", "A"), ("Y", "Z")),
                   gates=(("M", gate), ("X", other), ("Y", other)))


@dataclass
class TransmissionGate:
    spec: GateSpec
    name: str
    canvas: Canvas
    circuit: Circuit


def build_gate(spec: GateSpec) -> TransmissionGate:
    if device_kind(spec.n_kind).polarity != "n" or device_kind(spec.p_kind).polarity != "p":
        raise ValueError(f"a transmission gate needs an nfet and a pfet, not {spec.n_kind} and {spec.p_kind}")
    name = spec.cell_name()
    rows = [
        device_row.build(replace(gate_row(spec.n_kind, spec.w, spec.l_n, spec.fingers_n, "EN", "ENB", "VSS"),
                                 name=f"{name}_n")),
        device_row.build(replace(gate_row(spec.p_kind, spec.w, spec.l_p, spec.fingers_p, "ENB", "EN", "VDD"),
                                 name=f"{name}_p")),
    ]

    top = Canvas(name)
    x = 0.0
    anchor = rows[0].canvas.pins["EN"][0][1][1]
    placed = []
    for row in rows:
        left = row.canvas.bbox()[0]
        dx, dy = snap(x - left), snap(anchor - row.canvas.pins["EN"][0][1][1])
        top.adopt(row.canvas, dx, dy)
        placed.append((row, dx, dy))
        x = snap(x + row.canvas.bbox()[2] - left + ROW_GAP)

    # buses joined across the gap
    (left_row, left_dx, left_dy), (right_row, right_dx, right_dy) = placed
    for net in ("A", "Z", "EN", "ENB"):
        (_, (_, y0, lx1, y1)), = left_row.canvas.pins[net]
        (_, (rx0, _, _, _)), = right_row.canvas.pins[net]
        top.rect(tech.MET2, snap(lx1 + left_dx - 0.1), y0 + left_dy, snap(rx0 + right_dx + 0.1), y1 + left_dy)

    circuit = Circuit(name, PORTS, body="VSS")
    for row in rows:
        for device in row.circuit.devices:
            circuit.devices.append(replace(device, name=f"{row.spec.kind[0]}_{device.name}"))
    top.normalize()
    return TransmissionGate(spec, name, top, circuit)

