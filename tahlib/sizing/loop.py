# ==============================================================================
# loop.py : cycle-level model of the regulator loop
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from tahlib.sizing import figures, tables

VREF = 1.2
COMPLIANCE = 0.2        # load falls linearly below this VREG (V)
RESET_CYCLES = 2        # rst_n is low for two periods before the release phase
NEWTON = 3              # iterations a step


class ModelError(ValueError):
    """A loop run that cannot be made or read."""


# ------------------------------------------------------------------------------
# Schedules, in cycles after the release (load in A)
# ------------------------------------------------------------------------------
SCHEDULES = {
    "reg":  {"cycles": 96,  "load": [(0, 0.5e-3)]},
    "load": {"cycles": 104, "load": [(0, 1e-3), (64, 0.1e-3), (88, 1e-3)]},
    "idle": {"cycles": 96,  "load": [(0, 0.0)]},
}


def steps_per_cycle(fclk_mhz):
    """A hundredth of the period, and no step longer than 20 ns at the slow clocks."""
    period = 1e-6 / fclk_mhz
    return max(100, 2 * math.ceil(period / 40e-9))


@dataclass
class Points:
    """Per-point tables on the VREG grid, and each point's offset and release phase."""

    unit_on: np.ndarray         # one unit on (A)
    unit_off: np.ndarray        # one unit off (A)
    direct_on: np.ndarray       # all direct switches on (A)
    direct_off: np.ndarray      # all direct switches off (A)
    bleed: np.ndarray           # bleed current (A)
    charge: np.ndarray          # charge on VREG (C)
    offset: np.ndarray          # comparator offset (V)
    phase: np.ndarray           # release phase, a fraction of a period

    def __post_init__(self):
        shape = (self.offset.size, tables.GRID.size)
        for name in ("unit_on", "unit_off", "direct_on", "direct_off", "bleed", "charge"):
            if getattr(self, name).shape != shape:
                raise ModelError(f"{name} table has shape {getattr(self, name).shape}, not {shape}")
        if np.any(np.diff(self.charge, axis=1) <= 0):
            raise ModelError("charge must rise with VREG")
        if np.any((self.phase < 0) | (self.phase >= 1)):
            raise ModelError("a release phase lies outside one period")


def _load(level, volts):
    scale = np.clip(volts / COMPLIANCE, 0.0, 1.0)
    slope = np.where((volts > 0) & (volts < COMPLIANCE), level / COMPLIANCE, 0.0)
    return level * scale, slope


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(points, units, schedule, fclk_mhz, vref=VREF, cmp_start=True):
    """Integrate VREG for every point at once by backward Euler on the charge.

    The comparator samples VREG at each rising edge and its decision moves the
    direct switches one step later.  The word moves on the falling edge, from
    the third falling edge after the release, through the two-stage synchroniser."""
    if schedule not in SCHEDULES:
        raise ModelError(f"unknown schedule '{schedule}'")
    count = points.offset.size
    cycles = SCHEDULES[schedule]["cycles"]
    per = steps_per_cycle(fclk_mhz)
    half = per // 2
    step = 1e-6 / fclk_mhz / per
    release = np.round((RESET_CYCLES + points.phase) * per).astype(int)
    if np.any(release % per == half):
        raise ModelError("a release on a falling edge is undefined")
    total = int(release.max()) + cycles * per
    rows = np.arange(count)

    # load level at each step, per point
    level_at = np.zeros((total, count))
    for start, level in SCHEDULES[schedule]["load"]:
        for row in range(count):
            level_at[release[row] + start * per:, row] = level

    volts = np.zeros((total + 1, count))
    drawn = np.zeros((total + 1, count))
    on = np.zeros(count, dtype=int)
    cmp = np.full(count, bool(cmp_start))
    direct = ~cmp
    edges_after = np.zeros(count, dtype=int)
    decisions = []
    words = []

    # charge, current with every switch off, and what a unit and the direct
    # switches add when on, gathered four at a time
    size = tables.GRID.size
    stack = np.stack([points.charge, units * points.unit_off + points.direct_off - points.bleed,
                      points.unit_on - points.unit_off, points.direct_on - points.direct_off,
                      units * points.unit_off + points.direct_off]).reshape(5, -1)
    base = rows * size
    low_edge, last = tables.GRID[0], size - 2

    def gather(volts_now):
        position = np.clip((volts_now - low_edge) / tables.STEP, 0, last + 0.999999)
        whole = position.astype(int)
        fraction = position - whole
        low = stack[:, base + whole]
        high = stack[:, base + whole + 1]
        return low + fraction * (high - low), (high - low) / tables.STEP

    for index in range(total):
        if index % per == 0 and index > 0:
            cmp = volts[index] > vref + points.offset
            decisions.append(cmp.copy())
        elif index % per == 1 and index > 1:
            direct = ~cmp
        if index % per == half and index > half:
            edges_after += index > release
            words.append(on.copy())
            moving = edges_after >= 3
            on = np.where(moving & cmp, np.maximum(on - 1, 0), on)
            on = np.where(moving & ~cmp, np.minimum(on + 1, units), on)

        # one backward Euler step on the charge
        level = level_at[index]
        start_charge = gather(volts[index])[0][0]
        guess = volts[index].copy()
        for _ in range(NEWTON):
            value, slope = gather(guess)
            load, load_slope = _load(level, guess)
            current = value[1] + on * value[2] + direct * value[3] - load
            gradient = slope[1] + on * slope[2] + direct * slope[3] - load_slope
            residual = value[0] - start_charge - step * current
            guess = guess - residual / (slope[0] - step * gradient)
        volts[index + 1] = guess
        drawn[index] = value[4] + on * value[2] + direct * value[3]
    drawn[total] = drawn[total - 1]

    time = np.arange(total + 1) * step
    return {"time": time, "volts": volts, "drawn": drawn, "release": release * step, "period": per * step,
            "cycles": cycles, "decisions": np.array(decisions), "words": np.array(words)}


# ------------------------------------------------------------------------------
# Bench figures of one point
# ------------------------------------------------------------------------------
def figures_of(result, row, schedule, vref=VREF):
    time, volts = result["time"], result["volts"][:, row]
    release, period = float(result["release"][row]), result["period"]
    figures.floor_check(time, volts)
    found = {}
    if schedule in ("reg", "idle"):
        means = figures.cycle_means(time, volts, release, period, result["cycles"])
        found["settle_cycles"] = figures.settle_cycles(means, vref)
        found["error_mv"] = figures.error_mv(time, volts, release, period, vref)
        found["ripple_mv"] = figures.ripple_mv(time, volts, release, period)
    if schedule == "idle":
        found["drawn_ua"] = figures.current_ua(time, result["drawn"][:, row], release, period)
    if schedule == "load":
        found["droop_mv"] = figures.droop_mv(time, volts, release, period, vref)
        found["undershoot_mv"] = figures.undershoot_mv(time, volts, release, period, vref)
    return found
