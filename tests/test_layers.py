# ==============================================================================
# test_layers.py : metal area and density by part
# ==============================================================================
import klayout.db as kdb
import pytest

from tahlib import layers, tech

UM2 = 10 ** 6             # dbu2 in one um2


def box(cell, layer, left, bottom, right, top, net=None):
    """A box in um on a layer named in the kit's table, with a net name as a property when given."""
    layout = cell.layout()
    shape = cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(kdb.DBox(left, bottom, right, top))
    if net is not None:
        shape.set_property(1, net)


def block(parts=layers.PARTS, boundary=True, top=layers.TOP):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(top)
    if boundary:
        box(cell, "prbndry", 0, 0, 100, 100)
    children = {name: layout.create_cell(name) for name in parts}
    for name, child in children.items():
        cell.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans()))
    return layout, cell, children


def write(layout, path):
    layout.write(str(path))
    return str(path)


# ------------------------------------------------------------------------------
# Known block
# ------------------------------------------------------------------------------
def known(tmp_path):
    """Parts of known met1 area, the array overlapping the tile by 50 um2."""
    layout, cell, parts = block()
    box(parts["decap_tile"], "met1", 0, 0, 40, 50)                      # 2000
    box(parts["power_array"], "met1", 35, 40, 45, 50, net="VREG")       # 100, half on the tile
    box(parts["comparator"], "met1", 60, 0, 80, 10)                     # 200
    box(parts["comparator"], "li", 60, 0, 70, 10)                       # 100
    box(parts["ldo_ctrl"], "met2", 0, 0, 30, 10)                        # 300 at each of two places
    cell.insert(kdb.DCellInstArray(parts["ldo_ctrl"].cell_index(), kdb.DTrans(kdb.DVector(0, 80))))
    box(cell, "met1", 90, 90, 100, 100)                                 # 100 of routing
    box(cell, "met1_pin", 92, 92, 98, 98)                               # inside the routing
    box(cell, "met2", 0, 75, 10, 85, net="VSS")                         # 100, half on the second controller
    return write(layout, tmp_path / "ldo.gds")


def test_areas_by_part_and_merged_total(tmp_path):
    found = layers.measure(layers.read_layout(known(tmp_path)))
    assert found["outline"] == 10000 * UM2 and found["source"] == "prBoundary 235/4"
    met1 = found["metals"]["met1"]
    assert met1["parts"] == {"decap_tile": 2000 * UM2, "power_array": 100 * UM2, "comparator": 200 * UM2,
                             "ldo_ctrl": 0, "routing": 100 * UM2}
    assert met1["total"] == 2350 * UM2
    assert layers.density(found, "met1") == 2350 / 10000
    met2 = found["metals"]["met2"]
    assert met2["parts"]["ldo_ctrl"] == 600 * UM2 and met2["parts"]["routing"] == 100 * UM2
    assert met2["total"] == 650 * UM2
    assert found["metals"]["li1"]["total"] == found["metals"]["li1"]["parts"]["comparator"] == 100 * UM2
    assert found["metals"]["met5"]["total"] == 0


def test_table_prints_every_metal(tmp_path, capsys):
    assert layers.main([known(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "outline 10000.0 um2" in lines[1]
    met1 = next(line for line in lines if line.startswith("met1 "))
    assert met1.split() == ["met1", "2000.0", "100.0", "200.0", "0.0", "100.0", "2350.0", "23.50", "60"]
    assert [line.split()[0] for line in lines[-6:]] == list(layers.METALS)


def test_outline_without_boundary_is_the_bounding_box(tmp_path):
    layout, cell, parts = block(boundary=False)
    box(parts["decap_tile"], "met1", 0, 0, 40, 50)
    box(cell, "met3", 0, 0, 80, 10)
    found = layers.measure(layers.read_layout(write(layout, tmp_path / "ldo.gds")))
    assert found["outline"] == 4000 * UM2 and found["source"] == "bounding box"


# ------------------------------------------------------------------------------
# Density limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("metal, height, flagged", [
    ("met3", 60.01, True), ("met3", 59.99, False), ("met3", 60.00, False),
    ("met5", 76.01, True), ("met5", 75.99, False)])
def test_density_past_the_limit_is_flagged(tmp_path, capsys, metal, height, flagged):
    layout, cell, parts = block()
    box(cell, metal, 0, 0, 100, height)
    found = layers.measure(layers.read_layout(write(layout, tmp_path / "ldo.gds")))
    assert layers.density(found, metal) == round(height * 100) / 10000
    assert layers.over(found, metal) is flagged
    layers.main([str(tmp_path / "ldo.gds")])
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith(f"{metal} "))
    assert line.endswith("over") is flagged


# ------------------------------------------------------------------------------
# Input that cannot be measured
# ------------------------------------------------------------------------------
def fails(capsys, path, words):
    assert layers.main([str(path)]) == 1
    assert words in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    fails(capsys, tmp_path / "none.gds", "cannot read")


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "ldo.gds").write_text("not a layout\n")
    fails(capsys, tmp_path / "ldo.gds", "is not a GDS file")


def test_layout_without_the_top_cell_fails(tmp_path, capsys):
    layout, _, _ = block(top="other")
    fails(capsys, write(layout, tmp_path / "other.gds"), "holds no cell ldo")


def test_block_without_a_part_fails(tmp_path, capsys):
    layout, _, _ = block(parts=("decap_tile", "power_array", "ldo_ctrl"))
    fails(capsys, write(layout, tmp_path / "ldo.gds"), "ldo places no comparator")


def test_block_with_an_unknown_part_fails(tmp_path, capsys):
    layout, _, _ = block(parts=(*layers.PARTS, "spare"))
    fails(capsys, write(layout, tmp_path / "ldo.gds"), "places spare")
