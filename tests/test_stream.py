# ==============================================================================
# test_stream.py : routed controller streamed with the kit's cells
# ==============================================================================
import os
import pathlib
import random
import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from tahlib.flow import stream
from tahlib.flow.stream import StreamError

ROOT = pathlib.Path(__file__).resolve().parents[1]
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "ldo_ctrl" / "base" / "6_final.def"
TOP = "ldo_ctrl"
KIT_GDS = pathlib.Path(os.environ.get("PDK_ROOT", "/nokit"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "gds",
                       "sky130_fd_sc_hd.gds")
FLOW_GDS = pathlib.Path(os.environ.get("FLOW_HOME", "/noflow"), "platforms", "sky130hd", "gds", "sky130_fd_sc_hd.gds")
KIT_PREFIX = "sky130_fd_sc_hd__"
METALS = {"met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
SIGNALS = ("ctrl[", "dir_n[", "cmp", "clk", "rst_n")
COORDINATE = r"\( (-?\d+) (-?\d+) \)"


# ------------------------------------------------------------------------------
# DEF read here, apart from KLayout
# ------------------------------------------------------------------------------
def section(text, name):
    """Declared count and entries of a DEF section such as PINS."""
    body = re.search(rf"^{name} (\d+) ;\n(.*?)^END {name}$", text, re.M | re.S)
    entries = re.split(r"^\s+- ", body.group(2), flags=re.M)[1:]
    return int(body.group(1)), entries


def def_pins(text):
    """{net: sorted [(layer number, (x0, y0, x1, y1) in um)]} and the declared pin count."""
    scale = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M).group(1))
    count, entries = section(text, "PINS")
    found = {}
    for entry in entries:
        net = re.search(r"\+ NET (\S+)", entry).group(1)
        x, y, orient = re.search(rf"\+ (?:FIXED|PLACED) {COORDINATE} (\w+)", entry).groups()
        assert orient == "N", f"pin of {net} placed {orient}"
        for layer, *box in re.findall(rf"\+ LAYER (\w+) {COORDINATE} {COORDINATE}", entry):
            x0, y0, x1, y1 = (int(value) for value in box)
            placed = (x0 + int(x), y0 + int(y), x1 + int(x), y1 + int(y))
            found.setdefault(net, []).append((METALS[layer], tuple(round(v / scale, 3) for v in placed)))
    return count, len(entries), {net: sorted(shapes) for net, shapes in found.items()}


def def_die(text):
    scale = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M).group(1))
    corners = re.search(rf"^DIEAREA {COORDINATE} {COORDINATE} ;", text, re.M).groups()
    return tuple(round(int(value) / scale, 3) for value in corners)


def def_masters(text):
    _, entries = section(text, "COMPONENTS")
    return {entry.split()[1] for entry in entries}


def edited(tmp_path, old, new, name="edited.def"):
    text = ROUTED.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Layer comparison
# ------------------------------------------------------------------------------
def layers(layout, cell):
    """{(layer, datatype): merged region} of a cell and what it holds, texts left out."""
    found = {}
    for index in layout.layer_indexes():
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = region
    return found


def differing_layers(first, first_cell, second, second_cell):
    assert abs(first.dbu - 0.001) < 1e-9 and abs(second.dbu - 0.001) < 1e-9
    a, b = layers(first, first_cell), layers(second, second_cell)
    return sorted(key for key in set(a) | set(b)
                  if not (a.get(key, kdb.Region()) ^ b.get(key, kdb.Region())).is_empty())


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def routed():
    return stream.stream(ROUTED, TOP)


@pytest.fixture(scope="module")
def kit():
    return read(KIT_GDS)


# ------------------------------------------------------------------------------
# Pins and die
# ------------------------------------------------------------------------------
def test_every_def_pin_streamed(routed):
    declared, listed, expected = def_pins(ROUTED.read_text())
    assert declared == listed == 63
    assert len(expected) == 63

    found = {net: sorted((layer, tuple(round(v, 3) for v in (box.left, box.bottom, box.right, box.top)))
                         for layer, box in shapes)
             for net, shapes in stream.pins(routed, TOP).items()}
    assert found == expected


def test_die_is_def_die_area(routed):
    die = stream.die(routed, TOP)
    assert (die.left, die.bottom, die.right, die.top) == def_die(ROUTED.read_text()) == (0.0, 0.0, 119.68, 60.0)


