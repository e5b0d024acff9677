# ==============================================================================
# test_sizing_dc.py : array model, DC choice, fresh check and hand calculation
# ==============================================================================
import json

import numpy as np
import pytest

from tahlib.sizing import dc, grid, spice, study

UNIT = {"w": 0.42, "l": 0.18, "nf": 1}


def linear(per_unit, corners=("tt", "ss_cold")):
    """A model whose current is per_unit times N at every VREF, one value a corner."""
    return {corner: {f"{vref:.1f}": {"coefficients": [0.0, value, 0.0], "residual": 0.0} for vref in dc.VREFS}
            for corner, value in zip(corners, per_unit)}


# ------------------------------------------------------------------------------
# Fit and choice
# ------------------------------------------------------------------------------
def test_fit_of_an_exact_quadratic_has_no_residual():
    points = {size: 1e-6 * (3 + 25 * size - 0.01 * size ** 2) for size in dc.SIZES}
    coefficients, residual = dc.fit(points)
    assert coefficients == pytest.approx([-1e-8, 25e-6, 3e-6], rel=1e-6)
    assert residual < 1e-9


def test_fit_reports_its_largest_residual():
    points = {size: 25e-6 * size for size in dc.SIZES}
    points[40] *= 1.01
    _, residual = dc.fit(points)
    assert 0.003 < residual < 0.02


@pytest.mark.parametrize("points", [{4: 1e-4, 8: 2e-4}, {4: 1e-4, 8: -2e-4, 16: 4e-4}, {4: 1e-4, 8: np.nan, 16: 4e-4}])
def test_fit_refuses_too_few_or_bad_points(points):
    with pytest.raises(dc.SizingError):
        dc.fit(points)


def test_current_just_under_the_target_moves_the_choice_to_the_next_n():
    per_unit = dc.TARGET / 40
    assert dc.choose(linear([per_unit * 0.9999, 1e-3]))[0] == 41
    assert dc.choose(linear([per_unit * 1.0001, 1e-3]))[0] == 40


@pytest.mark.parametrize("order", [(30e-6, 25e-6), (25e-6, 30e-6)])
def test_worst_corner_in_both_orders(order):
    fitted = linear(order)
    corner, current = dc.worst_corner(fitted, 10)
    assert current == pytest.approx(250e-6)
    assert corner == ("ss_cold" if order[1] < order[0] else "tt")


def test_no_n_reaching_the_target_fails():
    with pytest.raises(dc.SizingError):
        dc.choose(linear([1e-6, 1e-6]))


# ------------------------------------------------------------------------------
# Fresh check
# ------------------------------------------------------------------------------
def test_fresh_runs_just_inside_and_just_past_five_percent():
    fitted = linear([30e-6, 25e-6])
    expected = {"tt": 30e-6 * 50, "ss_cold": 25e-6 * 50}
    dc.agreement(fitted, {corner: value * 1.0499 for corner, value in expected.items()}, 50)
    dc.agreement(fitted, {corner: value * 0.9501 for corner, value in expected.items()}, 50)
    with pytest.raises(dc.SizingError, match="from the model"):
        dc.agreement(fitted, dict(expected, ss_cold=expected["ss_cold"] * 1.0501), 50)
    with pytest.raises(dc.SizingError, match="from the model"):
        dc.agreement(fitted, dict(expected, tt=expected["tt"] * 0.9499), 50)


def test_fresh_run_under_one_milliamp_fails():
    fitted = linear([30e-6, 19e-6])
    with pytest.raises(dc.SizingError, match="under"):
        dc.agreement(fitted, {"tt": 30e-6 * 50, "ss_cold": 19e-6 * 50}, 50)


def test_missing_fresh_corner_fails():
    fitted = linear([30e-6, 25e-6])
    with pytest.raises(dc.SizingError, match="no fresh run"):
        dc.agreement(fitted, {"tt": 30e-6 * 50}, 50)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def test_parse_reads_each_figure_once():
    assert spice.parse("Circuit: x\ni_1p2 = 1.5e-3\n", ["i_1p2"]) == {"i_1p2": 1.5e-3}


