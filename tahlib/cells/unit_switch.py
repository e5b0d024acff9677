# ==============================================================================
# unit_switch.py : PMOS power switch beside an NMOS moscap
# ==============================================================================
from tahlib.devices import mos, ring_around, strap_down
from tahlib.devices.ring import CLEARANCE, TAP_WIDTH
from tahlib.draw import Canvas, outline
from tahlib.tech import rule, snap

PARAMS = {
    "switch_w":  1.0,     # pfet_01v8 finger width (um)
    "switch_l":  0.20,    # pfet_01v8 gate length (um), see the datasheet on leakage
    "switch_nf": 2,
    "cap_w":     1.0,     # nfet_01v8 moscap finger width (um)
    "cap_l":     0.5,
    "cap_nf":    2,
}

PORTS = ["CTRL", "VIN", "VREG", "VSS"]
RING_GAP = 0.6            # n-well edge to the moscap's p-tap ring
PAD = 0.32                # via1 landing, 0.15 um cut with 0.085 um all round


def _cap(canvas, p, x, y):
    return mos(canvas, "nfet", p["cap_w"], p["cap_l"], p["cap_nf"], x, y, tie_drains=True)


def draw(canvas, params=None, x=0.0, y=0.0):
    """Draw one unit with the switch diffusion at (x, y); returns the pin areas."""
    p = dict(PARAMS, **(params or {}))
    pins = {}

    # power switch
    switch = mos(canvas, "pfet", p["switch_w"], p["switch_l"], p["switch_nf"], x, y)
    pins["CTRL"] = switch.gate_bar
    pins["VREG"] = switch.drain_bus
    well_ring = ring_around(canvas, "ntap", switch.bbox)
    strap_down(canvas, switch.source_bus, well_ring)
    pins["VIN"] = well_ring.bottom_met1()
    left = well_ring.bbox.x1 + RING_GAP + CLEARANCE + TAP_WIDTH + rule("implant_enclosure")

    # moscap, level with the switch
    shape = outline(lambda c: _cap(c, p, 0.0, 0.0))
    cap = _cap(canvas, p, snap(left - shape.x0), y)
    sub_ring = ring_around(canvas, "ptap", cap.bbox)
    strap_down(canvas, cap.source_bus, sub_ring)
    pins["VSS"] = sub_ring.bottom_met1()

    # VREG: switch drains on met2 to the moscap gate
    gate = cap.gate_bar
    pad = canvas.box("met1", gate.cx - PAD / 2, gate.y0, gate.cx + PAD / 2, gate.y0 + PAD)
    cut = rule("via_size")
    canvas.box("via", pad.cx - cut / 2, pad.cy - cut / 2, pad.cx + cut / 2, pad.cy + cut / 2)
    bus = switch.drain_bus
    canvas.box("met2", pad.x0, pad.y0, pad.x1, pad.y1)
    canvas.box("met2", bus.x1 - PAD, bus.y0, pad.x1, bus.y0 + PAD)
    canvas.box("met2", pad.x0, bus.y0, pad.x1, pad.y1)
    return pins


def layout(params=None):
    canvas = Canvas("unit_switch")
    pins = draw(canvas, params)
    for net in PORTS:
        canvas.pin("met2" if net == "VREG" else "met1", net, pins[net])
    return canvas
