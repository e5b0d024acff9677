# ==============================================================================
# test_ldo.py : the regulator's layout, ports and wiring
# ==============================================================================
import collections
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import klayout.db as kdb
import pytest

from tahlib.cells import ldo
from tahlib.cells.power_array import ports as array_ports
from tahlib.draw import Canvas
from tahlib.flow import stream
from tahlib.tech import TechError

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds" / "ldo.gds"
ARRAY = ROOT / "build" / "gds" / "power_array.gds"
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "ldo_ctrl" / "base" / "6_final.def"
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/nokit"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds",
                       "sky130_fd_sc_hd.gds")
KIT_PREFIX = "sky130_fd_sc_hd__"
PIN, LABEL = 16, 5
PITCH = 0.92              # gate pitch of the array and the controller's pins

# port, metal layer number, side of the block
PORTS = {
    "VIN":   (72, "left"),
    "VSS":   (72, "right"),
    "VREF":  (69, "edge"),
    "VREG":  (71, None),
    "CLK":   (70, "edge"),
    "RST_N": (70, "edge"),
}
MET1, VIA, MET2, VIA2, MET3, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (89, 44)


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell):
    """(layer, datatype, string) of every text in a cell, its subcells left out."""
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found += [(info.layer, info.datatype, shape.text.string) for shape in cell.shapes(index).each()
                  if shape.is_text()]
    return collections.Counter(found)


def instance(layout, name):
    found = [inst for inst in layout.top_cell().each_inst() if inst.cell.name == name]
    assert len(found) == 1, name
    return found[0].dcplx_trans


@pytest.fixture(scope="module")
def built():
    return read(BUILT)


@pytest.fixture(scope="module")
def width(built):
    return built.top_cell().dbbox().width()


@pytest.fixture(scope="module")
def routed():
    return stream.stream(ROUTED, ldo.CONTROLLER)


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
def test_top_cell(built):
    assert [cell.name for cell in built.top_cells()] == ["ldo"]
    assert {built.cell(index).name for index in built.top_cell().each_child_cell()} == {
        "decap_tile", "comparator", "power_array", "ldo_ctrl"}


def test_ports_labelled_on_their_metals(built):
    labels = [(layer, text) for layer, datatype, text in texts(built, built.top_cell()).elements()
              if datatype == LABEL]
    assert sorted(labels) == sorted((layer, net) for net, (layer, _) in PORTS.items())


@pytest.mark.parametrize("net", PORTS)
def test_label_inside_pin_on_metal(built, width, net):
    top = built.top_cell()
    layer, side = PORTS[net]
    label = built.find_layer(layer, LABEL)
    positions = [kdb.DPoint(shape.text_dpos) for shape in top.shapes(label).each()
                 if shape.is_text() and shape.text.string == net]
    assert len(positions) == 1
    pins = [shape.dbbox() for shape in top.shapes(built.find_layer(layer, PIN)).each()
            if not shape.is_text() and shape.dbbox().contains(positions[0])]
    assert len(pins) == 1
    pin = pins[0]

    metal = flat(built, top, (layer, 20))
    assert (kdb.Region(pin.to_itype(built.dbu)) - metal).is_empty()
    if side == "left":
        assert pin.right < width / 2
    elif side == "right":
        assert pin.left > width / 2
    elif side == "edge":
        assert pin.right == width


def test_no_part_label_below_top(built):
    """The parts' labels are stripped, and kit cells keep the kit's own labels."""
    kit = read(KIT_GDS)
    top = built.top_cell()
    for cell in built.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        if cell.name.startswith(KIT_PREFIX):
            assert texts(built, cell) == texts(kit, kit.cell(cell.name)), cell.name
            continue
        assert not texts(built, cell), cell.name
        for index in built.layer_indexes():
            if built.get_info(index).datatype in (PIN, LABEL):
                assert cell.shapes(index).is_empty(), f"{cell.name} {built.get_info(index)}"


