# ----------------------------------------------------------------------------
# mirror_array.py : common-centroid cascoded current-mirror array
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from numbers import Integral

from .. import tech
from ..draw import routing
from ..draw.canvas import Canvas
from ..draw.contacts import via1
from ..draw.mos import Finger, Region, Stripe, draw_stripe, layout_stripe
from ..tech import device_kind, snap
from . import centroid
from .netlist import Circuit, junction, size_tag

TAP_GAP = 0.55                  # row extents to tap stripe
PIN_GAP = 0.3                   # diffusion to the trunks and the bias pins
TAP_OVERHANG = 0.3              # tap stripes beyond the bias stripe

# the implant and threshold layers of the two stripes stay apart
BIAS_GAP = snap(2 * max(tech.SDM_ENCL, tech.VT_ENCL_GATE) + max(tech.SDM_SPACE, tech.VT_SPACE))

# via1 centre to the end of the met1 strip it lands on
VIA_REACH = snap(tech.VIA1_SIZE / 2 + tech.M1_ENCL_VIA1_END)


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
    bias: tuple = ()             # MirrorDevice outside the centroid placement
    bias_w: float | None = None  # finger width of the bias units, the array's by default
    reference_drain: str | None = None  # the reference's drain net, its gate net by default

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
    def bias_outputs(self) -> list[str]:
        return [device.name for device in self.bias]

    @property
    def bias_width(self) -> float:
        return self.w if self.bias_w is None else self.bias_w

    @property
    def reference_net(self) -> str:
        return self.reference_drain or self.reference

    @property
    def ports(self) -> list[str]:
        drain = [self.reference_drain] if self.reference_drain else []
        return [self.reference] + drain + self.cascode_nets + self.outputs + self.bias_outputs + [self.body]

    def cell_name(self) -> str:
        polarity = device_kind(self.kind).polarity
        vt = "lvt" if self.kind.endswith("_lvt") else ""
        # a device on the second or a later cascode gate net is marked b, c, ...
        marks = {net: "" if k == 0 else chr(ord("a") + k) for k, net in enumerate(self.cascode_nets)}

        def counts(devices):
            return "x".join(f"{device.units}{marks.get(device.cascode_gate, '')}" for device in devices)

        size = f"w{size_tag(self.w)}l{size_tag(self.l)}"
        if self.cascode_l is not None:
            size += f"c{size_tag(self.cascode_l)}"
        name = f"mirror_{polarity}{vt}_{counts(self.devices)}_{size}_r{self.rows}"
        if self.bias:
            name += f"_s{counts(self.bias)}"
            if self.bias_width != self.w:
                name += f"w{size_tag(self.bias_width)}"
        if self.reference_drain:
            name += "_rd"
        return name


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
    if spec.reference_drain is not None:
        if spec.reference_drain in nets or spec.reference_drain in spec.bias_outputs:
            raise ValueError(f"reference drain {spec.reference_drain} repeats a net of the array")
        nets.add(spec.reference_drain)
    if spec.l < kind.min_l or spec.w < kind.min_w:
        raise ValueError(f"{spec.w}/{spec.l} is below the smallest {kind.name}")
    if spec.cascode_l is not None and spec.cascode_l < kind.min_l:
        raise ValueError(f"cascode length {spec.cascode_l} is below {kind.min_l} um")
    buses = len(names) + 1
    if spec.w / buses < routing.BUS + tech.M2_SPACE:
        raise ValueError(f"finger width {spec.w} um can't carry {buses} met2 buses")
    if spec.bias:
        _check_bias(spec, kind, nets)


