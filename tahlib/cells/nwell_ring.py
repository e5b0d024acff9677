# ==============================================================================
# nwell_ring.py : n-tap guard ring in n-well around one pfet_01v8
# ==============================================================================
from tahlib.cells.ringed import ringed_device

PARAMS = {
    "w":  1.0,
    "l":  0.15,
    "nf": 2,
}

PORTS = ["D", "G", "S", "VDD"]


def layout(params=None):
    p = dict(PARAMS, **(params or {}))
    return ringed_device("nwell_ring", "pfet", "ntap", p, PORTS)
