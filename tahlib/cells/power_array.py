# ==============================================================================
# power_array.py : the regulator's switch array with its bleed
# ==============================================================================
from tahlib.cells import choice, switch_array
from tahlib.devices import xres
from tahlib.devices.res import bar_length
from tahlib.draw import Canvas, via
from tahlib.flow import ctrl
from tahlib.tech import DEVICES, TechError, rule, snap, snap_up

ROWS = 2                  # switch rows, the fewest that the 0.92 um gate pitch allows
BLEED_PITCH = 1.00        # bar to bar of a bleed of several bars in series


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
    return array.pins


def layout(params=None):
    p = default_params() if params is None else dict(params)
    canvas = Canvas("power_array")
    pins = draw(canvas, p)
    for net in ports(p):
        metal = "met1" if net in ("VIN", "VSS") else "met2" if net == "VREG" else "met3"
        canvas.pin(metal, net, pins[net])
    return canvas
