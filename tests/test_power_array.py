# ==============================================================================
# test_power_array.py : the regulator's array, its bleed and its choice
# ==============================================================================
import json
import pathlib
import sys

import klayout.db as kdb
import pytest

from tahlib.cells import choice, module, switch_array
from tahlib.checks import rings
from tahlib.devices import xres
from tahlib.devices.res import bar_length
from tahlib.draw import Canvas
from tahlib.tech import DBU, TechError, rule
from regions import gates

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "choice"
sys.path.insert(0, str(ROOT / "netlists"))
import generate  # noqa: E402

array = module("power_array")


def chosen(tmp_path, size=57, direct=1, edit=None):
    """Parameters from a choice and a controller size of one's own."""
    data = json.loads((CASES / "good.json").read_text())
    data["n"], data["direct"]["count"] = size, direct
    if edit:
        edit(data)
    path = tmp_path / "choice.json"
    path.write_text(json.dumps(data))
    params = tmp_path / "params.vh"
    params.write_text(f"`define LDO_CTRL_N {size}\n`define LDO_CTRL_D {direct}\n")
    return array.default_params(path, controller=params)


def sizes(polygons):
    """(W, L) of each gate, the diffusion running up and the poly across."""
    return sorted((round(p.bbox().height() * DBU, 3), round(p.bbox().width() * DBU, 3)) for p in polygons.each())


def assert_clean(canvas):
    """Every device in its closed ring, and met2 nets apart by m2.2."""
    canvas.merge()
    findings, _ = rings.check_cell(canvas.layout, canvas.cell, [])
    assert findings == []
    assert canvas.region("met2").space_check(int(round(rule("met2_space") / DBU))).is_empty()


def bleed_lengths(canvas):
    return sorted(round(p.bbox().width() * DBU, 3) for p in canvas.region("polyres").each())


def gate_pins(canvas):
    found = {}
    for shape in canvas.cell.shapes(canvas.index("met3_lbl")).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.x * DBU
    return sorted(found, key=found.get), found


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------
def test_committed_choice_sets_the_table():
    p = array.default_params()
    assert (p["units"], p["direct"], p["gate_pitch"]) == (57, 1, 0.92)
    assert (p["switch_w"], p["switch_l"], p["cap_nf"], p["bleed_l"]) == (0.42, 0.18, 2, 4.0)


def test_missing_choice_fails(tmp_path):
    with pytest.raises(choice.ChoiceError, match="No such file"):
        array.default_params(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{\"n\": 57", "[57]"])
def test_garbled_choice_fails(tmp_path, text):
    path = tmp_path / "choice.json"
    path.write_text(text)
    with pytest.raises(choice.ChoiceError):
        array.default_params(path)


def test_pitch_other_than_controllers_fails(tmp_path):
    with pytest.raises(choice.ChoiceError, match="differs from the controller's 0.92"):
        chosen(tmp_path, edit=lambda data: data.update(pitch=0.93))


def test_size_other_than_controllers_fails(tmp_path):
    path = tmp_path / "choice.json"
    data = json.loads((CASES / "good.json").read_text())
    data["n"] = 58
    path.write_text(json.dumps(data))
    with pytest.raises(choice.ChoiceError, match="N = 58"):
        array.default_params(path)


# ------------------------------------------------------------------------------
# Both views
# ------------------------------------------------------------------------------
def test_choice_moves_both_views(tmp_path):
    def edit(data):
        data["unit"].update(w=0.5, l=0.2)
        data["direct"].update(w=0.5, l=0.2)
        data["bleed"]["l"] = 20.0

    p = chosen(tmp_path, size=40, edit=edit)
    canvas = array.layout(p)
    nmos, pmos = gates(canvas)
    assert set(sizes(pmos)) == {(0.5, 0.2)}
    assert len(list(pmos.each())) == 2 * (21 + 2)
    assert bleed_lengths(canvas) == [20.0]
    assert gate_pins(canvas)[0] == [f"CTRL{index}" for index in range(40)] + ["DIR_N0"]

    _, lines = generate.power_array(p)
    assert lines[0].split()[2:] == array.ports(p)
    assert sum("pfet" in line and "W=0.5 L=0.2" in line for line in lines) == 41
    assert sum("nfet" in line for line in lines) == 40 * 2
    assert [line.split()[-1] for line in lines if "res_xhigh" in line] == ["L=20.0"]


def test_committed_views_agree():
    p = array.default_params()
    canvas = array.layout(p)
    assert_clean(canvas)
    nmos, pmos = gates(canvas)
    assert set(sizes(pmos)) == {(0.42, 0.18)}
    assert set(sizes(nmos)) == {(1.0, 0.5)}
    assert len(list(pmos.each())) == 2 * (29 + 2)
    assert len(list(nmos.each())) == 2 * (29 + 2) * 2
    assert bleed_lengths(canvas) == [4.0]

    _, lines = generate.power_array(p)
    assert sum("pfet" in line for line in lines) == 58
    assert sum("nfet" in line for line in lines) == 57 * 2
    assert sum("res_xhigh" in line for line in lines) == 1


def test_direct_switch_keeps_its_own_size(tmp_path):
    p = chosen(tmp_path, edit=lambda data: data["unit"].update(w=0.6))
    canvas = array.layout(p)
    assert_clean(canvas)
    _, pmos = gates(canvas)
    found = sizes(pmos)
    assert found.count((0.42, 0.18)) == 1 and found.count((0.6, 0.18)) == 2 * (29 + 2) - 1
    _, lines = generate.power_array(p)
    assert [line.split()[2] for line in lines if "W=0.42" in line] == ["DIR_N0"]

