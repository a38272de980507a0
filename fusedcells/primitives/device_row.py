# ----------------------------------------------------------------------------
# device_row.py : interdigitated row of named devices
# ----------------------------------------------------------------------------
"""Interdigitated device row.

Each letter of the pattern is one unit of one device, drawn as `fingers`
gate fingers that alternate source and drain and begin and end on a source.
A device's drain, gate and source nets default to D<letter>, G<letter> and
S<letter>.  A device given one net for its drain and source is drawn as a
shorted device, such as a charge-compensation dummy.  A net that is both a
gate and a source or drain net gets a gate bus and a channel bus, and the
cell that uses the row joins them.
Neighbouring units share their source region where the two sources are the
same net, and otherwise the diffusion is broken between them.  Each end of
the row gets a dummy finger whose gate and far side are tied to the
neighbouring source, so that it carries no current.

The fingers on both sides of a drain are joined by a poly bridge above the
diffusion and contacted there; gate buses run above the row.  Source and
drain strips run down to buses below the row, and a tap stripe lies below
those.  Every port is a labelled met2 bus, and the body is the tap's met1.
"""

from dataclasses import dataclass, field

from .. import tech
from ..draw import routing
from ..draw.canvas import Canvas
from ..draw.contacts import via1
from ..draw.mos import Finger, Region, Stripe, draw_stripe
from ..tech import device_kind, snap
from .netlist import Circuit, junction, size_tag


@dataclass(frozen=True)
class RowSpec:
    kind: str
    w: float
    l: float
    pattern: str = "ABBA"
    fingers: int = 2
    sources: tuple = ()          # (device, net) pairs; default net S<device>
    body: str = "B"
    drains: tuple = ()           # (device, net) pairs; default net D<device>
    gates: tuple = ()            # (device, net) pairs; default net G<device>
    name: str = ""               # given by a primitive built on the row

    @property
    def devices(self) -> list[str]:
        return sorted(set(self.pattern))

    def source(self, device: str) -> str:
        return dict(self.sources).get(device, f"S{device}")

    def drain(self, device: str) -> str:
        return dict(self.drains).get(device, f"D{device}")

    def gate(self, device: str) -> str:
        return dict(self.gates).get(device, f"G{device}")

    @property
    def ports(self) -> list[str]:
        ports = []
        for device in self.devices:
            for net in (self.drain(device), self.gate(device), self.source(device)):
                if net not in ports:
                    ports.append(net)
        return ports + [self.body]

    def cell_name(self) -> str:
        if self.name:
            return self.name
        kind = device_kind(self.kind)
        vt = "lvt" if self.kind.endswith("_lvt") else ""
        groups: dict[str, str] = {}
        for device in self.devices:
            groups[self.source(device)] = groups.get(self.source(device), "") + device
        shared = "".join(f"_s{letters.lower()}" for letters in groups.values() if len(letters) > 1)
        body = f"_b{self.body.lower()}" if self.body != "B" else ""
        return (f"row_{kind.polarity}{vt}_{self.pattern.lower()}_f{self.fingers}"
                f"_w{size_tag(self.w)}l{size_tag(self.l)}{shared}{body}")


def check_spec(spec: RowSpec) -> None:
    kind = device_kind(spec.kind)
    if not spec.pattern or not spec.pattern.isalpha() or not spec.pattern.isupper():
        raise ValueError(f"pattern {spec.pattern!r} must be capital letters, one per unit")
    if len(spec.devices) < 2:
        raise ValueError("a device row interdigitates two or more devices")
    if isinstance(spec.fingers, bool) or not isinstance(spec.fingers, int) or spec.fingers < 2 or spec.fingers % 2:
        raise ValueError(f"fingers per unit must be an even number of 2 or more, not {spec.fingers!r}")
    if spec.w < kind.min_w or spec.l < kind.min_l:
        raise ValueError(f"{spec.w}/{spec.l} is below the smallest {kind.name}")
    for what, pairs in (("sources", spec.sources), ("drains", spec.drains), ("gates", spec.gates)):
        unknown = {device for device, _ in pairs} - set(spec.devices)
        if unknown:
            raise ValueError(f"{what} name devices not in the pattern: {sorted(unknown)}")
    if spec.body in {spec.gate(device) for device in spec.devices}:
        raise ValueError(f"the body net {spec.body} is also a gate net")


@dataclass
class DeviceRow:
    spec: RowSpec
    name: str
    canvas: Canvas
    circuit: Circuit
    stripes: list = field(default_factory=list)


