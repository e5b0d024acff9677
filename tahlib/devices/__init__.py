# ==============================================================================
# devices : transistors, MiM units, resistors, taps and guard rings
# ==============================================================================
from tahlib.devices.mim import Mim, mim
from tahlib.devices.mos import Mos, mos
from tahlib.devices.res import Res, xres
from tahlib.devices.ring import Ring, guard_ring, ring_around, strap_down, tap

__all__ = ["Mim", "mim", "Mos", "mos", "Res", "xres", "Ring", "guard_ring", "ring_around", "strap_down", "tap"]
