# ==============================================================================
# test_nand_latch.py : comparator output latch layout
# ==============================================================================
import subprocess
import sys

import klayout.db as kdb
import pytest

from tahlib import tech
from tahlib.cells import nand_latch
from regions import gates
from tahlib.draw import Canvas


def openings(canvas):
    """The area inside each closed tap ring, by ring kind."""
    well = canvas.region("nwell")
    found = {}
    for ring in canvas.region("tap").each():
        if ring.holes() != 1:
            continue
        kind = "ntap" if (kdb.Region(ring) - well).is_empty() else "ptap"
        found.setdefault(kind, []).append(kdb.Region(kdb.Polygon(list(ring.each_point_hull()))))
    return found


def test_device_counts():
    nmos, pmos = gates(nand_latch.layout())
    assert nmos.count() == 10
    assert pmos.count() == 10


def test_one_ring_a_kind_around_its_devices():
    canvas = nand_latch.layout()
    nmos, pmos = gates(canvas)
    rings = openings(canvas)
    assert sorted(rings) == ["ntap", "ptap"]
    assert len(rings["ptap"]) == 1 and len(rings["ntap"]) == 1
    assert (nmos - rings["ptap"][0]).is_empty()
    assert (pmos - rings["ntap"][0]).is_empty()


def test_pins_labelled_on_their_metals():
    canvas = nand_latch.layout()
    found = {}
    for metal in set(nand_latch.METALS.values()):
        for shape in canvas.cell.shapes(canvas.index(metal + "_lbl")).each():
            found[shape.text.string] = metal
    assert found == nand_latch.METALS


def test_inputs_mirror_symmetric():
    pins = nand_latch.draw(Canvas("latch"), nand_latch.PARAMS, 2.0, 3.0)
    box = pins["bbox"]
    assert (box.x0, box.y0) == (2.0, 3.0)
    sn, rn = pins["SN"], pins["RN"]
    assert sn.cx < box.cx < rn.cx
    assert sn.x0 + rn.x1 == pytest.approx(2 * box.cx)
    assert (sn.y0, sn.y1, sn.width) == (rn.y0, rn.y1, rn.width)
    assert sn.y0 == box.y0


@pytest.mark.parametrize("layer", ["diff", "poly", "licon", "li", "mcon", "met1", "via"])
def test_sides_mirror_symmetric(layer):
    canvas = nand_latch.layout()
    canvas.merge()
    box = canvas.cell.bbox()
    mirror = kdb.Trans(box.left + box.right, 0) * kdb.Trans.M90
    region = canvas.region(layer)
    assert (region ^ region.transformed(mirror)).is_empty()


def test_size_moves_gate_widths():
    nmos, _ = gates(nand_latch.layout({"logic_n_w": 2.0}))
    widths = sorted(round(polygon.bbox().height() * tech.DBU, 3) for polygon in nmos.each())
    assert widths == [nand_latch.PARAMS["buffer_n_w"]] * 2 + [2.0] * 8


def test_imports_no_comparator():
    found = subprocess.run([sys.executable, "-c", "import sys, tahlib.cells.nand_latch; "
                            "print('tahlib.cells.comparator' in sys.modules)"],
                           capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "False"