@pytest.mark.parametrize("text", ["", "i_1p2 = 1e-3\ni_1p2 = 2e-3\n", "i_1p2 = one\n", "i_1p2 = nan\n",
                                  "Error: no such vector\ni_1p2 = 1e-3\n", "i_1p2 = 1e-3\ntimestep too small\n"])
def test_garbled_ngspice_output_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.parse(text, ["i_1p2"])


def test_sweep_deck_names_every_vref_and_size():
    deck = dc.sweep_deck(dc.CORNERS["tt"], UNIT, study.UNIT_CAP, 12)
    assert deck.count("VSS VIN VREG VSS unit") == 12
    assert all(f"echo \"{dc.name_of(vref)} = " in deck for vref in dc.VREFS)
    assert "dc VREG 0.960 1.360 0.100" in deck


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError):
        spice.Condition("nokit", 27, 1.8)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
CARD = """ BSIM4v5 models
       vth0              -1.07436
         u0            0.00186885
       toxe              4.23e-09
         ua          -2.75968e-09
         ub           2.73834e-18
         uc           4.15507e-13
       lint           -1.3994e-08
       wint            7.3039e-09
       rdsw                547.88
       vsat               14595.5
        vth              0.751197
finger = {finger}
"""


def test_hand_calculation_by_formula():
    values = dc.card(CARD.format(finger=1e-6))
    # mobility 1.869e-3 / (1 - 2.76e-9 E + 2.74e-18 E^2) at E = (VGT + 2 Vth) / toxe
    current = dc.triode(values, 0.42, 0.18, 1.62, 0.05)
    assert 3.2e-6 < current < 3.8e-6


def test_hand_calculation_just_inside_and_past_its_band():
    hand = dc.triode(dc.card(CARD.format(finger=1)), 0.42, 0.18, 1.62, 0.05)
    dc.hand_check(CARD.format(finger=hand / 1.41), UNIT, 1.62, 1.57)
    dc.hand_check(CARD.format(finger=hand * 1.41), UNIT, 1.62, 1.57)
    for factor in (1 / 1.42, 1.42, 2.0, 0.5):
        with pytest.raises(dc.SizingError):
            dc.hand_check(CARD.format(finger=hand * factor), UNIT, 1.62, 1.57)


def test_card_without_a_parameter_fails():
    with pytest.raises(dc.SizingError, match="vsat"):
        dc.card(CARD.replace("vsat", "vsatx"))


# ------------------------------------------------------------------------------
# Supply of the comparator and controller
# ------------------------------------------------------------------------------
def supply_file(tmp_path, n=32, comparator=3.0):
    entry = {"controller_ua_10mhz": 20.0, "controller_ua_1mhz": 2.9, "comparator_ua_10mhz": comparator,
             "comparator_ua_1mhz": 0.3}
    names = [spice.Condition(*key).name for key in study.COMPARATOR_EXTRACTED_UA]
    path = tmp_path / "supply.json"
    path.write_text(json.dumps({"n": n, "conditions": {name: entry for name in names}}))
    return path


def test_supply_scales_the_controller_with_its_registers(tmp_path):
    supply = study.Supply(supply_file(tmp_path))
    condition = spice.Condition("tt", 27, 1.8)
    comparator = 3.0 * 3.1 / 3.0                    # ff_cold's sign-off figure is the largest ratio
    assert supply(condition, 10.0, 32) == pytest.approx(20.0 + comparator)
    assert supply(condition, 10.0, 66) == pytest.approx(20.0 * 68 / 34 + comparator)
    slow = (2.9 - 0.9 * 17.1 / 9) + (0.3 - 0.9 * 2.7 / 9) * 3.1 / 3.0
    assert supply(condition, 0.1, 32) == pytest.approx(slow)


