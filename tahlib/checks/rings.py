# ==============================================================================
# rings.py : guard ring and MiM shield check on GDS
# ==============================================================================
import argparse
import sys
import tomllib

import klayout.db as kdb

from tahlib import tech

KIT_PREFIX = "sky130_fd_"
SHIELD_MARGIN = 1.0       # shield beyond the MiM bottom plate (um)
GDS_HEADER = b"\x00\x06\x00\x02"
KINDS = ("nmos", "pmos", "mim")
ENTRY_KEYS = {"cell", "device", "at", "reason"}
RING_NAMES = {
    "ptap": "p-tap ring",
    "ntap": "n-well ring",
}
OTHER_RINGS = {
    "ptap": "a p-tap ring",
    "ntap": "an n-well ring",
    None:   "a tap ring that is neither a p-tap nor an n-well ring",
}


class CheckError(Exception):
    """A check that cannot run."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_layout(path):
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    if not layout.top_cells():
        raise CheckError(f"{path} holds no top cell")
    return layout


def read_exceptions(path):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None

    extra = set(data) - {"exception"}
    if extra:
        raise CheckError(f"{path}: unknown key {', '.join(sorted(extra))}")
    entries = data.get("exception", [])
    if not isinstance(entries, list):
        raise CheckError(f"{path}: exception must be an array of tables ([[exception]])")

    found = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: exception {number}"
        if not isinstance(entry, dict):
            raise CheckError(f"{where}: not a table")
        unknown = set(entry) - ENTRY_KEYS
        if unknown:
            raise CheckError(f"{where}: unknown key {', '.join(sorted(unknown))}")
        missing = ENTRY_KEYS - set(entry)
        if missing:
            raise CheckError(f"{where}: no {', '.join(sorted(missing))}")
        if not isinstance(entry["reason"], str) or not entry["reason"].strip():
            raise CheckError(f"{where}: the reason is empty")
        if not isinstance(entry["cell"], str) or not entry["cell"]:
            raise CheckError(f"{where}: cell must be a cell name")
        if entry["device"] not in KINDS:
            raise CheckError(f"{where}: unknown device '{entry['device']}' ({', '.join(KINDS)})")
        at = entry["at"]
        if (not isinstance(at, list) or len(at) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in at)):
            raise CheckError(f"{where}: at must be [x, y] in um")
        found.append(dict(entry, at=(float(at[0]), float(at[1]))))
    return found


# ------------------------------------------------------------------------------
# Shapes of one top cell
# ------------------------------------------------------------------------------
class Shapes:
    """Flat merged layers of a top cell, with kit subcells left out."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.kit = [cell.cell_index() for cell in layout.each_cell()
                    if cell.name.startswith(KIT_PREFIX) and cell.cell_index() != top.cell_index()]
        self.cache = {}

    def __getitem__(self, name):
        if name not in self.cache:
            index = self.layout.find_layer(kdb.LayerInfo(*tech.layer(name)))
            region = kdb.Region()
            if index is not None:
                shapes = kdb.RecursiveShapeIterator(self.layout, self.top, index)
                shapes.unselect_cells(self.kit)
                region = kdb.Region(shapes)
            self.cache[name] = region.merged()
        return self.cache[name]

    def units(self, value):
        return int(round(value / self.dbu))

    def place(self, polygon):
        box = polygon.bbox()
        return ((box.left + box.right) / 2 * self.dbu, (box.bottom + box.top) / 2 * self.dbu)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------