def test_spare_slot_is_a_dummy(tmp_path):
    p = chosen(tmp_path, size=56)
    canvas = array.layout(p)
    assert_clean(canvas)
    _, pmos = gates(canvas)
    assert len(list(pmos.each())) == 2 * (29 + 2)
    assert gate_pins(canvas)[0][-1] == "DIR_N0" and len(gate_pins(canvas)[0]) == 57


def test_bleed_in_series(tmp_path):
    p = chosen(tmp_path, edit=lambda data: data["bleed"].update(count=3, l=10.0))
    assert bleed_lengths(array.layout(p)) == [10.0] * 3
    _, lines = generate.power_array(p)
    assert [line.split()[1:3] for line in lines if "res_xhigh" in line] == [
        ["VREG", "BLEED1"], ["BLEED1", "BLEED2"], ["BLEED2", "VSS"]]


def test_other_bleed_device_fails():
    p = dict(array.default_params(), bleed="sky130_fd_pr__res_high_po_0p35")
    with pytest.raises(TechError, match="drawn as sky130_fd_pr__res_xhigh_po_0p35 only"):
        array.layout(p)


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
def test_gate_pins_on_the_bottom_edge_at_the_pitch():
    canvas = array.layout(array.default_params())
    names, centres = gate_pins(canvas)
    assert names == [f"CTRL{index}" for index in range(57)] + ["DIR_N0"]
    steps = {round(centres[b] - centres[a], 4) for a, b in zip(names, names[1:])}
    assert steps == {0.92}
    bottom = canvas.cell.bbox().bottom
    pins = [shape.box for shape in canvas.cell.shapes(canvas.index("met3_pin")).each() if shape.is_box()]
    assert len(pins) == 58 and {pin.bottom for pin in pins} == {bottom}


def supply_pins(canvas):
    boxes = [shape.box for shape in canvas.cell.shapes(canvas.index("met4_pin")).each() if shape.is_box()]
    labels = {shape.text.string: (shape.text.x, shape.text.y)
              for shape in canvas.cell.shapes(canvas.index("met4_lbl")).each() if shape.is_text()}
    return {name: next(box for box in boxes if box.contains(kdb.Point(*at))) for name, at in labels.items()}


def test_supply_pins_are_met4_straps_across_the_array():
    canvas = array.layout(array.default_params())
    pins = supply_pins(canvas)
    assert set(pins) == {"VIN", "VREG"}
    width = canvas.cell.bbox().width()
    assert {pins["VIN"].width(), pins["VREG"].width()} == {width}
    assert pins["VREG"].bottom - pins["VIN"].top >= int(round(rule("met4_space") / DBU))


def test_straps_land_between_the_gate_wires():
    canvas = array.layout(array.default_params())
    pins = supply_pins(canvas)
    canvas.merge()
    vias = canvas.region("via3")
    on = {name: (vias & kdb.Region(box)).count() for name, box in pins.items()}
    assert on["VIN"] == array.CUTS * 29
    assert on["VREG"] >= array.CUTS * 28
    assert canvas.region("met3").interacting(vias).interacting(canvas.region("met3_pin")).is_empty()


def test_release_arrays_keep_one_contact_column():
    for params in ({}, {"rows": 4, "columns": 8}):
        canvas = switch_array.layout(params)
        canvas.merge()
        nmos, pmos = gates(canvas)
        fingers = len(list(nmos.each())) + len(list(pmos.each()))
        assert (canvas.region("licon") & canvas.region("diff")).count() == 9 * fingers // 2
        assert canvas.region("met4").is_empty()


def test_deck_instance_has_every_port():
    deck = (ROOT / "benches" / "primitives" / "array.sp").read_text()
    lines = [line.split() for line in deck.splitlines() if line.startswith("XDUT ")]
    assert len(lines) == 1 and lines[0][-1] == "power_array"
    assert len(lines[0]) - 2 == len(array.ports())


# ------------------------------------------------------------------------------
# Bleed bar
# ------------------------------------------------------------------------------
def test_bar_lengths():
    canvas = Canvas("bar")
    bar = xres(canvas, 25.0)
    assert round(bar.body.width, 3) == 25.0 and round(bar.poly.width, 3) == bar_length(25.0) == 29.16
    slots = [p.bbox() for p in canvas.region("licon").each()]
    assert sorted((round(box.width() * DBU, 3), round(box.height() * DBU, 3)) for box in slots) == [(2.0, 0.19)] * 2


@pytest.mark.parametrize("length, fails", [(0.16, True), (0.165, False), (0.1625, True)])
def test_bar_length_limits(length, fails):
    if fails:
        with pytest.raises(TechError):
            xres(Canvas("bar"), length)
    else:
        assert round(xres(Canvas("bar"), length).body.width, 3) == length


# ------------------------------------------------------------------------------
# Gate list of the shared array drawing
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("count, fails", [(6, True), (7, False), (8, False), (9, True)])
def test_gate_count_fills_the_last_column(count, fails):
    params = {"rows": 2, "columns": 4, "gates": [f"G{index}" for index in range(count)]}
    if fails:
        with pytest.raises(TechError, match="gates"):
            switch_array.draw(Canvas("array"), params)
    else:
        assert len([name for name in switch_array.draw(Canvas("array"), params).pins if name.startswith("G")]) == count


@pytest.mark.parametrize("capless", [["G0", "G1", "G2", "G3", "G4", "G5", "G6", "G7"], ["H0"]])
def test_capless_must_be_some_gates(capless):
    params = {"rows": 2, "columns": 4, "gates": [f"G{index}" for index in range(8)], "capless": capless}
    with pytest.raises(TechError, match="without moscap"):
        switch_array.draw(Canvas("array"), params)

