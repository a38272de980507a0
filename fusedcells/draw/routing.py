# ----------------------------------------------------------------------------
# routing.py : buses, trunks, gate bridges and tap stripes
# ----------------------------------------------------------------------------

from .. import tech
from ..tech import snap
from .canvas import Canvas
from .contacts import M1_STRIP, poly_contact, tap_row, via1

BUS = M1_STRIP                  # met2 bus and met1 trunk width
BUS_PITCH = 0.6                 # between bus centres outside the diffusion
TAP_HEIGHT = snap(tech.LICON_SIZE + 2 * tech.LICON_TAP_ENCL_END)

# gate contacts beside a stripe, measured from its diffusion edge
CONTACT_OFFSET = 0.40           # contact centre beyond the diffusion edge
BRIDGE_GAP = 0.10               # poly bridge edge beyond the diffusion edge
BAR_GAP = snap(tech.POLY_ENDCAP + tech.POLY_SPACE)
BAR_HEIGHT = snap(tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCL_END)


def hbus(canvas: Canvas, x0: float, x1: float, y: float, layer=tech.MET2) -> tuple:
    box = (snap(x0), snap(y - BUS / 2), snap(x1), snap(y + BUS / 2))
    canvas.rect(layer, *box)
    return box


def vtrunk(canvas: Canvas, x: float, y0: float, y1: float, layer=tech.MET1) -> tuple:
    box = (snap(x - BUS / 2), snap(y0), snap(x + BUS / 2), snap(y1))
    canvas.rect(layer, *box)
    return box


def top_bridge(canvas: Canvas, x0: float, x1: float, diff_top: float, contact_x: float) -> tuple:
    """Poly bridge over a region above the diffusion, contacted at contact_x.

    Returns the met1 pad of the contact.
    """
    cy = snap(diff_top + CONTACT_OFFSET)
    top = snap(cy + tech.LICON_SIZE / 2 + tech.LICON_POLY_ENCL_END)
    canvas.rect(tech.POLY, x0, diff_top + BRIDGE_GAP, x1, top)
    return poly_contact(canvas, contact_x, cy)


def bottom_bar(canvas: Canvas, x0: float, x1: float, diff_bottom: float) -> tuple[float, float]:
    """Poly bar below the diffusion, clear of the gate end caps.

    Returns the bar's (bottom, centre).
    """
    top = snap(diff_bottom - BAR_GAP)
    bottom = snap(top - BAR_HEIGHT)
    canvas.rect(tech.POLY, x0, bottom, x1, top)
    return bottom, snap((bottom + top) / 2)


def bar_contact(canvas: Canvas, x: float, y: float) -> tuple:
    """Contact on a poly bar that is drawn already."""
    return poly_contact(canvas, x, y, poly_pad=False)


def tap_stripe(canvas: Canvas, polarity: str, x0: float, x1: float, y_center: float) -> tuple:
    """A tap stripe for a device of the given polarity, with its implant.

    An nfet gets a p-tap and a pfet an n-tap.  Returns the met1 strip.
    """
    half = TAP_HEIGHT / 2
    canvas.rect(tech.TAP, x0, y_center - half, x1, y_center + half)
    implant = tech.PSDM if polarity == "n" else tech.NSDM
    encl = tech.SDM_ENCL
    canvas.rect(implant, x0 - encl, y_center - half - encl, x1 + encl, y_center + half + encl)
    return tap_row(canvas, x0, x1, y_center)


def tie_up(canvas: Canvas, strip: tuple, pad: tuple) -> None:
    """met1 from the top of a source or drain strip up to a gate contact pad above it."""
    canvas.rect(tech.MET1, pad[0], strip[3] - 0.1, pad[2], pad[1] + 0.1)


def drop(canvas: Canvas, x: float, y: float) -> None:
    """via1 from a met1 strip or trunk to a met2 bus that cross at (x, y)."""
    via1(canvas, x, y, pads=False)