def test_supplies_on_met5_signals_on_bottom_met2(routed):
    die = stream.die(routed, TOP)
    found = stream.pins(routed, TOP)
    assert {layer for net in ("VDD", "VSS") for layer, _ in found[net]} == {72}
    assert len(found["VSS"]) == 2

    signals = {net: shapes for net, shapes in found.items() if net.startswith(SIGNALS)}
    assert len(signals) == 61
    for net, shapes in signals.items():
        assert [layer for layer, _ in shapes] == [69], net
        assert shapes[0][1].bottom == die.bottom, net
        assert die.left < shapes[0][1].left < shapes[0][1].right < die.right, net


# ------------------------------------------------------------------------------
# Cells from the kit
# ------------------------------------------------------------------------------
def test_used_cells_are_the_kits(routed, kit):
    used = sorted(cell.name for cell in routed.each_cell() if cell.name.startswith(KIT_PREFIX))
    assert used == sorted(def_masters(ROUTED.read_text()))
    for name in used:
        assert kit.cell(name) is not None, name
        assert differing_layers(routed, routed.cell(name), kit, kit.cell(name)) == [], name


def test_comparison_sees_the_flow_copy(routed, kit):
    """Several cells of the flow's own library differ from the kit's, which
    is why the stream reads the kit's GDS."""
    flow = read(FLOW_GDS)
    differing = {}
    for cell in kit.each_cell():
        other = flow.cell(cell.name)
        if other is not None:
            layers_off = differing_layers(kit, cell, flow, other)
            if layers_off:
                differing[cell.name] = layers_off
    assert differing[KIT_PREFIX + "clkdlybuf4s15_1"] == [(66, 20), (66, 44)]
    assert len(differing) >= 2

    name = KIT_PREFIX + "clkdlybuf4s15_1"
    if routed.cell(name) is not None:
        assert differing_layers(routed, routed.cell(name), flow, flow.cell(name)) == [(66, 20), (66, 44)]


# ------------------------------------------------------------------------------
# Inputs that cannot be streamed
# ------------------------------------------------------------------------------
def test_missing_def(tmp_path):
    with pytest.raises(StreamError, match="no DEF at"):
        stream.stream(tmp_path / "absent.def", TOP)


@pytest.mark.parametrize("old, new", [
    ("DIEAREA ( 0 0 ) ( 119680 60000 ) ;", "DIEAREA ( 0 0 ) ( 119680 ;"),
    ("PINS 63 ;", "PINS 63"),
    ("END PINS", "END"),
])
def test_garbled_def(tmp_path, old, new):
    with pytest.raises(StreamError, match="cannot read"):
        stream.stream(edited(tmp_path, old, new), TOP)


def test_truncated_def(tmp_path):
    path = tmp_path / "truncated.def"
    path.write_bytes(ROUTED.read_bytes()[:100000])
    with pytest.raises(StreamError, match="cannot read"):
        stream.stream(path, TOP)


@pytest.mark.parametrize("text", ["", "not a DEF ( ) ;\n"])
def test_text_without_design(tmp_path, text):
    path = tmp_path / "empty.def"
    path.write_text(text)
    with pytest.raises(StreamError, match="holds no design ldo_ctrl"):
        stream.stream(path, TOP)


def test_other_design(tmp_path):
    path = edited(tmp_path, "DESIGN ldo_ctrl ;", "DESIGN ldo_other ;")
    with pytest.raises(StreamError, match="holds no design ldo_ctrl"):
        stream.stream(path, TOP)
    assert stream.stream(path, "ldo_other").cell("ldo_other") is not None


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StreamError, match="PDK_ROOT is not set"):
        stream.stream(ROUTED, TOP)


def test_wrong_kit_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StreamError, match="the kit has no"):
        stream.stream(ROUTED, TOP)


