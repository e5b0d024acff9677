# ==============================================================================
# test_sizing_figures.py : regulator bench figures from waveforms
# ==============================================================================
import math

import numpy as np
import pytest

from tahlib.sizing import figures

PERIOD = 100e-9
RELEASE = 230e-9


def steps(cycle_values, release=RELEASE, period=PERIOD):
    """A waveform that holds each cycle's value for the whole cycle."""
    time = [0.0]
    value = [cycle_values[0]]
    for index, level in enumerate(cycle_values):
        time += [release + index * period, release + (index + 1) * period]
        value += [level, level]
    return np.array(time), np.array(value)


# ------------------------------------------------------------------------------
# Cycle means and settling
# ------------------------------------------------------------------------------
def test_cycle_means_of_held_levels():
    levels = [0.1 * index for index in range(12)]
    time, value = steps(levels)
    assert figures.cycle_means(time, value, RELEASE, PERIOD, 12) == pytest.approx(levels, abs=1e-9)


def test_mean_of_a_ramp_by_hand():
    time = np.array([0.0, 1.0])
    value = np.array([0.0, 2.0])
    assert figures.mean(time, value, 0.25, 0.75) == pytest.approx(1.0)


def test_settles_where_the_running_mean_enters_the_band():
    means = [0.0] * 20 + [1.2] * 76
    # the running mean first lies within 40 mV at cycle 28 (eight cycles at 1.2 V)
    assert figures.settle_cycles(means, 1.2) == 28


def test_running_mean_just_inside_and_just_past_the_band():
    inside = [1.2] * 95 + [1.2 + 8 * 0.0399]
    past = [1.2] * 95 + [1.2 + 8 * 0.0401]
    assert figures.settle_cycles(inside, 1.2) == 8
    assert figures.settle_cycles(past, 1.2) is None


def test_running_mean_that_leaves_the_band_at_cycle_95():
    means = [1.2] * 96
    means[94] = 1.2 + 8 * 0.05          # cycle 95 takes the running mean of 88 to 95 out
    means[95] = 1.2 - 8 * 0.05          # and cycle 96 brings it back
    assert figures.settle_cycles(means, 1.2) == 96
    means[95] = 1.2
    assert figures.settle_cycles(means, 1.2) is None


def test_never_settles():
    assert figures.settle_cycles([0.5] * 96, 1.2) is None


def test_too_few_cycles_fail():
    with pytest.raises(figures.FigureError):
        figures.settle_cycles([1.2] * 7, 1.2)


# ------------------------------------------------------------------------------
# Window figures
# ------------------------------------------------------------------------------
def test_error_ripple_droop_and_undershoot_by_hand():
    levels = [1.0] * 48 + [1.19] * 16 + [1.23, 1.17] * 16 + [1.2] * 8
    time, value = steps(levels)
    assert figures.error_mv(time, value, RELEASE, PERIOD, 1.2) == pytest.approx(0.0, abs=1e-9)
    assert figures.ripple_mv(time, value, RELEASE, PERIOD) == pytest.approx(60.0)
    assert figures.droop_mv(time, value, RELEASE, PERIOD, 1.2) == pytest.approx(10.0)


def test_negative_droop_is_kept():
    levels = [1.205] * 64
    time, value = steps(levels)
    assert figures.droop_mv(time, value, RELEASE, PERIOD, 1.2) == pytest.approx(-5.0)


def test_undershoot_after_the_step():
    levels = [1.2] * 90 + [0.9] + [1.2] * 13
    time, value = steps(levels)
    assert figures.undershoot_mv(time, value, RELEASE, PERIOD, 1.2) == pytest.approx(300.0)


def test_current_over_the_window():
    time, value = steps([20e-6] * 96)
    assert figures.current_ua(time, value, RELEASE, PERIOD) == pytest.approx(20.0)


# ------------------------------------------------------------------------------
# Period of the limit cycle and its steady current
# ------------------------------------------------------------------------------
def sawtooth(length, cycles, start=0, pulse_ua=115.0, rest_ua=30.0, step=0.2):
    """A no-load limit cycle by hand: a pulse cycle lifts VREG by step and it
    falls back evenly over the period.  Start-up cycles hold 0.5 V and 80 uA."""
    vreg, current = [], []
    for cycle in range(cycles):
        if cycle < start:
            vreg.append(0.5)
            current.append(80e-6)
            continue
        phase = (cycle - start) % length
        vreg.append(1.2 + step * (1 - phase / length))
        current.append((pulse_ua if phase == 0 else rest_ua) * 1e-6)
    return np.array(vreg), np.array(current)


def test_period_and_window_of_a_hand_made_cycle():
    # start-up over 20 cycles, period 26: two whole periods fit after it (45 to
    # 96); a third would begin at cycle 19
    vreg, current = sawtooth(26, 96, start=20)
    assert figures.limit_period(vreg, current, 20) == (26, 44)


