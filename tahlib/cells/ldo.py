# ==============================================================================
# ldo.py : the regulator, its parts placed and wired
# ==============================================================================
import klayout.db as kdb

from tahlib import cells, tech
from tahlib.cells.decap_tile import WIDE_SPACE
from tahlib.cells.power_array import ports as array_ports
from tahlib.draw import Canvas, Rect, cut_array, via, via_stack
from tahlib.flow import ctrl, stream
from tahlib.tech import TechError, rule, snap

ROUTED = ctrl.ROOT / "build" / "flow" / "results" / "sky130hd" / "ldo_ctrl" / "base" / "6_final.def"
CONTROLLER = "ldo_ctrl"

PARAMS = {
    "routed":     str(ROUTED),
    "tile_gap":   0.385,  # tile to comparator, both tap rings on VSS
    "gap":        3.00,   # array to comparator, room for the VIN and VREG stacks
    "rail":       4.00,   # met5 VIN and VSS rails up the block's sides
    "edge":       1.00,   # rail to the block's edge
    "drops":      4,      # met4 VREG drops from the array to the tile
    "drop_w":     2.00,
    "track":      0.40,   # met3 tracks above the comparator
    "track_gap":  0.40,
}

STACK = 4.0               # height of the VSS stack from the met1 bar to the met5 rail

PORTS = ["VIN", "VSS", "VREF", "VREG", "CLK", "RST_N"]
LABELS = (tech.LAYERS["met1_pin"][1], tech.LAYERS["met1_lbl"][1])   # pin and label datatypes, stripped from parts


def default_params():
    return dict(PARAMS)


def ports(p=None):
    return list(PORTS)


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------
def _rect(box):
    return Rect(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))


def _strip(layout, cell):
    """Remove pin shapes and labels from a part, which the block labels itself."""
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in LABELS:
            cell.shapes(index).clear()


