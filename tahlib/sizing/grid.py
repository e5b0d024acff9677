# ==============================================================================
# grid.py : loop model over corners, offsets and reset phase
# ==============================================================================
import itertools
import math

import numpy as np

from tahlib.sizing import figures, loop, spice, tables

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
# Every sign-off corner and crossing of process and temperature, at both VIN
# ends, with the bleed (res) and the MiM (cap) each at both extremes.
TRANSISTORS = [("tt", 27), ("ss", 100), ("ss", -40), ("ff", -40), ("ff", 100)]
VIN_ENDS = (1.62, 1.98)
EXTREMES = ("low", "high")
OFFSETS_MV = (-8.7, -3.2, 2.25, 7.7, 13.2)       # measured band of the comparator
PHASES = (0.25, 0.75)                            # release before and after the falling edge

# accept limits at 10 MHz
SETTLE_MAX = 48
ERROR_MAX_MV = 30.0
DROOP_MAX_MV = 40.0
IDLE_ERROR_MV = (-40.0, 150.0)
IQ_MAX_UA = 52.0                                 # 8 uA of the 60 uA row kept for the bandgap
IMAX_VIN = 1.62


def cases():
    """(condition of the transistors, res corner, cap corner) of the grid."""
    found = [(spice.Condition("tt", 27, 1.8), "nom", "nom")]
    for (process, temp), vin, res, cap in itertools.product(TRANSISTORS, VIN_ENDS, EXTREMES, EXTREMES):
        found.append((spice.Condition(process, temp, vin), res, cap))
    return found


def case_name(case):
    condition, res, cap = case
    return f"{condition.process}_{condition.temp:g}C_{condition.vin:.2f}V_res_{res}_cap_{cap}"


# ------------------------------------------------------------------------------
# Tables of a design
# ------------------------------------------------------------------------------
def table_jobs(design, cases_, root):
    """Decks that the design's tables need, for one batch run."""
    decks = set()
    for condition, res, cap in cases_:
        decks.add(tables.fet_deck(condition, design["unit"], design["unit_cap"], _direct(design),
                                  _mos(design)))
        for corner in (res, cap):
            decks.add(tables.passive_deck(spice.Condition("tt", condition.temp, condition.vin, corner),
                                          [design["bleed"]["l"]], _mim(design))[0])
    return sorted(decks)


def _direct(design):
    return {key: design["direct"][key] for key in ("w", "l", "nf")}


def _mos(design):
    return {"w": design["decap"]["mos_w"], "l": design["decap"]["mos_l"]}


def _mim(design):
    return {"w": design["decap"]["mim_w"], "l": design["decap"]["mim_l"]}


def case_tables(design, case, root):
    condition, res, cap = case
    fets = tables.fet_tables(root, condition, design["unit"], design["unit_cap"], _direct(design), _mos(design))
    bleed = tables.passive_tables(root, spice.Condition("tt", condition.temp, condition.vin, res),
                                  [design["bleed"]["l"]], _mim(design))
    mim = tables.passive_tables(root, spice.Condition("tt", condition.temp, condition.vin, cap),
                                [design["bleed"]["l"]], _mim(design))
    units, count = design["n"], design["direct"]["count"]
    decap = design["decap"]
    return {
        "unit_on": fets["unit_on"],
        "unit_off": fets["unit_off"],
        "direct_on": count * fets["direct_on"],
        "direct_off": count * fets["direct_off"],
        "bleed": bleed["bleed_0"] / design["bleed"]["count"],
        "charge": (decap["mim_count"] * mim["q_mim"] + decap["mos_count"] * fets["q_mos"]
                   + units * fets["q_unit"] + count * fets["q_direct"]),
        "gate": float(np.interp(condition.vin, tables.GRID, fets["q_gate"]) - np.interp(0.0, tables.GRID, fets["q_gate"])),
    }


def points(design, cases_, root, offsets=OFFSETS_MV, phases=PHASES):
    """Loop model points for every case, offset and phase, and their labels."""
    rows = {name: [] for name in ("unit_on", "unit_off", "direct_on", "direct_off", "bleed", "charge")}
    labels, offset_list, phase_list, gates = [], [], [], []
    for case in cases_:
        found = case_tables(design, case, root)
        for offset, phase in itertools.product(offsets, phases):
            for name in rows:
                rows[name].append(found[name])
            labels.append((case, offset, phase))
            offset_list.append(offset * 1e-3)
            phase_list.append(phase)
            gates.append(found["gate"])
    model = loop.Points(**{name: np.array(value) for name, value in rows.items()},
                        offset=np.array(offset_list), phase=np.array(phase_list))
    return model, labels, np.array(gates)


