# ==============================================================================
# test_sizing_compare.py : loop model against the transistor-level run
# ==============================================================================
import pytest

from tahlib.sizing import compare, grid

MODEL = {"settle_cycles": 20, "error_mv": -11.4, "ripple_mv": 150.0}


def test_agreement_just_inside_every_tolerance():
    # settle 4 + 25% of 20 = 9 cycles, error 10 mV, ripple 30% of 150 = 45 mV
    inside = {"settle_cycles": 29, "error_mv": -1.41, "ripple_mv": 194.9}
    assert all(row["agree"] for row in compare.agree(MODEL, inside).values())


@pytest.mark.parametrize("name, value", [("settle_cycles", 30), ("settle_cycles", 10), ("error_mv", -21.5),
                                         ("error_mv", -1.3), ("ripple_mv", 195.1), ("ripple_mv", 104.9)])
def test_disagreement_just_past_each_tolerance(name, value):
    rows = compare.agree(MODEL, dict(MODEL, **{name: value}))
    assert not rows[name]["agree"]
    assert all(row["agree"] for other, row in rows.items() if other != name)


def test_factor_of_two_and_swapped_sign_are_caught():
    assert not compare.agree(MODEL, dict(MODEL, ripple_mv=75.0))["ripple_mv"]["agree"]
    assert not compare.agree(MODEL, dict(MODEL, settle_cycles=40))["settle_cycles"]["agree"]
    assert not compare.agree(MODEL, dict(MODEL, error_mv=11.4))["error_mv"]["agree"]


def test_a_run_that_never_settles_agrees_only_with_another():
    assert compare.agree(dict(MODEL, settle_cycles=None), dict(MODEL, settle_cycles=None))["settle_cycles"]["agree"]
    assert not compare.agree(MODEL, dict(MODEL, settle_cycles=None))["settle_cycles"]["agree"]
    assert not compare.agree(dict(MODEL, settle_cycles=None), MODEL)["settle_cycles"]["agree"]


def test_missing_figure_fails():
    with pytest.raises(compare.CompareError):
        compare.agree(MODEL, {"settle_cycles": 20, "error_mv": -11.4})


@pytest.mark.parametrize("phase, first", [(0.25, 1), (0.75, 2)])
def test_model_units_follow_the_release_phase(phase, first):
    words = list(range(20))
    assert compare.model_units(words, phase, 12) == list(range(first, first + 12))


def test_start_up_one_cycle_late_is_caught():
    ramp = [0, 0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    late = [0, 0, 0, 0, 1, 2, 3, 4, 5, 6, 7, 8]
    assert compare.startup_mismatches(ramp, ramp) == []
    assert len(compare.startup_mismatches(ramp, late)) == 9
    with pytest.raises(compare.CompareError):
        compare.startup_mismatches(ramp[:5], ramp)


def test_worst_case_names_a_grid_case():
    case = grid.cases()[7]
    results = {"chosen": {"verdict": {"error": {"point": {"case": grid.case_name(case), "offset_mv": 2.25,
                                                          "phase": 0.75}}}}}
    assert compare.worst_case(results) == (case, 2.25, 0.75)
    results["chosen"]["verdict"]["error"]["point"]["case"] = "nokit_27C"
    with pytest.raises(compare.CompareError):
        compare.worst_case(results)


def test_passive_names_of_the_grid():
    assert compare.passives_of("low", "low") == "low"
    assert compare.passives_of("high", "low") == "res_high_cap_low"


# ------------------------------------------------------------------------------
# Cost a cycle
# ------------------------------------------------------------------------------
def test_costs_divide_each_run_by_its_cycles(monkeypatch):
    seen = []

    def simulate(design, condition, offset, phase, schedule, clock, cycles, folder=None):
        seen.append((clock, cycles, schedule, condition.name))
        return {"seconds": 12.0 * clock, "seconds_per_cycle": 12.0 * clock / cycles,
                "tran_seconds_per_cycle": 11.0 * clock / cycles}

    monkeypatch.setattr(compare.cosim, "simulate", simulate)
    found = compare.costs({}, workers=2, cycles={10.0: 24, 0.1: 12})
    assert found["10"] == {"cycles": 24, "seconds": 120.0, "seconds_per_cycle": 5.0, "tran_seconds_per_cycle": 4.5833}
    assert found["0.1"]["seconds_per_cycle"] == 0.1
    assert sorted(seen) == [(0.1, 12, "reg", "tt_27C_1.80V_nom"), (10.0, 24, "reg", "tt_27C_1.80V_nom")]


def test_a_failed_cost_run_fails(monkeypatch):
    def simulate(*_, **__):
        raise compare.cosim.CosimError("ngspice printed no waveform")

    monkeypatch.setattr(compare.cosim, "simulate", simulate)
    with pytest.raises(compare.cosim.CosimError, match="no waveform"):
        compare.costs({}, workers=1)
