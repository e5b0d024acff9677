# ==============================================================================
# devices : transistors, taps and guard rings
# ==============================================================================
from tahlib.devices.mos import Mos, mos
from tahlib.devices.ring import Ring, guard_ring, ring_around, strap_down, tap

__all__ = ["Mos", "mos", "Ring", "guard_ring", "ring_around", "strap_down", "tap"]
