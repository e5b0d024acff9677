# ==============================================================================
# power_array.py : the regulator's switch array with its bleed
# ==============================================================================
from tahlib.cells import choice, switch_array
from tahlib.devices import xres
from tahlib.devices.res import bar_length
from tahlib.draw import Canvas, Rect, via, via_stack
from tahlib.flow import ctrl
from tahlib.tech import DEVICES, TechError, rule, snap, snap_up

ROWS = 2                  # switch rows, the fewest that the 0.92 um gate pitch allows
BLEED_PITCH = 1.00        # bar to bar of a bleed of several bars in series
CONTACTS = (2, 1)         # diffusion contact columns and wing rows of each switch region
DEVICE_GAP = 0.27         # diffusion to diffusion in a row (difftap.3), the gate npc ends inside
TIE = 0.17                # met1 VIN tie between rows, in the gap between gate bars
LINK = 0.20               # met2 VREG link between rows
CUTS = 2                  # cuts side by side in each strap via
LANDING = max(rule("met3_via2_enclosure"), rule("met3_via3_enclosure"))   # met3 above and below the cuts


def default_params(path=choice.CHOICE, pins=choice.PINS, controller=ctrl.PARAMS):
    """The parameter table, read from the sizing study's choice once it agrees with the controller."""
    found = choice.checked(path, pins, controller)
    unit, cap, direct, bleed = found["unit"], found["unit_cap"], found["direct"], found["bleed"]
    return {
        "rows":        ROWS,
        "gate_pitch":  found["pitch"],
        "units":       found["n"],
        "switch_w":    unit["w"],
        "switch_l":    unit["l"],
        "switch_nf":   unit["nf"],
        "cap_w":       cap["w"],
        "cap_l":       cap["l"],
        "cap_nf":      cap["nf"],
        "direct":      direct["count"],
        "direct_w":    direct["w"],
        "direct_l":    direct["l"],
        "direct_nf":   direct["nf"],
        "bleed":       bleed["device"],
        "bleed_l":     bleed["l"],
        "bleed_count": bleed["count"],
    }


def ports(p=None):
    p = default_params() if p is None else p
    gates = [f"CTRL{index}" for index in range(p["units"])] + [f"DIR_N{index}" for index in range(p["direct"])]
    return gates + ["VIN", "VREG", "VSS"]


def bleed_gap():
    """Moscap ring tap to the first bleed bar: poly.9, and the two psdm edges apart by psd.2."""
    implants = rule("implant_space") + rule("psdm_res_enclosure") + rule("implant_enclosure")
    return snap_up(max(rule("res_diff_space"), implants))


