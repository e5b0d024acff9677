# ==============================================================================
# test_comparator_benches.py : offset and decide decks on a stand-in
# ==============================================================================
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "comparator"
STANDIN = ROOT / "tests" / "cases" / "comparator" / "standin.spice"
POINT = {"vdd": 1.8, "vcm": 1.2, "fclk_mhz": 10.0, "overdrive_mv": 1.0}


def run(tmp_path, bench, dut=None, **standin):
    """The bench's deck after its title, with the point's parameters and the stand-in in front."""
    deck = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    if dut is None:
        dut = STANDIN.read_text()
        for name, value in standin.items():
            dut, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", dut, count=1)
            assert count == 1, name
    params = " ".join(f"{name}={value}" for name, value in POINT.items())
    path = tmp_path / "run.sp"
    path.write_text(f"{deck[0]}\n.param {params}\n{dut}\n{deck[1]}")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {match[0]: float(match[1])
               for match in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M)}
    return done.returncode, figures, done.stdout


# ------------------------------------------------------------------------------
# Offset search
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("vos", [0.00123, -0.047, 0.0])
def test_offset_found(tmp_path, vos):
    code, figures, _ = run(tmp_path, "offset", vos=vos)
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(vos * 1000, abs=0.02)


@pytest.mark.parametrize("vos", [-0.2999, 0.3099])
def test_offset_inside_range(tmp_path, vos):
    code, figures, _ = run(tmp_path, "offset", vos=vos)
    assert code == 0
    assert figures["vos_mv"] == pytest.approx(vos * 1000, abs=0.02)


@pytest.mark.parametrize("vos, words", [(-0.3001, "lower end"), (0.3101, "upper end")])
def test_offset_outside_range_fails(tmp_path, vos, words):
    code, figures, output = run(tmp_path, "offset", vos=vos)
    assert code != 0 and "vos_mv" not in figures
    assert words in output


@pytest.mark.parametrize("standin, words", [({"stuck": 1}, "upper end"), ({"stuck": 2}, "logic level"),
                                            ({"sense": -1}, "lower end")])
def test_offset_comparator_that_never_flips_fails(tmp_path, standin, words):
    code, figures, output = run(tmp_path, "offset", **standin)
    assert code != 0 and "vos_mv" not in figures
    assert words in output


@pytest.mark.parametrize("bench", ["offset", "decide"])
def test_missing_netlist_fails(tmp_path, bench):
    code, figures, _ = run(tmp_path, bench, dut="")
    assert code != 0 and not {"vos_mv", "delay_ns", "ivin_ua"} & set(figures)


# ------------------------------------------------------------------------------
# Decision time and supply current
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall, worse", [("2n", "1n", 2.0), ("1n", "2n", 2.0), ("1n", "3n", 3.0)])
def test_delay_takes_the_worse_sign(tmp_path, rise, fall, worse):
    code, figures, _ = run(tmp_path, "decide", trise=rise, tfall=fall)
    assert code == 0

    # the stand-in switches 50 ps after the clock's half-way point, on its 10 ps edge
    assert figures["delay_ns"] == pytest.approx(worse + 0.05, abs=0.01)


def test_supply_current(tmp_path):
    code, figures, _ = run(tmp_path, "decide")
    assert code == 0
    assert figures["ivin_ua"] == pytest.approx(1.8 / 180e3 * 1e6, rel=0.001)


def test_overdrive_about_trip_point(tmp_path):
    code, figures, _ = run(tmp_path, "decide", vos=0.0052)
    assert code == 0 and figures["delay_ns"] == pytest.approx(2.05, abs=0.01)


@pytest.mark.parametrize("standin, words", [({"vos": 0.021}, "20 mV above"), ({"vos": -0.021}, "20 mV below")])
def test_sense_check_fails(tmp_path, standin, words):
    code, figures, output = run(tmp_path, "decide", **standin)
    assert code != 0 and "delay_ns" not in figures
    assert words in output


def test_sense_check_passes_just_inside(tmp_path):
    code, figures, _ = run(tmp_path, "decide", vos=0.019)
    assert code == 0 and "delay_ns" in figures


@pytest.mark.parametrize("standin", [{"stuck": 1}, {"stuck": 2}, {"sense": -1}])
def test_decide_comparator_that_never_flips_fails(tmp_path, standin):
    code, figures, _ = run(tmp_path, "decide", **standin)
    assert code != 0 and "delay_ns" not in figures
