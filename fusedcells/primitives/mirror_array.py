# ----------------------------------------------------------------------------
# mirror_array.py : common-centroid cascoded current-mirror array
# ----------------------------------------------------------------------------
"""Cascoded current-mirror array of unit devices in common-centroid order.

A unit is one drain with two fingers on each side of it.  With a cascode the
unit reads S Gm x Gc D Gc x Gm S along the diffusion, where Gm is a mirror
gate, Gc a cascode gate and x the uncontacted node between them.  Neighbouring
units share their source, which is the body net.  The first device is the
reference, a low-voltage cascode reference whose drain is the mirror gate net.
Every row ends in a half-unit dummy at both sides, and grid cells that the
placer leaves free hold dummy units.  All dummy gates are tied to the body.
"""

from dataclasses import dataclass

from .. import tech
from ..draw import routing
from ..draw.canvas import Canvas
from ..draw.contacts import via1
from ..draw.mos import Finger, Region, Stripe, draw_stripe, layout_stripe
from ..tech import device_kind, snap
from . import centroid
from .netlist import Circuit, junction, size_tag


@dataclass(frozen=True)
class MirrorDevice:
    name: str
    units: int
    cascode_gate: str = "CAS"


@dataclass(frozen=True)
class MirrorSpec:
    kind: str
    w: float                     # finger width
    l: float                     # mirror gate length
    devices: tuple               # MirrorDevice, the reference first
    rows: int
    cascode_l: float | None = 0.5
    body: str = "B"

    @property
    def reference(self) -> str:
        return self.devices[0].name

    @property
    def cascode_nets(self) -> list[str]:
        if self.cascode_l is None:
            return []
        nets = []
        for device in self.devices:
            if device.cascode_gate not in nets:
                nets.append(device.cascode_gate)
        return nets

    @property
    def outputs(self) -> list[str]:
        return [device.name for device in self.devices[1:]]

    @property
    def ports(self) -> list[str]:
        return [self.reference] + self.cascode_nets + self.outputs + [self.body]

    def cell_name(self) -> str:
        polarity = device_kind(self.kind).polarity
        vt = "lvt" if self.kind.endswith("_lvt") else ""
        # a device on the second or a later cascode gate net is marked b, c, ...
        marks = {net: "" if k == 0 else chr(ord("a") + k) for k, net in enumerate(self.cascode_nets)}
        counts = "x".join(f"{device.units}{marks.get(device.cascode_gate, '')}" for device in self.devices)
        size = f"w{size_tag(self.w)}l{size_tag(self.l)}"
        if self.cascode_l is not None:
            size += f"c{size_tag(self.cascode_l)}"
        return f"mirror_{polarity}{vt}_{counts}_{size}_r{self.rows}"


def check_spec(spec: MirrorSpec) -> None:
    kind = device_kind(spec.kind)
    if len(spec.devices) < 2:
        raise ValueError("a mirror array needs a reference and at least one output")
    names = [device.name for device in spec.devices]
    if len(set(names)) != len(names):
        raise ValueError(f"device names repeat: {names}")
    nets = set(names) | set(spec.cascode_nets) | {spec.body}
    if len(nets) != len(names) + len(spec.cascode_nets) + 1:
        raise ValueError("device, cascode gate and body nets must all differ")
    if spec.l < kind.min_l or spec.w < kind.min_w:
        raise ValueError(f"{spec.w}/{spec.l} is below the smallest {kind.name}")
    if spec.cascode_l is not None and spec.cascode_l < kind.min_l:
        raise ValueError(f"cascode length {spec.cascode_l} is below {kind.min_l} um")


# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------

@dataclass
class MirrorArray:
    spec: MirrorSpec
    name: str
    canvas: Canvas
    circuit: Circuit
    placement: centroid.Placement


