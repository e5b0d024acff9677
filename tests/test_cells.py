# ==============================================================================
# test_cells.py : cells, pins and schematics
# ==============================================================================
import pathlib
import sys

import klayout.db as kdb
import pytest

from tahlib.cells import CELLS, build, module, ports

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "netlists"))
import generate  # noqa: E402


def labels(canvas):
    found = {}
    for name in ("met1_lbl", "met2_lbl", "met3_lbl", "met4_lbl", "met5_lbl"):
        layer = canvas.index(name)
        for shape in canvas.cell.shapes(layer).each():
            if shape.is_text():
                found[shape.text.string] = name.split("_")[0]
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_every_port_labelled_on_metal(cell):
    canvas = build(cell)
    assert canvas.cell.name == cell
    assert sorted(labels(canvas)) == sorted(ports(cell))


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_current(cell):
    committed = (ROOT / "netlists" / f"{cell}.spice").read_text()
    assert committed == generate.text(cell)


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_ports_match(cell):
    top = [line for line in generate.text(cell).splitlines() if line.startswith(f".subckt {cell} ")]
    assert len(top) == 1 and top[0].split()[2:] == ports(cell)


def test_size_moves_both_views():
    params = dict(module("unit_switch").PARAMS, switch_w=2.0)
    title, lines = generate.unit_switch(params)
    assert all("W=2.0" in line for line in lines if "pfet" in line)
    canvas = module("unit_switch").layout({"switch_w": 2.0})
    gate = (canvas.region("poly") & canvas.region("diff") & canvas.region("nwell")).merged()
    assert [round(p.bbox().height() * 0.001, 3) for p in gate.each()] == [2.0, 2.0]


def test_unit_switch_devices():
    canvas = module("unit_switch").layout()
    canvas.merge()
    gates = (canvas.region("poly") & canvas.region("diff")).merged()
    pmos = gates & canvas.region("nwell")
    nmos = gates - canvas.region("nwell")
    assert len(list(pmos.each())) == module("unit_switch").PARAMS["switch_nf"]
    assert len(list(nmos.each())) == module("unit_switch").PARAMS["cap_nf"]
    assert isinstance(pmos, kdb.Region)
