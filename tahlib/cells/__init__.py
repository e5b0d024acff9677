# ==============================================================================
# cells : one module a primitive or block
# ==============================================================================
import importlib

MODULES = ("unit_switch", "switch_array", "ptap_ring", "nwell_ring", "cc_pair", "mirror", "mim_tile", "comparator",
           "power_array", "decap_tile", "ldo")

# second sizes, each a cell of its own name drawn by its first size's module
SIZES = {
    "unit_switch_nf4":  ("unit_switch", {"switch_nf": 4, "cap_nf": 4}),
    "switch_array_4x8": ("switch_array", {"rows": 4, "columns": 8}),
    "ptap_ring_nf4":    ("ptap_ring", {"w": 2.0, "nf": 4}),
    "nwell_ring_nf4":   ("nwell_ring", {"w": 2.0, "nf": 4}),
    "cc_pair_w6":       ("cc_pair", {"w_a": 6.0, "w_b": 6.0}),
    "mirror_1to4":      ("mirror", {"ratio": 4}),
    "mim_tile_4x4":     ("mim_tile", {"rows": 4, "columns": 4}),
}

CELLS = MODULES + tuple(SIZES)


def module(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}'; cells are {', '.join(CELLS)}")
    return importlib.import_module(f"tahlib.cells.{SIZES[name][0] if name in SIZES else name}")


def params(name):
    """The full parameter table of a cell, its size's changes applied.

    A cell sized by the sizing study reads its table from the choice file
    each time, so an edited choice moves both views."""
    found = module(name)
    base = found.default_params() if hasattr(found, "default_params") else found.PARAMS
    return dict(base, **(SIZES[name][1] if name in SIZES else {}))


def ports(name):
    found = module(name)
    return found.ports(params(name)) if hasattr(found, "ports") else found.PORTS


def build(name):
    """The cell's layout on a canvas named after the cell."""
    canvas = module(name).layout(params(name))
    canvas.name = name
    canvas.cell.name = name
    return canvas