# ------------------------------------------------------------------------------
# Outline
# ------------------------------------------------------------------------------
def test_area_within_limit(built):
    limits = tomllib.loads((ROOT / "signoff" / "ldo.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "area")
    box = built.top_cell().dbbox()
    assert box.left == box.bottom == 0
    assert box.width() * box.height() < row["max"]


def test_boundary_is_bounding_box(built):
    top = built.top_cell()
    boundary = built.find_layer(*stream.BOUNDARY)
    shapes = [shape.dbbox() for shape in top.shapes(boundary).each()]
    drawn = kdb.DBox()
    for index in built.layer_indexes():
        if index != boundary:
            drawn += top.dbbox(index)
    assert shapes == [drawn] == [top.dbbox()]
    assert all(built.cell(child).shapes(boundary).is_empty() for child in top.each_child_cell())


def test_controller_within_width(built, routed, width):
    trans = instance(built, ldo.CONTROLLER)
    die = stream.die(routed, ldo.CONTROLLER).transformed(trans)
    drawn = built.cell(ldo.CONTROLLER).dbbox().transformed(trans)
    assert 0 <= die.left <= drawn.left and drawn.right <= die.right <= width


def test_vss_rail_reaches_highest_stripe(built, routed):
    top = built.top_cell()
    trans = instance(built, ldo.CONTROLLER)
    stripes = [box.transformed(trans) for _, box in stream.pins(routed, ldo.CONTROLLER)["VSS"]]
    assert len({box.top for box in stripes}) == len(stripes) > 1
    pin = next(shape.dbbox() for shape in top.shapes(built.find_layer(72, PIN)).each() if not shape.is_text()
               and shape.dbbox().left > top.dbbox().center().x)
    assert pin.top == max(box.top for box in stripes)


# ------------------------------------------------------------------------------
# Gate drives
# ------------------------------------------------------------------------------
def trace(layout):
    """Flat met1 to met3 nets of the block, probed by point."""
    top = layout.top_cell()
    l2n = kdb.LayoutToNetlist(top.name, layout.dbu)
    regions = {}
    for name, layer in (("met1", MET1), ("via", VIA), ("met2", MET2), ("via2", VIA2), ("met3", MET3)):
        regions[name] = flat(layout, top, layer)
        l2n.register(regions[name], name)
        l2n.connect(regions[name])
    for lower, cut, upper in (("met1", "via", "met2"), ("met2", "via2", "met3")):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def array_pins():
    """The array's gate pins from its built GDS: {name: centre in the array's coordinates}."""
    layout = read(ARRAY)
    index = layout.find_layer(70, LABEL)
    return {shape.text.string: kdb.DPoint(shape.text_dpos)
            for shape in layout.top_cell().shapes(index).each() if shape.is_text()}


def test_every_gate_pin_faces_its_controller_pin(built, routed):
    l2n, regions = trace(built)
    array_at, ctrl_at = instance(built, "power_array"), instance(built, ldo.CONTROLLER)
    gates = array_pins()
    pins = stream.pins(routed, ldo.CONTROLLER)
    names = array_ports()[:-3]
    assert len(names) == 58 and set(names) <= set(gates)

    die = kdb.Region(stream.die(routed, ldo.CONTROLLER).transformed(ctrl_at).to_itype(built.dbu))
    nets = set()
    for name in names:
        net = f"ctrl[{name[4:]}]" if name.startswith("CTRL") else f"dir_n[{name[5:]}]"
        (layer, box), = pins[net]
        assert layer == 69, net
        source = box.transformed(ctrl_at)
        target = array_at * gates[name]
        assert abs(source.center().x - target.x) < 1e-6, name
        assert target.y < source.bottom, name

        wire = l2n.probe_net(regions["met2"], source.center())
        assert wire is not None, net
        assert l2n.probe_net(regions["met3"], target).cluster_id == wire.cluster_id, name

        # controller's route beyond the pin
        shapes = kdb.Region()
        for metal in ("met1", "met2", "met3"):
            shapes += l2n.shapes_of_net(wire, regions[metal], True)
        assert not (shapes & die - kdb.Region(source.to_itype(built.dbu))).is_empty(), net
        nets.add(wire.cluster_id)
    assert len(nets) == len(names), "gate wires joined to each other"


def shifted(moves):
    """stream.pins with some nets moved along x by the given distances."""
    original = stream.pins

    def pins(layout, top):
        return {net: [(layer, box.moved(moves.get(net, 0.0), 0.0)) for layer, box in shapes]
                for net, shapes in original(layout, top).items()}
    return pins


@pytest.mark.parametrize("moves, net", [
    ({"ctrl[5]": PITCH}, "ctrl[5]"),
    ({"ctrl[5]": -PITCH}, "ctrl[5]"),
    ({"ctrl[56]": 0.005}, "ctrl[56]"),
    ({f"ctrl[{index}]": PITCH for index in range(57)}, "dir_n[0]"),
])
def test_moved_controller_pin_fails(monkeypatch, moves, net):
    monkeypatch.setattr(stream, "pins", shifted(moves))
    with pytest.raises(TechError, match=re.escape(net) + r" at x = \S+ um does not face \w+ at x = "):
        ldo.draw(Canvas("ldo"), ldo.default_params())


def test_vss_stripes_in_either_order(monkeypatch, routed):
    original = stream.pins

    def reversed_stripes(layout, top):
        found = original(layout, top)
        found["VSS"] = found["VSS"][::-1]
        return found
    monkeypatch.setattr(stream, "pins", reversed_stripes)
    canvas = Canvas("ldo")
    rail = ldo.draw(canvas, ldo.default_params())["VSS"]

    trans = next(inst.dcplx_trans for inst in canvas.cell.each_inst() if inst.cell.name == ldo.CONTROLLER)
    stripes = [box.transformed(trans).top for _, box in reversed_stripes(routed, ldo.CONTROLLER)["VSS"]]
    assert stripes[0] < stripes[-1]
    assert rail.y1 == pytest.approx(stripes[-1])


# ------------------------------------------------------------------------------
# Tile's bottom plate and the ring check
# ------------------------------------------------------------------------------
def test_plate_strap_leaves_the_shield(built):
    top = built.top_cell()
    tile = built.cell("decap_tile")
    capm = flat(built, top, CAPM)
    plates = flat(built, top, MET3).interacting(capm)
    shield = flat(built, tile, MET1).transformed(instance(built, "decap_tile").to_itrans(built.dbu))
    assert not capm.is_empty() and plates.count() == 1
    assert plates.bbox().top > shield.bbox().top
    assert not (plates - shield).is_empty()


def test_ring_check_passes():
    done = subprocess.run([sys.executable, "-m", "tahlib.checks.rings", "--exceptions",
                           "signoff/rings_exceptions.toml", str(BUILT)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    summary, verdict = done.stdout.splitlines()[-2:]
    assert summary.startswith("ldo: ") and summary.endswith(" mim checked") and verdict == "rings: PASS"
