# ==============================================================================
# ringed.py : one transistor inside a guard ring
# ==============================================================================
from tahlib.devices import mos, ring_around
from tahlib.draw import Canvas


def ringed_device(name, kind, ring_kind, params, ports):
    """Transistor with its terminals pinned and the ring pinned as the body."""
    canvas = Canvas(name)
    device = mos(canvas, kind, params["w"], params["l"], params["nf"])
    ring = ring_around(canvas, ring_kind, device.bbox)
    drain, gate, source, body = ports
    canvas.pin("met2", drain, device.drain_bus)
    canvas.pin("met1", gate, device.gate_bar)
    canvas.pin("met1", source, device.source_bus)
    canvas.pin("met1", body, ring.bottom_met1())
    return canvas
