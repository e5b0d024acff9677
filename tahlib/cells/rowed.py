# ==============================================================================
# rowed.py : wiring shared by rows of separate devices
# ==============================================================================
from tahlib.draw import bound, via
from tahlib.tech import rule, snap

RISER = 0.32             # met1 riser under a via1 landing
RAIL = 0.32              # met2 gate rail, as tall as a via1 landing
RAIL_LIFT = 0.40         # gate bar top to the rail's centre
TRACK_GAP = 0.30         # met3 drain tracks, met3.2


def gate_riser(canvas, device, y):
    """A met1 riser from the device's gate bar up to a via1 centred at height y."""
    bar = device.gate_bar
    canvas.box("met1", bar.cx - RISER / 2, bar.y0, bar.cx + RISER / 2, y + RISER / 2)
    via(canvas, "met1", "met2", bar.cx, y)
    return bar.cx


def rail_height(devices):
    """Centre of a met2 gate rail above every device's gate bar."""
    return snap(max(device.gate_bar.y1 for device in devices) + RAIL_LIFT)


def rail(canvas, x0, x1, y):
    return canvas.box("met2", x0, y - RAIL / 2, x1, y + RAIL / 2)


def track_span(units):
    """x range of tracks over a row, 0.2 um past the outer drain buses."""
    return snap(units[0].drain_bus.x0 - 0.2), snap(units[-1].drain_bus.x1 + 0.2)


def drain_track_centres(devices, count):
    """Centres of count met3 tracks that every device's drain bus can reach."""
    half = rule("via2_size") / 2 + rule("met2_via2_enclosure_end")
    track = rule("via2_size") + 2 * 0.10
    low = max(device.drain_bus.y0 for device in devices) + half
    return [snap(low + index * (track + TRACK_GAP)) for index in range(count)], track


def drain_track(canvas, devices, span, y, height):
    """A met3 track across span at height y, dropped onto each device's drain bus."""
    for device in devices:
        via(canvas, "met2", "met3", device.drain_bus.cx, y)
    return canvas.box("met3", span[0], y - height / 2, span[1], y + height / 2)


def tie_to_ring(canvas, device, ring, side, source=True):
    """Gate bar, and source bus unless tied already, of a dummy run sideways onto the ring's met1."""
    edge = ring.met1_outer.x0 if side == "left" else ring.met1_outer.x1
    for bar in (device.gate_bar, device.source_bus) if source else (device.gate_bar,):
        canvas.box("met1", edge, bar.y0, bar.x1 if side == "left" else bar.x0, bar.y1)


def outline(devices, shapes=()):
    return bound([device.bbox for device in devices] + list(shapes))
