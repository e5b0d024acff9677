# ==============================================================================
# ringed.py : one transistor inside a guard ring
# ==============================================================================
from tahlib.devices import mos, ring_around
from tahlib.draw import Canvas, Rect


def ringed_device(name, kind, ring_kind, params, ports):
    """Transistor with its terminals pinned and the ring pinned as the body."""
    canvas = Canvas(name)
    device = mos(canvas, kind, params["w"], params["l"], params["nf"])
    ring = ring_around(canvas, ring_kind, device.bbox)
    drain, gate, source, body = ports
    canvas.pin("met2", drain, device.drain_bus)
    canvas.pin("met1", gate, device.gate_bar)
    canvas.pin("met1", source, device.source_bus)
    canvas.pin("met1", body, Rect(ring.met1_outer.x0, ring.met1_outer.y0,
                                  ring.met1_outer.x1, ring.met1_inner.y0))
    return canvas
