# ==============================================================================
# ring.py : taps and closed guard rings
# ==============================================================================
import math
from dataclasses import dataclass

from tahlib.draw import Rect, via_stack
from tahlib.tech import TechError, rule, snap

TAP_WIDTH = 0.41         # licon.7 enclosure on both sides, so corners need no care
LI_WIDTH = 0.33          # li.5 enclosure on both sides
MET1_WIDTH = 0.29        # m1.5 enclosure on both sides
CONTACT_PITCH = 0.50     # half the ring check's 1 um, and above the mcon pitch of 0.36
CLEARANCE = 0.20         # device outline, implant included, to the tap


@dataclass
class Ring:
    kind: str
    inner: Rect          # inside edge of the tap
    outer: Rect          # outside edge of the tap
    met1_inner: Rect
    met1_outer: Rect
    bbox: Rect           # with implant and well
    contacts: list       # centres of the licon and mcon pairs

    def bottom_met1(self):
        """The lower side of the met1 ring, where body pins go."""
        return Rect(self.met1_outer.x0, self.met1_outer.y0, self.met1_outer.x1, self.met1_inner.y0)


def _frame(canvas, name, outer, inner):
    """A closed frame drawn as four boxes, merged by the canvas on writing."""
    canvas.box(name, outer.x0, outer.y0, outer.x1, inner.y0)
    canvas.box(name, outer.x0, inner.y1, outer.x1, outer.y1)
    canvas.box(name, outer.x0, inner.y0, inner.x0, inner.y1)
    canvas.box(name, inner.x1, inner.y0, outer.x1, inner.y1)


def _positions(start, end, pitch):
    length = end - start
    count = max(1, int(math.ceil(length / pitch - 1e-9)))
    while count > 1 and length / count < rule("mcon_size") + rule("mcon_space"):
        count -= 1
    return [snap(start + length * i / count) for i in range(count + 1)]


def contact_centres(centreline, pitch=CONTACT_PITCH):
    """Centres along the ring's centreline, a contact on every corner."""
    c = centreline
    points = []
    for x in _positions(c.x0, c.x1, pitch):
        points += [(x, c.y0), (x, c.y1)]
    for y in _positions(c.y0, c.y1, pitch)[1:-1]:
        points += [(c.x0, y), (c.x1, y)]
    return sorted(set(points))


def tap(canvas, kind, area):
    """A lone tap with its contacts up to met1; an ntap also gets its n-well."""
    ring_kind(kind)
    canvas.rect("tap", area)
    canvas.rect("psdm" if kind == "ptap" else "nsdm", area.grow(rule("implant_enclosure")))
    via_stack(canvas, "tap", "met1", area)
    if kind == "ntap":
        canvas.rect("nwell", area.grow(rule("tap_nwell_enclosure")).widened(rule("nwell_width")))
    return area


def ring_kind(kind):
    if kind not in ("ptap", "ntap"):
        raise TechError(f"unknown ring kind '{kind}' (ptap or ntap)")
    return kind


def guard_ring(canvas, kind, inner, pitch=CONTACT_PITCH):
    """A closed tap ring whose tap starts at inner, with li1 and met1 rings on it.

    An ntap ring also gets the n-well over itself and everything it encloses.
    """
    ring_kind(kind)
    if pitch > rule("ring_contact_pitch_max") + 1e-9:
        raise TechError(f"ring contact pitch {pitch} um is over {rule('ring_contact_pitch_max')} um")
    least = 2 * rule("licon_size")
    if inner.width < least or inner.height < least:
        raise TechError(f"a ring needs an opening of at least {least} um")
    outer = inner.grow(TAP_WIDTH)
    centre = inner.grow(TAP_WIDTH / 2)
    li_pad = (TAP_WIDTH - LI_WIDTH) / 2
    m1_pad = (TAP_WIDTH - MET1_WIDTH) / 2

    _frame(canvas, "tap", outer, inner)
    implant = "psdm" if kind == "ptap" else "nsdm"
    _frame(canvas, implant, outer.grow(rule("implant_enclosure")), inner.grow(-rule("implant_enclosure")))
    _frame(canvas, "li", outer.grow(-li_pad), inner.grow(li_pad))
    met1_outer, met1_inner = outer.grow(-m1_pad), inner.grow(m1_pad)
    _frame(canvas, "met1", met1_outer, met1_inner)

    half = rule("licon_size") / 2
    centres = contact_centres(centre, pitch)
    for cx, cy in centres:
        canvas.box("licon", cx - half, cy - half, cx + half, cy + half)
        canvas.box("mcon", cx - half, cy - half, cx + half, cy + half)

    box = outer.grow(rule("implant_enclosure"))
    if kind == "ntap":
        well = canvas.rect("nwell", outer.grow(rule("tap_nwell_enclosure")))
        box = box.union(well)
    return Ring(kind=kind, inner=inner, outer=outer, met1_inner=met1_inner,
                met1_outer=met1_outer, bbox=box, contacts=centres)


def ring_around(canvas, kind, box, clearance=CLEARANCE, pitch=CONTACT_PITCH):
    """A guard ring whose tap clears box, a device's outline with its implant, by clearance."""
    return guard_ring(canvas, kind, box.grow(clearance), pitch)


def strap_down(canvas, bus, ring):
    """A met1 strap from a bus down onto the ring's lower side."""
    return canvas.box("met1", bus.x0, ring.met1_inner.y0 - MET1_WIDTH / 2, bus.x1, bus.y0)
