# ----------------------------------------------------------------------------
# compose.py : stacking placed cells and routing their buses
# ----------------------------------------------------------------------------

from dataclasses import dataclass, replace

from .. import tech
from ..draw import routing
from ..draw.canvas import Canvas
from ..primitives.netlist import Circuit
from ..tech import snap

STACK_GAP = 0.5                 # between the bounding boxes of stacked cells
TRUNK_PITCH = 0.6               # between trunk centres beside a stack
TRUNK_OFFSET = 0.8              # first trunk beyond the widest cell


@dataclass
class Part:
    """A drawn cell with its schematic, ready to be placed."""
    name: str
    canvas: Canvas
    circuit: Circuit


def stack(name: str, parts: list[Part], ports: list[str]) -> Part:
    """Parts placed bottom to top, left aligned, and one schematic of all their devices.

    Device names get the part's name in front, so that they stay unique.
    """
    top = Canvas(name)
    circuit = Circuit(name, ports)
    y = 0.0
    for part in parts:
        x0, y0, _, y1 = part.canvas.bbox()
        top.adopt(part.canvas, snap(-x0), snap(y - y0))
        y = snap(y + y1 - y0 + STACK_GAP)
        for device in part.circuit.devices:
            circuit.devices.append(replace(device, name=f"{part.name}_{device.name}"))
    top.normalize()
    return Part(name, top, circuit)


def trunks(top: Canvas, nets: list[str], pin: tuple[str, ...] = ()) -> dict[str, float]:
    """Join every met2 bus of each net to a met1 trunk right of the drawing.

    Each bus is extended to the right to its net's trunk and dropped to it
    with a via.  A bus of one net passes over the trunks of the nets before
    it, which is why the trunks are met1 and the buses met2.  Nets named in
    `pin` get their trunk labelled as a pin.  Returns the trunk x of each net.
    """
    x_trunk = snap(top.bbox()[2] + TRUNK_OFFSET)
    placed = {}
    for index, net in enumerate(nets):
        x = snap(x_trunk + index * TRUNK_PITCH)
        buses = [box for metal, box in top.pins.get(net, []) if metal == "met2"]
        if len(buses) < 2 and net not in pin:
            raise ValueError(f"{top.name}: net {net} has {len(buses)} bus, nothing to join")
        ys = []
        for x0, y0, x1, y1 in buses:
            y = snap((y0 + y1) / 2)
            top.rect(tech.MET2, x1 - 0.1, y0, snap(x + routing.BUS / 2), y1)
            routing.drop(top, x, y)
            ys.append(y)
        low, high = snap(min(ys) - routing.BUS / 2), snap(max(ys) + routing.BUS / 2)
        if net in pin:
            top.pin("met1", net, snap(x - routing.BUS / 2), low, snap(x + routing.BUS / 2), high)
        else:
            routing.vtrunk(top, x, low, high)
        placed[net] = x
    return placed
