# ==============================================================================
# mirror.py : nfet_01v8 current mirror with dummies
# ==============================================================================
from tahlib.cells.rowed import (drain_track, drain_track_centres, gate_riser, outline, rail, rail_height,
                                tie_to_ring, track_span)
from tahlib.devices import ring_around, strap_down
from tahlib.devices.mos import mos_row
from tahlib.draw import Canvas
from tahlib.tech import TechError

PARAMS = {
    "w":         1.0,     # finger width (um)
    "l":         4.0,     # gate length (um)
    "nf":        2,       # fingers of each unit
    "ref_units": 1,       # units of the diode-connected reference
    "ratio":     2,       # output units for each reference unit
}

PORTS = ["IN", "OUT", "VSS"]


def order(p):
    """Reference units in the middle, output units split evenly about them."""
    outputs = p["ratio"] * p["ref_units"]
    if int(p["ratio"]) != p["ratio"] or p["ratio"] < 1:
        raise TechError(f"mirror ratio must be a whole number of at least 1, not {p['ratio']}")
    if outputs % 2:
        raise TechError(f"{outputs} output units cannot sit evenly about the reference; "
                        "use an even ratio or an even count of reference units")
    half = "O" * (outputs // 2)
    return half + "R" * p["ref_units"] + half


def draw(canvas, params=None, x=0.0, y=0.0):
    """Draw the mirror inside its p-tap ring; returns the pin areas."""
    p = dict(PARAMS, **(params or {}))
    if p["nf"] % 2:
        raise TechError(f"mirror needs an even finger count so that each unit ends on its source, not {p['nf']}")
    pattern = order(p)
    unit = (p["w"], p["l"], p["nf"], False)
    dummy = (p["w"], p["l"], 1, True)
    devices = mos_row(canvas, "nfet", [dummy] + [unit] * len(pattern) + [dummy], x, y)
    units = devices[1:-1]
    references = [device for device, key in zip(units, pattern) if key == "R"]
    outputs = [device for device, key in zip(units, pattern) if key == "O"]

    # gates: one met2 rail above the bars, joined to the reference drains
    rail_y = rail_height(units)
    span = track_span(units)
    for device in units:
        gate_riser(canvas, device, rail_y)
    gates = rail(canvas, span[0], span[1], rail_y)
    for device in references:
        bus = device.drain_bus
        canvas.box("met2", bus.x0, bus.y0, bus.x1, rail_y)

    # output drains on one met3 track
    centres, height = drain_track_centres(outputs, 1)
    output = drain_track(canvas, outputs, span, centres[0], height)

    # sources, dummies and ring on VSS
    first, last = devices[0].source_bus, devices[-1].source_bus
    source = canvas.box("met1", first.x0, first.y0, last.x1, last.y1)
    ring = ring_around(canvas, "ptap", outline(devices, [gates]))
    strap_down(canvas, source, ring)
    tie_to_ring(canvas, devices[0], ring, "left", source=False)
    tie_to_ring(canvas, devices[-1], ring, "right", source=False)

    return {"IN": gates, "OUT": output, "VSS": ring.bottom_met1()}


def layout(params=None):
    canvas = Canvas("mirror")
    pins = draw(canvas, params)
    for net, metal in (("IN", "met2"), ("OUT", "met3"), ("VSS", "met1")):
        canvas.pin(metal, net, pins[net])
    return canvas
