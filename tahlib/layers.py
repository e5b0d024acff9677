# ==============================================================================
# layers.py : regulator metal area and density by part
# ==============================================================================
import argparse
import sys

import klayout.db as kdb

from tahlib import tech
from tahlib.checks.rings import CheckError, read_layout

TOP = "ldo"
PARTS = ("decap_tile", "power_array", "comparator", "ldo_ctrl")
ROUTING = "routing"
METALS = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}

# Upper bounds (%) of the kit's density rules li1.pd.1d to m5.pd.1d, which ask
# that at least 40% of the outline (24% for met5) be left open.
LIMITS = {"li1": 60, "met1": 60, "met2": 60, "met3": 60, "met4": 60, "met5": 76}


class LayerError(ValueError):
    """A layout that cannot be measured by part."""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def indexes(layout, metal):
    """Drawing and pin layers of a metal.

    Pin shapes count as metal because the kit's density deck reads every
    datatype of a layer but its labels and cuts."""
    name = METALS[metal]
    found = [layout.find_layer(*tech.LAYERS[key]) for key in (name, f"{name}_pin")]
    return [index for index in found if index is not None]


def flat(cell, layers, depth=None):
    """Shapes of a cell and, to depth, its hierarchy.

    The controller's shapes carry net names as properties, and a region merges
    only shapes of equal properties, so each region is made with the
    constructor, which drops them, and never by insert."""
    region = kdb.Region()
    for index in layers:
        shapes = cell.begin_shapes_rec(index)
        if depth is not None:
            shapes.max_depth = depth
        region += kdb.Region(shapes)
    return region


def placed(cell, parts):
    """{part: [instance]} of the top cell, every part present and nothing else."""
    found = {}
    for instance in cell.each_inst():
        name = instance.cell.name
        if name not in parts:
            raise LayerError(f"{cell.name} places {name}, which is none of its parts ({', '.join(parts)})")
        found.setdefault(name, []).append(instance)
    missing = [name for name in parts if name not in found]
    if missing:
        raise LayerError(f"{cell.name} places no {', '.join(missing)}")
    return found


def outline(layout, cell):
    """(area in dbu2, source) of the block's outline.

    The kit's density deck divides by the prBoundary shapes of the whole
    hierarchy, and sign-off draws the top cell's bounding box when there are none."""
    index = layout.find_layer(*tech.LAYERS["prbndry"])
    boundary = flat(cell, [index]) if index is not None else kdb.Region()
    if not boundary.is_empty():
        return boundary.area(), "prBoundary 235/4"
    box = cell.bbox()
    if box.empty() or box.area() == 0:
        raise LayerError(f"{cell.name} is empty")
    return box.width() * box.height(), "bounding box"


def measure(layout, top=TOP, parts=PARTS):
    """Merged areas in dbu2 by metal and part, the block's merged totals and its outline."""
    if not layout.has_cell(top):
        raise LayerError(f"the layout holds no cell {top}")
    cell = layout.cell(top)
    instances = placed(cell, parts)
    area, source = outline(layout, cell)

    metals = {}
    for metal in METALS:
        layers = indexes(layout, metal)
        areas = {}
        for name in parts:
            region = kdb.Region()
            for instance in instances[name]:
                inner = flat(instance.cell, layers)
                for trans in instance.cell_inst.each_cplx_trans():
                    region += inner.transformed(trans)
            areas[name] = region.area()
        areas[ROUTING] = flat(cell, layers, depth=0).area()
        metals[metal] = {"parts": areas, "total": flat(cell, layers).area()}
    return {"top": top, "dbu": layout.dbu, "outline": area, "source": source, "metals": metals}


def density(found, metal):
    return found["metals"][metal]["total"] / found["outline"]


def over(found, metal):
    return 100 * found["metals"][metal]["total"] > LIMITS[metal] * found["outline"]


def um2(area, dbu):
    return area / round(1 / dbu) ** 2


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table(found):
    dbu = found["dbu"]
    names = [*next(iter(found["metals"].values()))["parts"], "merged"]
    widths = [max(10, len(name)) for name in names]
    header = f"{'Layer':<6}" + "".join(f"  {name:>{width}}" for name, width in zip(names, widths))
    header += f"  {'Density (%)':>11}  {'Limit (%)':>9}"
    lines = [f"{found['top']}: outline {um2(found['outline'], dbu):.1f} um2 ({found['source']}), areas in um2", "",
             header, "-" * len(header)]
    for metal, entry in found["metals"].items():
        areas = [*entry["parts"].values(), entry["total"]]
        line = f"{metal:<6}" + "".join(f"  {um2(area, dbu):>{width}.1f}" for area, width in zip(areas, widths))
        line += f"  {100 * density(found, metal):>11.2f}  {LIMITS[metal]:>9}"
        lines.append(line + ("  over" if over(found, metal) else ""))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tahlib.layers",
                                     description="Metal area of each part of the regulator and the block's density.")
    parser.add_argument("gds", metavar="GDS")
    args = parser.parse_args(argv)
    try:
        found = measure(read_layout(args.gds))
    except (CheckError, LayerError) as error:
        print(f"layers: {error}", file=sys.stderr)
        return 1
    print(args.gds)
    print(table(found), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
