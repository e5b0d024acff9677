# ==============================================================================
# draw.py : shape, contact, via-stack and label helpers
# ==============================================================================
import math
import os
from dataclasses import dataclass

import klayout.db as kdb

from tahlib import tech
from tahlib.tech import TechError, rule, snap, snap_up


# ------------------------------------------------------------------------------
# Rectangles in um
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(snap(self.x0 - dx), snap(self.y0 - dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def widened(self, least):
        """Grown about its centre until both sides are at least least."""
        return self.grow(tech.snap_up(max(0.0, least - self.width) / 2),
                         tech.snap_up(max(0.0, least - self.height) / 2))

    def moved(self, dx, dy):
        return Rect(snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    def tuple(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def union(self, other):
        if other is None:
            return self
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))


def bound(rects):
    out = None
    for item in rects:
        if item is None:
            continue
        out = item if out is None else out.union(item)
    return out


# ------------------------------------------------------------------------------
# Contacts between layers
# ------------------------------------------------------------------------------
# cut layer, size, space, enclosure by the lower and upper layer (all round)
CUTS = {
    ("diff", "li"): ("licon", "licon_size", "licon_space", "diff_licon_enclosure_end", "li_licon_enclosure_end"),
    ("tap", "li"):  ("licon", "licon_size", "licon_space", "tap_licon_enclosure", "li_licon_enclosure_end"),
    ("poly", "li"): ("licon", "licon_size", "licon_space", "poly_licon_enclosure_end", "li_licon_enclosure_end"),
    ("li", "met1"): ("mcon", "mcon_size", "mcon_space", None, "met1_mcon_enclosure_end"),
    ("met1", "met2"): ("via", "via_size", "via_space", "met1_via_enclosure_end", "met2_via_enclosure_end"),
    ("met2", "met3"): ("via2", "via2_size", "via2_space", "met2_via2_enclosure_end", "met3_via2_enclosure"),
    ("met3", "met4"): ("via3", "via3_size", "via3_space", "met3_via3_enclosure_end", "met4_via3_enclosure"),
    ("met4", "met5"): ("via4", "via4_size", "via4_space", "met4_via4_enclosure", "met5_via4_enclosure"),
}

STACK = ("li", "met1", "met2", "met3", "met4", "met5")


def fit(low, high, size, space):
    """Lower edges of the most cuts of one size that fit centred in [low, high]."""
    span = high - low
    if span < size - 1e-9:
        return []
    count = int(math.floor((span - size) / (size + space) + 1e-9)) + 1
    used = count * size + (count - 1) * space
    start = snap(low + (span - used) / 2)
    return [snap(start + i * (size + space)) for i in range(count)]


def cut_array(canvas, level, region):
    """Cuts of one level inside region, which already has each layer's enclosure."""
    cut, size_key, space_key, _, _ = CUTS[level]
    size, space = rule(size_key), rule(space_key)
    xs = fit(region.x0, region.x1, size, space)
    ys = fit(region.y0, region.y1, size, space)
    if not xs or not ys:
        raise TechError(f"no {cut} fits in a {region.width} x {region.height} um region")
    placed = []
    for x in xs:
        for y in ys:
            placed.append(canvas.box(cut, x, y, x + size, y + size))
    return placed


def enclosure(level):
    _, _, _, low, high = CUTS[level]
    return max(rule(low) if low else 0.0, rule(high) if high else 0.0)


def via_stack(canvas, bottom, top, area):
    """Cuts from bottom (diff, tap, poly or a metal) up to top, all inside area.

    Every metal from li1 up to top is drawn as area.  The bottom layer is the
    caller's, except that a poly contact gets its npc.
    """
    if top not in STACK:
        raise TechError(f"a via stack ends on a metal, not on '{top}'")
    if bottom in STACK:
        order = list(STACK[STACK.index(bottom):])
    elif bottom in ("diff", "tap", "poly"):
        order = [bottom] + list(STACK)
    else:
        raise TechError(f"a via stack cannot start on '{bottom}'")
    end = order.index(top) if top in order else 0
    if end == 0:
        raise TechError(f"'{top}' is not above '{bottom}'")
    for index in range(end):
        level = (order[index], order[index + 1])
        inner = area.grow(-enclosure(level))
        cuts = cut_array(canvas, level, inner)
        if level[0] == "poly":
            canvas.box("npc", *bound(cuts).grow(rule("npc_licon_enclosure")).tuple())
    for metal in order[1:end + 1]:
        canvas.box(metal, area.x0, area.y0, area.x1, area.y1)


# ------------------------------------------------------------------------------
# Canvas: one flat cell
# ------------------------------------------------------------------------------
class Canvas:
    def __init__(self, name, kit=tech.KIT):
        tech.check_kit(kit)
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def index(self, name):
        if name not in self._index:
            number, datatype = tech.layer(name)
            self._index[name] = self.layout.layer(number, datatype)
        return self._index[name]

    def _dbu(self, value):
        return int(round(snap(value) / tech.DBU))

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if x1 - x0 < tech.GRID / 2 or y1 - y0 < tech.GRID / 2:
            raise TechError(f"empty {name} box at ({x0}, {y0})")
        self.cell.shapes(self.index(name)).insert(
            kdb.Box(self._dbu(x0), self._dbu(y0), self._dbu(x1), self._dbu(y1)))
        return Rect(snap(x0), snap(y0), snap(x1), snap(y1))

    def rect(self, name, area):
        return self.box(name, area.x0, area.y0, area.x1, area.y1)

    def pin(self, metal, text, area):
        """Pin shape and label on a metal, in the top cell."""
        if metal not in tech.METALS:
            raise TechError(f"pins go on metal, not on '{metal}'")
        self.rect(metal + "_pin", area)
        x, y = self._dbu(area.cx), self._dbu(area.cy)
        for purpose in ("_lbl", "_pin"):
            self.cell.shapes(self.index(metal + purpose)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def region(self, name):
        return kdb.Region(self.cell.begin_shapes_rec(self.index(name))).merged()

    def bbox(self):
        box = self.cell.bbox()
        return Rect(box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU, box.top * tech.DBU)

    def merge(self):
        """Merge every drawing layer so that each net is one polygon a layer."""
        for name, index in self._index.items():
            if name.endswith(("_lbl", "_pin")):
                continue
            shapes = self.cell.shapes(index)
            region = kdb.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)

    def write(self, path):
        self.merge()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        return path


def outline(draw):
    """Bounding box of what draw(canvas) would draw, from a scratch canvas."""
    scratch = Canvas("scratch")
    draw(scratch)
    return scratch.bbox()


def via(canvas, lower, upper, cx, cy):
    """One cut centred at (cx, cy) with a square landing on both metals."""
    cut, size_key, _, low_key, high_key = CUTS[(lower, upper)]
    size = rule(size_key)
    half = size / 2
    canvas.box(cut, cx - half, cy - half, cx + half, cy + half)
    pads = {}
    for metal, key in ((lower, low_key), (upper, high_key)):
        if key is None:
            continue
        edge = snap_up(half + rule(key))
        pads[metal] = canvas.box(metal, cx - edge, cy - edge, cx + edge, cy + edge)
    return pads
