# ==============================================================================
# test_decap_tile.py : decoupling tile from the sizing choice
# ==============================================================================
import json
import pathlib
import sys

import klayout.db as kdb
import pytest

from tahlib.cells import choice, decap_tile
from tahlib.checks import rings
from tahlib.tech import DBU, TechError
from regions import gates

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "choice"
sys.path.insert(0, str(ROOT / "netlists"))
sys.path.insert(0, str(ROOT / "benches" / "primitives"))
import generate  # noqa: E402
import tile  # noqa: E402


def edited(tmp_path, **decap):
    data = json.loads((CASES / "good.json").read_text())
    data["decap"].update(decap)
    path = tmp_path / "choice.json"
    path.write_text(json.dumps(data))
    return path


def devices(lines, name):
    return [dict(field.split("=") for field in line.split() if "=" in field)
            for line in lines if name in line]


def capms(canvas):
    canvas.merge()
    return sorted({(round(box.bbox().width() * DBU, 3), round(box.bbox().height() * DBU, 3))
                   for box in canvas.region("capm").each()})


# ------------------------------------------------------------------------------
# Choice to both views
# ------------------------------------------------------------------------------
def test_committed_choice_sizes():
    p = decap_tile.default_params()
    assert (p["mim_w"], p["mim_l"], p["mos_w"], p["mos_l"], p["mos_per_mim"]) == (20.0, 20.0, 8.0, 8.0, 4)
    assert decap_tile.moscap(p) == (24.0, 12, 4)


def test_choice_moves_both_views(tmp_path):
    p = dict(decap_tile.default_params(edited(tmp_path, mim_w=15.0, mim_l=12.0, mos_l=6.0, mos_w=5.0)),
             rows=2, columns=3, shield_met2=0.0)
    canvas = decap_tile.layout(p)
    assert capms(canvas) == [(15.0, 12.0)]
    nmos, _ = gates(canvas)
    found = list(nmos.merged().each())
    assert len(found) == 6
    assert {round(g.bbox().width() * DBU, 3) for g in found} == {6.0}
    assert {round(g.bbox().height() * DBU, 3) for g in found} == {20.0}

    _, lines = generate.decap_tile(p)
    assert [(d["W"], d["L"]) for d in devices(lines, "cap_mim")] == [("15", "12")] * 6
    assert [(d["W"], d["L"]) for d in devices(lines, "nfet")] == [("20", "6")] * 6


def test_gate_area_and_units_equal_the_choice():
    found = choice.read()["decap"]
    p = decap_tile.default_params()
    assert p["rows"] * p["columns"] == found["mim_count"]
    _, lines = generate.decap_tile(p)
    mos = devices(lines, "nfet")
    area = sum(float(d["W"]) * float(d["L"]) for d in mos)
    assert area == pytest.approx(found["mos_count"] * found["mos_w"] * found["mos_l"])
    assert sum(float(d["W"]) for d in mos) == pytest.approx(found["mos_count"] * found["mos_w"])
    assert len(devices(lines, "cap_mim")) == found["mim_count"]


def test_rows_keep_every_diffusion_near_a_tap():
    width, _, rows = decap_tile.moscap(dict(decap_tile.default_params(), rows=7))
    assert width <= decap_tile.SEGMENT_MAX and width * rows == pytest.approx(2 * 7 * 8.0)


def test_pitch_other_than_controllers_fails(tmp_path):
    data = json.loads((CASES / "good.json").read_text())
    data["pitch"] = 0.46
    path = tmp_path / "choice.json"
    path.write_text(json.dumps(data))
    with pytest.raises(choice.ChoiceError, match="differs from the controller's"):
        decap_tile.default_params(path)


def test_missing_choice_fails(tmp_path):
    with pytest.raises(choice.ChoiceError):
        decap_tile.default_params(tmp_path / "none.json")


