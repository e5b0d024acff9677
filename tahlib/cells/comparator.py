# ==============================================================================
# comparator.py : StrongARM comparator with a NAND set-reset latch
# ==============================================================================
from tahlib.cells import cc_pair, nand_latch
from tahlib.cells.rowed import RISER, outline
from tahlib.devices import mos, ring_around, strap_down
from tahlib.devices.mos import cover_implant
from tahlib.devices.ring import CLEARANCE, MET1_WIDTH, TAP_WIDTH
from tahlib.draw import Canvas, Rect, via
from tahlib.tech import TechError, rule, snap

PARAMS = {
    # input pair, drawn by cc_pair (side A on INP)
    "pair_w_a":    3.0,
    "pair_w_b":    3.0,
    "pair_l":      0.5,
    "pair_nf":     2,

    # clocked tail
    "tail_w":      2.0,
    "tail_l":      0.2,
    "tail_nf":     2,

    # cross-coupled latch
    "latch_n_w":   3.0,
    "latch_n_l":   0.18,
    "latch_n_nf":  2,
    "latch_p_w":   3.0,
    "latch_p_l":   0.18,
    "latch_p_nf":  2,

    # reset switches on both outputs and both pair drains
    "reset_w":     0.5,
    "reset_l":     0.15,
    "reset_nf":    2,

    # NAND set-reset latch and output inverters, sized in nand_latch.py
    **nand_latch.PARAMS,
}

PORTS = ["CLK", "INP", "INN", "OUT", "VIN", "VSS"]

WIRE2 = 0.30             # met2 wire
WIRE3 = 0.40             # met3 wire
WIRE4 = 0.40             # met4 wire
GAP = 0.60               # device to device in a row, across a wiring channel
ROW_SPACE = 0.80         # device outline to the next row inside a ring
RING_SPACE = 0.80        # one ring's outline to the next
BAR_REACH = 0.40         # gate bar run past its device for a via


def pair_params(p):
    return {"w_a": p["pair_w_a"], "w_b": p["pair_w_b"], "l": p["pair_l"], "nf": p["pair_nf"]}


def _check(p):
    for name in ("tail", "latch_n", "latch_p", "reset"):
        if p[f"{name}_nf"] % 2:
            raise TechError(f"{name}_nf must be even so that the device is its own mirror image, not {p[f'{name}_nf']}")


def _length(kind, w, l, nf):
    return mos(Canvas("scratch"), kind, w, l, nf).diff.width


def _centred(canvas, kind, w, l, nf, cx, y):
    return mos(canvas, kind, w, l, nf, snap(cx - _length(kind, w, l, nf) / 2), y)


def _stack(canvas, lower, upper, cx, cy):
    """Vias from one metal up to another, each level with its landing pads."""
    order = ("met1", "met2", "met3", "met4")
    for index in range(order.index(lower), order.index(upper)):
        via(canvas, order[index], order[index + 1], cx, cy)


