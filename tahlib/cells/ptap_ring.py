# ==============================================================================
# ptap_ring.py : p-tap guard ring around one nfet_01v8
# ==============================================================================
from tahlib.cells.ringed import ringed_device

PARAMS = {
    "w":  1.0,
    "l":  0.15,
    "nf": 2,
}

PORTS = ["D", "G", "S", "VSS"]


def layout(params=None):
    p = dict(PARAMS, **(params or {}))
    return ringed_device("ptap_ring", "nfet", "ptap", p, PORTS)