def _own_pins(canvas):
    """{label: DBox} of a primitive's pins, read from its pin layers."""
    found = {}
    layout, cell = canvas.layout, canvas.cell
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABELS[0]:
            continue
        texts = [(shape.text.string, shape.text_dpos) for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            for name, position in texts:
                if shape.dbbox().contains(position):
                    found[name] = shape.dbbox()
    return found


def _insert(canvas, layout, cell, trans):
    """Copy cell of another layout under the block, placed by trans."""
    target = canvas.layout.create_cell(cell.name)
    target.copy_tree(cell)
    canvas.cell.insert(kdb.DCellInstArray(target.cell_index(), trans))
    return target


def part(canvas, built, trans):
    """Place a built tahlib cell; returns its pins and outline in the block's coordinates."""
    built.merge()
    pins = {net: _rect(box.transformed(trans)) for net, box in _own_pins(built).items()}
    _strip(built.layout, built.cell)
    _insert(canvas, built.layout, built.cell, trans)
    return pins, _rect(built.cell.dbbox().transformed(trans))


def ring_top(built, pin):
    """Top of a tap ring's met1 along its left side, the pin being on the ring."""
    left = round(pin.left / tech.DBU)
    strip = kdb.Region(kdb.Box(left, -10 ** 9, left + round(rule("met1_width") / tech.DBU), 10 ** 9))
    for polygon in (built.region("met1") & strip).merged().each():
        box = polygon.bbox()
        if box.bottom <= round(pin.center().y / tech.DBU) <= box.top:
            return snap(box.top * tech.DBU)
    raise TechError(f"no met1 on the left end of the pin at {pin}")


def controller(canvas, layout, trans):
    """Place the streamed controller; returns its pins by net and its die area.

    Its boundary is removed, because the density rules divide by the block's."""
    top = layout.cell(CONTROLLER)
    found = {net: [_rect(box.transformed(trans)) for _, box in shapes]
             for net, shapes in stream.pins(layout, CONTROLLER).items()}
    die = _rect(stream.die(layout, CONTROLLER).transformed(trans))
    top.shapes(layout.find_layer(*stream.BOUNDARY)).clear()
    _strip(layout, top)
    _insert(canvas, layout, top, trans)
    return found, die


# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------
def vertical(canvas, metal, cx, y0, y1, width):
    return canvas.box(metal, snap(cx - width / 2), min(y0, y1), snap(cx + width / 2), max(y0, y1))


def horizontal(canvas, metal, cy, x0, x1, width):
    return canvas.box(metal, min(x0, x1), snap(cy - width / 2), max(x0, x1), snap(cy + width / 2))


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
def draw(canvas, p):
    """Place the parts and wire them; returns the block's pin areas."""
    tile_canvas, comp_canvas, array_canvas = (cells.build(name) for name in ("decap_tile", "comparator", "power_array"))
    tile_box, comp_box, array_box = (_rect(built.cell.dbbox()) for built in (tile_canvas, comp_canvas, array_canvas))
    comp_local, array_local = _own_pins(comp_canvas), _own_pins(array_canvas)
    routed = stream.stream(p["routed"], CONTROLLER)
    ctrl_box = _rect(stream.die(routed, CONTROLLER))
    ctrl_local = {net: [_rect(box) for _, box in shapes] for net, shapes in stream.pins(routed, CONTROLLER).items()}
    width = tile_box.width

    # floorplan: tile at the bottom, then the array (flipped, gate pins up) with the
    # comparator beside it, then tracks, then the controller with its pins facing down
    comp_y = snap(tile_box.y1 + p["tile_gap"] - comp_box.y0)
    array_top = snap(comp_y + comp_local["VIN"].center().y + array_local["VIN"].center().y)
    ctrl_x = snap((width - ctrl_box.width) / 2)
    array_x = snap(ctrl_x + ctrl_local["ctrl[0]"][0].cx - array_local["CTRL0"].center().x)
    array_right = snap(array_x + array_box.x1)
    array_left = snap(array_x + array_box.x0)
    comp_x = snap(array_right + p["gap"] - comp_box.x0)
    comp_top = snap(comp_y + comp_box.y1)
    pitch = p["track"] + p["track_gap"]
    tracks = [snap(comp_top + p["track_gap"] + p["track"] / 2 + index * pitch) for index in range(3)]
    ctrl_y = snap(tracks[-1] + p["track"] / 2 + p["track_gap"])

    tile, _ = part(canvas, tile_canvas, kdb.DTrans(0.0, 0.0))
    comp, comp_at = part(canvas, comp_canvas, kdb.DTrans(comp_x, comp_y))
    array, array_at = part(canvas, array_canvas, kdb.DTrans(kdb.DTrans.M0, array_x, array_top))
    pins, ctrl_at = controller(canvas, routed, kdb.DTrans(ctrl_x, ctrl_y))
    rail = Rect(snap(width - p["edge"] - p["rail"]), 0.0, snap(width - p["edge"]), 0.0)
    if comp_at.x1 + 1.0 > rail.x0 or ctrl_at.x0 < 0 or ctrl_at.x1 > width:
        raise TechError(f"the comparator (to {comp_at.x1} um) or the controller ({ctrl_at.x0} to {ctrl_at.x1} um) "
                        f"does not fit beside the VSS rail of a {width} um tile")

    # gate drives: straight met2 wires from the controller's pins down to the array's.
    # Each wire covers its whole pin, because the pin shapes are removed and the
    # flow's route may enter a pin anywhere along it.
    gates = [(name, f"ctrl[{name[4:]}]" if name.startswith("CTRL") else f"dir_n[{name[5:]}]")
             for name in array_ports()[:-3]]
    for name, net in gates:
        target, source = array[name], pins[net][0]
        if abs(target.cx - source.cx) > 1e-6:
            raise TechError(f"{net} at x = {source.cx} um does not face {name} at x = {target.cx} um")
        via(canvas, "met2", "met3", target.cx, target.cy)
        vertical(canvas, "met2", target.cx, target.cy, source.y1, rule("met2_width"))

    # comparator output, clock and reset on met3 tracks above the comparator
    out = comp["OUT"]
    cmp, clk, rst = (pins[net][0] for net in ("cmp", "clk", "rst_n"))
    wire = rule("met2_width")
    for source, track in ((cmp, tracks[0]), (clk, tracks[1]), (rst, tracks[2])):
        vertical(canvas, "met2", source.cx, source.y1, track, wire)
        via(canvas, "met2", "met3", source.cx, track)
    horizontal(canvas, "met3", tracks[0], cmp.cx, out.cx, p["track"])
    via(canvas, "met2", "met3", out.cx, tracks[0])
    vertical(canvas, "met2", out.cx, out.cy, tracks[0], wire)
    clock = horizontal(canvas, "met3", tracks[1], clk.cx, width, p["track"])
    reset = horizontal(canvas, "met3", tracks[2], rst.cx, width, p["track"])

    # clock down the gap between the array and the comparator, into the comparator's clock line
    gap_x = snap((array_right + comp_at.x0) / 2)
    stub_y = snap(comp["CLK"].y1 - 0.3)
    via(canvas, "met2", "met3", gap_x, tracks[1])
    vertical(canvas, "met2", gap_x, tracks[1], stub_y, wire)
    via(canvas, "met2", "met3", gap_x, stub_y)
    horizontal(canvas, "met3", stub_y, gap_x, comp["CLK"].x1, p["track"])

    # VIN: array strap out to the comparator's VIN row and to the rail on the left
    strap = array["VIN"]
    stack = Rect(snap(array_right + 0.4), snap(comp["VIN"].cy - 0.7), snap(comp_at.x0 - 0.4), snap(comp["VIN"].cy + 0.7))
    if stack.y0 < strap.y0 or stack.y1 > strap.y1 or stack.y1 + rule("met3_space") > stub_y - 0.2:
        raise TechError("the comparator's VIN row does not fit the array's VIN strap below the clock stub")
    canvas.rect("met1", stack)
    via_stack(canvas, "met1", "met4", stack)
    canvas.box("met1", stack.x1 - 0.1, comp["VIN"].y0, comp["VIN"].x0 + 0.3, comp["VIN"].y1)
    canvas.box("met4", array_right - 0.1, strap.y0, stack.x1, strap.y1)
    rail_vin = Rect(p["edge"], strap.y0, snap(p["edge"] + p["rail"]), strap.y1)
    canvas.box("met4", rail_vin.x0, strap.y0, array_left + 0.1, strap.y1)
    via_stack(canvas, "met4", "met5", Rect(rail_vin.x0, strap.y0, rail_vin.x1, strap.y1))
    vdd = pins["VDD"][0]
    vin = canvas.box("met5", rail_vin.x0, strap.y0, rail_vin.x1, vdd.y1)
    canvas.box("met5", rail_vin.x0, vdd.y0, vdd.x0 + 0.1, vdd.y1)

    # VREG sensed at the array's strap, down to the comparator's INP
    sense = array["VREG"]
    stack = Rect(snap(array_right + 0.4), snap(sense.y0 + 0.1), snap(comp_at.x0 - 0.4), snap(sense.y1 - 0.1))
    canvas.box("met4", array_right - 0.1, sense.y0, stack.x1, sense.y1)
    canvas.rect("met2", stack)
    via_stack(canvas, "met2", "met4", stack)
    inp = comp["INP"]
    canvas.box("met2", stack.x0, inp.y0, snap(stack.x0 + 0.5), stack.y1)
    canvas.box("met2", stack.x0, inp.y0, inp.x0 + 0.3, inp.y1)

    # VREF from the comparator's INN to the right edge
    inn = comp["INN"]
    vref = canvas.box("met2", inn.x1 - 0.1, inn.y0, width, inn.y1)

    # VSS: met1 bar over the tile's top ring to the comparator's and array's rings,
    # and a stack up to the met5 rail on the right, which the tile's top plates
    # join on met4.  via4 is kept off the MiM units, where Magic's DRC reported
    # false MiM contact widths under it.
    bar_y0 = snap(tile["GATE"].y1 + WIDE_SPACE)
    ring_x0 = snap(array_x + array_local["VSS"].left)
    bar_y1 = comp["VSS"].y1
    canvas.box("met1", ring_x0, bar_y0, rail.x1, bar_y1)
    canvas.box("met1", ring_x0, bar_y1, ring_x0 + 1.0, snap(array_top - ring_top(array_canvas, array_local["VSS"]) + 0.2))
    stack = canvas.box("met1", rail.x0, bar_y0, rail.x1, snap(bar_y0 + STACK))
    via_stack(canvas, "met1", "met5", stack)
    top = tile["TOP"]
    canvas.box("met4", rail.x0, snap(top.y1 - 1.0), min(rail.x1, top.x1), stack.y1)
    high = max(box.y1 for box in pins["VSS"])
    vss = canvas.box("met5", rail.x0, stack.y0, rail.x1, high)
    for stripe in pins["VSS"]:
        canvas.box("met5", stripe.x1 - 0.1, stripe.y0, rail.x1, stripe.y1)

    # VREG from the array's strap down met4 drops onto a met3 bar that joins the tile's
    # bottom plate and, through via2, its moscap gates
    bot, gate = tile["BOT"], tile["GATE"]
    bar = canvas.box("met3", snap(array_left + 4.0), bot.y0, snap(array_right - 4.0), snap(array_at.y0 - 0.4))
    cut_array(canvas, ("met2", "met3"), Rect(bar.x0, gate.y0, bar.x1, gate.y1).grow(-rule("met2_via2_enclosure_end"),
                                                                                 -rule("met2_via2_enclosure")))
    span = bar.width - p["drop_w"]
    drops = []
    for index in range(p["drops"]):
        x0 = snap(bar.x0 + span * index / (p["drops"] - 1))
        drop = canvas.box("met4", x0, snap(top.y1 + 0.9), snap(x0 + p["drop_w"]), sense.y1)
        via_stack(canvas, "met3", "met4", Rect(drop.x0, drop.y0, drop.x1, bar.y1))
        drops.append(drop)

    return {
        "VIN":   vin,
        "VSS":   vss,
        "VREF":  Rect(snap(width - 1.0), vref.y0, width, vref.y1),
        "VREG":  drops[0],
        "CLK":   Rect(snap(width - 1.0), clock.y0, width, clock.y1),
        "RST_N": Rect(snap(width - 1.0), reset.y0, width, reset.y1),
    }


def layout(params=None):
    p = dict(default_params(), **(params or {}))
    canvas = Canvas("ldo")
    pins = draw(canvas, p)
    for net in PORTS:
        metal = {"VIN": "met5", "VSS": "met5", "VREG": "met4", "VREF": "met2"}.get(net, "met3")
        canvas.pin(metal, net, pins[net])
    box = canvas.bbox()
    canvas.rect("prbndry", box)
    return canvas
