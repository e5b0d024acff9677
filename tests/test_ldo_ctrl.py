# ==============================================================================
# test_ldo_ctrl.py : controller testbench in Icarus
# ==============================================================================
import json
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "designs" / "ldo_ctrl.json").read_text())
RUNS = DESIGN["bench"]["plusargs"]


def compile_bench(folder, rtl):
    binary = folder / "bench.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(rtl.parent), "-o", str(binary),
                           str(ROOT / "tb" / "ldo_ctrl_tb.v"), str(rtl)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return binary


def run(binary, plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs.split()], capture_output=True, text=True, timeout=60)
    lines = done.stdout.strip().splitlines()
    return done.returncode, lines


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("bench"), ROOT / "rtl" / "ldo_ctrl.v")


@pytest.fixture(scope="module")
def inverted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverted")
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "inverted_sense.patch")],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return compile_bench(folder, folder / "rtl" / "ldo_ctrl.v")


def test_design_names_the_runs():
    assert {"+test=track", "+test=ends", "+test=reset", "+test=pattern"} <= set(RUNS)


@pytest.mark.parametrize("plusargs", RUNS)
def test_run_passes(bench, plusargs):
    code, lines = run(bench, plusargs)
    assert code == 0
    assert [line for line in lines if line.startswith("BENCH")] == ["BENCH PASS"]


def test_unknown_run_fails(bench):
    _, lines = run(bench, "+test=nothing")
    assert any(line.startswith("BENCH FAIL") for line in lines)


@pytest.mark.parametrize("plusargs", RUNS)
def test_inverted_sense_fails(inverted, plusargs):
    _, lines = run(inverted, plusargs)
    assert any(line.startswith("BENCH FAIL") for line in lines)
    assert "BENCH PASS" not in lines


def test_pattern_fills_and_empties(bench):
    _, lines = run(bench, "+test=pattern")
    units = [int(line.split()[1]) for line in lines if line.startswith("units ")]
    assert len(units) >= 100
    assert max(units) == 32 and units[:2] == [0, 0] and units[79] == 0
