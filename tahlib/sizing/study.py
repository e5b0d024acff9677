# ==============================================================================
# study.py : candidates, their grid runs and the choice
# ==============================================================================
import itertools
import json
import pathlib
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from tahlib.sizing import dc, grid, tables
from tahlib.sizing.spice import Condition

ROOT = pathlib.Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "sizing"
TABLES = WORK / "tables"

# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------
UNITS = [(0.42, 0.15), (0.42, 0.18), (0.42, 0.20), (0.50, 0.18), (0.57, 0.15), (0.57, 0.18), (0.57, 0.20)]
UNIT_CAP = {"w": 1.0, "l": 0.5, "nf": 2}        # moscap beside each unit, as in unit_switch
DIRECTS = ("unit", "half")                      # one direct switch, a unit's size or a longer one
BLEEDS_UM = (10.0, 15.0, 20.0, 25.0)            # res_xhigh_po_0p35 length
TILES = (32, 36, 38)

# decoupling tile: one 20 x 20 um MiM over four 8 x 8 um moscaps, 21.5 um pitch
MIM_UM = 20.0
MOS_UM = 8.0
MOS_PER_TILE = 4
TILE_PITCH_UM = 21.5
TILES_BUDGET_UM2 = 18000.0
DIRECT_MAX = 1.0                                # D s, in units


class StudyError(ValueError):
    """A candidate or an input that the study cannot use."""


def design(unit, units, direct, bleed_um, tiles):
    width, length = unit
    size = {"w": width, "l": length, "nf": 1}
    if direct == "unit":
        switch = dict(size, count=1)
    elif direct == "half":
        switch = {"count": 1, "w": 0.42, "l": round(2 * length, 3), "nf": 1}
    else:
        raise StudyError(f"unknown direct switch '{direct}'")
    return {"unit": size, "unit_cap": dict(UNIT_CAP), "n": int(units), "direct": switch,
            "bleed": {"device": "sky130_fd_pr__res_xhigh_po_0p35", "l": bleed_um, "count": 1},
            "decap": {"mim_w": MIM_UM, "mim_l": MIM_UM, "mim_count": tiles,
                      "mos_w": MOS_UM, "mos_l": MOS_UM, "mos_count": MOS_PER_TILE * tiles}}


def tile_area(design_):
    return design_["decap"]["mim_count"] * TILE_PITCH_UM ** 2


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------
# The regulator's bounding box is held at AREA_MAX_UM2 (the specification's
# area row).  Before its layout exists the study adds up its parts:
#  - tiles at their pitch;
#  - the array at the area per unit of the release 1 switch_array_4x8
#    (40.17 x 24.69 um for 32 units with dummies and rings, by its GDS), whose
#    units are wider than any candidate's, plus the bleed resistor;
#  - the controller's die from the width rule of flow/ldo_ctrl/config.mk;
#  - the comparator's bounding box (13.67 x 31.12 um, by its GDS);
#  - the wiring and rings at the budget of the regulator layout.
AREA_MAX_UM2 = 30000.0
ARRAY_UM2_PER_UNIT = 40.17 * 24.69 / 32
BLEED_UM2 = 100.0
COMPARATOR_UM2 = 13.67 * 31.12
WIRING_UM2 = 3300.0
CONTROLLER_HEIGHT_UM = 60.0


def controller_sites(pins):
    """Core sites across the controller at N + D pins, as config.mk sets them."""
    area = 132 + int((9 * (pins - 34) + 1) / 2)      # shell arithmetic truncates towards zero
    return max(area, 2 * pins + 64)


def controller_area(pins):
    return (4.6 + 0.46 * controller_sites(pins) + 4.68) * CONTROLLER_HEIGHT_UM


def area(design_):
    """The regulator's area by part, its total and its margin to the limit."""
    pins = design_["n"] + design_["direct"]["count"]
    parts = {"tiles": tile_area(design_), "array": pins * ARRAY_UM2_PER_UNIT + BLEED_UM2,
             "controller": controller_area(pins), "comparator": COMPARATOR_UM2, "wiring": WIRING_UM2}
    total = sum(parts.values())
    return {"parts": {name: round(value, 1) for name, value in parts.items()}, "total": round(total, 1),
            "margin": round(AREA_MAX_UM2 - total, 1), "met": bool(total <= AREA_MAX_UM2)}


def label(design_):
    unit, direct = design_["unit"], design_["direct"]
    return (f"{unit['w']:g}/{unit['l']:g} x {design_['n']}, direct {direct['w']:g}/{direct['l']:g}, "
            f"bleed {design_['bleed']['l']:g} um, {design_['decap']['mim_count']} tiles")


# ------------------------------------------------------------------------------
# Supply of the comparator and the controller
# ------------------------------------------------------------------------------
# Comparator VIN current at 10 MHz on its extracted netlist, from the
# comparator's sign-off (decide.ivin_ua, commit b40f945), by condition.
COMPARATOR_EXTRACTED_UA = {
    ("tt", 27, 1.8):   2.958,
    ("ss", 100, 1.62): 2.851,
    ("ff", -40, 1.98): 3.1,
    ("ss", -40, 1.62): 2.572,
}


