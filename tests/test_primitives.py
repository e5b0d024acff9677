# ==============================================================================
# test_primitives.py : pair, mirror, MiM tile and switch array generators
# ==============================================================================
import pathlib
import re
import sys

import pytest

from tahlib.cells import module
from tahlib.devices import mim, mos
from tahlib.devices.mos import cover_implant
from tahlib.draw import Canvas, via
from tahlib.tech import DBU, TechError

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "netlists"))
import generate  # noqa: E402


def gates(canvas):
    canvas.merge()
    return list((canvas.region("poly") & canvas.region("diff")).merged().each())


def heights(polygons):
    return sorted(round(polygon.bbox().height() * DBU, 3) for polygon in polygons)


# ------------------------------------------------------------------------------
# cc_pair
# ------------------------------------------------------------------------------
def test_pair_sides_sized_alone():
    params = dict(module("cc_pair").PARAMS, w_a=1.5)
    found = heights(gates(module("cc_pair").layout(params)))
    nf = params["nf"]
    assert found == sorted([1.5] * 2 * nf + [3.0] * 2 * nf + [3.0] * 2)
    _, lines = generate.cc_pair(params)
    assert all("W=1.5" in line for line in lines if line.startswith("XMA"))
    assert all("W=3.0" in line for line in lines if line.startswith("XMB"))


def test_pair_odd_fingers_fail():
    with pytest.raises(TechError, match="even finger count"):
        module("cc_pair").layout({"nf": 3})


def test_pair_too_narrow_for_drain_tracks():
    with pytest.raises(TechError, match="too narrow for its drain track"):
        module("cc_pair").layout({"w_a": 0.42, "w_b": 0.42})


def test_pair_abba_order():
    canvas = module("cc_pair").layout({"w_a": 2.0, "w_b": 3.0})
    found = sorted(gates(canvas), key=lambda polygon: polygon.bbox().left)
    assert heights(found[:1]) == [3.0]
    widths = [round(polygon.bbox().height() * DBU, 3) for polygon in found[1:-1]]
    assert widths == [2.0, 2.0, 3.0, 3.0, 3.0, 3.0, 2.0, 2.0]


# ------------------------------------------------------------------------------
# mirror
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, ref_units, pattern", [(2, 1, "ORO"), (4, 1, "OOROO"), (1, 2, "ORRO")])
def test_mirror_order(ratio, ref_units, pattern):
    assert module("mirror").order({"ratio": ratio, "ref_units": ref_units}) == pattern


@pytest.mark.parametrize("ratio, ref_units, words", [(1, 1, "cannot sit evenly"), (1.5, 2, "whole number"),
                                                      (0, 1, "whole number")])
def test_mirror_bad_ratio_fails(ratio, ref_units, words):
    with pytest.raises(TechError, match=words):
        module("mirror").order({"ratio": ratio, "ref_units": ref_units})


def test_mirror_odd_fingers_fail():
    with pytest.raises(TechError, match="even finger count"):
        module("mirror").layout({"nf": 1})


def test_mirror_finger_count():
    p = module("mirror").PARAMS
    found = gates(module("mirror").layout())
    assert len(found) == p["nf"] * p["ref_units"] * (1 + p["ratio"]) + 2
    _, lines = generate.mirror(p)
    assert sum(line.startswith("XMO") for line in lines) == p["ratio"] * sum(line.startswith("XMR") for line in lines)


def test_mirror_bench_ratio_matches_cell():
    deck = (ROOT / "benches" / "primitives" / "mirror.sp").read_text()
    ratio = re.search(r"^\.param ratio\s*=\s*(\S+)", deck, re.M).group(1)
    assert float(ratio) == module("mirror").PARAMS["ratio"]


# ------------------------------------------------------------------------------
# mim_tile
# ------------------------------------------------------------------------------
def test_mim_unit_under_capm_width_fails():
    with pytest.raises(TechError, match="capm.1"):
        mim(Canvas("mim"), 0.995, 2.0)


def test_mim_unit_at_capm_width_passes():
    unit = mim(Canvas("mim"), 1.0, 1.0)
    assert unit.capm.width == 1.0


