# ==============================================================================
# decap_tile.py : moscaps under a VSS shield under MiM units
# ==============================================================================
import math

from tahlib.cells import choice
from tahlib.devices import mim, ring_around
from tahlib.devices.mos import bar_contacts
from tahlib.devices.ring import CLEARANCE, TAP_WIDTH
from tahlib.devices.shield import shield as draw_shield
from tahlib.draw import Canvas, Rect, bound, cut_array, fit
from tahlib.tech import TechError, rule, snap

PARAMS = {
    "rows":       6,      # MiM units up the tile
    "columns":    6,      # MiM units across the tile
    "mim_space":  1.0,    # capm to capm (um), above capm.2a
    "margin":     1.0,    # shield beyond the bottom plate on every side (um)
}

PORTS = ["TOP", "BOT", "GATE", "VSS"]
FINGERS_PER_COLUMN = 2    # moscap fingers under each column of MiM units
SEGMENT_MAX = 24.0        # finger width between tap rows, so no n-diffusion is 15 um from a tap (LU.2)

# moscap rows, vertical offsets from a row's diffusion top (um)
GATE_GAP = 0.19           # diffusion to the poly bar, as in the transistor generator
GATE_LI = 1.00            # li1 gate bar height, for a low resistance along the row
TAP_GAP = 0.23            # gate bar li1 to the tap row, li.3 plus the tap's li1 inset
TAP_HEIGHT = 0.41
DIFF_GAP = 0.30           # tap row to the next row's diffusion, above difftap.3
SPINE = 2.00              # li1 spine up each side, joining the gate bars
SPINE_GAP = 0.40          # diffusion and tap rows to a spine
PAD = 0.32                # met1 and met2 over a spine's top, a via1 landing
WIDE_SPACE = 0.28         # m1.3b, met1 wider than 3 um to other met1
LINK = 4.00               # met4 link between neighbouring top plates
LINK_OVERLAP = 0.50
SHIELD_MET2 = 10.0        # met2 band along each side of the shield (um), for the regulator's met1 density