def test_flow_home_unset(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(StreamError, match="FLOW_HOME is not set"):
        stream.stream(ROUTED, TOP)


# ------------------------------------------------------------------------------
# Cell libraries of one's own
# ------------------------------------------------------------------------------
def library(kit, tmp_path, names):
    """A GDS holding only the named kit cells."""
    options = kdb.SaveLayoutOptions()
    options.clear_cells()
    for name in names:
        options.add_cell(kit.cell(name).cell_index())
    path = tmp_path / "library.gds"
    kit.write(str(path), options)
    return path


def test_library_of_used_cells_streams(kit, tmp_path):
    tech_lef, cell_lef, _ = stream.kit_files()
    used = sorted(def_masters(ROUTED.read_text()))
    layout = stream.stream(ROUTED, TOP, files=(tech_lef, cell_lef, library(kit, tmp_path, used)))
    assert sorted(cell.name for cell in layout.each_cell() if cell.name.startswith(KIT_PREFIX)) == used


@pytest.mark.parametrize("left_out", [0, -1])
def test_library_without_a_used_cell(kit, tmp_path, left_out):
    tech_lef, cell_lef, _ = stream.kit_files()
    used = sorted(def_masters(ROUTED.read_text()))
    missing = used.pop(left_out)
    with pytest.raises(StreamError, match=re.escape(f"{missing}: no layout in")):
        stream.stream(ROUTED, TOP, files=(tech_lef, cell_lef, library(kit, tmp_path, used)))


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02"])
def test_garbled_library(tmp_path, head):
    tech_lef, cell_lef, _ = stream.kit_files()
    path = tmp_path / "garbled.gds"
    path.write_bytes(head + random.Random(1).randbytes(4096))
    with pytest.raises(StreamError, match="cannot read"):
        stream.stream(ROUTED, TOP, files=(tech_lef, cell_lef, path))


# ------------------------------------------------------------------------------
# Pin and boundary shapes drawn by hand
# ------------------------------------------------------------------------------
def block(boundaries=1, pins=(("ctrl[0]", 1),)):
    """A block with boundary shapes and met2 pins, each pin carrying the given property key."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("blk")
    boundary = layout.layer(*stream.BOUNDARY)
    for index in range(boundaries):
        cell.shapes(boundary).insert(kdb.Box(0, 0, 10000 + 1000 * index, 5000))
    pin = layout.layer(69, stream.PIN)
    for index, (net, key) in enumerate(pins):
        box = kdb.Box(500 + 460 * index, 0, 640 + 460 * index, 1000)
        if key is None:
            cell.shapes(pin).insert(box)
        else:
            cell.shapes(pin).insert(box, layout.properties_id([(key, net)]))
    return layout


def test_hand_block_reads():
    layout = block(pins=(("ctrl[0]", 1), ("ctrl[1]", 1)))
    assert stream.die(layout, "blk") == kdb.DBox(0, 0, 10, 5)
    assert stream.pins(layout, "blk") == {"ctrl[0]": [(69, kdb.DBox(0.5, 0, 0.64, 1))],
                                          "ctrl[1]": [(69, kdb.DBox(0.96, 0, 1.1, 1))]}


@pytest.mark.parametrize("pins", [
    (("ctrl[0]", 1), ("ctrl[1]", None)),
    (("ctrl[0]", None), ("ctrl[1]", 1)),
    (("ctrl[0]", 1), ("ctrl[1]", 2)),
])
def test_pin_without_net(pins):
    with pytest.raises(StreamError, match="pin shape on layer 69 at .* names no net"):
        stream.pins(block(pins=pins), "blk")


def test_block_without_pins():
    with pytest.raises(StreamError, match="blk has no pins"):
        stream.pins(block(pins=()), "blk")


@pytest.mark.parametrize("count", [0, 2])
def test_boundary_not_one(count):
    with pytest.raises(StreamError, match=f"blk has {count} boundary shapes, not one"):
        stream.die(block(boundaries=count), "blk")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def run(*args):
    return subprocess.run([sys.executable, "-m", "tahlib.flow.stream", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def test_command_line_writes_gds(tmp_path):
    out = tmp_path / "out" / "ldo_ctrl.gds"
    done = run(ROUTED, TOP, out)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith(f"stream: {out}: ")
    layout = read(out)
    assert [cell.name for cell in layout.top_cells()] == [TOP]
    assert stream.die(layout, TOP) == kdb.DBox(0, 0, 119.68, 60)
    assert len(stream.pins(layout, TOP)) == 63


def test_command_line_missing_def(tmp_path):
    out = tmp_path / "ldo_ctrl.gds"
    done = run(tmp_path / "absent.def", TOP, out)
    assert done.returncode == 1
    assert done.stderr.startswith("stream: no DEF at")
    assert not out.exists()
