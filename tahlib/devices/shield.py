# ==============================================================================
# shield.py : MiM shield on met1 with met2 side bands
# ==============================================================================
from dataclasses import dataclass

from tahlib.draw import Rect, cut_array, enclosure
from tahlib.tech import GRID, TechError, rule, snap

OVERLAP = 1.00            # met2 band over the met1 plane, three via1 columns


@dataclass
class Shield:
    outline: Rect         # the plate grown by the margin, closed in met1 and met2
    met1: Rect            # the met1 plane
    bands: list           # met2 along the left and right edges


def shield(canvas, plate, margin, band=0.0):
    """A closed VSS shield under plate grown by margin.

    The outer band um along its left and right edges are met2, each over the
    met1 plane by OVERLAP with via1 there, and the rest is met1.  A band of 0
    draws met1 alone."""
    outline = plate.grow(margin)
    if abs(snap(band) - band) > 1e-9:
        raise TechError(f"shield band {band} um is off the {GRID} um grid")
    if band <= 0:
        return Shield(outline, canvas.rect("met1", outline), [])
    if band <= OVERLAP + rule("met2_width") - 1e-9:
        raise TechError(f"a shield band of {band} um leaves under {rule('met2_width')} um of met2 beyond its "
                        f"{OVERLAP} um overlap (m2.1)")
    if outline.width - 2 * (band - OVERLAP) < 2 * OVERLAP - 1e-9:
        raise TechError(f"shield bands of {band} um leave no met1 plane in a {outline.width} um shield")

    met1 = canvas.box("met1", snap(outline.x0 + band - OVERLAP), outline.y0, snap(outline.x1 - band + OVERLAP),
                      outline.y1)
    bands = [canvas.box("met2", outline.x0, outline.y0, snap(outline.x0 + band), outline.y1),
             canvas.box("met2", snap(outline.x1 - band), outline.y0, outline.x1, outline.y1)]
    inset = enclosure(("met1", "met2"))
    for left, right in ((met1.x0, bands[0].x1), (bands[1].x0, met1.x1)):
        cut_array(canvas, ("met1", "met2"), Rect(left, outline.y0, right, outline.y1).grow(-inset))
    return Shield(outline, met1, bands)
