# ==============================================================================
# figures.py : regulator bench figures from a VREG waveform
# ==============================================================================
"""Cycle k (from 1) is the clock period [release + (k - 1) T, release + k T].
Windows name their cycles as the specification does: "64 to 96" is the end of
cycle 64 to the end of cycle 96."""
import math

import numpy as np

BAND = 0.040            # running mean within 40 mV of VREF
RUNNING = 8             # cycles in the running mean
FLOOR = -0.3            # VREG below this is no real state (compliant load)
REPEAT_V = 1e-3         # cycle means of VREG alike within a period
REPEAT_A = 1e-6         # and of the supply current


class FigureError(ValueError):
    """A waveform that cannot give a figure."""


# ------------------------------------------------------------------------------
# Waveform checks
# ------------------------------------------------------------------------------
def waveform(time, value, name="VREG"):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise FigureError(f"{name}: time and value must be equal vectors of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise FigureError(f"{name}: the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise FigureError(f"{name}: time runs backwards")
    return time, value


def floor_check(time, value, floor=FLOOR):
    """VREG must never fall below the floor."""
    time, value = waveform(time, value)
    low = int(np.argmin(value))
    if value[low] < floor:
        raise FigureError(f"VREG reaches {value[low]:.3f} V at {time[low] * 1e9:.1f} ns, below {floor} V")


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------
def window(time, value, start, stop):
    """The waveform over [start, stop], with both ends interpolated."""
    time, value = waveform(time, value)
    if not stop > start:
        raise FigureError(f"window {start:g} to {stop:g} s is empty")
    span = 1e-6 * (stop - start)
    if start < time[0] - span or stop > time[-1] + span:
        raise FigureError(f"window {start:g} to {stop:g} s leaves the waveform ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, value)


def integral(time, value, points):
    """Integral of the linearly interpolated waveform from its start to each point."""
    time, value = waveform(time, value)
    points = np.asarray(points, dtype=float)
    span = 1e-6 * (time[-1] - time[0])
    if points.min() < time[0] - span or points.max() > time[-1] + span:
        raise FigureError(f"window {points.min():g} to {points.max():g} s leaves the waveform "
                          f"({time[0]:g} to {time[-1]:g} s)")
    points = np.clip(points, time[0], time[-1])
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    at = np.interp(points, time, value)
    return running[index] + (points - time[index]) * (value[index] + at) / 2


def mean(time, value, start, stop):
    if not stop > start:
        raise FigureError(f"window {start:g} to {stop:g} s is empty")
    first, last = integral(time, value, [start, stop])
    return float((last - first) / (stop - start))


def cycle_means(time, value, release, period, count):
    """Mean of each of the first count cycles after the release."""
    if count < 1 or not period > 0:
        raise FigureError("cycle means need a positive period and count")
    edges = release + period * np.arange(count + 1)
    return np.diff(integral(time, value, edges)) / period


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def running_means(means, width=RUNNING):
    """Running mean ending at each cycle, from cycle width on (index 0 is cycle width)."""
    means = np.asarray(means, dtype=float)
    if means.size < width:
        raise FigureError(f"{means.size} cycles hold no {width}-cycle running mean")
    return np.convolve(means, np.ones(width) / width, mode="valid")


def settle_cycles(means, vref, band=BAND, width=RUNNING):
    """First cycle after which the running mean stays within the band to the
    last cycle, or None where it never does."""
    outside = np.abs(running_means(means, width) - vref) > band
    if outside[-1]:
        return None
    last = np.flatnonzero(outside)
    return int(width + (last[-1] + 1 if last.size else 0))


def error_mv(time, value, release, period, vref, first=64, last=96):
    return 1e3 * (mean(time, value, release + first * period, release + last * period) - vref)


def ripple_mv(time, value, release, period, first=64, last=96):
    _, values = window(time, value, release + first * period, release + last * period)
    return 1e3 * float(values.max() - values.min())


def droop_mv(time, value, release, period, vref, first=48, last=64):
    return -error_mv(time, value, release, period, vref, first, last)


def undershoot_mv(time, value, release, period, vref, first=88, last=104):
    _, values = window(time, value, release + first * period, release + last * period)
    return 1e3 * float(vref - values.min())


def current_ua(time, current, release, period, first=64, last=96):
    return 1e6 * mean(time, current, release + first * period, release + last * period)


# ------------------------------------------------------------------------------
# Steady current of a limit cycle
# ------------------------------------------------------------------------------
# A no-load limit cycle need not repeat exactly: at ss_cold the extracted
# regulator comes back within 0.44 mV every 24 cycles, and not exactly within
# 192 cycles.  The VREG tolerance of 1 mV is charge that moves the mean current
# over two such periods by about 0.02 uA on 100 pF.
def _repeats(means, tolerance, first, length):
    """Cycles first to first + length repeat the next length cycles."""
    return bool(np.all(np.abs(means[first:first + length] - means[first + length:first + 2 * length]) <= tolerance))


def limit_period(vreg_means, current_means, start, vreg_tolerance=REPEAT_V, current_tolerance=REPEAT_A):
    """Shortest period, in cycles, with which the cycle means after cycle start
    repeat to the last cycle, and the count of cycles before its first whole
    period.

    The last period must repeat the one before it.  The periods before them
    are taken back to start for as long as each repeats the next."""
    vreg_means = np.asarray(vreg_means, dtype=float)
    current_means = np.asarray(current_means, dtype=float)
    count = vreg_means.size
    if current_means.size != count:
        raise FigureError(f"cycle means of VREG for {count} cycles and of the current for {current_means.size}")
    if not 0 <= start < count:
        raise FigureError(f"no cycle of the {count} follows start-up after cycle {start}")

    def repeats(first, length):
        return (_repeats(vreg_means, vreg_tolerance, first, length)
                and _repeats(current_means, current_tolerance, first, length))

    for length in range(1, (count - start) // 2 + 1):
        first = count - 2 * length
        if not repeats(first, length):
            continue
        while first - length >= start and repeats(first - length, length):
            first -= length
        return length, first
    raise FigureError(f"the cycle means after cycle {start} repeat with no period of at most "
                      f"{(count - start) // 2} cycles")


def steady_current_ua(time, current, vreg, release, period, cycles, start):
    """Mean current over the whole periods of the limit cycle that follow
    start-up (cycle start), the period and the count of cycles before them."""
    vreg_means = cycle_means(time, vreg, release, period, cycles)
    current_means = cycle_means(time, current, release, period, cycles)
    length, first = limit_period(vreg_means, current_means, start)
    value = 1e6 * mean(time, current, release + first * period, release + cycles * period)
    return value, length, first


# ------------------------------------------------------------------------------
# Worst of several runs
# ------------------------------------------------------------------------------
def worst(values, low=None, high=None):
    """The value nearest to failing (least margin) and its margin; None, the
    mark of a run that never settled, is worst of all."""
    if not values:
        raise FigureError("no values to pick a worst from")
    found = None
    for value in values:
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return None, -math.inf
        margins = [value - low] if low is not None else []
        margins += [high - value] if high is not None else []
        if not margins:
            raise FigureError("a worst needs a lower or an upper limit")
        margin = min(margins)
        if found is None or margin < found[1]:
            found = (value, margin)
    return found