def build(spec: RowSpec) -> DeviceRow:
    check_spec(spec)
    kind = device_kind(spec.kind)
    name = spec.cell_name()
    canvas = Canvas(name)
    circuit = Circuit(name, spec.ports, body=spec.body)
    w, l = spec.w, spec.l

    # stripes, broken where neighbouring sources differ
    stripes: list[list] = [[]]
    bridges = []            # (left finger, drain region, right finger)
    for index, device in enumerate(spec.pattern):
        source = spec.source(device)
        items = stripes[-1]
        if items and items[-1].net != source:
            stripes.append([])
            items = stripes[-1]
        if not items:
            items.append(Region(source))
        for k in range(spec.fingers):
            net = spec.drain(device) if k % 2 == 0 else source
            finger = Finger(f"{device}_u{index}_f{k}", spec.gate(device), l)
            items += [finger, Region(net)]
            if k % 2 == 1:
                bridges.append((items[-4], items[-3], finger))

    # dummies at both ends of the row
    first, last = stripes[0][0].net, stripes[-1][-1].net
    left_dummy = Finger("dummy_left", first, l)
    right_dummy = Finger("dummy_right", last, l)
    stripes[0][:0] = [Region(first), left_dummy]
    stripes[-1] += [right_dummy, Region(last)]

    bridge_top = snap(w + routing.CONTACT_OFFSET + tech.LICON_SIZE / 2 + tech.LICON_POLY_ENCL_END)
    x = 0.0
    drawn = []
    for items in stripes:
        stripe = Stripe(kind, w, items, x0=x, y0=0.0)
        for finger in stripe.fingers:
            finger.poly_top = bridge_top
        draw_stripe(canvas, stripe, implant=False)
        drawn.append(stripe)
        x = snap(stripe.x1 + tech.DIFF_SPACE)
    x_end = drawn[-1].x1
    implant = tech.NSDM if kind.polarity == "n" else tech.PSDM
    encl = tech.SDM_ENCL
    canvas.rect(implant, -encl, -encl, x_end + encl, w + encl)

    # gates: bridges over drains, contacts up to the gate buses
    gate_nets = sorted({spec.gate(device) for device in spec.devices})
    gate_y = {net: snap(w + routing.CONTACT_OFFSET + k * routing.BUS_PITCH) for k, net in enumerate(gate_nets)}
    for left, drain, right in bridges:
        pad = routing.top_bridge(canvas, left.x0, right.x1, w, drain.center)
        y_bus = gate_y[left.gate]
        if y_bus > pad[3]:
            canvas.rect(tech.MET1, pad[0], pad[1], pad[2], y_bus + routing.BUS / 2)
        via1(canvas, drain.center, y_bus, pads=False)
    for dummy, end in ((left_dummy, drawn[0].items[0]), (right_dummy, drawn[-1].items[-1])):
        x0, x1 = min(dummy.x0, end.x0), max(dummy.x1, end.x1)
        pad = routing.top_bridge(canvas, x0, x1, w, end.center)
        routing.tie_up(canvas, end.strip, pad)

    # sources and drains: strips down to the buses below
    sd_nets = []
    for device in spec.devices:
        for net in (spec.drain(device), spec.source(device)):
            if net not in sd_nets:
                sd_nets.append(net)
    sd_y = {net: snap(-0.55 - k * routing.BUS_PITCH) for k, net in enumerate(sd_nets)}
    lowest = min(sd_y.values()) - routing.BUS / 2
    for stripe in drawn:
        for region in stripe.regions:
            if not region.contacted:
                continue
            y_bus = sd_y[region.net]
            strip = region.strip
            canvas.rect(tech.MET1, strip[0], y_bus - routing.BUS / 2, strip[2], strip[1] + 0.1)
            via1(canvas, region.center, y_bus, pads=False)

    # buses and pins
    x_start = -0.2
    for net, y in list(gate_y.items()) + list(sd_y.items()):
        canvas.pin("met2", net, x_start, y - routing.BUS / 2, snap(x_end + 0.2), y + routing.BUS / 2)

    # body tap below the buses
    tap_y = snap(lowest - 0.45 - routing.TAP_HEIGHT / 2)
    strip = routing.tap_stripe(canvas, kind.polarity, 0.0, x_end, tap_y)
    canvas.pin("met1", spec.body, *strip)

    if kind.polarity == "p":
        canvas.rect(tech.NWELL, -0.3, tap_y - routing.TAP_HEIGHT / 2 - 0.3, x_end + 0.3, w + 0.3)

    # schematic, one instance per finger
    for stripe in drawn:
        items = stripe.items
        ends = (0, len(items) - 1)
        for index, item in enumerate(items):
            if not isinstance(item, Finger):
                continue
            right = items[index + 1]
            if item in (left_dummy, right_dummy):
                source, drain = (index - 1, index + 1)
            elif right.net == spec.drain(item.instance.split("_")[0]):
                source, drain = index - 1, index + 1
            else:
                source, drain = index + 1, index - 1
            circuit.mos(item.instance, kind.name, items[drain].net, item.gate, items[source].net,
                        w, l, junction(w, items[source], source in ends), junction(w, items[drain], drain in ends))

    canvas.normalize()
    return DeviceRow(spec, name, canvas, circuit, drawn)
