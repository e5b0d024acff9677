# ==============================================================================
# test_sizing_loop.py : cycle-level loop model against hand calculations
# ==============================================================================
import numpy as np
import pytest

from tahlib.sizing import grid, loop, tables

GRID = tables.GRID
PERIOD = 100e-9
CAPACITANCE = 10e-12


def points(unit=10e-6, direct=0.0, resistance=None, offsets=(0.0,), phases=(0.25,)):
    count = len(offsets)
    flat = np.ones((count, GRID.size))
    bleed = np.zeros_like(flat) if resistance is None else np.tile(GRID / resistance, (count, 1))
    return loop.Points(unit_on=unit * flat, unit_off=0 * flat, direct_on=direct * flat, direct_off=0 * flat,
                       bleed=bleed, charge=np.tile(CAPACITANCE * GRID, (count, 1)),
                       offset=np.array(offsets), phase=np.array(phases))


def volts_at(result, cycles_from_start, row=0):
    return result["volts"][int(round(cycles_from_start * loop.steps_per_cycle(10.0))), row]


# ------------------------------------------------------------------------------
# Timing of the word and the direct switches
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("phase, first_edge", [(0.25, 4.5), (0.75, 5.5)])
def test_third_falling_edge_after_release_moves_the_word(phase, first_edge):
    result = loop.run(points(phases=(phase,)), 64, "idle", 10.0)
    step = 10e-6 * PERIOD / CAPACITANCE                  # one unit for one cycle: 0.1 V
    assert volts_at(result, first_edge) == pytest.approx(0.0, abs=1e-9)
    assert volts_at(result, first_edge + 1) == pytest.approx(step, rel=1e-6)
    assert volts_at(result, first_edge + 2) == pytest.approx(3 * step, rel=1e-6)


def test_direct_switch_follows_the_first_decision():
    result = loop.run(points(unit=0.0, direct=5e-6), 8, "idle", 10.0)
    # on from one step after the rising edge at one period, so 3.49 periods by 4.5
    expected = 5e-6 * 3.49 * PERIOD / CAPACITANCE
    assert volts_at(result, 4.5) == pytest.approx(expected, rel=1e-6)


def test_offset_moves_the_regulated_level_its_own_way():
    result = loop.run(points(unit=20e-6, resistance=100e3, offsets=(20e-3, -20e-3), phases=(0.25, 0.25)),
                      16, "idle", 10.0)
    high = loop.figures_of(result, 0, "idle")["error_mv"]
    low = loop.figures_of(result, 1, "idle")["error_mv"]
    assert 25 < high - low < 55


def test_word_counts_up_to_n_and_holds():
    # four units of 1 uA into 100 kOhm reach only 0.4 V, so every decision is low
    result = loop.run(points(unit=1e-6, resistance=100e3), 4, "idle", 10.0)
    assert result["words"][:, 0].max() == 4
    assert list(result["words"][-3:, 0]) == [4, 4, 4]


# ------------------------------------------------------------------------------
# Steps and schedules
# ------------------------------------------------------------------------------
def test_slow_clocks_keep_steps_short():
    assert loop.steps_per_cycle(10.0) == 100
    assert loop.steps_per_cycle(1.0) == 100
    assert loop.steps_per_cycle(0.1) == 500


def test_load_schedule_steps_at_cycle_64():
    result = loop.run(points(unit=0.0), 1, "load", 10.0)
    volts = result["volts"][:, 0]
    assert volts.min() >= 0.0 and volts.max() == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def test_unknown_schedule_fails():
    with pytest.raises(loop.ModelError):
        loop.run(points(), 4, "burst", 10.0)


def test_release_on_a_falling_edge_fails():
    with pytest.raises(loop.ModelError):
        loop.run(points(phases=(0.5,)), 4, "idle", 10.0)


def test_charge_that_falls_fails():
    model = points()
    charge = model.charge.copy()
    charge[0, 100] = charge[0, 99]
    with pytest.raises(loop.ModelError):
        loop.Points(**{**model.__dict__, "charge": charge})


def test_table_of_the_wrong_size_fails():
    model = points()
    with pytest.raises(loop.ModelError):
        loop.Points(**{**model.__dict__, "bleed": model.bleed[:, :-1]})


# ------------------------------------------------------------------------------
# Worst rows of the grid
# ------------------------------------------------------------------------------
def grid_rows(order):
    reg = [{"case": "a", "vin": 1.62, "offset_mv": 0.0, "phase": 0.25, "settle_cycles": 20, "error_mv": -12.0,
            "ripple_mv": 40.0},
           {"case": "b", "vin": 1.98, "offset_mv": 2.0, "phase": 0.75, "settle_cycles": 31, "error_mv": 25.0,
            "ripple_mv": 70.0}]
    load = [{"case": "a", "vin": 1.62, "offset_mv": 0.0, "phase": 0.25, "droop_mv": 10.0, "undershoot_mv": 900.0},
            {"case": "b", "vin": 1.98, "offset_mv": 2.0, "phase": 0.75, "droop_mv": 45.0, "undershoot_mv": 950.0}]
    if order:
        reg, load = reg[::-1], load[::-1]
    return {"reg": reg, "load": load}


@pytest.mark.parametrize("order", [False, True])
def test_worst_rows_in_both_orders(order):
    verdict = grid.worst_rows(grid_rows(order), grid.ROWS[:3])
    assert verdict["startup"]["value"] == 31 and verdict["startup"]["point"]["case"] == "b"
    assert verdict["error"]["value"] == 25.0 and verdict["error"]["margin"] == pytest.approx(5.0)
    # droop is held at VIN 1.62 V only, so 45 mV at 1.98 V does not count
    assert verdict["imax"]["value"] == 10.0 and verdict["imax"]["met"]


def test_settle_just_past_the_limit_fails_the_row():
    found = grid_rows(False)
    found["reg"][1]["settle_cycles"] = grid.SETTLE_MAX + 1
    assert not grid.worst_rows(found, grid.ROWS[:1])["startup"]["met"]
    found["reg"][1]["settle_cycles"] = grid.SETTLE_MAX
    assert grid.worst_rows(found, grid.ROWS[:1])["startup"]["met"]


def test_a_point_without_its_figure_fails():
    found = grid_rows(False)
    del found["reg"][0]["error_mv"]
    with pytest.raises(ValueError):
        grid.worst_rows(found, grid.ROWS[1:2])


def test_gate_current_by_hand():
    result = {"words": np.array([[0], [1], [2], [1]] * 30), "decisions": np.zeros((120, 1), dtype=bool),
              "period": PERIOD}
    # 32 cycles hold 31 steps of one unit, so 15.5 charges of 1 fF at 1.8 V in 3.2 us
    current = grid.gate_current_ua(result, 0, 1e-15, 1.8)
    assert current == pytest.approx(1e6 * 15.5 * 1e-15 * 1.8 / 3.2e-6)


@pytest.mark.parametrize("settle, met", [(grid.SETTLE_MAX, True), (grid.SETTLE_MAX + 1, False), (None, False)])
def test_settle_with_no_load_is_a_row_of_its_own(settle, met):
    idle = [{"case": "a", "vin": 1.8, "offset_mv": 0.0, "phase": 0.25, "settle_cycles": 20},
            {"case": "b", "vin": 1.98, "offset_mv": 2.0, "phase": 0.75, "settle_cycles": settle}]
    rows = [row for row in grid.ROWS if row[0] == "startup_no_load"]
    for order in (idle, idle[::-1]):
        verdict = grid.worst_rows({"idle": order}, rows)["startup_no_load"]
        assert verdict["met"] is met and verdict["point"]["case"] == "b"