def contact_gap(shapes, ring, cuts):
    """True when the cuts leave a gap over the pitch somewhere along the ring.

    Squares of the pitch centred on the cuts form an unbroken band around a
    ring whose neighbouring cuts are at most one pitch apart.  A gap shows as
    a bare piece of tap that reaches from the ring's inner edge to its outer
    edge, whatever the ring's width.
    """
    pitch = shapes.units(tech.rule("ring_contact_pitch_max"))

    # Work at twice the database unit, so that a square centred on a cut of
    # odd size stays on the grid and cuts exactly one pitch apart still meet.
    squares = kdb.Region()
    for cut in cuts.each():
        box = cut.bbox()
        x, y = box.left + box.right, box.bottom + box.top
        squares.insert(kdb.Box(x - pitch, y - pitch, x + pitch, y + pitch))
    band = ring.transformed(kdb.ICplxTrans(2.0))
    bare = (band - squares).merged()
    if bare.is_empty():
        return False

    hull = kdb.Region([kdb.Polygon(list(polygon.each_point_hull())) for polygon in band.each()])
    inside = hull - band
    outside = hull.sized(1) - hull
    return not bare.interacting(inside).interacting(outside).is_empty()


def ring_kind(shapes, ring):
    if (ring - shapes["psdm"]).is_empty() and (ring & shapes["nwell"]).is_empty():
        return "ptap"
    if (ring - shapes["nsdm"]).is_empty() and (ring - shapes["nwell"]).is_empty():
        return "ntap"
    return None


def ring_faults(shapes, polygon):
    ring = kdb.Region(polygon)
    faults = []
    if polygon.holes() != 1:
        faults.append(f"has {polygon.holes()} holes in tap")

    for metal, name in (("li", "li1"), ("met1", "met1")):
        over = list((shapes[metal] & ring).each())
        if len(over) != 1 or over[0].holes() != 1:
            faults.append(f"is open in {name}")

    pitch = tech.rule("ring_contact_pitch_max")
    licons = shapes["licon"].inside(ring & shapes["li"])
    if contact_gap(shapes, ring, licons):
        faults.append(f"has a licon gap over {pitch:g} um")
    mcons = shapes["mcon"].inside(ring & shapes["li"] & shapes["met1"])
    if contact_gap(shapes, ring, mcons):
        faults.append(f"has an mcon gap over {pitch:g} um")
    return faults


def rings(shapes):
    found = []
    for polygon in shapes["tap"].each():
        if polygon.holes() == 0:
            continue
        ring = kdb.Region(polygon)
        hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - ring
        found.append({
            "kind":   ring_kind(shapes, ring),
            "hole":   hole,
            "area":   hole.area(),
            "faults": ring_faults(shapes, polygon),
        })
    return found


def ring_finding(device, want, found):
    around = sorted((ring for ring in found if (device - ring["hole"]).is_empty()),
                    key=lambda ring: ring["area"])
    if not around:
        return "ring missing (no tap ring encloses it)"
    own = [ring for ring in around if ring["kind"] == want]
    if not own:
        return f"ring missing (no {RING_NAMES[want]} encloses it, only {OTHER_RINGS[around[0]['kind']]})"
    if any(not ring["faults"] for ring in own):
        return None
    return f"ring missing (the {RING_NAMES[want]} around it {' and '.join(own[0]['faults'])})"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def devices(shapes):
    """Every device as (kind, polygon)."""
    found = []
    well = shapes["nwell"]
    for gate in (shapes["poly"] & shapes["diff"]).each():
        kind = "pmos" if (kdb.Region(gate) - well).is_empty() else "nmos"
        found.append((kind, gate))
    for capm in shapes["capm"].each():
        found.append(("mim", capm))
    return found


def shield_net(shapes, grown):
    """The met1 and met2 of the shield under grown, as (met1, met2).

    The shield starts from the met1 polygon that covers most of grown and
    takes in every met1 or met2 polygon over grown that is joined to it
    through via1.  A met2 piece without via1 to it is an island that neither
    LVS nor extraction ties to VSS, so it does not count."""
    pieces1 = shapes["met1"].overlapping(grown)
    pieces2 = shapes["met2"].overlapping(grown)
    if pieces1.is_empty():
        return kdb.Region(), kdb.Region()
    seed = max(pieces1.each(), key=lambda polygon: (kdb.Region(polygon) & grown).area())
    cuts = shapes["via"] & pieces1 & pieces2

    # one via1 step at a time
    met1, met2 = kdb.Region(seed), kdb.Region()
    while True:
        more2 = pieces2.overlapping(cuts & met1)
        more1 = (met1 + pieces1.overlapping(cuts & more2)).merged()
        if more2.count() == met2.count() and more1.count() == met1.count():
            return met1, met2
        met1, met2 = more1, more2


