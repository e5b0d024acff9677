# ==============================================================================
# test_supply.py : controller and comparator supply current runs
# ==============================================================================
import json
import os
import pathlib
import re
import subprocess

import pytest

from tahlib.sizing import supply
from tahlib.sizing.spice import Condition, SpiceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
TT = Condition("tt", 27, 1.8)
SMALL = supply.Pattern(2, 2, 2)       # four bits: cycle 5 alternates high, cycle 6 low


def controller_log(**changes):
    """A log of the four-bit controller at the end of SMALL, one unit then two on."""
    _, names = supply.controller_deck(TT, 10, "ldo_ctrl.spice", 4, 1, SMALL)
    values = {"controller_ua_10mhz": 12.5}
    for cycle, units, dir_n in ((5, 1, 1.8), (6, 2, 0.0)):
        values.update({f"ctrl_{k}_c{cycle}": 0.0 if k < units else 1.8 for k in range(4)})
        values[f"dir_n_0_c{cycle}"] = dir_n
    values.update(changes)
    lines = [f"{name:<20}=  {value}" for name, value in values.items() if value is not None]
    return "\n".join(["Circuit: * ldo_ctrl", *lines, "Note: Simulation executed"]), names


def comparator_log(high=1.8, low=0.0, current=1.8):
    _, names = supply.comparator_deck(TT, 10)
    return f"out_high = {high}\nout_low = {low}\ncomparator_ua_10mhz = {current}\n", names


def entry(**values):
    keys = ["controller_ua_10mhz", "controller_ua_1mhz", "comparator_ua_10mhz", "comparator_ua_1mhz"]
    found = {key: 1.0 for key in keys}
    found["seconds"] = {key: 1.0 for key in keys}
    found.update(values)
    return found


# ------------------------------------------------------------------------------
# Log readers
# ------------------------------------------------------------------------------
def test_controller_log_read():
    log, names = controller_log()
    assert supply.controller_figure(log, names, TT, 10, 4, SMALL) == 12.5


@pytest.mark.parametrize("log, words", [
    ("controller_ua_10mhz = 1.2.3", "is not a number"),
    ("", "printed no controller_ua_10mhz"),
    ("Error: no such vector ctrl_3", "ngspice reports"),
    ("controller_ua_10mhz = nan", "not finite"),
])
def test_garbled_or_missing_controller_figure_fails(log, words):
    good, names = controller_log(controller_ua_10mhz=None)
    with pytest.raises(SpiceError, match=words):
        supply.controller_figure(good + "\n" + log, names, TT, 10, 4, SMALL)


def test_figure_printed_twice_fails():
    log, names = controller_log()
    with pytest.raises(SpiceError, match="printed twice"):
        supply.controller_figure(log + "\ncontroller_ua_10mhz = 12.5\n", names, TT, 10, 4, SMALL)


@pytest.mark.parametrize("changes", [{"ctrl_1_c5": 0.0}, {"ctrl_1_c6": 1.8}, {"ctrl_0_c5": 1.8},
                                     {"ctrl_3_c6": 0.0}, {"dir_n_0_c5": 0.0}, {"dir_n_0_c6": 1.8}])
def test_word_off_the_pattern_fails(changes):
    log, names = controller_log(**changes)
    with pytest.raises(supply.SupplyError, match="ctrl|dir_n"):
        supply.controller_figure(log, names, TT, 10, 4, SMALL)


@pytest.mark.parametrize("name, inside, outside", [("ctrl_0_c6", 0.359, 0.361), ("ctrl_2_c6", 1.441, 1.439)])
def test_logic_levels_at_their_limits(name, inside, outside):
    log, names = controller_log(**{name: inside})
    assert supply.controller_figure(log, names, TT, 10, 4, SMALL) == 12.5
    log, names = controller_log(**{name: outside})
    with pytest.raises(supply.SupplyError):
        supply.controller_figure(log, names, TT, 10, 4, SMALL)


@pytest.mark.parametrize("current", [0.0, -3.0])
def test_current_that_is_no_supply_fails(current):
    log, names = controller_log(controller_ua_10mhz=current)
    with pytest.raises(supply.SupplyError, match="not a supply current"):
        supply.controller_figure(log, names, TT, 10, 4, SMALL)
    log, names = comparator_log(current=current)
    with pytest.raises(supply.SupplyError, match="not a supply current"):
        supply.comparator_figure(log, names, TT, 10)


@pytest.mark.parametrize("high, low, passes", [(1.441, 0.359, True), (1.439, 0.0, False), (1.8, 0.361, False),
                                               (0.0, 1.8, False)])
def test_comparator_levels(high, low, passes):
    log, names = comparator_log(high, low)
    if passes:
        assert supply.comparator_figure(log, names, TT, 10) == 1.8
    else:
        with pytest.raises(supply.SupplyError, match="OUT is"):
            supply.comparator_figure(log, names, TT, 10)