def test_steady_current_by_hand():
    # one pulse of 115 uA and 25 cycles of 30 uA: (115 + 25 * 30) / 26 = 33.269 uA,
    # where cycles 64 to 96 hold one pulse (cycle 73) in 32 cycles, 32.656 uA
    vreg, current = sawtooth(26, 96, start=20)
    time, drawn = steps(current)
    time, level = steps(vreg)
    value, length, first = figures.steady_current_ua(time, drawn, level, RELEASE, PERIOD, 96, 20)
    assert (length, first) == (26, 44)
    assert value == pytest.approx((115 + 25 * 30) / 26)
    assert figures.current_ua(time, drawn, RELEASE, PERIOD) == pytest.approx((115 + 31 * 30) / 32)


@pytest.mark.parametrize("length", [6, 12])
def test_shortest_period_is_taken(length):
    # a cycle of 12 whose halves differ, and one of 6 that also repeats every 12
    vreg, current = sawtooth(length, 96)
    if length == 12:
        vreg[np.arange(96) % 12 == 6] += 0.01
    assert figures.limit_period(vreg, current, 0)[0] == length


def test_window_grows_back_over_whole_periods_only():
    # periodic from cycle 27, seven periods before the end; the window ends at
    # the last cycle, so it starts at cycle 37 once cycle 27 is start-up
    vreg, current = sawtooth(10, 96, start=26)
    assert figures.limit_period(vreg, current, 0) == (10, 26)
    assert figures.limit_period(vreg, current, 27) == (10, 36)


@pytest.mark.parametrize("length, found", [(38, True), (39, False)])
def test_period_just_inside_and_just_past_the_record(length, found):
    vreg, current = sawtooth(length, 96, start=20)
    if found:
        assert figures.limit_period(vreg, current, 20) == (38, 20)
    else:
        with pytest.raises(figures.FigureError, match="no period of at most 38 cycles"):
            figures.limit_period(vreg, current, 20)


@pytest.mark.parametrize("name, miss, repeats", [("vreg", 0.99e-3, True), ("vreg", 1.01e-3, False),
                                                 ("current", 0.99e-6, True), ("current", 1.01e-6, False)])
def test_repeat_tolerance_edges(name, miss, repeats):
    # the last cycle of the record misses its match one period earlier
    vreg, current = sawtooth(8, 96, start=20)
    (vreg if name == "vreg" else current)[-1] += miss
    if repeats:
        assert figures.limit_period(vreg, current, 20)[0] == 8
    else:
        with pytest.raises(figures.FigureError, match="no period"):
            figures.limit_period(vreg, current, 20)


@pytest.mark.parametrize("vreg, current, start", [
    (np.full(96, 1.2), np.full(95, 30e-6), 20),
    (np.full(96, 1.2), np.full(96, 30e-6), 96),
    (np.full(96, 1.2), np.full(96, 30e-6), -1),
    (np.full(96, math.nan), np.full(96, 30e-6), 20),
])
def test_garbled_cycle_means_fail(vreg, current, start):
    with pytest.raises(figures.FigureError):
        figures.limit_period(vreg, current, start)


# ------------------------------------------------------------------------------
# Bad waveforms
# ------------------------------------------------------------------------------
def test_floor_just_past_and_just_inside():
    time = np.array([0.0, 1e-9, 2e-9])
    figures.floor_check(time, np.array([0.0, -0.299, 0.1]))
    with pytest.raises(figures.FigureError, match="below"):
        figures.floor_check(time, np.array([0.0, -0.301, 0.1]))


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0, 1.0, 1.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(figures.FigureError):
        figures.mean(time, value, 0.1, 0.9)


def test_window_past_the_waveform_fails():
    time, value = steps([1.2] * 95)
    with pytest.raises(figures.FigureError, match="leaves"):
        figures.error_mv(time, value, RELEASE, PERIOD, 1.2)


# ------------------------------------------------------------------------------
# Worst of several
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[-35.0, 20.0], [20.0, -35.0]])
def test_worst_in_a_band_in_both_orders(values):
    assert figures.worst(values, -40.0, 40.0) == (-35.0, 5.0)


@pytest.mark.parametrize("values", [[30.0, 12.0], [12.0, 30.0]])
def test_worst_under_a_maximum_in_both_orders(values):
    assert figures.worst(values, None, 48) == (30.0, 18.0)


def test_a_run_that_never_settled_is_worst():
    assert figures.worst([10, None, 40], None, 48) == (None, -math.inf)


def test_worst_needs_values_and_a_limit():
    with pytest.raises(figures.FigureError):
        figures.worst([], None, 1.0)
    with pytest.raises(figures.FigureError):
        figures.worst([1.0])
