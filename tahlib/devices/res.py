# ==============================================================================
# res.py : sky130_fd_pr__res_xhigh_po_0p35 bars
# ==============================================================================
from dataclasses import dataclass

from tahlib import tech
from tahlib.draw import Rect, fit
from tahlib.tech import TechError, rule, snap

# Magic reads the body as POLYRES less one slot enclosure at each end and then
# reports l as that body plus 0.16 um, so POLYRES is drawn exactly l long.
MAGIC_LENGTH_ADDED = 0.16


@dataclass
class Res:
    l: float
    poly: Rect
    body: Rect           # POLYRES
    heads: tuple         # met1 over the left and the right contact head
    bbox: Rect


def head_length():
    """Contact head along the bar, a slot and its poly enclosure at both ends (licon.1c + li.5)."""
    return snap(rule("res_slot_length") + 2 * rule("poly_licon_enclosure_end"))


def bar_length(l):
    """Poly length of a bar whose POLYRES is l long."""
    check_length(l)
    return snap(l - 2 * rule("poly_licon_enclosure_end") + 2 * head_length())


def check_length(l):
    if abs(snap(l) - l) > 1e-9:
        raise TechError(f"resistor L = {l} um is off the {tech.GRID} um grid")
    if l <= MAGIC_LENGTH_ADDED + 1e-9:
        raise TechError(f"resistor L = {l} um leaves no body between its heads (more than {MAGIC_LENGTH_ADDED} um)")


def xres(canvas, l, x=0.0, y=0.0):
    """A straight bar along x with its poly's lower left corner at (x, y), contacted up to met1 at both ends."""
    width = rule("res_width")
    enclosure = rule("poly_licon_enclosure_end")
    head = head_length()
    length = bar_length(l)

    poly = canvas.box("poly", x, y, x + length, y + width)
    body = canvas.box("polyres", x + head - enclosure, y, x + length - head + enclosure, y + width)

    # contact heads
    slot = snap(y + (width - rule("res_slot_width")) / 2)
    heads = []
    for start in (poly.x0, snap(poly.x1 - head)):
        canvas.box("licon", start + enclosure, slot, start + head - enclosure, slot + rule("res_slot_width"))
        li = canvas.box("li", start, y, start + head, y + width)
        size = rule("mcon_size")
        low = snap(y + (width - size) / 2)
        for mx in fit(li.x0, li.x1, size, rule("mcon_space")):
            canvas.box("mcon", mx, low, mx + size, low + size)
        heads.append(canvas.rect("met1", li))

    # implants
    urpm = poly.grow(rule("urpm_res_enclosure")).widened(rule("urpm_width"))
    canvas.rect("urpm", urpm)
    canvas.rect("npc", poly.grow(rule("npc_res_enclosure")))
    canvas.rect("psdm", poly.grow(rule("psdm_res_enclosure")))
    return Res(l=l, poly=poly, body=body, heads=tuple(heads), bbox=urpm)
