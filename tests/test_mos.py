# ==============================================================================
# test_mos.py : drawn transistor sizes and rule limits
# ==============================================================================
import klayout.db as kdb
import pytest

from tahlib.devices import mos
from tahlib.draw import Canvas
from tahlib.tech import DBU, TechError


def gates(canvas):
    """Gate areas: poly over diffusion, one polygon a finger."""
    return (canvas.region("poly") & canvas.region("diff")).merged()


def um(value):
    return value * DBU


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("w, l, nf", [(0.42, 0.15, 1), (1.0, 0.15, 2), (2.5, 0.5, 3), (0.65, 1.0, 8)])
def test_gate_size(kind, w, l, nf):
    canvas = Canvas("gate")
    device = mos(canvas, kind, w, l, nf)
    canvas.merge()
    found = list(gates(canvas).each())
    assert len(found) == nf
    for gate in found:
        box = gate.bbox()
        assert gate.is_box()
        assert um(box.width()) == pytest.approx(l, abs=1e-9)
        assert um(box.height()) == pytest.approx(w, abs=1e-9)
    assert device.nf == nf


def test_gates_equal_record():
    canvas = Canvas("gate")
    device = mos(canvas, "nfet", 1.0, 0.15, 4)
    assert [round(g.width, 6) for g in device.gates] == [0.15] * 4
    assert [round(g.height, 6) for g in device.gates] == [1.0] * 4


@pytest.mark.parametrize("w, l, nf, words", [
    (0.41, 0.15, 1, "least transistor width"),
    (0.42, 0.145, 1, "least gate length"),
    (1.0, 0.15, 0, "finger count"),
    (1.0, 0.15, 1.5, "finger count"),
    (1.0, 0.152, 1, "off the 0.005 um grid"),
])
def test_below_rule_fails(w, l, nf, words):
    with pytest.raises(TechError, match=words):
        mos(Canvas("bad"), "nfet", w, l, nf)


def test_least_sizes_pass():
    mos(Canvas("least"), "pfet", 0.42, 0.15, 1)


def test_unknown_kind_fails():
    with pytest.raises(TechError, match="unknown MOS kind"):
        mos(Canvas("bad"), "nfet_lvt", 1.0, 0.15, 1)


def test_implant_and_well():
    canvas = Canvas("implant")
    n = mos(canvas, "nfet", 1.0, 0.15, 2)
    p = mos(canvas, "pfet", 1.0, 0.15, 2, x=10.0)
    assert n.nwell is None and p.nwell is not None
    diff = p.diff
    assert p.nwell.x0 <= diff.x0 - 0.18 + 1e-9 and p.nwell.y1 >= diff.y1 + 0.18 - 1e-9
    assert n.implant.x0 <= n.diff.x0 - 0.125 + 1e-9


def test_moscap_has_no_drain_bus():
    canvas = Canvas("cap")
    assert mos(canvas, "nfet", 1.0, 0.5, 2, tie_drains=True).drain_bus is None
    assert mos(canvas, "nfet", 1.0, 0.5, 2, x=5.0).drain_bus is not None


# ------------------------------------------------------------------------------
# Diffusion contacts
# ------------------------------------------------------------------------------
def diffusion_contacts(canvas):
    return (canvas.region("licon") & canvas.region("diff")).merged().count()


@pytest.mark.parametrize("nf", [1, 3])
@pytest.mark.parametrize("contacts, each", [((1, 0), 1), ((2, 0), 2), ((1, 1), 3), ((2, 1), 6), ((2, 2), 10)])
def test_contacts_in_each_region(contacts, each, nf):
    canvas = Canvas("contacts")
    mos(canvas, "pfet", 0.42, 0.18, nf, contacts=contacts)
    canvas.merge()
    assert diffusion_contacts(canvas) == (nf + 1) * each
    found = list(gates(canvas).each())
    assert len(found) == nf and all(gate.is_box() for gate in found)
    assert {(um(gate.bbox().width()), um(gate.bbox().height())) for gate in found} == {(0.18, 0.42)}


def test_wings_clear_the_gates():
    canvas = Canvas("wings")
    device = mos(canvas, "pfet", 0.42, 0.18, 2, contacts=(2, 1))
    canvas.merge()
    band = kdb.Region(kdb.Box(*(int(round(value / DBU)) for value in device.diff.tuple())))
    wings = canvas.region("diff") - band
    assert wings.count() == 2 * 3
    assert canvas.region("poly").separation_check(wings, int(round(0.075 / DBU))).is_empty()


def test_default_contacts_keep_the_drawing():
    plain, explicit = Canvas("plain"), Canvas("explicit")
    mos(plain, "pfet", 1.0, 0.15, 2)
    mos(explicit, "pfet", 1.0, 0.15, 2, contacts=(1, 0))
    for layer in ("diff", "licon", "li", "mcon", "met1", "via", "met2"):
        assert (plain.region(layer) ^ explicit.region(layer)).is_empty()


@pytest.mark.parametrize("contacts", [(0, 0), (1, -1), (1.5, 0)])
def test_bad_contacts_fail(contacts):
    with pytest.raises(TechError, match="contacts"):
        mos(Canvas("bad"), "pfet", 0.42, 0.18, 1, contacts=contacts)