def _pad(canvas, layer, cx, cy, side=0.50):
    """A landing large enough for the metal's least area where nothing else joins it."""
    return canvas.box(layer, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


def _spread(box, cx, half):
    """box widened to half either side of cx."""
    return Rect(min(box.x0, snap(cx - half)), box.y0, max(box.x1, snap(cx + half)), box.y1)


def _vertical(canvas, layer, width, cx, y0, y1):
    return canvas.box(layer, cx - width / 2, y0, cx + width / 2, y1)


def _horizontal(canvas, layer, width, cy, x0, x1):
    return canvas.box(layer, x0, cy - width / 2, x1, cy + width / 2)


def draw(canvas, params=None, x=0.0, y=0.0):
    """Draw the comparator with the input pair's axis at x and the tail's diffusion at y; returns the pin areas."""
    p = dict(PARAMS, **(params or {}))
    _check(p)
    side = {"L": -1, "R": 1}

    # tail, centred under the pair
    tail = _centred(canvas, "nfet", p["tail_w"], p["tail_l"], p["tail_nf"], x, y)

    # input pair with its axis at x
    scratch, _ = cc_pair.draw_units(Canvas("scratch"), pair_params(p))
    offset = snap(x - (scratch[1].bbox.x0 + scratch[-2].bbox.x1) / 2)
    pair_y = snap(tail.bbox.y1 + ROW_SPACE - scratch[0].bbox.y0)
    pair, pins = cc_pair.draw_units(canvas, pair_params(p), offset, pair_y)

    # cross-coupled NMOS, under their PMOS, sources on the pair's drains
    length_n = _length("nfet", p["latch_n_w"], p["latch_n_l"], p["latch_n_nf"])
    length_p = _length("pfet", p["latch_p_w"], p["latch_p_l"], p["latch_p_nf"])
    length_r = _length("pfet", p["reset_w"], p["reset_l"], p["reset_nf"])
    inner = 0.5                                             # axis to the inner reset switch
    reset_in = snap(inner + length_r / 2)                   # centre of the pair-drain reset
    latch = snap(inner + length_r + GAP + max(length_n, length_p) / 2)
    reset_out = snap(latch + max(length_n, length_p) / 2 + GAP + length_r / 2)
    latch_y = snap(max(pins["GA"].y1, pins["GB"].y1) + ROW_SPACE + 0.5)
    nmos = {key: _centred(canvas, "nfet", p["latch_n_w"], p["latch_n_l"], p["latch_n_nf"], x + sign * latch, latch_y)
            for key, sign in side.items()}
    cover_implant(canvas, list(nmos.values()))

    # Every ring shares one width with the latch block's rings, so that the
    # supply straps between them run straight up their sides.
    block = nand_latch.draw(Canvas("scratch"), p)
    reach = CLEARANCE + TAP_WIDTH / 2                       # device outline to the ring's centreline
    ring_x = snap((block["well"].width - MET1_WIDTH) / 2)
    lower_box = outline([tail] + pair + list(nmos.values()), [pins["GA"], pins["GB"]])
    ring_x = max(ring_x, snap(max(x - lower_box.x0, lower_box.x1 - x) + reach))
    lower = ring_around(canvas, "ptap", _spread(lower_box, x, ring_x - reach))
    strap_down(canvas, tail.source_bus, lower)
    cc_pair.tie_dummies(canvas, pair, lower)

    # PMOS row: pair-drain reset, latch, output reset on each side
    row_y = snap(lower.bbox.y1 + RING_SPACE + CLEARANCE + TAP_WIDTH + rule("tap_nwell_enclosure") - min(
        _centred(Canvas("scratch"), "pfet", p["latch_p_w"], p["latch_p_l"], p["latch_p_nf"], 0, 0).bbox.y0,
        _centred(Canvas("scratch"), "pfet", p["reset_w"], p["reset_l"], p["reset_nf"], 0, 0).bbox.y0))
    pmos, reset_drain, reset_node = {}, {}, {}
    for key, sign in side.items():
        pmos[key] = _centred(canvas, "pfet", p["latch_p_w"], p["latch_p_l"], p["latch_p_nf"], x + sign * latch, row_y)
        reset_drain[key] = _centred(canvas, "pfet", p["reset_w"], p["reset_l"], p["reset_nf"], x + sign * reset_in, row_y)
        reset_node[key] = _centred(canvas, "pfet", p["reset_w"], p["reset_l"], p["reset_nf"], x + sign * reset_out, row_y)
    row = list(pmos.values()) + list(reset_drain.values()) + list(reset_node.values())
    cover_implant(canvas, row)
    row_box = outline(row)
    if max(x - row_box.x0, row_box.x1 - x) + reach > ring_x:
        raise TechError("the PMOS row is wider than the input pair's ring")
    upper = ring_around(canvas, "ntap", _spread(row_box, x, ring_x - reach))
    for device in row:
        strap_down(canvas, device.source_bus, upper)

    # pair drains up on met4 to the latch sources and their reset switches
    drains = {"L": pins["DA"], "R": pins["DB"]}
    for key, sign in side.items():
        column = snap(x + sign * reset_in)
        bus = nmos[key].source_bus
        canvas.box("met1", min(bus.x0, column), bus.y0, max(bus.x1, column), bus.y1)
        _stack(canvas, "met1", "met4", column, bus.cy)
        _pad(canvas, "met3", column, bus.cy)
        via(canvas, "met3", "met4", column, drains[key].cy)
        target = reset_drain[key].drain_bus
        _stack(canvas, "met2", "met4", column, target.cy)
        _pad(canvas, "met3", column, target.cy)
        _vertical(canvas, "met4", WIRE4, column, drains[key].cy, target.cy)

    # latch outputs: NMOS drain to PMOS drain on met2, output reset alongside
    outputs = {}
    for key in side:
        bus_n, bus_p = nmos[key].drain_bus, pmos[key].drain_bus
        outputs[key] = canvas.box("met2", bus_p.x0, bus_n.y0, bus_p.x1, bus_p.y1)
        reset = reset_node[key].drain_bus
        canvas.box("met2", min(reset.cx, bus_p.cx), reset.y0, max(reset.cx, bus_p.cx), reset.y1)

    # cross-coupled gates: a riser on the inner end of each bar, joined to the other side on met3
    gates = {}
    for key, sign in side.items():
        column = snap(x + sign * (latch - max(length_n, length_p) / 2 - BAR_REACH / 2))
        for device in (nmos[key], pmos[key]):
            bar = device.gate_bar
            canvas.box("met1", min(bar.x0, column - RISER / 2), bar.y0, max(bar.x1, column + RISER / 2), bar.y1)
            via(canvas, "met1", "met2", column, bar.cy)
        gates[key] = _vertical(canvas, "met2", WIRE2, column, nmos[key].gate_bar.cy, pmos[key].gate_bar.cy)
    base = snap(max(device.gate_bar.y1 for device in nmos.values()) + 0.5)
    levels = {"L": base, "R": snap(base + WIRE3 + 0.4)}
    landing = min(reset_drain[key].drain_bus.cy for key in side) - 0.25
    if levels["R"] + WIRE3 / 2 + rule("met3_space") > landing:
        raise TechError("no room for the cross-coupling wires between the latch rows")
    for key, other in (("L", "R"), ("R", "L")):
        level = levels[key]
        via(canvas, "met2", "met3", outputs[key].cx, level)
        via(canvas, "met2", "met3", gates[other].cx, level)
        _horizontal(canvas, "met3", WIRE3, level, min(outputs[key].cx, gates[other].cx),
                    max(outputs[key].cx, gates[other].cx))

    # clock: reset gates on one met3 bar, the tail from the left
    clock_y = snap(max(device.gate_bar.y1 for device in list(reset_drain.values()) + list(reset_node.values())) + 0.5)
    bridge = [reset_drain["L"].gate_bar, reset_drain["R"].gate_bar]
    canvas.box("met1", bridge[0].x0, bridge[0].y0, bridge[1].x1, bridge[0].y1)
    _stack(canvas, "met1", "met3", x, bridge[0].cy)
    _vertical(canvas, "met3", WIRE3, x, bridge[0].cy, clock_y)
    for key in side:
        bar = reset_node[key].gate_bar
        _stack(canvas, "met1", "met3", bar.cx, bar.cy)
        _vertical(canvas, "met3", WIRE3, bar.cx, bar.cy, clock_y)
    clock_x = snap(lower.met1_inner.x0 + 0.6)
    _horizontal(canvas, "met3", WIRE3, clock_y, clock_x - WIRE3 / 2,
                reset_node["R"].gate_bar.cx + WIRE3 / 2)
    bar = tail.gate_bar
    tap = snap(bar.x0 - BAR_REACH)
    canvas.box("met1", tap - RISER / 2, bar.y0, bar.x1, bar.y1)
    via(canvas, "met1", "met2", tap, bar.cy)
    _horizontal(canvas, "met2", WIRE2, bar.cy, clock_x, tap)
    via(canvas, "met2", "met3", clock_x, bar.cy)
    clock = _vertical(canvas, "met3", WIRE3, clock_x, bar.cy, clock_y)

    # Tail drain to the common source through the cut alone, since a via1
    # landing is taller than the source bar and would notch it.
    source = pins["S"]
    half = rule("via_size") / 2
    canvas.box("met2", tail.drain_bus.x0, tail.drain_bus.y0, tail.drain_bus.x1, source.cy + half + rule("met2_via_enclosure_end"))
    canvas.box("via", tail.drain_bus.cx - half, source.cy - half, tail.drain_bus.cx + half, source.cy + half)

    # inputs out through the ring sides
    inp = canvas.box("met2", lower.bbox.x0, pins["GA"].y0, pins["GA"].x1, pins["GA"].y1)
    inn = canvas.box("met2", pins["GB"].x0, pins["GB"].y0, lower.bbox.x1, pins["GB"].y1)

    # set-reset latch above, its inputs reached on met3 jogs
    width = block["bbox"].width
    logic = nand_latch.draw(canvas, p, snap(x - width / 2), snap(upper.bbox.y1 + RING_SPACE))
    jog = snap(logic["bbox"].y0 - RING_SPACE / 2)
    for key, pin in (("L", logic["SN"]), ("R", logic["RN"])):
        output = outputs[key]
        canvas.box("met2", output.x0, output.y1, output.x1, jog)
        via(canvas, "met2", "met3", output.cx, jog)
        via(canvas, "met2", "met3", pin.cx, jog)
        _horizontal(canvas, "met3", WIRE3, jog, min(output.cx, pin.cx), max(output.cx, pin.cx))
        canvas.box("met2", pin.x0, jog, pin.x1, pin.y1)

    # supply straps up the ring sides, VIN on the left and VSS on the right
    for sign, ring, target in ((-1, upper, logic["well"]), (1, lower, logic["substrate"])):
        column = snap(x + sign * ring_x)
        side_x = snap(target.x0 + MET1_WIDTH / 2) if sign < 0 else snap(target.x1 - MET1_WIDTH / 2)
        start = snap(ring.met1_outer.y1 - MET1_WIDTH / 2)
        end = snap(target.y0 + MET1_WIDTH / 2)
        via(canvas, "met1", "met2", column, start)
        via(canvas, "met1", "met2", side_x, end)
        canvas.box("met2", min(column, side_x) - WIRE2 / 2, start, max(column, side_x) + WIRE2 / 2, end)

    return {
        "CLK": clock, "INP": inp, "INN": inn, "OUT": logic["OUT"],
        "VIN": upper.bottom_met1(), "VSS": lower.bottom_met1(),
    }


def layout(params=None):
    canvas = Canvas("comparator")
    pins = draw(canvas, params)
    for net, metal in (("CLK", "met3"), ("INP", "met2"), ("INN", "met2"), ("OUT", "met2"), ("VIN", "met1"),
                       ("VSS", "met1")):
        canvas.pin(metal, net, pins[net])
    return canvas