def test_comparator_figure_missing_or_twice_fails():
    log, names = comparator_log()
    with pytest.raises(SpiceError, match="printed no"):
        supply.comparator_figure(log.replace("comparator_ua_10mhz", "other"), names, TT, 10)
    with pytest.raises(SpiceError, match="printed twice"):
        supply.comparator_figure(log + "out_low = 0\n", names, TT, 10)


def test_patterns_without_a_window_fail():
    for low, alternating, window in ((0, 18, 16), (16, 15, 16), (16, 18, 1)):
        with pytest.raises(ValueError):
            supply.Pattern(low, alternating, window)
    with pytest.raises(ValueError, match="odd period"):
        supply.comparator_deck(TT, 10, start=3)


# ------------------------------------------------------------------------------
# Parameters, widths and file
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, words", [
    ("`define LDO_CTRL_N 32\n", "no LDO_CTRL_D"),
    ("`define LDO_CTRL_N 32\n`define LDO_CTRL_N 16\n`define LDO_CTRL_D 2\n", "LDO_CTRL_N is defined twice"),
    ("`define LDO_CTRL_N 3x\n`define LDO_CTRL_D 2\n", "garbled define"),
    ("`define LDO_CTRL_N 1\n`define LDO_CTRL_D 2\n", "needs 2 or more"),
])
def test_bad_parameters_fail(tmp_path, text, words):
    (tmp_path / "params.vh").write_text(text)
    with pytest.raises(supply.SupplyError, match=words):
        supply.read_params(tmp_path / "params.vh")


def test_parameters_read(tmp_path):
    (tmp_path / "params.vh").write_text("// sizes\n`define LDO_CTRL_N 24\n`define LDO_CTRL_D 3\n")
    assert supply.read_params(tmp_path / "params.vh") == (24, 3)
    with pytest.raises(supply.SupplyError, match="No such file"):
        supply.read_params(tmp_path / "none.vh")


@pytest.mark.parametrize("n, d", [(5, 1), (3, 1), (4, 2), (4, 0)])
def test_width_mismatch_fails(tmp_path, n, d):
    with pytest.raises(supply.SupplyError, match=r"ctrl\[4\] and dir_n\[1\]"):
        supply.controller_netlist(CASES / "good.v", tmp_path / "ldo_ctrl.spice", n, d)
    with pytest.raises(supply.SupplyError, match="gives N"):
        supply.document({"tt_27C_1.80V_nom": entry()}, n, d, {"ctrl": 4, "dir_n": 1}, "abc", 1e-13)


def test_missing_spef_or_no_wire_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="6_final.spef is missing"):
        supply.controller_netlist(CASES / "good.v", tmp_path / "ldo_ctrl.spice", 4, 1, tmp_path / "6_final.spef")
    for wire in (0.0, float("nan"), None):
        with pytest.raises(supply.SupplyError, match="SPEF was not read"):
            supply.document({"tt_27C_1.80V_nom": entry()}, 4, 1, {"ctrl": 4, "dir_n": 1}, "abc", wire)


def test_wire_capacitance_goes_in(tmp_path):
    written = supply.controller_netlist(CASES / "good.v", tmp_path / "ldo_ctrl.spice", 4, 1, CASES / "good.spef")
    assert written.wire_farads == pytest.approx(7.8e-15)
    contents = supply.document({"tt_27C_1.80V_nom": entry()}, 4, 1, written.widths, "abc", written.wire_farads)
    assert contents["controller_wire_ff"] == 7.8


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="missing; 'make ctrl' builds it"):
        supply.controller_netlist(tmp_path / "6_final.v", tmp_path / "ldo_ctrl.spice", 4, 1)
    with pytest.raises(supply.SupplyError, match="missing"):
        supply.measure(work=tmp_path, verilog=tmp_path / "6_final.v")


@pytest.mark.parametrize("changes, words", [
    ({"comparator_ua_1mhz": None}, "has no comparator_ua_1mhz"),
    ({"seconds": {}}, "has no controller_ua_10mhz"),
    ({"controller_ua_1mhz": 0.0}, "not a positive current"),
    ({"controller_ua_1mhz": float("inf")}, "not a positive current"),
])
def test_incomplete_condition_fails(changes, words):
    found = entry(**changes)
    found = {key: value for key, value in found.items() if value is not None}
    with pytest.raises(supply.SupplyError, match=words):
        supply.document({"tt_27C_1.80V_nom": found}, 4, 1, {"ctrl": 4, "dir_n": 1}, "abc", 1e-13)
    with pytest.raises(supply.SupplyError, match="no condition"):
        supply.document({}, 4, 1, {"ctrl": 4, "dir_n": 1}, "abc", 1e-13)


def test_command_fails_without_writing(tmp_path, monkeypatch, capsys):
    def broken(**_):
        raise supply.SupplyError("ldo_ctrl.spice: ngspice printed no controller_ua_10mhz")
    monkeypatch.setattr(supply, "measure", broken)
    assert supply.main(["--output", str(tmp_path / "supply.json")]) == 1
    assert "printed no controller_ua_10mhz" in capsys.readouterr().err
    assert not (tmp_path / "supply.json").exists()


