# ==============================================================================
# cc_pair.py : common-centroid nfet_01v8 input pair
# ==============================================================================
from tahlib.cells.rowed import (RAIL, drain_track, drain_track_centres, gate_riser, outline, rail,
                                rail_height, tie_to_ring, track_span)
from tahlib.devices import ring_around
from tahlib.devices.mos import mos_row
from tahlib.draw import Canvas
from tahlib.tech import TechError, rule, snap

PARAMS = {
    "w_a":  3.0,          # finger width of side A (um)
    "w_b":  3.0,          # finger width of side B (um)
    "l":    0.5,          # gate length of both sides (um)
    "nf":   2,            # fingers of each unit, two units a side
}

PORTS = ["DA", "DB", "GA", "GB", "S", "VSS"]
ORDER = "ABBA"
GATE_PITCH = RAIL + 0.18  # met2 gate tracks above the gate bars, met2.2 apart


def draw_units(canvas, params=None, x=0.0, y=0.0):
    """Draw the pair without its ring; returns the devices, dummies at both ends, and the pin areas."""
    p = dict(PARAMS, **(params or {}))
    if p["nf"] % 2:
        raise TechError(f"cc_pair needs an even finger count so that each unit ends on its source, not {p['nf']}")
    width = {"A": p["w_a"], "B": p["w_b"]}
    dummy = (max(width.values()), p["l"], 1, True)
    sizes = [dummy] + [(width[side], p["l"], p["nf"], False) for side in ORDER] + [dummy]
    devices = mos_row(canvas, "nfet", sizes, x, y)
    units = devices[1:-1]
    side = {name: [unit for unit, key in zip(units, ORDER) if key == name] for name in "AB"}

    # common source
    first, last = units[0].source_bus, units[-1].source_bus
    source = canvas.box("met1", first.x0, first.y0, last.x1, last.y1)

    # drains on two met3 tracks of equal length
    span = track_span(units)
    centres, height = drain_track_centres(units, 2)
    tops = {"A": centres[0], "B": centres[1]}
    for name in "AB":
        if tops[name] + height / 2 + rule("met2_via2_enclosure_end") > min(unit.drain_bus.y1 for unit in side[name]):
            raise TechError(f"side {name} is too narrow for its drain track")
    drains = {name: drain_track(canvas, side[name], span, tops[name], height) for name in "AB"}

    # gates on two met2 tracks above the bars
    base = rail_height(units)
    rails = {"B": base, "A": snap(base + GATE_PITCH)}
    gates = {}
    for name in "AB":
        for unit in side[name]:
            gate_riser(canvas, unit, rails[name])
        gates[name] = rail(canvas, span[0], span[1], rails[name])

    return devices, {"DA": drains["A"], "DB": drains["B"], "GA": gates["A"], "GB": gates["B"], "S": source}


def tie_dummies(canvas, devices, ring):
    tie_to_ring(canvas, devices[0], ring, "left")
    tie_to_ring(canvas, devices[-1], ring, "right")


def draw(canvas, params=None, x=0.0, y=0.0):
    """Draw the pair inside its p-tap ring; returns the pin areas."""
    devices, pins = draw_units(canvas, params, x, y)
    ring = ring_around(canvas, "ptap", outline(devices, [pins["GA"], pins["GB"]]))
    tie_dummies(canvas, devices, ring)
    return dict(pins, VSS=ring.bottom_met1())


def layout(params=None):
    canvas = Canvas("cc_pair")
    pins = draw(canvas, params)
    metals = {"DA": "met3", "DB": "met3", "GA": "met2", "GB": "met2", "S": "met1", "VSS": "met1"}
    for net in PORTS:
        canvas.pin(metals[net], net, pins[net])
    return canvas
