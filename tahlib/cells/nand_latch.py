# ==============================================================================
# nand_latch.py : comparator output latch, NAND set-reset pair
# ==============================================================================
from dataclasses import dataclass

import klayout.db as kdb

from tahlib import tech
from tahlib.devices import ring_around, strap_down
from tahlib.devices.mos import mos_row
from tahlib.devices.ring import CLEARANCE, TAP_WIDTH
from tahlib.draw import Canvas, Rect, bound, outline, via
from tahlib.tech import rule, snap

PARAMS = {
    "logic_n_w":   1.0,   # NAND NMOS width (um)
    "logic_p_w":   1.0,   # NAND PMOS width (um)
    "logic_l":     0.15,  # gate length of every device (um)
    "buffer_n_w":  1.0,   # output inverter NMOS width (um)
    "buffer_p_w":  2.0,   # output inverter PMOS width (um)
}

PORTS = ["SN", "RN", "OUT", "VIN", "VSS"]
METALS = {"SN": "met2", "RN": "met2", "OUT": "met2", "VIN": "met1", "VSS": "met1"}

GAP = 0.50                # diffusion to diffusion, room for a gate wire between drain wires
WIRE = 0.32               # met2 verticals, as wide as a via1 landing
PAD = 0.32                # via1 landing on a gate bar
RING_GAP = 0.60           # p-tap ring implant to the n-well
TRACK_PITCH = 0.66        # met3 cross-coupling tracks, a via2 landing and met3.2
JOG_DROP = 0.66           # met2 jogs below the lower track
PIN = 0.50                # pin length along a wire that leaves the block

# Columns of one side from the outer edge inwards.  Each column holds an NMOS
# below and a PMOS above, with the gate wire on its left and the drain wire on
# its right.  INPUT is the NAND pair driven by SD, FEEDBACK the pair driven by
# QB; their NMOS form the stack Q - FEEDBACK - M1 - INPUT - VSS.
FIRST, SECOND, INPUT, FEEDBACK, BUFFER = range(5)


@dataclass
class Side:
    canvas: Canvas
    nmos: list
    pmos: list
    gates: list               # x of each column's gate wire
    low: Rect                 # NMOS devices and wiring, ringed by the p-tap ring
    high: Rect                # PMOS devices and wiring, ringed by the n-well ring
    input_pin: Rect
    tracks: tuple             # y of the lower and upper met3 track


def _sizes(params, kind):
    w = {"nfet": (params["logic_n_w"], params["buffer_n_w"]),
         "pfet": (params["logic_p_w"], params["buffer_p_w"])}[kind]
    return [(w[0], params["logic_l"], 1, False)] * 4 + [(w[1], params["logic_l"], 1, False)]


def _gate_pad(canvas, device, x):
    """Via1 on the gate bar at x, flush with the bar's lower edge to clear the diffusion stripes."""
    y = snap(device.gate_bar.y0 + PAD / 2)
    return y, via(canvas, "met1", "met2", x, y)["met2"]


def _vertical(canvas, x, y0, y1):
    return canvas.box("met2", x - WIRE / 2, y0, x + WIRE / 2, y1)


# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------
def _side(params):
    """The SN side in its own coordinates, NMOS diffusions at y = 0."""
    canvas = Canvas("side")

    # NMOS row
    nmos = mos_row(canvas, "nfet", _sizes(params, "nfet"), 0.0, 0.0, gap=GAP)
    pitch = snap(nmos[1].diff.x0 - nmos[0].diff.x0)
    gates = [snap(device.drain_bus.cx - pitch / 2) for device in nmos]
    low_pads = [_gate_pad(canvas, device, x) for device, x in zip(nmos, gates)]

    # M1: input drain under the row to the feedback source
    lower, upper = nmos[INPUT], nmos[FEEDBACK]
    bus = upper.source_bus
    contact = via(canvas, "met1", "met2", snap(bus.x0 + PAD / 2), bus.cy)["met2"]
    middle = [canvas.box("met2", lower.drain_bus.x0, contact.y0, lower.drain_bus.x1, lower.drain_bus.y0),
              canvas.box("met2", lower.drain_bus.x0, contact.y0, contact.x1, contact.y1)]
    low = bound([device.bbox for device in nmos] + [pad for _, pad in low_pads] + middle)

    # n-well ring placed from the p-tap ring below it
    edge = rule("implant_enclosure")
    well_bottom = snap(low.y1 + CLEARANCE + TAP_WIDTH + edge + RING_GAP)
    row_bottom = snap(well_bottom + rule("tap_nwell_enclosure") + TAP_WIDTH + CLEARANCE)
    shape = outline(lambda scratch: mos_row(scratch, "pfet", _sizes(params, "pfet"), 0.0, 0.0, gap=GAP))
    pmos = mos_row(canvas, "pfet", _sizes(params, "pfet"), 0.0, snap(row_bottom - shape.y0), gap=GAP)
    high_pads = [_gate_pad(canvas, device, x) for device, x in zip(pmos, gates)]
    high = bound([device.bbox for device in pmos] + [pad for _, pad in high_pads])

    # channel levels between the rings
    centre = snap((low.y1 + high.y0) / 2)
    tracks = (centre, snap(centre + TRACK_PITCH))
    jog = snap(centre - JOG_DROP)

    # gate wires, SN from the bottom edge to the first column
    for (low_y, _), (high_y, _), x in zip(low_pads, high_pads, gates):
        _vertical(canvas, x, low_y, high_y)
    bottom = snap(low.y0 - CLEARANCE - TAP_WIDTH - edge)
    entry = _vertical(canvas, gates[FIRST], bottom, low_pads[FIRST][0])

    # drain wires, the INPUT PMOS only down to the tracks
    for column in (FIRST, SECOND, FEEDBACK, BUFFER):
        drain = nmos[column].drain_bus
        canvas.box("met2", drain.x0, drain.y0, drain.x1, pmos[column].drain_bus.y1)
    stub = pmos[INPUT].drain_bus
    canvas.box("met2", stub.x0, snap(tracks[0] - WIRE / 2), stub.x1, stub.y1)

    # SB, SD and Q onto the next gate
    for column in (FIRST, SECOND, FEEDBACK):
        drain = nmos[column].drain_bus
        canvas.box("met2", drain.x0, jog - WIRE / 2, gates[column + 1] + WIRE / 2, jog + WIRE / 2)

    pin = Rect(entry.x0, entry.y0, entry.x1, snap(entry.y0 + PIN))
    return Side(canvas=canvas, nmos=nmos, pmos=pmos, gates=gates, low=low, high=high,
                input_pin=pin, tracks=tracks)


