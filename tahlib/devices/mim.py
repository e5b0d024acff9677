# ==============================================================================
# mim.py : sky130_fd_pr__cap_mim_m3_1 units
# ==============================================================================
from dataclasses import dataclass

from tahlib.draw import Rect, cut_array
from tahlib.tech import TechError, rule, snap


@dataclass
class Mim:
    w: float
    l: float
    capm: Rect           # the top plate, between met3 and met4
    top: Rect            # met4 over the capm


def check_size(w, l):
    for name, value in (("W", w), ("L", l)):
        if value < rule("capm_width") - 1e-9:
            raise TechError(f"MiM {name} = {value} um is under the least capm width of {rule('capm_width')} um (capm.1)")
        if abs(snap(value) - value) > 1e-9:
            raise TechError(f"MiM {name} = {value} um is off the 0.005 um grid")


def mim(canvas, w, l, x=0.0, y=0.0):
    """One MiM unit with its capm's lower left corner at (x, y).

    The top plate goes up through via3 to a met4 plate of the same size.  The
    met3 bottom plate is the caller's, because units usually share it.
    """
    check_size(w, l)
    capm = canvas.box("capm", x, y, x + w, y + l)
    cut_array(canvas, ("met3", "met4"), capm.grow(-rule("capm_via3_enclosure")))
    top = canvas.rect("met4", capm)
    return Mim(w=w, l=l, capm=capm, top=top)
