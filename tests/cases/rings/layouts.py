# ==============================================================================
# layouts.py : test layouts of the ring and shield check
# ==============================================================================
import os
import sys

import klayout.db as kdb

from tahlib.devices import mos, ring_around
from tahlib.draw import Canvas, Rect

# ring of boxes, widths as in tahlib.devices.ring, and a wide ring
NARROW   = {"tap": 0.41, "li": 0.33, "met1": 0.29, "implant": 0.66, "well": 0.77}
WIDE     = {"tap": 1.2, "li": 1.1, "met1": 1.0, "implant": 1.45}
CUT      = 0.17
CENTRE   = Rect(-2.0, -2.0, 3.0, 3.0)   # centreline, five 1 um pitches a side
MOVED    = (1.0, 3.0)                   # contact moved 5 nm to open one 1.005 um gap
OPENING  = (0.35, 0.65)                 # break in the top side, between two contacts

# MiM
CAPM     = Rect(0.0, 0.0, 10.0, 10.0)
PLATE    = 0.14                         # met3 beyond capm
STRAP    = (10.14, 4.0, 30.0, 6.0)      # met3 leaving the plate to the right
BAND     = 3.0                          # met2 along each side of a two-layer shield
OVERLAP  = 1.0                          # met2 band over the met1 plane
VIA      = 0.15
NOTCH_Y  = 5.0                          # met1 pulled off the left band above this height


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
def frame(canvas, layer, outer, inner, opening=None):
    """Four boxes between outer and inner, the top one broken at opening."""
    canvas.box(layer, outer.x0, outer.y0, outer.x1, inner.y0)
    canvas.box(layer, outer.x0, inner.y0, inner.x0, inner.y1)
    canvas.box(layer, inner.x1, inner.y0, outer.x1, inner.y1)
    if opening:
        canvas.box(layer, outer.x0, inner.y1, opening[0], outer.y1)
        canvas.box(layer, opening[1], inner.y1, outer.x1, outer.y1)
    else:
        canvas.box(layer, outer.x0, inner.y1, outer.x1, outer.y1)


def band(canvas, layer, width, opening=None):
    frame(canvas, layer, CENTRE.grow(width / 2), CENTRE.grow(-width / 2), opening)


def contact_points(step=1.0):
    """Every corner and every step along the centreline."""
    c = CENTRE
    count = int(round(c.width / step))
    offsets = [index * step for index in range(count + 1)]
    points = {(c.x0 + d, y) for d in offsets for y in (c.y0, c.y1)}
    points |= {(x, c.y0 + d) for d in offsets for x in (c.x0, c.x1)}
    return sorted(points)


def box_ring(canvas, kind, moved=None, broken=None, widths=NARROW, step=1.0):
    """A ring on CENTRE with cuts step apart.

    moved is the cut layer (licon or mcon) whose contact at MOVED goes 5 nm
    right, and broken the layer (tap, li or met1) opened at OPENING.  The
    n-well of an ntap ring is a frame under the ring only, so that a device
    inside stays out of the well.
    """
    for layer in ("tap", "li", "met1"):
        band(canvas, layer, widths[layer], OPENING if layer == broken else None)
    band(canvas, "psdm" if kind == "ptap" else "nsdm", widths["implant"])
    if kind == "ntap":
        band(canvas, "nwell", widths["well"])

    half = CUT / 2
    for layer in ("licon", "mcon"):
        for x, y in contact_points(step):
            if layer == moved and (x, y) == MOVED:
                x += 0.005
            canvas.box(layer, x - half, y - half, x + half, y + half)


def nfet(canvas, x=0.0, y=0.0):
    return mos(canvas, "nfet", 1.0, 0.15, 1, x, y)


def shield(canvas, margin, opening=False, layer="met1"):
    canvas.rect("capm", CAPM)
    plate = canvas.rect("met3", CAPM.grow(PLATE))
    outer = plate.grow(margin)
    if opening:
        frame(canvas, layer, outer, Rect(4.0, 4.0, 6.0, 6.0))
    else:
        canvas.rect(layer, outer)