def test_garbled_choice_fails(tmp_path):
    path = tmp_path / "choice.json"
    path.write_text('{"n": 57, "decap": ')
    with pytest.raises(choice.ChoiceError, match="not JSON"):
        decap_tile.default_params(path)


def test_moscaps_that_do_not_share_out_fail(tmp_path):
    with pytest.raises(choice.ChoiceError, match="do not share out"):
        decap_tile.default_params(edited(tmp_path, mos_count=145))


def test_odd_moscaps_a_unit_fail(tmp_path):
    p = decap_tile.default_params(edited(tmp_path, mos_count=108))
    with pytest.raises(TechError, match="do not split"):
        decap_tile.layout(p)


@pytest.mark.parametrize("space, fails", [(0.835, True), (0.84, False)])
def test_mim_spacing_rule(space, fails):
    p = dict(decap_tile.default_params(), rows=1, columns=1, mim_space=space, shield_met2=0.0)
    if fails:
        with pytest.raises(TechError, match="capm.2a"):
            decap_tile.layout(p)
    else:
        decap_tile.layout(p)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def small_tile(**more):
    """A 1 x 2 tile, whose moscap ring starts 1.8 um inside the shield."""
    return decap_tile.layout(dict(dict(decap_tile.default_params(), rows=1, columns=2, shield_met2=1.5), **more))


def check(canvas, path):
    canvas.write(str(path))
    layout = rings.read_layout(str(path))
    return rings.check_cell(layout, layout.top_cell(), [])


def test_small_tile_passes_ring_and_shield_check(tmp_path):
    findings, summary = check(small_tile(), tmp_path / "tile.gds")
    assert findings == [] and summary.endswith("4 nmos, 0 pmos, 2 mim checked")


def test_small_tile_band_without_via1_fails(tmp_path):
    canvas = small_tile()
    vias = canvas.cell.shapes(canvas.index("via"))
    for shape in [shape for shape in vias.each() if shape.bbox().right <= round(1.5 / DBU)]:
        vias.erase(shape)
    findings, _ = check(canvas, tmp_path / "tile.gds")
    assert len(findings) == 1 and findings[0].endswith("um2 of it over met2 with no via1 to the shield)")


@pytest.mark.parametrize("band, fails", [(1.805, True), (1.8, False)])
def test_band_over_moscap_ring_fails(band, fails):
    if fails:
        with pytest.raises(TechError, match="reach the moscap ring"):
            small_tile(shield_met2=band)
    else:
        small_tile(shield_met2=band)


def test_moscap_stays_under_met1(tmp_path):
    canvas = decap_tile.layout(dict(decap_tile.default_params(), rows=2, columns=2, shield_met2=1.5))
    canvas.merge()
    device = (canvas.region("poly") & canvas.region("diff")).merged()
    assert (device - canvas.region("met1")).is_empty()
    assert (canvas.region("mcon") & canvas.region("met2").overlapping(canvas.region("met3"))).is_empty()


def test_tile_shield_on_met1_and_met2():
    plain = decap_tile.layout(dict(decap_tile.default_params(), shield_met2=0.0))
    tile = decap_tile.layout()
    plain.merge()
    tile.merge()
    plate = plain.region("met3").bbox()
    outline = kdb.Region(plate.enlarged(round(decap_tile.PARAMS["margin"] / DBU)))
    assert (outline - tile.region("met1") - tile.region("met2")).is_empty()
    moved = (plain.region("met1").area() - tile.region("met1").area()) * DBU ** 2
    assert moved == pytest.approx(2 * (decap_tile.SHIELD_MET2 - 1.0) * 127.28)
    assert moved >= 1745
    assert (tile.region("mcon") & tile.region("met2").overlapping(tile.region("met3"))).is_empty()


def test_committed_bench_is_current():
    assert (ROOT / "benches" / "primitives" / "tile.sp").read_text() == tile.text()


def test_bench_area_is_the_tiles(tmp_path):
    box = decap_tile.layout().bbox()
    assert f"let area_um2 = {box.width * box.height:.4f}" in tile.text()