def draw(canvas, p, x=0.0, y=0.0):
    """Draw the array with CTRL0's pin at the bottom left; returns the pin areas."""
    if p["bleed"] != DEVICES["xres"]:
        raise TechError(f"the bleed is drawn as {DEVICES['xres']} only, not {p['bleed']}")
    gates = ports(p)[:-3]
    array = switch_array.draw(canvas, {
        "rows":           p["rows"],
        "columns":        -(-len(gates) // p["rows"]),
        "gate_pitch":     p["gate_pitch"],
        "switch_w":       p["switch_w"],
        "switch_l":       p["switch_l"],
        "switch_nf":      p["switch_nf"],
        "cap_w":          p["cap_w"],
        "cap_l":          p["cap_l"],
        "cap_nf":         p["cap_nf"],
        "gates":          gates,
        "capless":        gates[p["units"]:],
        "capless_switch": (p["direct_w"], p["direct_l"], p["direct_nf"]),
        "contacts":       CONTACTS,
        "device_gap":     DEVICE_GAP,
    }, x, y)
    ring, spine = array.cap_ring, array.spine

    # bleed bars above the moscap ring
    # VREG takes the last bar's left head, which Magic lists first, so that the extracted
    # resistor keeps the schematic's terminal order.  The kit's model is not
    # symmetric in its terminals, and the swapped order gave 0.06% more current.
    length = bar_length(p["bleed_l"])
    left = max(ring.met1_outer.x0, snap(ring.met1_outer.x1 - length))
    bottom = snap(ring.outer.y1 + bleed_gap())
    bars = [xres(canvas, p["bleed_l"], left, snap(bottom + index * BLEED_PITCH)) for index in range(p["bleed_count"])]
    first = len(bars) % 2
    ground = bars[0].heads[first]
    canvas.box("met1", ground.x0, ring.met1_inner.y1, ground.x1, ground.y1)
    for index, (lower, upper) in enumerate(zip(bars, bars[1:])):
        side = (1 - first + index) % 2
        canvas.box("met1", lower.heads[side].x0, lower.heads[side].y0, lower.heads[side].x1, upper.heads[side].y1)

    # last bar's left head to the VREG spine on met2
    end = bars[-1].heads[0]
    pad = via(canvas, "met1", "met2", end.cx, end.cy)["met2"]
    canvas.box("met2", min(pad.x0, spine.x0), pad.y0, max(pad.x1, spine.x1), pad.y1)
    canvas.box("met2", spine.x0, spine.y0, spine.x1, pad.y1)

    pins = dict(array.pins)
    pins["VIN"], pins["VREG"] = straps(canvas, array)
    return pins


# ------------------------------------------------------------------------------
# VIN and VREG straps
# ------------------------------------------------------------------------------
def _cuts(canvas, cut, cx, cy):
    """CUTS cuts in a row centred on (cx, cy); returns their outline."""
    size, space = rule(cut + "_size"), rule(cut + "_space")
    left = snap(cx - (CUTS * size + (CUTS - 1) * space) / 2)
    boxes = [canvas.box(cut, left + index * (size + space), cy - size / 2, left + index * (size + space) + size,
                        cy + size / 2) for index in range(CUTS)]
    return Rect(boxes[0].x0, boxes[0].y0, boxes[-1].x1, boxes[-1].y1)


def _landing(canvas, cx, cy):
    """via2 and via3 over each other on a met3 landing; returns the cuts' outline and the met4 pad."""
    cuts = _cuts(canvas, "via2", cx, cy).union(_cuts(canvas, "via3", cx, cy))
    landing = cuts.grow(rule("met3_via3_enclosure_end"), LANDING)
    short = max(0.0, rule("met3_area") / landing.height - landing.width)
    canvas.rect("met3", landing.grow(snap_up(short / 2), 0))
    return cuts, canvas.rect("met4", cuts.grow(rule("met4_via3_enclosure")))


def straps(canvas, array):
    """Tie the rows together and to a met4 strap for each net; returns the two straps."""
    rows = array.rows

    # rows tied through the gaps between switches
    for lower, upper in zip(rows, rows[1:]):
        for left, right in zip(lower.devices, lower.devices[1:]):
            cx = snap((left.diff.x1 + right.diff.x0) / 2)
            canvas.box("met1", cx - TIE / 2, lower.source_bar.y1, cx + TIE / 2, upper.source_bar.y0)
            rails = (lower.drain_rail, upper.drain_rail)
            if all(rail.x0 <= cx - LINK / 2 and cx + LINK / 2 <= rail.x1 for rail in rails):
                canvas.box("met2", cx - LINK / 2, lower.drain_rail.y1, cx + LINK / 2, upper.drain_rail.y0)

    # The top row takes the strap vias between its own gate wires, where the
    # wires of the row below end at their gate bars.  The VIN via rises on
    # met2 until its met3 landing clears the end of that wire.
    top, below = rows[-1], rows[-2]
    wire_end = max(device.gate_bar.cy for device in below.active) + snap_up(
        rule("via2_size") / 2 + rule("met3_via2_enclosure"))
    source, rail = top.source_bar, top.drain_rail
    vin_y = max(source.cy, snap_up(wire_end + rule("met3_space") + rule("via3_size") / 2 + LANDING))
    vin_pads, vreg_pads = [], []
    for device in below.active:
        cx = device.gate_bar.cx
        lower = _cuts(canvas, "via", cx, source.cy).grow(rule("met2_via_enclosure"), rule("met2_via_enclosure_end"))
        cuts, pad = _landing(canvas, cx, vin_y)
        vin_pads.append(pad)
        canvas.rect("met2", lower.union(cuts.grow(rule("met2_via2_enclosure"), rule("met2_via2_enclosure_end"))))
        if rail.x0 <= pad.x0 and pad.x1 <= rail.x1:
            vreg_pads.append(_landing(canvas, cx, rail.cy)[1])

    # met4 straps across the whole array, the VREG one onto the spine too
    box = canvas.bbox()
    ring = array.well_ring.bbox
    vin = canvas.box("met4", box.x0, ring.y0, box.x1, max(pad.y1 for pad in vin_pads))
    vreg = canvas.box("met4", box.x0, min(pad.y0 for pad in vreg_pads), box.x1, ring.y1)
    spine = array.spine
    via_stack(canvas, "met2", "met4", Rect(spine.x0, max(vreg.y0, spine.y0), spine.x1, min(vreg.y1, spine.y1)))
    return vin, vreg


def layout(params=None):
    p = default_params() if params is None else dict(params)
    canvas = Canvas("power_array")
    pins = draw(canvas, p)
    for net in ports(p):
        metal = "met4" if net in ("VIN", "VREG") else "met1" if net == "VSS" else "met3"
        canvas.pin(metal, net, pins[net])
    return canvas
