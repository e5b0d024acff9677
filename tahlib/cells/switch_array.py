# ==============================================================================
# switch_array.py : rows of unit switches with dummy edge columns
# ==============================================================================
from tahlib.cells import unit_switch
from tahlib.cells.rowed import RAIL, RAIL_LIFT, gate_riser, outline, rail_height, tie_to_ring
from tahlib.devices import mos, ring_around
from tahlib.devices.mos import ROW_GAP as DEVICE_GAP, cover_implant, mos_row
from tahlib.devices.ring import CLEARANCE, TAP_WIDTH
from tahlib.draw import Canvas, Rect, via
from tahlib.tech import TechError, rule, snap

PARAMS = {
    "rows":       2,
    "columns":    4,      # active units in each row
    "gate_pitch": 0.92,   # CTRL pins along the bottom edge, two sky130hd met2 tracks (um)
}

ROW_GAP = 0.30            # device outline to the next row
RING_GAP = 0.60           # n-well ring to the moscap ring
SPINE = 0.80              # VREG spine width on met2
SPINE_GAP = 0.30          # outer ring to the spine
WIRE = 0.33               # met3 gate wire, the via2 landing
PIN = 0.50                # CTRL pin length at the bottom end of each wire
LIFT = 1.20               # bottom edge to the lowest switch outline, for the pins and the ring


def ports(p=None):
    p = dict(PARAMS, **(p or {}))
    count = p["rows"] * p["columns"]
    return [f"CTRL{index}" for index in range(count)] + ["VIN", "VREG", "VSS"]


PORTS = ports()


def _switch(canvas, unit, x, y, tie=False):
    return mos(canvas, "pfet", unit["switch_w"], unit["switch_l"], unit["switch_nf"], x, y, tie_drains=tie)


def draw(canvas, params=None, x=0.0, y=0.0):
    """Draw the array with the first gate wire's pin at the bottom left; returns the pin areas."""
    p = dict(PARAMS, **(params or {}))
    unit = unit_switch.PARAMS
    rows, columns, pitch = p["rows"], p["columns"], p["gate_pitch"]
    scratch = _switch(Canvas("scratch"), unit, 0.0, 0.0)
    if rows * pitch - scratch.diff.width < DEVICE_GAP:
        raise TechError(f"gate pitch {pitch} um leaves under {DEVICE_GAP} um between switches of a row")

    # switch rows, staggered by one gate pitch so that each wire passes between switches
    lift = snap(-scratch.bbox.y0 + LIFT)
    row_pitch = snap(scratch.bbox.height + ROW_GAP)
    switches, dummies, vreg_bars, vin_bars = [], [], [], []
    for row in range(rows):
        base = snap(y + lift + row * row_pitch)
        placed = []
        for column in range(-1, columns + 1):
            centre = x + (column * rows + row + 0.5) * pitch
            device = _switch(canvas, unit, snap(centre - scratch.diff.width / 2), base,
                             tie=column in (-1, columns))
            placed.append(device)
        cover_implant(canvas, placed)
        dummies.append((placed[0], placed[-1]))
        switches += [(row, column, device) for column, device in enumerate(placed[1:-1])]
        vin_bars.append(placed[0].source_bus.union(placed[-1].source_bus))
        drains = [device.drain_bus for device in placed[1:-1]]
        vreg_bars.append(Rect(drains[0].x0, snap(drains[0].cy - RAIL / 2), drains[-1].x1, snap(drains[0].cy + RAIL / 2)))
    block = outline([device for _, _, device in switches] + [d for pair in dummies for d in pair])
    well_ring = ring_around(canvas, "ntap", block)

    # gates to the bottom edge on met3, in pin order left to right
    wires = {}
    for row, column, device in switches:
        index = column * rows + row
        centre = device.gate_bar.cx
        via(canvas, "met1", "met2", centre, device.gate_bar.cy)
        via(canvas, "met2", "met3", centre, device.gate_bar.cy)
        wires[index] = canvas.box("met3", centre - WIRE / 2, y, centre + WIRE / 2, device.gate_bar.cy)

    # moscap rows above, with their own pitch
    cap_size = (unit["cap_w"], unit["cap_l"], unit["cap_nf"], True)
    shape = mos_row(Canvas("scratch"), "nfet", [cap_size] * (columns + 2))
    cap_pitch = snap(outline(shape).height + RAIL_LIFT + RAIL + ROW_GAP)
    margin = CLEARANCE + TAP_WIDTH + rule("implant_enclosure")
    cap_base = snap(well_ring.bbox.y1 + RING_GAP + margin - shape[0].bbox.y0)
    cap_x = snap(block.cx - outline(shape).cx)
    caps, cap_rows = [], []
    for row in range(rows):
        placed = mos_row(canvas, "nfet", [cap_size] * (columns + 2),
                         cap_x, snap(cap_base + row * cap_pitch))
        cap_rows.append(placed)
        caps += placed
    rails = []
    for placed in cap_rows:
        height = rail_height(placed)
        for device in placed[1:-1]:
            gate_riser(canvas, device, height)
        rails.append(Rect(snap(placed[1].gate_bar.cx - RAIL / 2), snap(height - RAIL / 2), placed[-2].gate_bar.cx,
                          snap(height + RAIL / 2)))
    cap_ring = ring_around(canvas, "ptap", outline(caps, rails))

    # VREG: row bars to a spine on the right, outside both rings
    spine_x = snap(max(well_ring.bbox.x1, cap_ring.bbox.x1) + SPINE_GAP)
    for bar in vreg_bars + rails:
        canvas.rect("met2", bar.union(Rect(bar.x0, bar.y0, spine_x, bar.y1)))
    spine = canvas.box("met2", spine_x, vreg_bars[0].y0, spine_x + SPINE, rails[-1].y1)

    # VIN and VSS: source bars and dummy gates onto the rings
    for bar in vin_bars:
        canvas.box("met1", well_ring.met1_outer.x0, bar.y0, well_ring.met1_outer.x1, bar.y1)
    for left, right in dummies:
        tie_to_ring(canvas, left, well_ring, "left", source=False)
        tie_to_ring(canvas, right, well_ring, "right", source=False)
    for placed in cap_rows:
        bus = placed[0].source_bus
        canvas.box("met1", cap_ring.met1_outer.x0, bus.y0, cap_ring.met1_outer.x1, bus.y1)
        tie_to_ring(canvas, placed[0], cap_ring, "left", source=False)
        tie_to_ring(canvas, placed[-1], cap_ring, "right", source=False)

    pins = {f"CTRL{index}": Rect(wire.x0, wire.y0, wire.x1, snap(wire.y0 + PIN)) for index, wire in wires.items()}
    pins.update(VIN=well_ring.bottom_met1(), VREG=spine, VSS=cap_ring.bottom_met1())
    return pins


def layout(params=None):
    p = dict(PARAMS, **(params or {}))
    canvas = Canvas("switch_array")
    pins = draw(canvas, p)
    for net in ports(p):
        metal = "met3" if net.startswith("CTRL") else "met2" if net == "VREG" else "met1"
        canvas.pin(metal, net, pins[net])
    return canvas