def _check_bias(spec: MirrorSpec, kind, nets: set) -> None:
    names = spec.bias_outputs
    if len(set(names)) != len(names) or set(names) & nets:
        raise ValueError(f"bias device names {names} repeat each other or a net of the array")
    for device in spec.bias:
        if isinstance(device.units, bool) or not isinstance(device.units, Integral) or device.units <= 0:
            raise ValueError(f"bias device {device.name}: unit count {device.units!r} is not a positive integer")
        if spec.cascode_l is not None and device.cascode_gate not in spec.cascode_nets:
            raise ValueError(f"bias device {device.name}: cascode gate {device.cascode_gate} "
                             f"is none of the array's {spec.cascode_nets}")
    width = spec.bias_width
    if width < kind.min_w:
        raise ValueError(f"bias finger width {width} um is below {kind.min_w} um for {kind.name}")
    # a wider stripe would run into the cascode buses above the bottom row
    if width > spec.w:
        raise ValueError(f"bias finger width {width} um is above the array's {spec.w} um")
    if width / len(names) < routing.BUS + tech.M2_SPACE:
        raise ValueError(f"bias finger width {width} um can't carry {len(names)} met2 buses")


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

    row_ys, tap_ys = _heights(spec)
    stripes = _draw_rows(canvas, circuit, kind, spec, placement, row_ys)
    x_end = max(stripe.x1 for stripe, _ in stripes)
    bias = _draw_bias(canvas, circuit, kind, spec, stripes[0][0], x_end) if spec.bias else None
    x_right = bias.x1 if bias else x_end

    buses = _row_buses(canvas, spec, stripes, x_end, x_right)

    # trunks at the left, the body innermost
    drain = [spec.reference_drain] if spec.reference_drain else []
    trunk_nets = [spec.body, spec.reference] + drain + spec.cascode_nets + spec.outputs
    trunk_x = {net: snap(-PIN_GAP - routing.BUS / 2 - k * routing.BUS_PITCH) for k, net in enumerate(trunk_nets)}
    # past the bias stripe's end region, whose met1 ties down to the bottom tap
    tap_end = snap(x_right + TAP_OVERHANG) if bias else x_right
    taps = _draw_taps(canvas, kind, tap_ys, trunk_x[spec.body], tap_end)
    if bias:
        _tie_to_tap(canvas, spec, bias, taps[0][1])
    _draw_trunks(canvas, spec, buses, trunk_x, [y for y, _ in taps])
    if bias:
        _draw_bias_outputs(canvas, spec, bias)
    if kind.polarity == "p":
        _draw_well(canvas)

    canvas.normalize()
    return MirrorArray(spec, name, canvas, circuit, placement)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def _extents(spec: MirrorSpec) -> tuple[float, float]:
    """Room above a row's diffusion for its bridges and buses, and below it for the bar."""
    top = routing.CONTACT_OFFSET + routing.BUS_PITCH * max(len(spec.cascode_nets) - 1, 0) + routing.BUS / 2
    bottom = routing.BAR_GAP + routing.BAR_HEIGHT + 0.02
    return top, bottom


def _heights(spec: MirrorSpec) -> tuple[list[float], list[float]]:
    """Bottom of each row's diffusion and the centre of each tap stripe.

    Taps sit below and above the rows, and between every two rows as well
    when the outer taps would leave diffusion beyond the latch-up reach.
    """
    row_ys, tap_ys = _stack(spec, between=False)
    if _tap_distance(row_ys, spec.w, tap_ys) > tech.TAP_REACH:
        row_ys, tap_ys = _stack(spec, between=True)
    return row_ys, tap_ys


def _stack(spec, between: bool) -> tuple[list[float], list[float]]:
    top_extent, bottom_extent = _extents(spec)
    gap = 2 * TAP_GAP + routing.TAP_HEIGHT if between else 0.45
    row_pitch = snap(spec.w + top_extent + bottom_extent + gap)
    y_first = snap(routing.TAP_HEIGHT + TAP_GAP + bottom_extent)
    row_ys = [snap(y_first + k * row_pitch) for k in range(spec.rows)]
    tops = [snap(y0 + spec.w) for y0 in row_ys]
    tapped = tops if between else tops[-1:]
    tap_ys = [snap(routing.TAP_HEIGHT / 2)]
    tap_ys += [snap(y1 + top_extent + TAP_GAP + routing.TAP_HEIGHT / 2) for y1 in tapped]
    return row_ys, tap_ys


def _tap_distance(row_ys, w, tap_ys) -> float:
    """Largest distance from the rows' diffusion to the nearest tap stripe.

    Magic's LU.2 and LU.3 measure it to the stripe's centre line.
    """
    worst = 0.0
    for y0 in row_ys:
        y1 = y0 + w
        below = max(y for y in tap_ys if y < y0)
        above = min(y for y in tap_ys if y > y1)
        middle = min(max((below + above) / 2, y0), y1)
        worst = max(worst, min(middle - below, above - middle))
    return worst


