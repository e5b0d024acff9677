# ==============================================================================
# mim_tile.py : 2 x 2 MiM units over a VSS shield
# ==============================================================================
from tahlib.devices import mim
from tahlib.devices.shield import shield as draw_shield
from tahlib.draw import Canvas, Rect, bound
from tahlib.tech import rule, snap

PARAMS = {
    "unit_w":  20.0,      # capm width of one unit (um)
    "unit_l":  20.0,      # capm length of one unit (um)
    "spacing": 1.0,       # capm to capm (um), at least capm.2a
    "rows":    2,
    "columns": 2,
    "margin":  1.0,       # shield beyond the bottom plate on every side (um)
    "shield_met2": 0.0,   # met2 band along each side of the shield (um), 0 for met1 alone
}

PORTS = ["TOP", "BOT", "VSS"]
TAB = 1.0                 # bottom plate widened on the left for its pin


def draw(canvas, params=None, x=0.0, y=0.0):
    """Draw the tile with its shield's lower left corner at (x, y); returns the pin areas."""
    p = dict(PARAMS, **(params or {}))
    enclosure = rule("met3_capm_enclosure")
    left = snap(x + p["margin"] + TAB)
    bottom = snap(y + p["margin"] + enclosure)

    # units
    units = []
    for row in range(p["rows"]):
        for column in range(p["columns"]):
            units.append(mim(canvas, p["unit_w"], p["unit_l"],
                             snap(left + column * (p["unit_w"] + p["spacing"])),
                             snap(bottom + row * (p["unit_l"] + p["spacing"]))))
    span = bound(unit.capm for unit in units)

    # plates and shield
    # The shield is met1 but for any met2 side bands, because met3 over met2
    # alone gives 5.9% of the MiM at high cap.
    top = canvas.rect("met4", span)
    plate = canvas.box("met3", span.x0 - TAB, span.y0 - enclosure, span.x1 + enclosure, span.y1 + enclosure)
    cover = draw_shield(canvas, plate, p["margin"], p["shield_met2"])
    return {
        "TOP": top,
        "BOT": Rect(plate.x0, plate.y0, span.x0 - enclosure, plate.y1),
        "VSS": Rect(cover.met1.x0, cover.outline.y0, cover.met1.x1, plate.y0),
    }


def layout(params=None):
    canvas = Canvas("mim_tile")
    pins = draw(canvas, params)
    for net, metal in (("TOP", "met4"), ("BOT", "met3"), ("VSS", "met1")):
        canvas.pin(metal, net, pins[net])
    return canvas
