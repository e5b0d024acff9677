# ==============================================================================
# test_sizing_tables.py : device tables, their files and the datasheet tables
# ==============================================================================
import numpy as np
import pytest

from tahlib.sizing import tables

GRID = tables.GRID


def columns_file(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(f"{value:.9e}" for value in row) + "\n"
                                                    for row in rows))
    return path


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def test_columns_are_read_by_name(tmp_path):
    path = columns_file(tmp_path / "dc.txt", ["v-sweep", "a", "b"], [[0.0, 1.0, 2.0], [0.1, 3.0, 4.0]])
    found = tables.read_columns(path, ["a", "b"])
    assert list(found["b"]) == [2.0, 4.0]


def test_names_match_without_case(tmp_path):
    path = columns_file(tmp_path / "ldo.dat", ["time", "v(VREG)", "i(VIN)"], [[0.0, 1.2, -1e-5], [1e-9, 1.3, -2e-5]])
    found = tables.read_columns(path, ["v(vreg)", "i(vin)"])
    assert sorted(found) == ["i(vin)", "time", "v(vreg)"]
    assert list(found["v(vreg)"]) == [1.2, 1.3]


@pytest.mark.parametrize("text", ["", "v-sweep a\n", "v-sweep b\n0 1\n1 2\n", "v-sweep a\n0 1\n1\n",
                                  "v-sweep a\n0 1\n1 x\n", "v-sweep a\n0 1\n1 nan\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.read_columns(path, ["a"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_columns(tmp_path / "none.txt", ["a"])


def test_sweep_off_the_grid_fails():
    columns = {"v-sweep": GRID + 0.001, "a": GRID}
    with pytest.raises(tables.TableError):
        tables.on_grid(columns, "v-sweep", ["a"])


# ------------------------------------------------------------------------------
# Charge from the two ramps
# ------------------------------------------------------------------------------
def ramps(capacitance, leakage):
    rate = tables.RAMP_TOP / tables.RAMP
    time = np.linspace(0, 2 * tables.RAMP, 4001)
    volts = np.where(time <= tables.RAMP, rate * time, rate * (2 * tables.RAMP - time))
    current = np.where(time <= tables.RAMP, rate, -rate) * capacitance(volts) + leakage(volts)
    return {"time": time, "ramp": volts, "q": current}


def test_charge_of_a_linear_capacitor_ignores_leakage():
    found = tables.charge(ramps(lambda volts: 1e-12 + 0 * volts, lambda volts: 5e-9 * volts), "ramp", ["q"])["q"]
    index = int(np.argmin(np.abs(GRID - 1.2)))
    assert found[index] == pytest.approx(1.2e-12, rel=1e-3)


def test_charge_of_a_moscap_rises_with_its_capacitance():
    found = tables.charge(ramps(lambda volts: 1e-13 + 6e-13 * (volts > 0.5), lambda volts: 0 * volts),
                          "ramp", ["q"])["q"]
    capacitance = np.gradient(found, tables.STEP)
    assert capacitance[np.argmin(np.abs(GRID - 0.3))] == pytest.approx(1e-13, rel=1e-2)
    assert capacitance[np.argmin(np.abs(GRID - 1.2))] == pytest.approx(7e-13, rel=1e-2)


def test_ramp_that_does_not_return_fails():
    data = ramps(lambda volts: 1e-12 + 0 * volts, lambda volts: 0 * volts)
    data["ramp"] = data["ramp"] + 0.1
    with pytest.raises(tables.TableError):
        tables.charge(data, "ramp", ["q"])


def test_negative_capacitance_fails():
    with pytest.raises(tables.TableError):
        tables.charge(ramps(lambda volts: -1e-12 + 0 * volts, lambda volts: 0 * volts), "ramp", ["q"])