def _draw_rows(canvas, circuit, kind, spec, placement, row_ys) -> list:
    cascode_of = {device.name: device.cascode_gate for device in spec.devices}
    stripes = []
    for row_index, row in enumerate(placement.grid):
        stripe, units = _row_items(kind, spec.w, spec.l, spec.cascode_l, row, f"r{row_index}",
                                   spec.body, spec.reference, cascode_of, spec.reference_net)
        stripe.x0, stripe.y0 = 0.0, row_ys[row_index]
        _poly_extents(stripe, units)
        draw_stripe(canvas, stripe)
        stripes.append((stripe, units))
        _row_gates(canvas, stripe, units, spec.cascode_l is not None, spec.cascode_nets)
        _row_schematic(circuit, kind, spec.w, stripe)
    return stripes


def _draw_bias(canvas, circuit, kind, spec, bottom_row, x_end) -> Stripe:
    """The bias stripe beside the bottom row, on its bar and under its bridges."""
    cascode_of = {device.name: device.cascode_gate for device in spec.bias}
    names = [device.name for device in spec.bias for _ in range(device.units)]
    stripe, units = _row_items(kind, spec.bias_width, spec.l, spec.cascode_l, names, "s",
                               spec.body, spec.reference, cascode_of, dummies=False)
    stripe.x0, stripe.y0 = snap(x_end + BIAS_GAP), bottom_row.y0
    _poly_extents(stripe, units, bottom_row.y1)
    draw_stripe(canvas, stripe)
    _row_gates(canvas, stripe, units, spec.cascode_l is not None, spec.cascode_nets, bottom_row.y1)
    _row_schematic(circuit, kind, spec.bias_width, stripe)
    return stripe


# ----------------------------------------------------------------------------
# Buses, taps and trunks
# ----------------------------------------------------------------------------

def _row_buses(canvas, spec, stripes, x_end, x_right) -> dict[str, list[tuple[float, float]]]:
    """Drops onto the buses over each row; returns each net's bus heights and right ends."""
    body, gate = spec.body, spec.reference
    drains = [body, spec.reference_net] + spec.outputs
    buses: dict[str, list[tuple[float, float]]] = {}
    for row_index, (stripe, units) in enumerate(stripes):
        for k, net in enumerate(drains):
            y = snap(stripe.y0 + spec.w * (k + 0.5) / len(drains))
            buses.setdefault(net, []).append((y, x_end))
            for region in stripe.regions:
                if region.contacted and region.net == net:
                    routing.drop(canvas, region.center, y)

        # the bottom row's gate and cascode buses run on over the bias stripe
        reach = x_right if row_index == 0 else x_end
        buses.setdefault(gate, []).append((units["bar_y"], reach))
        for k, net in enumerate(spec.cascode_nets):
            buses.setdefault(net, []).append((snap(stripe.y1 + routing.CONTACT_OFFSET + k * routing.BUS_PITCH), reach))
    return buses


def _draw_taps(canvas, kind, tap_ys, body_x, x_right) -> list[tuple[float, tuple]]:
    """Tap stripes across the cell; returns each one's height and met1 strip, the bottom one first."""
    tap_x0 = snap(body_x - routing.BUS / 2)
    taps = []
    for y in tap_ys:
        strip = routing.tap_stripe(canvas, kind.polarity, tap_x0 + 0.2, x_right, y)
        canvas.rect(tech.MET1, tap_x0, strip[1], strip[0] + 0.1, strip[3])
        taps.append((y, strip))
    return taps


def _draw_trunks(canvas, spec, buses, trunk_x, tap_ys) -> None:
    """Buses out to the trunks at the left, and the trunks as pins."""
    for net, spans in buses.items():
        for y, x_right in spans:
            routing.hbus(canvas, trunk_x[net] - routing.BUS / 2, x_right, y)
            routing.drop(canvas, trunk_x[net], y)
    for net, x in trunk_x.items():
        ys = [y for y, _ in buses.get(net, [])]
        if net == spec.body:
            ys = ys + tap_ys
        low, high = min(ys) - routing.BUS / 2, max(ys) + routing.BUS / 2
        canvas.pin("met1", net, x - routing.BUS / 2, low, x + routing.BUS / 2, high)


def _tie_to_tap(canvas, spec, stripe, tap_strip) -> None:
    """met1 from each body region of the bias stripe down across its bar to the bottom tap."""
    for region in stripe.regions:
        if region.contacted and region.net == spec.body:
            canvas.rect(tech.MET1, region.strip[0], tap_strip[3] - 0.1, region.strip[2], region.strip[1] + 0.1)


