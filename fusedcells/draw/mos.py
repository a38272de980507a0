# ----------------------------------------------------------------------------
# mos.py : one diffusion stripe with its gate fingers
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from .. import tech
from ..tech import DeviceKind, snap, snap_up
from .canvas import Canvas
from .contacts import M1_STRIP, sd_column


@dataclass
class Region:
    """A source or drain region between gates."""
    net: str
    contacted: bool = True
    # filled in when drawn
    x0: float = 0.0
    x1: float = 0.0
    strip: tuple[float, float, float, float] | None = None

    @property
    def center(self) -> float:
        return snap((self.x0 + self.x1) / 2)


@dataclass
class Finger:
    """One gate finger.  `instance` names the schematic device it belongs to."""
    instance: str
    gate: str
    l: float
    poly_bottom: float | None = None    # absolute y, default is the end cap
    poly_top: float | None = None
    x0: float = 0.0
    x1: float = 0.0


@dataclass
class Stripe:
    kind: DeviceKind
    w: float
    items: list = field(default_factory=list)
    x0: float = 0.0
    y0: float = 0.0

    @property
    def regions(self) -> list[Region]:
        return [item for item in self.items if isinstance(item, Region)]

    @property
    def fingers(self) -> list[Finger]:
        return [item for item in self.items if isinstance(item, Finger)]

    @property
    def x1(self) -> float:
        return self.items[-1].x1

    @property
    def y1(self) -> float:
        return snap(self.y0 + self.w)


def contacted_width(l_next: float) -> float:
    """Contacted region beside a gate of length l_next.

    The licon keeps its clearance to the gate on both sides, and the region
    is widened where the met1 strips of neighbouring regions would be too close.
    """
    by_licon = 2 * tech.LICON_GATE_SPACE + tech.LICON_SIZE
    by_metal = M1_STRIP + tech.M1_SPACE - l_next
    return snap_up(max(by_licon, by_metal))


def layout_stripe(stripe: Stripe) -> None:
    """Give every region and finger its x extent, from stripe.x0."""
    items = stripe.items
    if not items or not isinstance(items[0], Region) or not isinstance(items[-1], Region):
        raise ValueError("a stripe starts and ends with a source or drain region")
    for left, right in zip(items, items[1:]):
        if type(left) is type(right):
            raise ValueError("regions and fingers must alternate in a stripe")
    if not (items[0].contacted and items[-1].contacted):
        raise ValueError("both ends of a stripe must be contacted")

    x = stripe.x0
    for index, item in enumerate(items):
        if isinstance(item, Finger):
            if item.l < stripe.kind.min_l - 1e-9:
                raise ValueError(f"gate length {item.l} um is below {stripe.kind.min_l} um for {stripe.kind.name}")
            item.x0, item.x1 = x, snap(x + item.l)
        else:
            if item.contacted:
                beside = [items[k].l for k in (index - 1, index + 1) if 0 <= k < len(items)]
                width = contacted_width(min(beside))
            else:
                width = tech.POLY_SPACE
            item.x0, item.x1 = x, snap(x + width)
        x = item.x1


def draw_stripe(canvas: Canvas, stripe: Stripe, implant: bool = True) -> None:
    """Diffusion, implant, threshold layer, gates and source/drain contacts."""
    if stripe.w < stripe.kind.min_w - 1e-9:
        raise ValueError(f"finger width {stripe.w} um is below {stripe.kind.min_w} um for {stripe.kind.name}")
    layout_stripe(stripe)
    x0, x1, y0, y1 = stripe.x0, stripe.x1, stripe.y0, stripe.y1
    canvas.rect(tech.DIFF, x0, y0, x1, y1)

    if implant:
        layer = tech.NSDM if stripe.kind.polarity == "n" else tech.PSDM
        canvas.rect(layer, x0 - tech.SDM_ENCL, y0 - tech.SDM_ENCL, x1 + tech.SDM_ENCL, y1 + tech.SDM_ENCL)

    for finger in stripe.fingers:
        bottom = finger.poly_bottom if finger.poly_bottom is not None else y0 - tech.POLY_ENDCAP
        top = finger.poly_top if finger.poly_top is not None else y1 + tech.POLY_ENDCAP
        canvas.rect(tech.POLY, finger.x0, bottom, finger.x1, top)

    if stripe.kind.vt_layer is not None:
        encl = tech.VT_ENCL_GATE
        canvas.rect(stripe.kind.vt_layer, x0 - encl, y0 - encl, x1 + encl, y1 + encl)

    # uncontacted nodes carry their net name, so that benches can probe them
    for region in stripe.regions:
        if region.contacted:
            region.strip = sd_column(canvas, region.center, y0, y1)
        else:
            canvas.text(tech.DIFF_LABEL, region.net, region.center, snap((y0 + y1) / 2))
