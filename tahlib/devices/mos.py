# ==============================================================================
# mos.py : multi-finger nfet_01v8 and pfet_01v8
# ==============================================================================
from dataclasses import dataclass, field

from tahlib import tech
from tahlib.draw import Rect, bound, fit
from tahlib.tech import TechError, rule, snap, snap_up

# gate bar above the diffusion, contacts to met1
GATE_GAP = 0.19          # diffusion top to poly bar, licon.14 less the bar's enclosure
SOURCE_GAP = 0.20        # diffusion bottom to the source bus
SOURCE_BUS = 0.30
MIN_STRIPE = 0.36        # keeps narrow li1 and met1 stripes above li.6 and m1.6


@dataclass
class Mos:
    kind: str
    w: float
    l: float
    nf: int
    diff: Rect
    gates: list
    gate_bar: Rect               # met1
    source_bus: Rect             # met1
    drain_bus: Rect = None       # met2, none when every region goes to the source bus
    stripes: list = field(default_factory=list)
    implant: Rect = None
    nwell: Rect = None
    bbox: Rect = None


def check_size(kind, w, l, nf):
    if kind not in ("nfet", "pfet"):
        raise TechError(f"unknown MOS kind '{kind}' (nfet or pfet)")
    if int(nf) != nf or nf < 1:
        raise TechError(f"finger count must be a whole number of at least 1, not {nf}")
    if w < rule("fet_width") - 1e-9:
        raise TechError(f"W = {w} um is under the least transistor width of {rule('fet_width')} um (difftap.2)")
    if l < rule("poly_width") - 1e-9:
        raise TechError(f"L = {l} um is under the least gate length of {rule('poly_width')} um (poly.1a)")
    for name, value in (("W", w), ("L", l)):
        if abs(snap(value) - value) > 1e-9:
            raise TechError(f"{name} = {value} um is off the {tech.GRID} um grid")


def bar_contacts(canvas, bar):
    """A row of licons along a poly bar, with their npc; returns their height and left edges."""
    licon = rule("licon_size")
    y = snap(bar.y0 + rule("poly_licon_enclosure_end"))
    xs = fit(bar.x0 + rule("poly_licon_enclosure_end"), bar.x1 - rule("poly_licon_enclosure_end"),
             licon, rule("licon_space"))
    for x in xs:
        canvas.box("licon", x, y, x + licon, y + licon)
    canvas.box("npc", xs[0] - rule("npc_licon_enclosure"), y - rule("npc_licon_enclosure"),
               xs[-1] + licon + rule("npc_licon_enclosure"), y + licon + rule("npc_licon_enclosure"))
    return y, xs


