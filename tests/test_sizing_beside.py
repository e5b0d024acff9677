# ==============================================================================
# test_sizing_beside.py : loop model beside the extracted regulator runs
# ==============================================================================
import pathlib

import pytest

from tahlib.sizing import beside

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "beside"


def test_reads_the_rows_at_10_mhz_and_each_corners_vin():
    found = beside.read_values(CASES / "values.csv")
    assert found == {"tt": {"error_mv": -3.5, "settle_cycles": 27.0, "ripple_mv": 80.5},
                     "ff_cold": {"error_mv": -12.25, "settle_cycles": None, "ripple_mv": 101.0}}


@pytest.mark.parametrize("settle, read", [("96", 96.0), ("97", None)])
def test_settle_past_the_run_is_never(tmp_path, settle, read):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nstartup,tt fclk_mhz=10.0 vref=1.2,{settle},cycles,layout\n")
    assert beside.read_values(path)["tt"]["settle_cycles"] == read


def test_never_settled_in_both_agrees():
    lines = beside.beside({"tt": model(settle=None)}, {"tt": model(settle=None)})
    assert next(line for line in lines if line["figure"] == "settle_cycles")["agree"] is True


@pytest.mark.parametrize("case, message", [("garbled.csv", "has no number"),
                                           ("not_values.csv", "not a signoff values.csv"),
                                           ("absent.csv", "cannot read")])
def test_garbled_or_missing_values_fail(case, message):
    with pytest.raises(beside.BesideError, match=message):
        beside.read_values(CASES / case)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nerror,nokit fclk_mhz=10.0 vref=1.2,1,mV,layout\n")
    with pytest.raises(beside.BesideError, match="names no corner"):
        beside.read_values(path)


def model(settle=27, error=-1.0, ripple=80.0):
    return {"settle_cycles": settle, "error_mv": error, "ripple_mv": ripple}


@pytest.mark.parametrize("error, agree", [(-1.0 + 10.0, True), (-1.0 + 10.01, False),
                                          (-1.0 - 10.0, True), (-1.0 - 10.01, False)])
def test_error_just_inside_and_just_past_the_tolerance(error, agree):
    lines = beside.beside({"tt": model()}, {"tt": model(error=error)})
    assert next(line for line in lines if line["figure"] == "error_mv")["agree"] is agree


def test_never_settled_disagrees_with_a_settled_model():
    lines = beside.beside({"tt": model()}, {"tt": model(settle=None)})
    assert next(line for line in lines if line["figure"] == "settle_cycles")["agree"] is False


def test_corner_that_the_model_did_not_run_fails():
    with pytest.raises(beside.BesideError, match="not run at ff_cold"):
        beside.beside({"tt": model()}, {"ff_cold": model()})


def test_unknown_case_fails():
    with pytest.raises(beside.BesideError, match="no corner named"):
        beside.case_of("nokit")


def test_table_names_the_run():
    lines = beside.beside({"tt": model()}, {"tt": model(ripple=100.0)})
    text = beside.table(lines, "signoff run signoff/ldo.toml", "abc123")
    assert "signoff run signoff/ldo.toml" in text and "abc123" in text
    assert "tt      ripple_mv      80.0   100.0      24.0     yes" in text
