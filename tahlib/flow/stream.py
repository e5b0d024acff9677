# ==============================================================================
# stream.py : routed DEF to GDS with the kit's cell layouts
# ==============================================================================
import argparse
import os
import pathlib
import sys

import klayout.db as kdb

LIBRARY = "sky130_fd_sc_hd"
VIA_PREFIX = "VIA_"
PIN, BOUNDARY = 16, (235, 4)


class StreamError(ValueError):
    """A DEF or cell library that cannot be streamed."""


def kit_files(root=None):
    """The kit's technology LEF, cell LEF and cell GDS."""
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise StreamError("PDK_ROOT is not set")
    base = pathlib.Path(root, "sky130A", "libs.ref", LIBRARY)
    files = (base / "techlef" / f"{LIBRARY}__nom.tlef", base / "lef" / f"{LIBRARY}.lef", base / "gds" / f"{LIBRARY}.gds")
    for path in files:
        if not path.is_file():
            raise StreamError(f"the kit has no {path}")
    return files


def platform_map(flow=None):
    """The flow platform's KLayout technology, whose LEF/DEF layer map names every layer."""
    flow = flow or os.environ.get("FLOW_HOME")
    if not flow:
        raise StreamError("FLOW_HOME is not set")
    path = pathlib.Path(flow, "platforms", "sky130hd", "sky130hd.lyt")
    if not path.is_file():
        raise StreamError(f"the flow has no {path}")
    return path


def stream(def_path, top, files=None, technology=None):
    """The routed block as a layout whose cells are the kit's own GDS.

    The DEF gives placement, routing and vias.  Every cell that the LEF
    defines is emptied and filled again from the kit's GDS, because the
    flow's copy of several cells differs from the kit's."""
    def_path = pathlib.Path(def_path)
    if not def_path.is_file():
        raise StreamError(f"no DEF at {def_path}")
    tech_lef, cell_lef, cell_gds = files or kit_files()
    tech = kdb.Technology()
    tech.load(str(technology or platform_map()))
    options = tech.load_layout_options
    config = options.lefdef_config
    config.lef_files = [str(tech_lef), str(cell_lef)]
    config.read_lef_with_def = False
    options.lefdef_config = config

    layout = kdb.Layout()
    try:
        layout.read(str(def_path), options)
    except RuntimeError as error:
        raise StreamError(f"cannot read {def_path}: {error}") from None
    found = layout.cell(top)
    if found is None:
        raise StreamError(f"{def_path} holds no design {top}")
    for cell in layout.each_cell():
        if cell.cell_index() != found.cell_index() and not cell.name.startswith(VIA_PREFIX):
            cell.clear()
    try:
        layout.read(str(cell_gds))
    except RuntimeError as error:
        raise StreamError(f"cannot read {cell_gds}: {error}") from None

    # the block alone, without the library's unused cells
    out = kdb.Layout()
    out.dbu = layout.dbu
    block = out.create_cell(top)
    block.copy_tree(layout.cell(top))
    empty = sorted(cell.name for cell in out.each_cell() if cell.is_empty())
    if empty:
        raise StreamError(f"{', '.join(empty)}: no layout in {cell_gds}")
    return out


def die(layout, top):
    """The die area in um, which the DEF reader draws as the block's boundary."""
    index = layout.find_layer(*BOUNDARY)
    shapes = [] if index is None else list(layout.cell(top).shapes(index).each())
    if len(shapes) != 1:
        raise StreamError(f"{top} has {len(shapes)} boundary shapes, not one")
    return shapes[0].dbbox()


def pins(layout, top):
    """Pin rectangles of the block by net, in um: {net: [(layer number, box), ...]}.

    The DEF reader puts each pin's net name on its shape as property 1."""
    cell = layout.cell(top)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN:
            continue
        for shape in cell.shapes(index).each():
            names = [value for key, value in layout.properties(shape.prop_id) if key == 1] if shape.prop_id else []
            if len(names) != 1:
                raise StreamError(f"{top}: a pin shape on layer {info.layer} at {shape.dbbox()} names no net")
            found.setdefault(names[0], []).append((info.layer, shape.dbbox()))
    if not found:
        raise StreamError(f"{top} has no pins")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tahlib.flow.stream",
                                     description="Write a routed DEF as GDS with the kit's cell layouts.")
    parser.add_argument("def_path", help="routed DEF, such as 6_final.def")
    parser.add_argument("top", help="design name")
    parser.add_argument("out", help="GDS to write")
    args = parser.parse_args(argv)
    try:
        layout = stream(args.def_path, args.top)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"stream: {args.out}: {len(list(layout.each_cell())) - 1} cells under {args.top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