def test_file_written(tmp_path):
    contents = supply.document({"tt_27C_1.80V_nom": entry()}, 4, 1, {"ctrl": 4, "dir_n": 1}, "abc-dirty", 1e-13)
    path = supply.write(contents, tmp_path / "supply.json")
    text = path.read_text()
    assert text.startswith('{\n  "generated": "by python -m tahlib.sizing.supply; do not edit"')
    assert json.loads(text)["conditions"]["tt_27C_1.80V_nom"]["comparator_ua_1mhz"] == 1.0


# ------------------------------------------------------------------------------
# Short run at tt
# ------------------------------------------------------------------------------
def test_short_run_at_tt(tmp_path):
    contents = supply.measure(conditions=(TT,), workers=2, work=tmp_path, pattern=supply.Pattern(1, 2, 2))
    found = contents["conditions"][TT.name]
    assert (contents["n"], contents["d"]) == supply.read_params()
    assert 2 < found["controller_ua_10mhz"] < 60 and 0.5 < found["comparator_ua_10mhz"] < 10
    assert found["controller_ua_1mhz"] < found["controller_ua_10mhz"]
    assert found["comparator_ua_1mhz"] < found["comparator_ua_10mhz"]
    assert set(found["seconds"]) == {"controller_ua_10mhz", "controller_ua_1mhz", "comparator_ua_10mhz",
                                     "comparator_ua_1mhz"}


# ------------------------------------------------------------------------------
# OpenROAD power report
# ------------------------------------------------------------------------------
POWER = ROOT / "tahlib" / "sizing" / "power.tcl"


def power(**environment):
    done = subprocess.run(["openroad", "-exit", "-no_init", str(POWER)], capture_output=True, text=True,
                          timeout=300, cwd=ROOT, env=dict(os.environ, **environment))
    return done.returncode, dict(re.findall(r"^(\w+_ua) = ([-+.\deE]+)$", done.stdout, re.M)), done.stdout + done.stderr


def test_power_report():
    code, found, output = power()
    assert code == 0, output
    assert set(found) == {"propagated_ua", "pattern_ua"}
    assert 0 < float(found["pattern_ua"]) < float(found["propagated_ua"])
    n, _ = supply.read_params()
    toggling = next(line for line in output.splitlines() if line.startswith("toggling: "))
    toggled = (n // 2 - 1) ^ (n // 2)
    for bit in range(n.bit_length()):
        assert (f"units[{bit}]" in toggling) == bool(toggled >> bit & 1), toggling


def test_power_report_without_results_fails(tmp_path):
    code, found, output = power(LDO_CTRL_RESULTS=str(tmp_path))
    assert code != 0 and not found
    assert "6_final.odb is missing" in output


def test_command_runs_only_the_named_condition(tmp_path, monkeypatch):
    asked = {}

    def fake(conditions, workers, pattern=None):
        asked["names"] = [condition.name for condition in conditions]
        raise supply.SupplyError("stop here")
    monkeypatch.setattr(supply, "measure", fake)
    assert supply.main(["--condition", "tt_27C_1.80V_nom", "--output", str(tmp_path / "s.json")]) == 1
    assert asked["names"] == ["tt_27C_1.80V_nom"]


def test_command_refuses_an_unknown_condition(tmp_path):
    with pytest.raises(SystemExit):
        supply.main(["--condition", "nokit_27C_1.80V_nom", "--output", str(tmp_path / "s.json")])


def test_command_passes_the_units_of_its_pattern(tmp_path, monkeypatch):
    asked = {}

    def fake(conditions, workers, pattern=None):
        asked["pattern"] = pattern
        raise supply.SupplyError("stop here")
    monkeypatch.setattr(supply, "measure", fake)
    assert supply.main(["--condition", "tt_27C_1.80V_nom", "--units", "1", "--output", str(tmp_path / "s.json")]) == 1
    assert asked["pattern"] == supply.Pattern(1)


@pytest.mark.parametrize("units", ["0", "-1", "one"])
def test_command_refuses_units_below_one_or_garbled(tmp_path, units):
    with pytest.raises(SystemExit):
        supply.main(["--units", units, "--output", str(tmp_path / "s.json")])


def test_pattern_past_the_array_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(supply, "read_params", lambda: (4, 1))
    with pytest.raises(supply.SupplyError, match="more than the 4 of the array"):
        supply.measure(conditions=(TT,), work=tmp_path, pattern=supply.Pattern(5))


@pytest.mark.parametrize("units, written", [(None, 2), (1, 1)])
def test_document_names_its_units(units, written):
    contents = supply.document({"tt_27C_1.80V_nom": entry()}, 4, 1, {"ctrl": 4, "dir_n": 1}, "abc", 1e-13, units)
    assert contents["controller_units"] == written
