# ----------------------------------------------------------------------------
# contacts.py : contact and via arrays with their landing pads
# ----------------------------------------------------------------------------

from .. import tech
from ..tech import snap
from .canvas import Canvas


def cut_positions(lo: float, hi: float, size: float, space: float) -> list[float]:
    """Lower edges of as many cuts as fit in [lo, hi], centred, on the grid."""
    room = hi - lo
    count = int((room + space + 1e-9) // (size + space))
    if count < 1:
        raise ValueError(f"no {size} um cut fits between {lo} and {hi}")
    used = count * size + (count - 1) * space
    start = snap(lo + (room - used) / 2)
    if start < lo - 1e-9:
        start = snap(lo + tech.GRID)
    return [snap(start + k * (size + space)) for k in range(count)]


# ----------------------------------------------------------------------------
# Source and drain contacts
# ----------------------------------------------------------------------------

def sd_column(canvas: Canvas, x_center: float, y0: float, y1: float) -> tuple[float, float, float, float]:
    """Licon, li1, mcon and met1 over a diffusion stripe from y0 to y1.

    Returns the met1 strip.
    """
    half = tech.LICON_SIZE / 2
    cut_x0 = snap(x_center - half)
    rows = cut_positions(y0 + tech.LICON_DIFF_ENCL_END, y1 - tech.LICON_DIFF_ENCL_END,
                         tech.LICON_SIZE, tech.LICON_SPACE)
    for y in rows:
        canvas.rect(tech.LICON, cut_x0, y, cut_x0 + tech.LICON_SIZE, y + tech.LICON_SIZE)

    li_y0 = snap(rows[0] - tech.LI_ENCL_LICON_END)
    li_y1 = snap(rows[-1] + tech.LICON_SIZE + tech.LI_ENCL_LICON_END)
    canvas.rect(tech.LI, cut_x0, li_y0, cut_x0 + tech.LICON_SIZE, li_y1)

    mcons = cut_positions(li_y0, li_y1, tech.MCON_SIZE, tech.MCON_SPACE)
    for y in mcons:
        canvas.rect(tech.MCON, cut_x0, y, cut_x0 + tech.MCON_SIZE, y + tech.MCON_SIZE)

    m1_half = M1_STRIP / 2
    strip = (snap(x_center - m1_half), snap(mcons[0] - tech.M1_ENCL_MCON_END),
             snap(x_center + m1_half), snap(mcons[-1] + tech.MCON_SIZE + tech.M1_ENCL_MCON_END))
    canvas.rect(tech.MET1, *strip)
    return strip


# met1 strip wide enough to land a via1 with its end enclosure
M1_STRIP = snap(tech.VIA1_SIZE + 2 * tech.M1_ENCL_VIA1_END)     # 0.32


def tap_row(canvas: Canvas, x0: float, x1: float, y_center: float) -> tuple[float, float, float, float]:
    """Licon, li1, mcon and met1 along a horizontal tap stripe.

    The tap stripe itself is drawn by the caller.  Returns the met1 strip.
    """
    half = tech.LICON_SIZE / 2
    cut_y0 = snap(y_center - half)
    cols = cut_positions(x0 + tech.LICON_TAP_ENCL_END, x1 - tech.LICON_TAP_ENCL_END,
                         tech.LICON_SIZE, tech.LICON_SPACE)
    for x in cols:
        canvas.rect(tech.LICON, x, cut_y0, x + tech.LICON_SIZE, cut_y0 + tech.LICON_SIZE)

    li_x0 = snap(cols[0] - tech.LI_ENCL_LICON_END)
    li_x1 = snap(cols[-1] + tech.LICON_SIZE + tech.LI_ENCL_LICON_END)
    canvas.rect(tech.LI, li_x0, cut_y0, li_x1, cut_y0 + tech.LICON_SIZE)

    mcons = cut_positions(li_x0, li_x1, tech.MCON_SIZE, tech.MCON_SPACE)
    for x in mcons:
        canvas.rect(tech.MCON, x, cut_y0, x + tech.MCON_SIZE, cut_y0 + tech.MCON_SIZE)

    m1_half = M1_STRIP / 2
    strip = (snap(mcons[0] - tech.M1_ENCL_MCON_END), snap(y_center - m1_half),
             snap(mcons[-1] + tech.MCON_SIZE + tech.M1_ENCL_MCON_END), snap(y_center + m1_half))
    canvas.rect(tech.MET1, *strip)
    return strip


# ----------------------------------------------------------------------------
# Poly contact
# ----------------------------------------------------------------------------

POLY_PAD = (snap(tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCL_END), snap(tech.LICON_SIZE + 2 * tech.LICON_POLY_ENCL))
LI_PAD = (snap(tech.LICON_SIZE + 2 * tech.LI_ENCL_LICON_END), tech.LICON_SIZE)
M1_PAD = (M1_STRIP, M1_STRIP)
NPC_PAD = snap(tech.LICON_SIZE + 2 * tech.NPC_ENCL_LICON)


def poly_contact(canvas: Canvas, cx: float, cy: float, poly_pad: bool = True) -> tuple[float, float, float, float]:
    """Licon on poly up to a met1 pad centred at (cx, cy).  Returns the met1 pad."""
    half = tech.LICON_SIZE / 2
    canvas.rect(tech.LICON, cx - half, cy - half, cx + half, cy + half)
    if poly_pad:
        canvas.rect(tech.POLY, cx - POLY_PAD[0] / 2, cy - POLY_PAD[1] / 2, cx + POLY_PAD[0] / 2, cy + POLY_PAD[1] / 2)
    canvas.rect(tech.NPC, cx - NPC_PAD / 2, cy - NPC_PAD / 2, cx + NPC_PAD / 2, cy + NPC_PAD / 2)
    canvas.rect(tech.LI, cx - LI_PAD[0] / 2, cy - LI_PAD[1] / 2, cx + LI_PAD[0] / 2, cy + LI_PAD[1] / 2)
    canvas.rect(tech.MCON, cx - half, cy - half, cx + half, cy + half)
    pad = (snap(cx - M1_PAD[0] / 2), snap(cy - M1_PAD[1] / 2), snap(cx + M1_PAD[0] / 2), snap(cy + M1_PAD[1] / 2))
    canvas.rect(tech.MET1, *pad)
    return pad


# ----------------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------------

def via1(canvas: Canvas, cx: float, cy: float, pads: bool = True) -> None:
    """via1 centred at (cx, cy), with met1 and met2 pads when asked."""
    half = tech.VIA1_SIZE / 2
    canvas.rect(tech.VIA1, cx - half, cy - half, cx + half, cy + half)
    if pads:
        m1 = tech.VIA1_SIZE / 2 + tech.M1_ENCL_VIA1_END
        m2 = tech.VIA1_SIZE / 2 + tech.M2_ENCL_VIA1_END
        canvas.rect(tech.MET1, cx - m1, cy - m1, cx + m1, cy + m1)
        canvas.rect(tech.MET2, cx - m2, cy - m2, cx + m2, cy + m2)


def via2(canvas: Canvas, cx: float, cy: float, pads: bool = True) -> None:
    """via2 centred at (cx, cy), with met2 and met3 pads when asked."""
    half = tech.VIA2_SIZE / 2
    canvas.rect(tech.VIA2, cx - half, cy - half, cx + half, cy + half)
    if pads:
        m2 = tech.VIA2_SIZE / 2 + tech.M2_ENCL_VIA2_END
        m3 = tech.VIA2_SIZE / 2 + tech.M3_ENCL_VIA2 + 0.04
        canvas.rect(tech.MET2, cx - m2, cy - m2, cx + m2, cy + m2)
        canvas.rect(tech.MET3, cx - m3, cy - m3, cx + m3, cy + m3)
