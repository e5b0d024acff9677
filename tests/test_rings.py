# ==============================================================================
# test_rings.py : closed guard rings and their contacts
# ==============================================================================
import klayout.db as kdb
import pytest

from tahlib.cells import module
from tahlib.devices import guard_ring
from tahlib.devices.ring import TAP_WIDTH, contact_centres
from tahlib.draw import Canvas, Rect
from tahlib.tech import TechError


def ring_polygon(canvas, layer):
    """The one polygon of layer that touches the tap ring."""
    tap = canvas.region("tap")
    touching = canvas.region(layer).interacting(tap)
    return list(touching.each())


@pytest.mark.parametrize("cell", ["ptap_ring", "nwell_ring", "unit_switch"])
def test_each_ring_one_polygon_one_hole(cell):
    canvas = module(cell).layout()
    canvas.merge()
    tap = list(canvas.region("tap").each())
    expected = 2 if cell == "unit_switch" else 1
    assert len(tap) == expected
    for ring in tap:
        assert ring.holes() == 1
        for layer in ("li", "met1"):
            over = [p for p in canvas.region(layer).interacting(kdb.Region(ring)).each()
                    if p.holes() >= 1]
            assert len(over) == 1, layer
            assert over[0].holes() == 1, layer


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("inner", [Rect(0, 0, 0.5, 0.5), Rect(0, 0, 3.1, 1.27), Rect(0, 0, 7.3, 5.05)])
def test_contacts_within_one_micron(kind, inner):
    ring = guard_ring(Canvas("ring"), kind, inner)
    centre = inner.grow(TAP_WIDTH / 2)
    sides = [
        sorted(x for x, y in ring.contacts if y == centre.y0),
        sorted(x for x, y in ring.contacts if y == centre.y1),
        sorted(y for x, y in ring.contacts if x == centre.x0),
        sorted(y for x, y in ring.contacts if x == centre.x1),
    ]
    ends = [(centre.x0, centre.x1)] * 2 + [(centre.y0, centre.y1)] * 2
    for line, (first, last) in zip(sides, ends):
        assert line[0] == pytest.approx(first) and line[-1] == pytest.approx(last)
        assert max(b - a for a, b in zip(line, line[1:])) <= 1.0
    assert len(ring.contacts) == sum(len(line) for line in sides) - 4


def test_contact_pitch_along_sides():
    points = contact_centres(Rect(0, 0, 10.0, 4.0))
    bottom = sorted(x for x, y in points if y == 0)
    assert max(b - a for a, b in zip(bottom, bottom[1:])) <= 0.5 + 1e-9
    assert min(b - a for a, b in zip(bottom, bottom[1:])) >= 0.36 - 1e-9


def test_pitch_over_limit_fails():
    with pytest.raises(TechError, match="pitch"):
        guard_ring(Canvas("ring"), "ptap", Rect(0, 0, 2, 2), pitch=1.005)


def test_pitch_at_limit_passes():
    ring = guard_ring(Canvas("ring"), "ptap", Rect(0, 0, 2, 2), pitch=1.0)
    bottom = sorted(x for x, y in ring.contacts if y == ring.contacts[0][1])
    assert max(b - a for a, b in zip(bottom, bottom[1:])) <= 1.0


def test_unknown_ring_kind_fails():
    with pytest.raises(TechError, match="ring kind"):
        guard_ring(Canvas("ring"), "pwell", Rect(0, 0, 2, 2))


def test_ntap_ring_has_well():
    canvas = Canvas("ring")
    ring = guard_ring(canvas, "ntap", Rect(0, 0, 2, 2))
    well = canvas.region("nwell")
    assert len(list(well.each())) == 1
    box = well.bbox()
    assert box.left * 0.001 == pytest.approx(ring.outer.x0 - 0.18)
    assert canvas.region("psdm").is_empty()
    assert not canvas.region("nsdm").is_empty()


def test_ptap_ring_has_no_well():
    canvas = Canvas("ring")
    guard_ring(canvas, "ptap", Rect(0, 0, 2, 2))
    assert canvas.region("nwell").is_empty()
    assert canvas.region("nsdm").is_empty()
