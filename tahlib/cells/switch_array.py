# ==============================================================================
# switch_array.py : rows of unit switches with dummy edge columns
# ==============================================================================
from dataclasses import dataclass

from tahlib.cells import unit_switch
from tahlib.cells.rowed import RAIL, RAIL_LIFT, gate_riser, outline, rail_height, tie_to_ring
from tahlib.devices import mos, ring_around
from tahlib.devices.mos import ROW_GAP as DEVICE_GAP, cover_implant, mos_row
from tahlib.devices.ring import CLEARANCE, TAP_WIDTH, Ring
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


@dataclass
class Row:
    devices: list        # left to right, the dummies included
    active: list
    source_bar: Rect     # met1, ring to ring
    drain_rail: Rect     # met2, out to the spine


@dataclass
class Array:
    pins: dict
    well_ring: Ring
    cap_ring: Ring
    spine: Rect
    rows: list = None


def _switch(canvas, size, x, y, tie=False, contacts=(1, 0)):
    w, l, nf = size
    return mos(canvas, "pfet", w, l, nf, x, y, tie_drains=tie, contacts=contacts)


def draw(canvas, params=None, x=0.0, y=0.0):
    """Draw the array with the first gate wire's pin at the bottom left.

    The switches take their gate names from params["gates"] in pin order, and
    those named in params["capless"] get no moscap and the size
    params["capless_switch"].  Slots past the last gate are drawn as dummies.
    """
    p = dict(PARAMS, **(params or {}))
    unit = {key: p.get(key, value) for key, value in unit_switch.PARAMS.items()}
    rows, columns, pitch = p["rows"], p["columns"], p["gate_pitch"]
    gates = list(p.get("gates") or (f"CTRL{index}" for index in range(rows * columns)))
    capless = set(p.get("capless", ()))
    if not rows * (columns - 1) < len(gates) <= rows * columns:
        raise TechError(f"{len(gates)} gates leave a column of {rows} x {columns} units empty or do not fit")
    if capless - set(gates) or len(capless) >= len(gates):
        raise TechError("the switches without moscap must be some, not all, of the gates")
    unit_size = (unit["switch_w"], unit["switch_l"], unit["switch_nf"])
    bare_size = tuple(p.get("capless_switch", unit_size))
    contacts = tuple(p.get("contacts", (1, 0)))
    scratch = {size: _switch(Canvas("scratch"), size, 0.0, 0.0, contacts=contacts) for size in {unit_size, bare_size}}
    gap = p.get("device_gap", DEVICE_GAP)
    if rows * pitch - max(device.diff.width for device in scratch.values()) < gap:
        raise TechError(f"gate pitch {pitch} um leaves under {gap} um between switches of a row")

    # switch rows, staggered by one gate pitch so that each wire passes between switches
    lift = snap(max(-device.bbox.y0 for device in scratch.values()) + LIFT)
    row_pitch = snap(max(device.bbox.height for device in scratch.values()) + ROW_GAP)
    switches, dummies, vreg_bars, vin_bars, everything, rows_placed = [], [], [], [], [], []
    for row in range(rows):
        base = snap(y + lift + row * row_pitch)
        placed, active = [], []
        for column in range(-1, columns + 1):
            index = column * rows + row
            used = 0 <= column < columns and index < len(gates)
            size = bare_size if used and gates[index] in capless else unit_size
            centre = x + (column * rows + row + 0.5) * pitch
            device = _switch(canvas, size, snap(centre - scratch[size].diff.width / 2), base, tie=not used,
                             contacts=contacts)
            placed.append(device)
            if used:
                active.append((column, device))
        cover_implant(canvas, placed)
        everything += placed
        dummies.append((placed[0], placed[1 + len(active)]))
        switches += [(row, column, device) for column, device in active]
        rows_placed.append((placed, [device for _, device in active]))
        vin_bars.append(placed[0].source_bus.union(placed[-1].source_bus))
        drains = [device.drain_bus for _, device in active]
        # The bar runs at the lowest drain bus, since the gate via of a narrower
        # switch would otherwise sit under it.
        level = min(drain.cy for drain in drains)
        bar = Rect(drains[0].x0, snap(level - RAIL / 2), drains[-1].x1, snap(level + RAIL / 2))
        for drain in drains:
            canvas.rect("met2", Rect(drain.x0, min(drain.y0, bar.y0), drain.x1, max(drain.y1, bar.y1)))
        vreg_bars.append(bar)
    block = outline(everything)
    well_ring = ring_around(canvas, "ntap", block)

    # gates to the bottom edge on met3, in pin order left to right
    wires = {}
    for row, column, device in switches:
        index = column * rows + row
        centre = device.gate_bar.cx
        via(canvas, "met1", "met2", centre, device.gate_bar.cy)
        via(canvas, "met2", "met3", centre, device.gate_bar.cy)
        wires[index] = canvas.box("met3", centre - WIRE / 2, y, centre + WIRE / 2, device.gate_bar.cy)

    # moscap rows above, with their own pitch, spare slots at the right end as dummies
    cap_size = (unit["cap_w"], unit["cap_l"], unit["cap_nf"], True)
    shape = mos_row(Canvas("scratch"), "nfet", [cap_size] * (columns + 2))
    cap_pitch = snap(outline(shape).height + RAIL_LIFT + RAIL + ROW_GAP)
    margin = CLEARANCE + TAP_WIDTH + rule("implant_enclosure")
    cap_base = snap(well_ring.bbox.y1 + RING_GAP + margin - shape[0].bbox.y0)
    cap_x = snap(block.cx - outline(shape).cx)
    cap_count = len(gates) - len(capless)
    caps, cap_rows = [], []
    for row in range(-(-cap_count // columns)):
        placed = mos_row(canvas, "nfet", [cap_size] * (columns + 2),
                         cap_x, snap(cap_base + row * cap_pitch))
        cap_rows.append((placed, min(columns, cap_count - row * columns)))
        caps += placed
    rails = []
    for placed, count in cap_rows:
        height = rail_height(placed)
        for device in placed[1:1 + count]:
            gate_riser(canvas, device, height)
        rails.append(Rect(snap(placed[1].gate_bar.cx - RAIL / 2), snap(height - RAIL / 2), placed[count].gate_bar.cx,
                          snap(height + RAIL / 2)))
    cap_ring = ring_around(canvas, "ptap", outline(caps, rails))

    # VREG: row bars to a spine on the right, outside both rings
    spine_x = snap(max(well_ring.bbox.x1, cap_ring.bbox.x1) + SPINE_GAP)
    drawn = [canvas.rect("met2", bar.union(Rect(bar.x0, bar.y0, spine_x, bar.y1))) for bar in vreg_bars + rails]
    spine = canvas.box("met2", spine_x, vreg_bars[0].y0, spine_x + SPINE, rails[-1].y1)

    # VIN and VSS: source bars and dummy gates onto the rings
    sources = [canvas.box("met1", well_ring.met1_outer.x0, bar.y0, well_ring.met1_outer.x1, bar.y1) for bar in vin_bars]
    for left, right in dummies:
        tie_to_ring(canvas, left, well_ring, "left", source=False)
        tie_to_ring(canvas, right, well_ring, "right", source=False)
    for placed, count in cap_rows:
        bus = placed[0].source_bus
        canvas.box("met1", cap_ring.met1_outer.x0, bus.y0, cap_ring.met1_outer.x1, bus.y1)
        tie_to_ring(canvas, placed[0], cap_ring, "left", source=False)
        tie_to_ring(canvas, placed[1 + count], cap_ring, "right", source=False)

    pins = {gates[index]: Rect(wire.x0, wire.y0, wire.x1, snap(wire.y0 + PIN)) for index, wire in wires.items()}
    pins.update(VIN=well_ring.bottom_met1(), VREG=spine, VSS=cap_ring.bottom_met1())
    rows_drawn = [Row(placed, active, source, rail)
                  for (placed, active), source, rail in zip(rows_placed, sources, drawn)]
    return Array(pins=pins, well_ring=well_ring, cap_ring=cap_ring, spine=spine, rows=rows_drawn)


def layout(params=None):
    p = dict(PARAMS, **(params or {}))
    canvas = Canvas("switch_array")
    pins = draw(canvas, p).pins
    for net in ports(p):
        metal = "met3" if net.startswith("CTRL") else "met2" if net == "VREG" else "met1"
        canvas.pin(metal, net, pins[net])
    return canvas