class Supply:
    """Comparator and controller VIN current at a condition and clock.

    The runs use the comparator's schematic, which draws less than its
    extracted netlist, so every comparator figure is scaled by the largest
    ratio of the sign-off figure to the schematic one.  The controller was
    measured at one N.  Its current is taken in proportion to its registers
    (N + 2 with the synchroniser) at another N, and the study is run again
    once the flow has been run at the chosen N."""

    def __init__(self, path):
        try:
            self.data = json.loads(pathlib.Path(path).read_text())
        except (OSError, ValueError) as error:
            raise StudyError(f"{path}: {error}") from None
        if "conditions" not in self.data or "n" not in self.data:
            raise StudyError(f"{path} holds no conditions or N")
        self.path = path
        ratios = []
        for (process, temp, vin), extracted in COMPARATOR_EXTRACTED_UA.items():
            entry = self.entry(Condition(process, temp, vin))
            ratios.append(extracted / entry["comparator_ua_10mhz"])
        self.comparator_scale = max(1.0, *ratios)

    def entry(self, condition):
        entry = self.data["conditions"].get(condition.name)
        if entry is None:
            raise StudyError(f"{self.path} has no {condition.name}")
        return entry

    def parts(self, condition, fclk_mhz, units):
        """Controller and comparator current in uA."""
        entry = self.entry(condition)
        scale = (units + 2) / (self.data["n"] + 2)
        return {"controller_ua": self.current(entry, "controller", fclk_mhz) * scale,
                "comparator_ua": self.current(entry, "comparator", fclk_mhz) * self.comparator_scale}

    def __call__(self, condition, fclk_mhz, units):
        return sum(self.parts(condition, fclk_mhz, units).values())

    @staticmethod
    def current(entry, block, fclk_mhz):
        fast, slow = entry[f"{block}_ua_10mhz"], entry[f"{block}_ua_1mhz"]
        if fclk_mhz in (10.0, 1.0):
            return fast if fclk_mhz == 10.0 else slow
        # a static part and a charge a period, from the two clocks
        charge = (fast - slow) / 9.0
        return slow + (fclk_mhz - 1.0) * charge

    def exact(self, units):
        return self.data["n"] == units


# ------------------------------------------------------------------------------
# DC step
# ------------------------------------------------------------------------------
def dc_choices(workers):
    """For each candidate unit: its sweep, model, choice of N and worst corner."""
    found = {}
    for width, length in UNITS:
        unit = {"w": width, "l": length, "nf": 1}
        folder = WORK / "dc" / f"unit_{width:g}_{length:g}"
        sweeps = dc.sweep(unit, UNIT_CAP, folder, workers=workers)
        fitted = dc.model(sweeps)
        units, corner, current = dc.choose(fitted)
        found[(width, length)] = {"sweeps": sweeps, "model": fitted, "n": units, "corner": corner, "current": current}
    return found


# ------------------------------------------------------------------------------
# Grid runs
# ------------------------------------------------------------------------------
def candidates(choices):
    found = []
    for unit, direct, bleed, tiles in itertools.product(UNITS, DIRECTS, BLEEDS_UM, TILES):
        candidate = design(unit, choices[unit]["n"], direct, bleed, tiles)
        if tile_area(candidate) <= TILES_BUDGET_UM2:
            found.append(candidate)
    return found


def direct_share(design_, cases_):
    """D s: the direct switches' current over one unit's at VREG 1.2 V, greatest over the grid."""
    index = int(np.argmin(np.abs(tables.GRID - 1.2)))
    shares = []
    for case in cases_:
        found = grid.case_tables(design_, case, TABLES)
        shares.append(found["direct_on"][index] / found["unit_on"][index])
    return max(shares)


def prepare(designs, cases_, workers):
    decks = sorted({deck for candidate in designs for deck in grid.table_jobs(candidate, cases_, TABLES)})
    tables.run_decks(TABLES, decks, workers)
    for candidate in designs:
        for case in cases_:
            grid.case_tables(candidate, case, TABLES)


def _evaluate(job):
    candidate, fclk_mhz, schedules, supply_path, offsets, phases = job
    supply = Supply(supply_path)
    cases_ = grid.cases()
    found = grid.run_design(candidate, cases_, TABLES, fclk_mhz, schedules,
                            lambda condition, clock: supply.parts(condition, clock, candidate["n"]),
                            offsets=offsets, phases=phases)
    return found


def evaluate(designs, supply_path, workers, fclk_mhz=10.0, schedules=("reg", "load", "idle"),
             offsets=grid.OFFSETS_MV, phases=grid.PHASES):
    jobs = [(candidate, fclk_mhz, schedules, str(supply_path), offsets, phases) for candidate in designs]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_evaluate, jobs))


def iq_parts(found, verdict):
    """The parts of iq at the grid point where it is greatest, in uA."""
    if "iq" not in verdict:
        return None
    where = verdict["iq"]["point"]
    row = next(row for row in found["idle"] if grid.point_of(row) == where)
    parts = {"drawn_ua": row["drawn_ua"], "gate_ua": row["gate_ua"],
             "controller_ua": row["controller_ua"], "comparator_ua": row["comparator_ua"]}
    return {name: round(float(value), 3) for name, value in dict(parts, iq_ua=row["iq_ua"]).items()}


def rank(designs, results, cases_):
    """Every candidate's verdict, accepted ones first, by least margin, then N and tile count.

    A candidate is accepted where every grid row is met, D s is at most one
    unit, and the area estimate is within the limit."""
    rows = []
    for candidate, found in zip(designs, results):
        verdict = grid.worst_rows(found)
        share = direct_share(candidate, cases_)
        estimate = area(candidate)
        ok = bool(grid.accepted(verdict) and share <= DIRECT_MAX and estimate["met"])
        rows.append({"design": candidate, "verdict": verdict, "accepted": ok, "score": grid.score(verdict),
                     "area": estimate, "iq_parts": iq_parts(found, verdict),
                     "direct_share": float(share), "ripple": grid.greatest(found, "reg", "ripple_mv"),
                     "undershoot": grid.greatest(found, "load", "undershoot_mv")})
    rows.sort(key=lambda row: (not row["accepted"], -row["score"], row["design"]["n"],
                               row["design"]["decap"]["mim_count"]))
    return rows