def default_params(path=choice.CHOICE):
    """The tile's sizes from the sizing study's choice."""
    decap = choice.checked(path)["decap"]
    if decap["mos_count"] % decap["mim_count"]:
        raise choice.ChoiceError(f"{path}: {decap['mos_count']} moscaps do not share out over "
                                 f"{decap['mim_count']} MiM units")
    return dict(PARAMS, shield_met2=SHIELD_MET2, mim_w=decap["mim_w"], mim_l=decap["mim_l"], mos_w=decap["mos_w"],
                mos_l=decap["mos_l"], mos_per_mim=decap["mos_count"] // decap["mim_count"])


def moscap(p):
    """(finger W, fingers a row, rows) of the moscap under the tile.

    The moscaps that the study counts under each MiM unit become two fingers
    a column of MiM units, split into rows between tap rows, so their gate
    area and total W equal the study's."""
    if p["mos_per_mim"] % FINGERS_PER_COLUMN:
        raise TechError(f"{p['mos_per_mim']} moscaps a MiM unit do not split into {FINGERS_PER_COLUMN} fingers")
    height = p["mos_per_mim"] // FINGERS_PER_COLUMN * p["rows"] * p["mos_w"]
    rows = math.ceil(height / SEGMENT_MAX - 1e-9)
    width = snap(height / rows)
    if abs(width * rows - height) > 1e-6:
        raise TechError(f"{height} um of finger does not split into {rows} rows on the grid")
    return width, FINGERS_PER_COLUMN * p["columns"], rows


# ------------------------------------------------------------------------------
# Moscap rows
# ------------------------------------------------------------------------------
def _contacts(canvas, area):
    """licon, and mcon above it, in a column down the middle of area."""
    size = rule("licon_size")
    x = snap(area.cx - size / 2)
    for y in fit(area.y0, area.y1, size, rule("licon_space")):
        canvas.box("licon", x, y, x + size, y + size)
    for y in fit(area.y0, area.y1, rule("mcon_size"), rule("mcon_space")):
        canvas.box("mcon", x, y, x + rule("mcon_size"), y + rule("mcon_size"))


def _row(canvas, p, width, fingers, x, y):
    """One row of fingers with its diffusion's lower left corner at (x, y); returns its gate bar and outline."""
    length = p["mos_l"]
    licon = rule("licon_size")
    inner = snap(licon + 2 * rule("licon_gate_space"))
    outer = snap(rule("licon_gate_space") + licon + rule("diff_licon_enclosure_end"))
    diff = canvas.box("diff", x, y, snap(x + 2 * outer + fingers * length + (fingers - 1) * inner), y + width)
    implant = canvas.rect("nsdm", diff.grow(rule("implant_enclosure")))

    # source and drain regions to the shield
    regions = [snap(x + outer - rule("licon_gate_space") - licon)]
    regions += [snap(x + outer + index * (length + inner) + length + rule("licon_gate_space"))
                for index in range(fingers)]
    for left in regions:
        column = Rect(left, snap(y + rule("diff_licon_enclosure_end")), snap(left + licon),
                      snap(y + width - rule("diff_licon_enclosure_end")))
        canvas.box("li", column.x0, column.y0 - rule("li_licon_enclosure_end"), column.x1,
                   column.y1 + rule("li_licon_enclosure_end"))
        _contacts(canvas, column)

    # fingers and the poly bar over them
    bar = Rect(x, snap(y + width + GATE_GAP), diff.x1, snap(y + width + GATE_GAP + licon
                                                              + 2 * rule("poly_licon_enclosure_end")))
    for index in range(fingers):
        left = snap(x + outer + index * (length + inner))
        canvas.box("poly", left, y - rule("poly_endcap"), left + length, bar.y1)
    canvas.rect("poly", bar)
    contact_y, contacts = bar_contacts(canvas, bar)
    gate = Rect(snap(contacts[0] - rule("li_licon_enclosure_end")), contact_y,
                snap(contacts[-1] + licon + rule("li_licon_enclosure_end")), snap(contact_y + GATE_LI))
    return gate, bound([diff, implant, bar, gate, Rect(x, y - rule("poly_endcap"), x, y)])


def _moscaps(canvas, p, centre, top):
    """The rows under the shield, their gate spines rising past top; returns the spines and outline."""
    width, fingers, rows = moscap(p)
    scratch = Canvas("scratch")
    gate, shape = _row(scratch, p, width, fingers, 0.0, 0.0)
    pitch = snap(gate.y1 + TAP_GAP + TAP_HEIGHT + DIFF_GAP)
    x = snap(centre - (shape.x1 + shape.x0) / 2)
    y = snap(top - gate.y1 - (rows - 1) * pitch)

    gates, outlines = [], []
    for row in range(rows):
        base = snap(y + row * pitch)
        found, outline = _row(canvas, p, width, fingers, x, base)
        gates.append(found)
        outlines.append(outline)
        if row < rows - 1:
            strip = canvas.box("tap", outline.x0, snap(found.y1 + TAP_GAP), outline.x1,
                               snap(found.y1 + TAP_GAP + TAP_HEIGHT))
            # the tap's implant meets the next row's, leaving no sliver between them
            canvas.box("psdm", strip.x0 - rule("implant_enclosure"), strip.y0 - rule("implant_enclosure"),
                       strip.x1 + rule("implant_enclosure"), snap(strip.y1 + DIFF_GAP - rule("implant_enclosure")))
            canvas.box("li", strip.x0, strip.y0 + 0.04, strip.x1, strip.y1 - 0.04)
            for left in fit(strip.x0 + rule("tap_licon_enclosure"), strip.x1 - rule("tap_licon_enclosure"),
                            rule("licon_size"), rule("mcon_space")):
                column = Rect(left, strip.y0, snap(left + rule("licon_size")), strip.y1)
                _contacts(canvas, column)
    block = bound(outlines)

    # gate bars out to a spine on each side
    spines = []
    for side in (-1, 1):
        edge = block.x0 - SPINE_GAP if side < 0 else block.x1 + SPINE_GAP
        spine = canvas.box("li", edge, gates[0].y0, snap(edge + side * SPINE), top)
        spines.append(spine)
    for found in gates:
        canvas.box("li", spines[0].x0, found.y0, spines[1].x1, found.y1)
    return spines, block


# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------
def draw(canvas, params, x=0.0, y=0.0):
    """Draw the tile with its shield's lower left corner at (x, y); returns the pin areas."""
    p = dict(params)
    enclosure = rule("met3_capm_enclosure")
    edge = snap(p["margin"] + enclosure)
    pitch_x, pitch_y = snap(p["mim_w"] + p["mim_space"]), snap(p["mim_l"] + p["mim_space"])
    if p["mim_space"] < 0.84 - 1e-9:
        raise TechError(f"MiM spacing {p['mim_space']} um is under capm.2a (0.84 um)")

    # MiM units on one bottom plate
    units = []
    for row in range(p["rows"]):
        for column in range(p["columns"]):
            units.append(mim(canvas, p["mim_w"], p["mim_l"], snap(x + edge + column * pitch_x),
                             snap(y + edge + row * pitch_y)))
    span = bound(unit.capm for unit in units)
    plate = canvas.rect("met3", span.grow(enclosure))
    cover = draw_shield(canvas, plate, p["margin"], p["shield_met2"])
    shield = cover.outline

    # top plates joined across the gaps by links, rather than one met4 plane,
    # which would hold the regulator's met4 density above the kit's 60%
    for unit in units:
        right = next((other for other in units if abs(other.capm.x0 - unit.capm.x1 - p["mim_space"]) < 1e-6
                      and abs(other.capm.y0 - unit.capm.y0) < 1e-6), None)
        above = next((other for other in units if abs(other.capm.y0 - unit.capm.y1 - p["mim_space"]) < 1e-6
                      and abs(other.capm.x0 - unit.capm.x0) < 1e-6), None)
        if right:
            canvas.box("met4", unit.capm.x1 - LINK_OVERLAP, snap(unit.capm.cy - LINK / 2),
                       right.capm.x0 + LINK_OVERLAP, snap(unit.capm.cy + LINK / 2))
        if above:
            canvas.box("met4", snap(unit.capm.cx - LINK / 2), unit.capm.y1 - LINK_OVERLAP,
                       snap(unit.capm.cx + LINK / 2), above.capm.y0 + LINK_OVERLAP)
    top = units[-1].top

    # moscaps under the shield, gates out past its top edge on li1
    pad_y = snap(shield.y1 + WIDE_SPACE)
    spines, block = _moscaps(canvas, p, span.cx, snap(pad_y + PAD))
    if block.y0 < shield.y0 or spines[0].x0 < shield.x0 or spines[1].x1 > shield.x1:
        raise TechError(f"the moscap rows ({block.width} x {block.height} um) do not fit under the shield")

    # met2 bands clear of the p-tap ring and every contact inside it
    ring = bound([block] + spines).grow(CLEARANCE + TAP_WIDTH)
    if cover.bands and (cover.bands[0].x1 > ring.x0 + 1e-9 or cover.bands[1].x0 < ring.x1 - 1e-9):
        raise TechError(f"shield bands of {p['shield_met2']} um reach the moscap ring")

    # gate pads over the spines
    for spine in spines:
        area = Rect(spine.x0, pad_y, spine.x1, spine.y1)
        for left in fit(area.x0 + 0.06, area.x1 - 0.06, rule("mcon_size"), rule("mcon_space")):
            bottom = snap(area.cy - rule("mcon_size") / 2)
            canvas.box("mcon", left, bottom, left + rule("mcon_size"), bottom + rule("mcon_size"))
        canvas.rect("met1", area)
        cut_array(canvas, ("met1", "met2"), area.grow(-rule("met1_via_enclosure_end"), -rule("met1_via_enclosure")))
    gate = canvas.box("met2", spines[0].x0, pad_y, spines[1].x1, snap(pad_y + PAD))
    ring_around(canvas, "ptap", bound([block, gate] + spines))

    return {
        "TOP": top,
        "BOT": Rect(plate.x0, span.y1, plate.x1, plate.y1),
        "GATE": gate,
        "VSS": Rect(cover.met1.x0, shield.y0, cover.met1.x1, plate.y0),
    }


def layout(params=None):
    p = dict(default_params(), **(params or {}))
    canvas = Canvas("decap_tile")
    pins = draw(canvas, p)
    for net, metal in (("TOP", "met4"), ("BOT", "met3"), ("GATE", "met2"), ("VSS", "met1")):
        canvas.pin(metal, net, pins[net])
    return canvas
