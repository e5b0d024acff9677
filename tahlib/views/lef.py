# ==============================================================================
# lef.py : LEF abstract of the regulator from its GDS
# ==============================================================================
import argparse
import os
import sys

import klayout.db as kdb

from tahlib import tech
from tahlib.checks.rings import CheckError, read_layout

TOP = "ldo"

# Pins in the schematic's port order, which sign-off compares with the LEF's
PINS = {
    "VIN":   ("INOUT",  "POWER"),
    "VSS":   ("INOUT",  "GROUND"),
    "VREF":  ("INPUT",  "ANALOG"),
    "VREG":  ("OUTPUT", "ANALOG"),
    "CLK":   ("INPUT",  "CLOCK"),
    "RST_N": ("INPUT",  "SIGNAL"),
}

# Routing layers, by their names in the kit's technology LEF
METALS = {
    "li1":  "li",
    "met1": "met1",
    "met2": "met2",
    "met3": "met3",
    "met4": "met4",
    "met5": "met5",
}

# Every gap under GAP um in a layer's metal is obstructed with it.  The exact
# metal takes about 9000 rectangles, three quarters of them in the controller,
# and a gap that narrow holds too few tracks to be worth routing over the block.
GAP = 2.0


class LefError(ValueError):
    """A layout from which no abstract can be written."""


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
def region(cell, layer, recursive=True):
    """Merged shapes of a layer; the constructor drops the controller's net properties."""
    index = cell.layout().find_layer(*layer)
    if index is None:
        return kdb.Region()
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return kdb.Region(shapes).merged()


def outline(cell):
    boundary = region(cell, tech.LAYERS["prbndry"], recursive=False)
    if boundary.is_empty():
        raise LefError(f"{cell.name} has no prBoundary (235/4) in its top cell")
    if boundary.count() != 1 or not next(boundary.each()).is_box():
        raise LefError(f"the prBoundary (235/4) of {cell.name} is not one rectangle")
    return boundary.bbox()


def labels(cell):
    """{pin: [(metal, point)]} of the labels in the top cell."""
    layout, found = cell.layout(), {}
    for metal, name in METALS.items():
        for purpose in ("_lbl", "_pin"):
            index = layout.find_layer(*tech.LAYERS[name + purpose])
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                text, point = shape.text_string, shape.text_trans.disp
                if text not in PINS:
                    raise LefError(f"the label {text} on {metal} at {um_point(point)} names no pin of {cell.name}")
                if (metal, point) not in found.setdefault(text, []):
                    found[text].append((metal, point))
    missing = [pin for pin in PINS if pin not in found]
    if missing:
        raise LefError(f"{cell.name} has no label for {', '.join(missing)}")
    return found


def ports(cell, found):
    """{pin: {metal: region}}, the top cell's pin shapes under each label."""
    result = {}
    for pin, places in found.items():
        for metal, point in places:
            name = METALS[metal]
            under = [polygon for polygon in region(cell, tech.LAYERS[name + "_pin"], False).each() if polygon.inside(point)]
            if not under:
                raise LefError(f"the label {pin} on {metal} at {um_point(point)} has no {metal} pin shape under it")
            shapes = kdb.Region(under)
            off = shapes - region(cell, tech.LAYERS[name])
            if not off.is_empty():
                raise LefError(f"the {pin} pin shape on {metal} at {um_point(off.bbox().center())} lies off {metal}")
            layers = result.setdefault(pin, {})
            layers[metal] = (layers.get(metal, kdb.Region()) + shapes).merged()
    return result


def obstructions(cell, pins):
    """{metal: region} of every metal but the pin shapes, with narrow gaps filled."""
    grow = round(GAP / 2 / tech.DBU) - 1
    result = {}
    for metal, name in METALS.items():
        metal_region = region(cell, tech.LAYERS[name]) + region(cell, tech.LAYERS[name + "_pin"])
        covered = metal_region.merged().sized(grow).sized(-grow)
        for shapes in pins.values():
            covered -= shapes.get(metal, kdb.Region())
        if not covered.is_empty():
            result[metal] = covered
    return result


def abstract(path):
    """(outline, pins, obstructions) of the regulator in a GDS, in dbu."""
    if not os.path.isfile(path):
        raise LefError(f"no GDS at {path}")
    try:
        layout = read_layout(path)
    except CheckError as error:
        raise LefError(str(error)) from None
    if abs(layout.dbu - tech.DBU) > 1e-9:
        raise LefError(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU} um")
    if not layout.has_cell(TOP):
        raise LefError(f"{path} holds no cell {TOP}")
    cell = layout.cell(TOP)
    box = outline(cell)
    pins = ports(cell, labels(cell))
    return box, pins, obstructions(cell, pins)


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------
def um(value):
    return f"{value * tech.DBU:.3f}"


def um_point(point):
    return f"({um(point.x)}, {um(point.y)})"


def geometry(shapes, indent):
    """LEF lines of a region, as rectangles where they are boxes."""
    pieces = [piece for polygon in shapes.each() for piece in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
    lines = []
    for piece in sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left, piece.bbox().right)):
        if piece.is_box():
            box = piece.bbox()
            lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def text(source, box, pins, obstructed):
    lines = [f"# Generated by tahlib/views/lef.py from {source}. Do not edit by hand.",
             "",
             "VERSION 5.7 ;",
             'BUSBITCHARS "[]" ;',
             'DIVIDERCHAR "/" ;',
             "",
             f"MACRO {TOP}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {TOP} ;",
             f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;",
             "  SYMMETRY X Y ;"]

    for pin, (direction, use) in PINS.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, shapes in pins[pin].items():
            lines += [f"      LAYER {metal} ;", *geometry(shapes, "        ")]
        lines += ["    END", f"  END {pin}"]

    lines.append("  OBS")
    for metal, shapes in obstructed.items():
        lines += [f"    LAYER {metal} ;", *geometry(shapes, "      ")]
    lines += ["  END", f"END {TOP}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tahlib.views.lef",
                                     description=f"Write the LEF abstract of {TOP} from its GDS.")
    parser.add_argument("gds", metavar="GDS")
    parser.add_argument("lef", metavar="LEF")
    args = parser.parse_args(argv)
    try:
        box, pins, obstructed = abstract(args.gds)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.lef) or ".", exist_ok=True)
    with open(args.lef, "w") as stream:
        stream.write(text(args.gds, box, pins, obstructed))
    print(f"wrote {args.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