@pytest.mark.parametrize("spacing", [0.84, 1.5])
def test_mim_spacing_parameter(spacing):
    canvas = module("mim_tile").layout({"spacing": spacing, "unit_w": 5.0, "unit_l": 4.0})
    boxes = sorted((p.bbox() for p in canvas.region("capm").each()), key=lambda box: (box.bottom, box.left))
    assert len(boxes) == 4
    assert round((boxes[1].left - boxes[0].right) * DBU, 3) == spacing
    assert round((boxes[2].bottom - boxes[0].top) * DBU, 3) == spacing
    assert [round(box.width() * DBU, 3) for box in boxes] == [5.0] * 4


def test_mim_shield_margin():
    canvas = module("mim_tile").layout()
    canvas.merge()
    plate = canvas.region("met3").bbox()
    shield = canvas.region("met1").bbox()
    margin = module("mim_tile").PARAMS["margin"]
    assert round((plate.left - shield.left) * DBU, 3) == margin
    assert round((shield.top - plate.top) * DBU, 3) == margin


def test_mim_shield_on_met1_alone():
    canvas = module("mim_tile").layout()
    assert canvas.region("met2").is_empty()
    assert canvas.region("met1").merged().count() == 1
    labels = {shape.text.string for shape in canvas.cell.shapes(canvas.index("met1_lbl")).each()}
    assert labels == {"VSS"}


# ------------------------------------------------------------------------------
# switch_array
# ------------------------------------------------------------------------------
def pin_centres(canvas, prefix):
    found = {}
    for shape in canvas.cell.shapes(canvas.index("met3_lbl")).each():
        if shape.is_text() and shape.text.string.startswith(prefix):
            found[int(shape.text.string[len(prefix):])] = shape.text.x * DBU
    return [found[index] for index in sorted(found)]


@pytest.mark.parametrize("rows, columns", [(2, 4), (4, 8), (3, 2)])
def test_array_gates_at_fixed_pitch(rows, columns):
    params = {"rows": rows, "columns": columns}
    canvas = module("switch_array").layout(params)
    centres = pin_centres(canvas, "CTRL")
    assert len(centres) == rows * columns
    steps = {round(b - a, 3) for a, b in zip(centres, centres[1:])}
    assert steps == {module("switch_array").PARAMS["gate_pitch"]}


@pytest.mark.parametrize("rows, columns", [(2, 4), (3, 2)])
def test_array_device_counts(rows, columns):
    canvas = module("switch_array").layout({"rows": rows, "columns": columns})
    canvas.merge()
    found = (canvas.region("poly") & canvas.region("diff")).merged()
    pmos = found & canvas.region("nwell")
    unit = module("unit_switch").PARAMS
    assert len(list(pmos.each())) == rows * (columns + 2) * unit["switch_nf"]
    assert len(list((found - canvas.region("nwell")).each())) == rows * (columns + 2) * unit["cap_nf"]


def test_array_pitch_too_small_fails():
    with pytest.raises(TechError, match="gate pitch"):
        module("switch_array").layout({"gate_pitch": 0.7})


def test_array_schematic_units():
    _, lines = generate.switch_array(dict(module("switch_array").PARAMS, rows=3, columns=5))
    assert lines[0].split()[1:] == ["switch_array"] + [f"CTRL{i}" for i in range(15)] + ["VIN", "VREG", "VSS"]
    assert sum(line.endswith("unit_switch") for line in lines) == 15


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def test_via_pads():
    canvas = Canvas("via")
    pads = via(canvas, "met2", "met3", 1.0, 1.0)
    assert round(pads["met2"].width, 3) == 0.37 and round(pads["met3"].width, 3) == 0.33
    assert sorted(via(Canvas("via"), "li", "met1", 0.0, 0.0)) == ["met1"]


def test_one_implant_over_mixed_kinds_fails():
    canvas = Canvas("row")
    devices = [mos(canvas, "nfet", 1.0, 0.15, 1), mos(canvas, "pfet", 1.0, 0.15, 1, 3.0, 0.0)]
    with pytest.raises(TechError, match="nfet and pfet"):
        cover_implant(canvas, devices)