def build(spec: MirrorSpec) -> MirrorArray:
    """Draw the array and write its schematic."""
    check_spec(spec)
    kind = device_kind(spec.kind)
    counts = {device.name: device.units for device in spec.devices}
    placement = centroid.place(counts, spec.rows)
    name = spec.cell_name()
    canvas = Canvas(name)
    circuit = Circuit(name, spec.ports, body=spec.body)
    cascode_of = {device.name: device.cascode_gate for device in spec.devices}
    gate = spec.reference
    body = spec.body
    cascode = spec.cascode_l is not None
    lc = spec.cascode_l
    w, lm = spec.w, spec.l

    drains = [body] + [device.name for device in spec.devices]     # buses over the diffusion
    n_bus = len(drains)
    if w / n_bus < routing.BUS + tech.M2_SPACE:
        raise ValueError(f"finger width {w} um can't carry {n_bus} met2 buses")
    cascode_nets = spec.cascode_nets
    top_extent = routing.CONTACT_OFFSET + routing.BUS_PITCH * max(len(cascode_nets) - 1, 0) + routing.BUS / 2
    bottom_extent = routing.BAR_GAP + routing.BAR_HEIGHT + 0.02
    row_pitch = snap(w + top_extent + bottom_extent + 0.45)

    tap_gap = 0.55
    y_first = snap(routing.TAP_HEIGHT + tap_gap + bottom_extent)
    stripes = []
    for row_index, row in enumerate(placement.grid):
        y0 = snap(y_first + row_index * row_pitch)
        stripe, units = _row_items(kind, w, lm, lc, row, row_index, body, gate, cascode_of)
        stripe.x0, stripe.y0 = 0.0, y0
        _poly_extents(stripe, units)
        draw_stripe(canvas, stripe)
        stripes.append((stripe, units))
        _row_gates(canvas, stripe, units, cascode, cascode_nets)
        _row_schematic(circuit, kind, w, stripe)

    x_end = max(stripe.x1 for stripe, _ in stripes)

    # buses over the diffusion and beside it
    buses: dict[str, list[float]] = {}
    for stripe, units in stripes:
        for k, net in enumerate(drains):
            y = snap(stripe.y0 + w * (k + 0.5) / n_bus)
            buses.setdefault(net, []).append(y)
            for region in stripe.regions:
                if region.contacted and region.net == net:
                    routing.drop(canvas, region.center, y)
        buses[gate].append(units["bar_y"])
        for k, net in enumerate(cascode_nets):
            buses.setdefault(net, []).append(snap(stripe.y1 + routing.CONTACT_OFFSET + k * routing.BUS_PITCH))

    # trunks at the left, the body innermost
    trunk_nets = [body, gate] + cascode_nets + spec.outputs
    trunk_x = {net: snap(-0.3 - routing.BUS / 2 - k * routing.BUS_PITCH) for k, net in enumerate(trunk_nets)}

    # taps below and above the array
    tap_x0 = snap(trunk_x[body] - routing.BUS / 2)
    bottom_tap_y = snap(routing.TAP_HEIGHT / 2)
    top_tap_y = snap(stripes[-1][0].y1 + top_extent + tap_gap + routing.TAP_HEIGHT / 2)
    for y in (bottom_tap_y, top_tap_y):
        strip = routing.tap_stripe(canvas, kind.polarity, tap_x0 + 0.2, x_end, y)
        canvas.rect(tech.MET1, tap_x0, strip[1], strip[0] + 0.1, strip[3])

    for net, ys in buses.items():
        for y in ys:
            routing.hbus(canvas, trunk_x[net] - routing.BUS / 2, x_end, y)
            routing.drop(canvas, trunk_x[net], y)
    for net in trunk_nets:
        ys = buses.get(net, [])
        if net == body:
            ys = ys + [bottom_tap_y, top_tap_y]
        low, high = min(ys) - routing.BUS / 2, max(ys) + routing.BUS / 2
        x = trunk_x[net]
        canvas.pin("met1", net, x - routing.BUS / 2, low, x + routing.BUS / 2, high)

    # wells
    if kind.polarity == "p":
        box = canvas.layer_bbox(tech.DIFF)
        taps = canvas.layer_bbox(tech.TAP)
        x0 = min(box[0], taps[0]) - 0.2
        y0 = min(box[1], taps[1]) - 0.2
        x1 = max(box[2], taps[2]) + 0.2
        y1 = max(box[3], taps[3]) + 0.2
        canvas.rect(tech.NWELL, x0, y0, x1, y1)

    canvas.normalize()
    return MirrorArray(spec, name, canvas, circuit, placement)


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------

def _row_items(kind, w, lm, lc, row, row_index, body, gate, cascode_of):
    """Stripe items of one row and the units they form."""
    items = []
    units = {"active": [], "spare": [], "dummy": []}
    cascode = lc is not None

    def finger(tag, net, length):
        return Finger(tag, net, length)

    # left half dummy
    tag = f"r{row_index}_dl"
    left = [Region(body)]
    if cascode:
        left += [finger(f"{tag}_c", body, lc), Region(f"{tag}_x", contacted=False)]
    left += [finger(f"{tag}_m", body, lm)]
    items += left
    units["dummy"].append(left)

    for column, device in enumerate(row):
        items.append(Region(body))
        tag = f"r{row_index}c{column}"
        active = device is not centroid.SPARE
        dev = device if active else "dummy"
        g = gate if active else body
        cg = cascode_of[device] if (active and cascode) else body
        drain = (gate if device == gate else device) if active else body
        unit = [finger(f"{dev}_{tag}_ma", g, lm)]
        if cascode:
            unit += [Region(f"{dev}_{tag}_xa", contacted=False), finger(f"{dev}_{tag}_ca", cg, lc)]
        unit += [Region(drain)]
        if cascode:
            unit += [finger(f"{dev}_{tag}_cb", cg, lc), Region(f"{dev}_{tag}_xb", contacted=False)]
        unit += [finger(f"{dev}_{tag}_mb", g, lm)]
        items += unit
        units["active" if active else "spare"].append(unit)
    items.append(Region(body))

    # right half dummy
    tag = f"r{row_index}_dr"
    right = [finger(f"{tag}_m", body, lm)]
    if cascode:
        right += [Region(f"{tag}_x", contacted=False), finger(f"{tag}_c", body, lc)]
    right += [Region(body)]
    items += right
    units["dummy"].append(right)

    stripe = Stripe(kind, w, items)
    return stripe, units