@pytest.mark.parametrize("comparator, scale", [(2.0, 3.1 / 2.0), (4.0, 1.0)])
def test_comparator_scale_is_the_largest_ratio_and_never_below_one(tmp_path, comparator, scale):
    assert study.Supply(supply_file(tmp_path, comparator=comparator)).comparator_scale == pytest.approx(scale)


def test_supply_without_the_condition_or_file_fails(tmp_path):
    supply = study.Supply(supply_file(tmp_path))
    with pytest.raises(study.StudyError):
        supply(spice.Condition("ff", 100, 1.98), 10.0, 32)
    with pytest.raises(study.StudyError):
        study.Supply(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{\"n\": 3")
    with pytest.raises(study.StudyError):
        study.Supply(tmp_path / "garbled.json")


# ------------------------------------------------------------------------------
# Area estimate
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("pins, die_um2", [
    (34, 70 * 60),              # N 32, D 2: the die that the flow drew before the study
    (45, 93 * 60),              # N 44, D 1: a trial run of the flow
    (58, 119.68 * 60),          # N 57, D 1: the width that the pin row needs
])
def test_controller_area_follows_the_flow_rule(pins, die_um2):
    assert study.controller_area(pins) == pytest.approx(die_um2, abs=0.01)


def tiles_for_total(total, pins=58):
    """Tile count and the area left over, with every other part as the estimate has it."""
    rest = (pins * study.ARRAY_UM2_PER_UNIT + study.BLEED_UM2 + study.controller_area(pins)
            + study.COMPARATOR_UM2 + study.WIRING_UM2)
    return (total - rest) / study.TILE_PITCH_UM ** 2


def test_area_just_inside_and_just_past_the_limit(monkeypatch):
    candidate = study.design((0.42, 0.18), 57, "unit", 25.0, 36)
    found = study.area(candidate)
    assert found["met"] and found["margin"] == pytest.approx(30000 - found["total"], abs=0.1)
    assert sum(found["parts"].values()) == pytest.approx(found["total"], abs=0.5)

    # the wiring allowance moved so the total sits 1 um2 either side of the limit
    for wiring, met in ((study.WIRING_UM2 + found["margin"] - 1, True), (study.WIRING_UM2 + found["margin"] + 1, False)):
        monkeypatch.setattr(study, "WIRING_UM2", wiring)
        assert study.area(candidate)["met"] is met


def test_two_more_tiles_break_the_area():
    assert study.area(study.design((0.42, 0.18), 57, "unit", 25.0, 36))["met"]
    assert not study.area(study.design((0.42, 0.18), 57, "unit", 25.0, 38))["met"]
    assert 36 < tiles_for_total(30000) < 38


# ------------------------------------------------------------------------------
# Parts of iq at its worst point
# ------------------------------------------------------------------------------
def idle_row(case, iq, drawn):
    return {"case": case, "vin": 1.98, "offset_mv": 2.25, "phase": 0.25, "drawn_ua": drawn, "gate_ua": 1.0,
            "controller_ua": iq - drawn - 1.0 - 3.0, "comparator_ua": 3.0, "iq_ua": iq, "error_mv": 10.0}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_iq_parts_come_from_the_worst_point_in_both_orders(order):
    rows = [idle_row("a", 40.0, 20.0), idle_row("b", 45.0, 24.0)]
    found = {"idle": [rows[index] for index in order]}
    verdict = grid.worst_rows(found, rows=[row for row in grid.ROWS if row[0] == "iq"])
    parts = study.iq_parts(found, verdict)
    assert parts["iq_ua"] == 45.0 and parts["drawn_ua"] == 24.0
    assert parts["drawn_ua"] + parts["gate_ua"] + parts["controller_ua"] + parts["comparator_ua"] == \
        pytest.approx(parts["iq_ua"])