def _draw_bias_outputs(canvas, spec, stripe) -> None:
    """A met2 bus over the bias stripe for each bias output, out to a met1 pin at the right."""
    names = spec.bias_outputs
    x_pin = snap(stripe.x1 + PIN_GAP + routing.BUS / 2)
    for k, net in enumerate(names):
        y = snap(stripe.y0 + stripe.w * (k + 0.5) / len(names))
        drains = [region for region in stripe.regions if region.contacted and region.net == net]
        for region in drains:
            if not region.strip[1] + VIA_REACH <= y <= region.strip[3] - VIA_REACH:
                raise ValueError(f"the {net} bus at {y} um misses the met1 of its drain")
            routing.drop(canvas, region.center, y)
        routing.hbus(canvas, drains[0].center - routing.BUS / 2, x_pin + routing.BUS / 2, y)
        routing.drop(canvas, x_pin, y)
        canvas.pin("met1", net, x_pin - routing.BUS / 2, y - routing.BUS / 2, x_pin + routing.BUS / 2, y + routing.BUS / 2)


def _draw_well(canvas) -> None:
    box = canvas.layer_bbox(tech.DIFF)
    taps = canvas.layer_bbox(tech.TAP)
    x0 = min(box[0], taps[0]) - 0.2
    y0 = min(box[1], taps[1]) - 0.2
    x1 = max(box[2], taps[2]) + 0.2
    y1 = max(box[3], taps[3]) + 0.2
    canvas.rect(tech.NWELL, x0, y0, x1, y1)


# ----------------------------------------------------------------------------
# Row contents
# ----------------------------------------------------------------------------

def _row_items(kind, w, lm, lc, row, prefix, body, gate, cascode_of, reference_net=None, dummies=True):
    """Stripe items of one row and the units they form."""
    items = []
    units = {"active": [], "spare": [], "dummy": []}
    cascode = lc is not None

    def finger(tag, net, length):
        return Finger(tag, net, length)

    # left half dummy
    if dummies:
        tag = f"{prefix}_dl"
        left = [Region(body)]
        if cascode:
            left += [finger(f"{tag}_c", body, lc), Region(f"{tag}_x", contacted=False)]
        left += [finger(f"{tag}_m", body, lm)]
        items += left
        units["dummy"].append(left)

    for column, device in enumerate(row):
        items.append(Region(body))
        tag = f"{prefix}c{column}"
        active = device is not centroid.SPARE
        dev = device if active else "dummy"
        g = gate if active else body
        cg = cascode_of[device] if (active and cascode) else body
        drain = ((reference_net or gate) if device == gate else device) if active else body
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
    if dummies:
        tag = f"{prefix}_dr"
        right = [finger(f"{tag}_m", body, lm)]
        if cascode:
            right += [Region(f"{tag}_x", contacted=False), finger(f"{tag}_c", body, lc)]
        right += [Region(body)]
        items += right
        units["dummy"].append(right)

    stripe = Stripe(kind, w, items)
    return stripe, units


def _poly_extents(stripe, units, top=None):
    """Mirror gates reach down to the bar, cascode and dummy gates up to a bridge.

    The bridges sit above `top`, the row's diffusion edge, which a narrower
    bias stripe lies below.
    """
    layout_stripe(stripe)
    top = stripe.y1 if top is None else top
    bar_top = snap(stripe.y0 - routing.BAR_GAP)
    bar_bottom = snap(bar_top - routing.BAR_HEIGHT)
    bridge_top = snap(top + routing.CONTACT_OFFSET + tech.LICON_SIZE / 2 + tech.LICON_POLY_ENCL_END)
    for unit in units["active"] + units["spare"]:
        fingers = [item for item in unit if isinstance(item, Finger)]
        fingers[0].poly_bottom = fingers[-1].poly_bottom = bar_bottom
        for finger in fingers[1:-1]:
            finger.poly_top = bridge_top
    for unit in units["dummy"]:
        for finger in unit:
            if isinstance(finger, Finger):
                finger.poly_top = bridge_top


def _row_gates(canvas, stripe, units, cascode, cascode_nets, top=None):
    """Poly bars and bridges, gate contacts and their met1 drops."""
    y0 = stripe.y0
    y1 = stripe.y1 if top is None else top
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