def _poly_extents(stripe, units):
    """Mirror gates reach down to the bar, cascode and dummy gates up to a bridge."""
    layout_stripe(stripe)
    bar_top = snap(stripe.y0 - routing.BAR_GAP)
    bar_bottom = snap(bar_top - routing.BAR_HEIGHT)
    bridge_top = snap(stripe.y1 + routing.CONTACT_OFFSET + tech.LICON_SIZE / 2 + tech.LICON_POLY_ENCL_END)
    for unit in units["active"] + units["spare"]:
        fingers = [item for item in unit if isinstance(item, Finger)]
        fingers[0].poly_bottom = fingers[-1].poly_bottom = bar_bottom
        for finger in fingers[1:-1]:
            finger.poly_top = bridge_top
    for unit in units["dummy"]:
        for finger in unit:
            if isinstance(finger, Finger):
                finger.poly_top = bridge_top


def _row_gates(canvas, stripe, units, cascode, cascode_nets):
    """Poly bars and bridges, gate contacts and their met1 drops."""
    y0, y1 = stripe.y0, stripe.y1
    bar_top = snap(y0 - routing.BAR_GAP)
    bar_bottom = snap(bar_top - routing.BAR_HEIGHT)
    bar_y = snap((bar_top + bar_bottom) / 2)
    units["bar_y"] = bar_y

    # cascode bridges, and the bar pieces under each unit
    segments = []
    for kind_name in ("active", "spare"):
        for unit in units[kind_name]:
            fingers = [item for item in unit if isinstance(item, Finger)]
            drain = [item for item in unit if isinstance(item, Region) and item.contacted][0]
            mirror = [fingers[0], fingers[-1]]
            segments.append((mirror[0].x0, mirror[-1].x1, kind_name, drain))
            if cascode:
                pad = routing.top_bridge(canvas, fingers[1].x0, fingers[-2].x1, y1, drain.center)
                if kind_name == "active":
                    net = fingers[1].gate
                    k = cascode_nets.index(net)
                    y_bus = snap(y1 + routing.CONTACT_OFFSET + k * routing.BUS_PITCH)
                    if k:
                        canvas.rect(tech.MET1, pad[0], pad[1], pad[2], y_bus + routing.BUS / 2)
                    via1(canvas, drain.center, y_bus, pads=False)
                else:
                    routing.tie_up(canvas, drain.strip, pad)

    # merge the bar under neighbouring active units
    segments.sort(key=lambda s: s[0])
    merged = []
    for segment in segments:
        if merged and merged[-1][2] == "active" and segment[2] == "active":
            last = merged[-1]
            merged[-1] = (last[0], segment[1], "active", last[3] + [segment[3]])
        else:
            merged.append((segment[0], segment[1], segment[2], [segment[3]]))
    for x0, x1, kind_name, drains in merged:
        canvas.rect(tech.POLY, x0, bar_bottom, x1, bar_top)
        canvas.rect(tech.NPC, x0, bar_y - 0.185, x1, bar_y + 0.185)
        for drain in drains:
            pad = routing.bar_contact(canvas, drain.center, bar_y)
            if kind_name == "active":
                via1(canvas, drain.center, bar_y, pads=False)
            else:
                _tie_down(canvas, drain, pad)

    # half dummies: one bridge over the end region, tied to it
    for unit in units["dummy"]:
        end = unit[0] if isinstance(unit[0], Region) else unit[-1]
        fingers = [item for item in unit if isinstance(item, Finger)]
        x0 = min(end.x0, fingers[0].x0)
        x1 = max(end.x1, fingers[-1].x1)
        pad = routing.top_bridge(canvas, x0, x1, y1, end.center)
        routing.tie_up(canvas, end.strip, pad)


def _tie_down(canvas, region, pad):
    canvas.rect(tech.MET1, pad[0], pad[3] - 0.1, pad[2], region.strip[1] + 0.1)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def _row_schematic(circuit, kind, w, stripe):
    items = stripe.items
    ends = (0, len(items) - 1)
    for index, item in enumerate(items):
        if not isinstance(item, Finger):
            continue
        sides = [index - 1, index + 1]
        left, right = items[sides[0]], items[sides[1]]
        # the source is the body side, or else the uncontacted side of a cascode
        if right.net == circuit.body or (left.net != circuit.body and not right.contacted):
            sides.reverse()
        source, drain = sides
        circuit.mos(item.instance, kind.name, items[drain].net, item.gate, items[source].net,
                    w, item.l, junction(w, items[source], source in ends),
                    junction(w, items[drain], drain in ends))