# ------------------------------------------------------------------------------
# Runs and the worst point of each row
# ------------------------------------------------------------------------------
def gate_current_ua(result, row, gate_charge, vin, first=64, last=96):
    """Supply current of the switch gates that toggle in the window.

    VIN charges a gate once for every two toggles."""
    words = result["words"][first:last, row]
    decisions = result["decisions"][first:last, row]
    toggles = np.abs(np.diff(words)).sum() + np.abs(np.diff(decisions.astype(int))).sum()
    return 1e6 * toggles / 2 * gate_charge * vin / ((last - first) * result["period"])


def run_design(design, cases_, root, fclk_mhz=10.0, schedules=("reg", "load", "idle"), supply=None,
               offsets=OFFSETS_MV, phases=PHASES):
    """Figures of every grid point for each schedule.

    supply(condition, fclk_mhz) gives the controller's and comparator's
    currents in uA by name; iq adds them to the VIN current that the array
    draws and the gate charge of the switches that toggle."""
    model, labels, gates = points(design, cases_, root, offsets, phases)
    found = {}
    for schedule in schedules:
        result = loop.run(model, design["n"], schedule, fclk_mhz)
        rows = []
        for row, (case, offset, phase) in enumerate(labels):
            values = loop.figures_of(result, row, schedule)
            if schedule == "idle":
                condition = case[0]
                values["gate_ua"] = gate_current_ua(result, row, gates[row], condition.vin)
                if supply is not None:
                    parts = supply(condition, fclk_mhz)
                    values.update(parts)
                    values["iq_ua"] = values["drawn_ua"] + values["gate_ua"] + sum(parts.values())
            rows.append({"case": case_name(case), "vin": case[0].vin, "offset_mv": offset, "phase": phase, **values})
        found[schedule] = rows
    return found


ROWS = [
    # name, schedule, figure, low, high, which points
    ("startup",    "reg",  "settle_cycles", None, SETTLE_MAX, None),
    ("error",      "reg",  "error_mv", -ERROR_MAX_MV, ERROR_MAX_MV, None),
    ("imax",       "load", "droop_mv", None, DROOP_MAX_MV, IMAX_VIN),
    ("idle_error", "idle", "error_mv", IDLE_ERROR_MV[0], IDLE_ERROR_MV[1], None),
    ("iq",         "idle", "iq_ua", None, IQ_MAX_UA, None),
    ("startup_no_load", "idle", "settle_cycles", None, SETTLE_MAX, None),
]

REPORTED = [
    ("ripple",     "reg",  "ripple_mv"),
    ("undershoot", "load", "undershoot_mv"),
]


def worst_rows(found, rows=ROWS):
    """Each row's worst point, its margin and whether every point meets it."""
    verdict = {}
    for name, schedule, figure, low, high, vin in rows:
        if schedule not in found:
            continue
        chosen = [row for row in found[schedule] if vin is None or abs(row["vin"] - vin) < 1e-9]
        if not chosen:
            raise figures.FigureError(f"row {name}: no point of the grid")
        if any(figure not in row for row in chosen):
            raise figures.FigureError(f"row {name}: a point lacks {figure}")
        value, margin = figures.worst([row[figure] for row in chosen], low, high)
        where = next((row for row in chosen if row[figure] is None), None)
        if where is None:
            where = next(row for row in chosen if _margin(row[figure], low, high) == margin)
        verdict[name] = {"value": value, "margin": float(margin), "met": bool(margin >= 0), "point": point_of(where)}
    return verdict


def greatest(found, schedule, figure):
    chosen = found[schedule]
    value = max(row[figure] for row in chosen)
    return {"value": value, "point": point_of(next(row for row in chosen if row[figure] == value))}


def _margin(value, low, high):
    return min(([value - low] if low is not None else []) + ([high - value] if high is not None else []))


def point_of(row):
    return {"case": row["case"], "offset_mv": row["offset_mv"], "phase": row["phase"]}



def accepted(verdict):
    return all(row["met"] for row in verdict.values()) and len(verdict) == len(ROWS)


def score(verdict):
    """Least margin over the rows, each as a share of its limit's span."""
    spans = {"startup": SETTLE_MAX, "startup_no_load": SETTLE_MAX, "error": ERROR_MAX_MV, "imax": DROOP_MAX_MV,
             "idle_error": IDLE_ERROR_MV[1], "iq": IQ_MAX_UA}
    return min((row["margin"] / spans[name]) if math.isfinite(row["margin"]) else -math.inf
               for name, row in verdict.items())
