# ==============================================================================
# cells : one module a primitive or block
# ==============================================================================
import importlib

CELLS = ("unit_switch", "switch_array", "ptap_ring", "nwell_ring", "cc_pair", "mirror", "mim_tile", "comparator")


def module(name):
    if name not in CELLS:
        raise KeyError(f"unknown cell '{name}'; cells are {', '.join(CELLS)}")
    return importlib.import_module(f"tahlib.cells.{name}")