def two_layer(canvas, joined=("left", "right"), short=0.0, slit=0.0, elsewhere=False):
    """A met1 plane with met2 bands along its left and right edges.

    joined names the bands whose overlap holds via1.  short pulls the left
    band's top in from the grown plate's edge, and slit pulls the met1 plane
    off the left band above NOTCH_Y, leaving a slit of that width.  With
    elsewhere the right band's via1 land on a met1 strip apart from the plane.
    """
    canvas.rect("capm", CAPM)
    plate = canvas.rect("met3", CAPM.grow(PLATE))
    outer = plate.grow(1.0)
    left = canvas.box("met2", outer.x0, outer.y0, outer.x0 + BAND, outer.y1 - short)
    right = canvas.box("met2", outer.x1 - BAND, outer.y0, outer.x1, outer.y1)

    # met1 plane, its left edge notched by slit
    plane_x1 = right.x0 + (0.3 if elsewhere else OVERLAP)
    if slit:
        canvas.box("met1", left.x1 - OVERLAP, outer.y0, plane_x1, NOTCH_Y)
        canvas.box("met1", left.x1 + slit, NOTCH_Y, plane_x1, outer.y1)
    else:
        canvas.box("met1", left.x1 - OVERLAP, outer.y0, plane_x1, outer.y1)
    if elsewhere:
        canvas.box("met1", right.x0 + 0.44, outer.y0, right.x0 + OVERLAP, outer.y1)

    # via1 columns, below NOTCH_Y only
    centres = {"left": left.x1 - OVERLAP / 2, "right": right.x0 + (0.72 if elsewhere else OVERLAP / 2)}
    for side in joined:
        for index in range(8):
            x, y = centres[side], outer.y0 + 0.5 + index * 0.6
            canvas.box("via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def nested(canvas, child):
    """Place the canvas cell as child inside a new top cell named canvas.name."""
    canvas.cell.name = child
    top = canvas.layout.create_cell(canvas.name)
    top.insert(kdb.CellInstArray(canvas.cell.cell_index(), kdb.Trans(kdb.Point(5000, 0))))


# ------------------------------------------------------------------------------
# Cases, by cell name
# ------------------------------------------------------------------------------
def ring_pitch(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap")


def licon_gap(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", moved="licon")


def mcon_gap(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", moved="mcon")


def li_broken(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", broken="li")


def met1_broken(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", broken="met1")


def tap_broken(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", broken="tap")


def no_ring(canvas):
    nfet(canvas)


def pmos_in_ptap(canvas):
    device = mos(canvas, "pfet", 1.0, 0.15, 1)
    ring_around(canvas, "ptap", device.bbox)


def nmos_in_nwell(canvas):
    nfet(canvas)
    box_ring(canvas, "ntap")


def shield_margin(canvas):
    shield(canvas, 1.0)


def shield_short(canvas):
    shield(canvas, 0.995)


def shield_opening(canvas):
    shield(canvas, 1.0, opening=True)


def shield_met2_only(canvas):
    shield(canvas, 1.0, layer="met2")


def shield_met2_between(canvas):
    shield(canvas, 1.0)
    canvas.box("met2", 4.0, 4.0, 6.0, 6.0)


def shield_two_layer(canvas):
    two_layer(canvas)


def shield_two_layer_island(canvas):
    """The right band's via1 removed."""
    two_layer(canvas, joined=("left",))


def shield_two_layer_elsewhere(canvas):
    """The right band's via1 on met1 that is not the shield's."""
    two_layer(canvas, elsewhere=True)


def shield_two_layer_short(canvas):
    two_layer(canvas, short=0.005)


def shield_two_layer_gap(canvas):
    two_layer(canvas, slit=0.005)


def shield_strap(canvas):
    """A met3 strap runs from the plate far past the shield."""
    shield(canvas, 1.0)
    canvas.box("met3", *STRAP)


def wide_ring(canvas):
    """A 1.2 um ring with contacts 0.5 um apart on its centreline only."""
    nfet(canvas)
    box_ring(canvas, "ptap", widths=WIDE, step=0.5)


def wide_pitch(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", widths=WIDE)


def wide_licon_gap(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", moved="licon", widths=WIDE)


def wide_mcon_gap(canvas):
    nfet(canvas)
    box_ring(canvas, "ptap", moved="mcon", widths=WIDE)


def in_kit_cell(canvas):
    nfet(canvas)
    nested(canvas, "sky130_fd_sc_hd__fake_1")


def in_own_cell(canvas):
    nfet(canvas)
    nested(canvas, "own_cell")


CASES = {draw.__name__: draw for draw in (
    ring_pitch, licon_gap, mcon_gap, li_broken, met1_broken, tap_broken, no_ring,
    pmos_in_ptap, nmos_in_nwell, shield_margin, shield_short, shield_opening,
    shield_met2_only, shield_met2_between, shield_strap, shield_two_layer, shield_two_layer_island,
    shield_two_layer_elsewhere, shield_two_layer_short, shield_two_layer_gap,
    in_kit_cell, in_own_cell, wide_ring, wide_pitch, wide_licon_gap, wide_mcon_gap,
)}


def write(folder, names=None):
    """Write each case to folder/NAME.gds; returns the paths by name."""
    paths = {}
    for name in names or CASES:
        canvas = Canvas(name)
        CASES[name](canvas)
        paths[name] = canvas.write(os.path.join(folder, f"{name}.gds"))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: layouts.py FOLDER")
    for path in write(sys.argv[1]).values():
        print(f"wrote {path}")
