# ==============================================================================
# test_shield.py : MiM shield on met1 and met2
# ==============================================================================
import klayout.db as kdb
import pytest

from tahlib.cells import module
from tahlib.devices.shield import OVERLAP, shield
from tahlib.draw import Canvas, Rect
from tahlib.tech import DBU, TechError, rule

PLATE = Rect(0.0, 0.0, 20.0, 12.0)


def drawn(band):
    canvas = Canvas("shield")
    found = shield(canvas, PLATE, 1.0, band)
    canvas.merge()
    return canvas, found


def box(rect):
    return kdb.Region(kdb.Box(*(round(value / DBU) for value in rect.tuple())))


# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
def test_no_band_is_met1_alone():
    canvas, found = drawn(0.0)
    assert found.bands == [] and found.met1 == found.outline == PLATE.grow(1.0)
    assert canvas.region("met2").is_empty() and canvas.region("via").is_empty()


def test_bands_close_the_outline():
    canvas, found = drawn(4.0)
    met1, met2 = canvas.region("met1"), canvas.region("met2")
    assert (box(found.outline) - met1 - met2).is_empty()
    assert ((met1 + met2) - box(found.outline)).is_empty()
    assert (met1 & met2).area() * DBU ** 2 == pytest.approx(2 * OVERLAP * found.outline.height)
    assert found.met1.width == pytest.approx(found.outline.width - 2 * (4.0 - OVERLAP))


def test_via1_inside_both_metals_with_enclosure():
    canvas, found = drawn(4.0)
    cuts = canvas.region("via")
    both = (canvas.region("met1") & canvas.region("met2")).sized(-round(rule("met1_via_enclosure_end") / DBU))
    assert cuts.count() > 0 and (cuts - both).is_empty()
    assert (cuts & box(found.bands[0])).count() * 2 == cuts.count()


@pytest.mark.parametrize("band, words", [
    (OVERLAP + rule("met2_width") - 0.005, "beyond its"),
    (11.005, "leave no met1 plane"),
    (4.001, "off the"),
])
def test_bad_band_fails(band, words):
    with pytest.raises(TechError, match=words):
        drawn(band)


@pytest.mark.parametrize("band", [OVERLAP + rule("met2_width"), 11.0])
def test_band_at_limits_passes(band):
    _, found = drawn(band)
    assert len(found.bands) == 2


# ------------------------------------------------------------------------------
# mim_tile
# ------------------------------------------------------------------------------
def test_mim_tile_default_on_met1():
    canvas = module("mim_tile").layout()
    assert canvas.region("met2").is_empty()


def test_mim_tile_with_bands():
    canvas = module("mim_tile").layout({"shield_met2": 5.0})
    canvas.merge()
    plate = canvas.region("met3").bbox().enlarged(round(1.0 / DBU))
    met1, met2 = canvas.region("met1"), canvas.region("met2")
    assert (kdb.Region(plate) - met1 - met2).is_empty()
    assert met2.count() == 2
    pin = next(shape.bbox() for shape in canvas.cell.shapes(canvas.index("met1_pin")).each() if not shape.is_text())
    assert (kdb.Region(pin) - met1).is_empty()