# ------------------------------------------------------------------------------
# Whole block
# ------------------------------------------------------------------------------
def _stamp(target, source, trans):
    for name in tech.LAYERS:
        region = source.region(name)
        if not region.is_empty():
            target.cell.shapes(target.index(name)).insert(region.transformed(trans))


def _block(params):
    """The block in its own coordinates, SN side on the left; returns the canvas and pins."""
    side = _side(params)
    axis = snap(side.nmos[-1].diff.x1 + GAP / 2)

    def flip(rect):
        return Rect(snap(2 * axis - rect.x1), rect.y0, snap(2 * axis - rect.x0), rect.y1)

    def flip_x(x):
        return snap(2 * axis - x)

    # both sides, RN side mirrored
    block = Canvas("block")
    _stamp(block, side.canvas, kdb.Trans())
    _stamp(block, side.canvas, kdb.Trans(int(round(2 * axis / tech.DBU)), 0) * kdb.Trans.M90)
    for devices, implant in ((side.nmos, "nsdm"), (side.pmos, "psdm")):
        cover = bound(device.implant for device in devices)
        block.rect(implant, cover.union(flip(cover)))

    # rings and straps
    substrate = ring_around(block, "ptap", side.low.union(flip(side.low)))
    well = ring_around(block, "ntap", side.high.union(flip(side.high)))
    for device in side.nmos:
        if device is not side.nmos[FEEDBACK]:
            for bus in (device.source_bus, flip(device.source_bus)):
                strap_down(block, bus, substrate)
    for device in side.pmos:
        for bus in (device.source_bus, flip(device.source_bus)):
            strap_down(block, bus, well)

    # Q and QB cross over on met3 at two heights, Q on the lower
    drain = side.pmos[INPUT].drain_bus.cx
    feedback = side.nmos[FEEDBACK].drain_bus.cx
    gate = side.gates[FEEDBACK]
    for y, points in ((side.tracks[0], (drain, feedback, flip_x(gate))),
                      (side.tracks[1], (flip_x(drain), flip_x(feedback), gate))):
        pads = [via(block, "met2", "met3", x, y)["met3"] for x in points]
        block.rect("met3", bound(pads))

    # OUT to the top edge
    top = well.bbox.y1
    buffer = flip(side.pmos[BUFFER].drain_bus)
    out = block.box("met2", buffer.x0, buffer.y0, buffer.x1, top)

    pins = {
        "SN": side.input_pin,
        "RN": flip(side.input_pin),
        "OUT": Rect(out.x0, snap(top - PIN), out.x1, top),
        "VIN": Rect(well.met1_outer.x0, well.met1_inner.y1, well.met1_outer.x1, well.met1_outer.y1),
        "VSS": substrate.bottom_met1(),
        "well": well.met1_outer,
        "substrate": substrate.met1_outer,
    }
    return block, pins


def draw(canvas, params, x=0.0, y=0.0):
    """Draw the latch with its lower left corner at (x, y); returns the pin areas, the outer
    edges of both rings' met1 (well, substrate) and the bbox."""
    block, pins = _block(params)
    box = block.bbox()
    dx, dy = snap(x - box.x0), snap(y - box.y0)
    _stamp(canvas, block, kdb.Trans(int(round(dx / tech.DBU)), int(round(dy / tech.DBU))))
    placed = {name: rect.moved(dx, dy) for name, rect in pins.items()}
    placed["bbox"] = box.moved(dx, dy)
    return placed


def layout(params=None):
    canvas = Canvas("comparator_latch")
    pins = draw(canvas, dict(PARAMS, **(params or {})))
    for net in PORTS:
        canvas.pin(METALS[net], net, pins[net])
    return canvas