def mos(canvas, kind, w, l, nf, x=0.0, y=0.0, tie_drains=False, contacts=(1, 0)):
    """Draw a transistor with its diffusion's lower left corner at (x, y).

    Sources are the even diffusion regions and go down to a met1 bus, drains
    the odd ones and go up through via1 to a met2 bus over the diffusion.  With
    tie_drains every region goes to the source bus, as in a moscap.

    contacts gives the diffusion contacts of each region as (columns, wing).
    A wing above zero widens every region beyond the channel by that many
    contact rows above and below it, leaving poly.4 clear of the gates.
    """
    check_size(kind, w, l, nf)
    columns, wing = contacts
    if int(columns) != columns or columns < 1 or int(wing) != wing or wing < 0:
        raise TechError(f"contacts must be whole numbers, at least one column and no negative wing, not {contacts}")
    licon = rule("licon_size")
    step = snap(licon + rule("licon_space"))
    gate_space = rule("licon_gate_space")
    if wing:
        gate_space = snap(rule("poly_diff_space") + rule("diff_licon_enclosure"))
    opening = snap(columns * step - rule("licon_space"))
    inner = snap(opening + 2 * gate_space)
    outer = snap_up(max(rule("diff_poly_extension"), gate_space + opening + rule("diff_licon_enclosure_end")))
    pitch = snap(l + inner)
    length = snap(2 * outer + nf * l + (nf - 1) * inner)

    diff = canvas.box("diff", x, y, x + length, y + w)
    gate_x = [snap(x + outer + i * pitch) for i in range(nf)]

    # contact rows, the outer ones on wings
    lic_ys = fit(y + rule("diff_licon_enclosure_end"), y + w - rule("diff_licon_enclosure_end"),
                 licon, rule("licon_space"))
    lic_ys = [snap(lic_ys[0] - row * step) for row in range(wing, 0, -1)] + lic_ys
    lic_ys += [snap(lic_ys[-1] + row * step) for row in range(1, wing + 1)]
    edges = [x] + [snap(gx + l + rule("poly_diff_space")) for gx in gate_x]
    ends = [snap(gx - rule("poly_diff_space")) for gx in gate_x] + [snap(x + length)]
    wings = [canvas.box("diff", left, snap(lic_ys[0] - rule("diff_licon_enclosure_end")), right,
                        snap(lic_ys[-1] + licon + rule("diff_licon_enclosure_end")))
             for left, right in zip(edges, ends)] if wing else []
    active = bound([diff] + wings)

    # fingers
    bar_y0 = snap(active.y1 + GATE_GAP)
    poly_bar = Rect(x, bar_y0, x + length, snap(bar_y0 + licon + 2 * rule("poly_licon_enclosure_end")))
    gates = []
    for gx in gate_x:
        canvas.box("poly", gx, y - rule("poly_endcap"), gx + l, poly_bar.y1)
        gates.append(Rect(gx, y, snap(gx + l), snap(y + w)))
    canvas.rect("poly", poly_bar)

    # gate contacts
    lic_y, lic_xs = bar_contacts(canvas, poly_bar)
    gate_li = canvas.box("li", lic_xs[0] - rule("li_licon_enclosure_end"), lic_y,
                         lic_xs[-1] + licon + rule("li_licon_enclosure_end"), lic_y + licon)
    mcons = fit(gate_li.x0, gate_li.x1, rule("mcon_size"), rule("mcon_space"))
    for mx in mcons:
        canvas.box("mcon", mx, lic_y, mx + rule("mcon_size"), lic_y + rule("mcon_size"))
    gate_bar = canvas.box("met1", mcons[0] - rule("met1_mcon_enclosure_end"), lic_y - rule("met1_mcon_enclosure"),
                          mcons[-1] + rule("mcon_size") + rule("met1_mcon_enclosure_end"),
                          lic_y + rule("mcon_size") + rule("met1_mcon_enclosure"))

    # source and drain regions
    region_x = [snap(x + outer - gate_space - opening)]
    region_x += [snap(gx + l + gate_space) for gx in gate_x]
    li_y0 = snap(lic_ys[0] - rule("li_licon_enclosure_end"))
    li_y1 = snap(lic_ys[-1] + licon + rule("li_licon_enclosure_end"))
    short = snap_up(max(0.0, MIN_STRIPE - (li_y1 - li_y0)) / 2)
    li_y0, li_y1 = snap(li_y0 - short), snap(li_y1 + short)
    mcon_ys = fit(li_y0, li_y1, rule("mcon_size"), rule("mcon_space"))
    stripe_half = snap((rule("via_size") + 2 * rule("met1_via_enclosure")) / 2)
    via_ys = fit(mcon_ys[0] - rule("met1_mcon_enclosure_end") + rule("met1_via_enclosure_end"),
                 mcon_ys[-1] + rule("mcon_size") + rule("met1_mcon_enclosure_end") - rule("met1_via_enclosure_end"),
                 rule("via_size"), rule("via_space"))
    if not via_ys:
        via_ys = [snap(y + w / 2 - rule("via_size") / 2)]

    floor = snap(y - SOURCE_GAP)
    if wing:
        floor = snap(min(mcon_ys[0] - rule("met1_mcon_enclosure_end"), via_ys[0] - rule("met1_via_enclosure_end"))
                     - SOURCE_GAP)
    source_bus = Rect(region_x[0] + opening / 2 - stripe_half, snap(floor - SOURCE_BUS),
                      region_x[-1] + opening / 2 + stripe_half, floor)
    stripes = []
    drain_vias = []
    for index, rx in enumerate(region_x):
        for column in range(columns):
            for ly in lic_ys:
                canvas.box("licon", rx + column * step, ly, rx + column * step + licon, ly + licon)
        canvas.box("li", rx, li_y0, rx + opening, li_y1)
        for mx in fit(rx, rx + opening, rule("mcon_size"), rule("mcon_space")):
            for my in mcon_ys:
                canvas.box("mcon", mx, my, mx + rule("mcon_size"), my + rule("mcon_size"))
        centre = rx + opening / 2
        top = snap(mcon_ys[-1] + rule("mcon_size") + rule("met1_mcon_enclosure_end"))
        bottom = snap(mcon_ys[0] - rule("met1_mcon_enclosure_end"))
        is_source = tie_drains or index % 2 == 0
        if is_source:
            bottom = source_bus.y1
        else:
            for vy in via_ys:
                drain_vias.append(canvas.box("via", centre - rule("via_size") / 2, vy,
                                             centre + rule("via_size") / 2, vy + rule("via_size")))
            top = max(top, snap(via_ys[-1] + rule("via_size") + rule("met1_via_enclosure_end")))
            bottom = min(bottom, snap(via_ys[0] - rule("met1_via_enclosure_end")))
        short = snap_up(max(0.0, MIN_STRIPE - (top - bottom)) / 2)
        stripes.append(canvas.box("met1", centre - stripe_half, bottom - short, centre + stripe_half, top + short))
    canvas.rect("met1", source_bus)

    drain_bus = None
    if drain_vias:
        vias = bound(drain_vias)
        drain_bus = canvas.rect("met2", vias.grow(rule("met2_via_enclosure_end")))

    # implant and well
    implant = canvas.rect("nsdm" if kind == "nfet" else "psdm", active.grow(rule("implant_enclosure")))
    nwell = None
    if kind == "pfet":
        nwell = canvas.rect("nwell", active.grow(rule("pdiff_nwell_enclosure")).widened(rule("nwell_width")))

    box = bound([active, poly_bar, gate_bar, source_bus, drain_bus, implant, nwell,
                 Rect(x, y - rule("poly_endcap"), x, y)] + stripes)
    return Mos(kind=kind, w=w, l=l, nf=nf, diff=diff, gates=gates, gate_bar=gate_bar,
               source_bus=source_bus, drain_bus=drain_bus, stripes=stripes,
               implant=implant, nwell=nwell, bbox=box)


# ------------------------------------------------------------------------------
# Rows of separate devices
# ------------------------------------------------------------------------------
ROW_GAP = 0.40           # diffusion to diffusion, clears the npc of both gate bars


def mos_row(canvas, kind, sizes, x=0.0, y=0.0, gap=ROW_GAP):
    """Devices side by side, diffusions bottom-aligned at y, from x rightwards.

    sizes holds (w, l, nf, tie_drains) for each device, in order.
    """
    devices = []
    for w, l, nf, tie in sizes:
        device = mos(canvas, kind, w, l, nf, x, y, tie_drains=tie)
        devices.append(device)
        x = snap(device.diff.x1 + gap)

    cover_implant(canvas, devices)
    return devices


def cover_implant(canvas, devices):
    """One implant over devices of one kind, since gaps between them can be under nsd.2 and psd.2."""
    kinds = {device.kind for device in devices}
    if len(kinds) != 1:
        raise TechError(f"one implant cannot cover {' and '.join(sorted(kinds))} devices")
    return canvas.rect("nsdm" if kinds == {"nfet"} else "psdm", bound(device.implant for device in devices))