def shield_finding(shapes, capm):
    """The plate is the capm grown by the met3 enclosure, so a met3 strap
    that leaves the tile needs no shield along its length."""
    if shapes["met3"].interacting(kdb.Region(capm)).is_empty():
        return "shield missing (no met3 bottom plate touches it)"
    plate = kdb.Region(capm).sized(shapes.units(tech.rule("met3_capm_enclosure")))
    grown = plate.sized(shapes.units(SHIELD_MARGIN))
    met1, met2 = shield_net(shapes, grown)

    bare = grown - met1 - met2
    if not bare.is_empty():
        area = bare.area() * shapes.dbu ** 2
        cover = "met1" if met2.is_empty() else "met1 or met2 joined to it through via1"
        finding = f"{area:.3f} um2 of the bottom plate grown by {SHIELD_MARGIN:g} um is not over {cover}"
        islands = bare & shapes["met2"]
        if not met1.is_empty() and not islands.is_empty():
            finding += f", {islands.area() * shapes.dbu ** 2:.3f} um2 of it over met2 with no via1 to the shield"
        return f"shield missing ({finding})"

    between = plate & (shapes["met2"] - met2)
    if not between.is_empty():
        area = between.area() * shapes.dbu ** 2
        return f"shield missing ({area:.3f} um2 of met2 lies between the bottom plate and the met1 shield)"
    return None


def check_cell(layout, top, exceptions):
    """Findings and the summary line of one top cell."""
    shapes = Shapes(layout, top)
    found = rings(shapes)
    own = [entry for entry in exceptions if entry["cell"] == top.name]
    used = set()
    findings = []
    counts = dict.fromkeys(KINDS, 0)
    excepted = 0

    for kind, polygon in devices(shapes):
        counts[kind] += 1
        matches = [index for index, entry in enumerate(own) if entry["device"] == kind
                   and polygon.inside(kdb.Point(shapes.units(entry["at"][0]), shapes.units(entry["at"][1])))]
        if matches:
            used.update(matches)
            excepted += 1
            continue
        if kind == "mim":
            why = shield_finding(shapes, polygon)
        else:
            why = ring_finding(kdb.Region(polygon), "ntap" if kind == "pmos" else "ptap", found)
        if why:
            x, y = shapes.place(polygon)
            findings.append(f"{top.name}: {kind} at ({x:.3f}, {y:.3f}): {why}")

    for index, entry in enumerate(own):
        if index not in used:
            x, y = entry["at"]
            findings.append(f"{top.name}: exception for {entry['device']} at ({x:.3f}, {y:.3f}) "
                            "matches no device (stale exception)")

    summary = f"{top.name}: {counts['nmos']} nmos, {counts['pmos']} pmos, {counts['mim']} mim checked"
    if excepted:
        summary += f", {excepted} excepted"
    return findings, summary


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tahlib.checks.rings")
    parser.add_argument("--exceptions", metavar="FILE")
    parser.add_argument("gds", nargs="*", metavar="GDS")
    args = parser.parse_args(argv)

    # Every input is read before any cell is checked, so that a bad file
    # never leaves a partial report that looks like a result.
    try:
        if not args.gds:
            raise CheckError("no GDS file given")
        exceptions = read_exceptions(args.exceptions) if args.exceptions else []
        layouts = [read_layout(path) for path in args.gds]
    except CheckError as error:
        print(f"rings: {error}", file=sys.stderr)
        print("rings: FAIL")
        return 2

    findings = []
    summaries = []
    try:
        for layout in layouts:
            for top in layout.top_cells():
                cell_findings, summary = check_cell(layout, top, exceptions)
                findings += cell_findings
                summaries.append(summary)
    except RuntimeError as error:
        print(f"rings: check stopped: {error}", file=sys.stderr)
        print("rings: FAIL")
        return 2

    for line in findings + summaries:
        print(line)
    print("rings: FAIL" if findings else "rings: PASS")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
