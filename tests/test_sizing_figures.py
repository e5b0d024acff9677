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
