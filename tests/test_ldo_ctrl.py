# ==============================================================================
# test_ldo_ctrl.py : controller testbench in Icarus, floorplan and pins
# ==============================================================================
import json
import pathlib
import shutil
import subprocess

import pytest

from tahlib.flow.ctrl import read_params

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "designs" / "ldo_ctrl.json").read_text())
RUNS = DESIGN["bench"]["plusargs"]
FLOW = ROOT / "flow" / "ldo_ctrl"

SIZE, DIRECT = read_params()
FILL = SIZE + 8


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
    assert len(units) == 2 * FILL + 39
    assert max(units) == SIZE and units[:2] == [0, 0]
    assert units[FILL - 1] == SIZE and units[2 * FILL - 1] == 0


# ------------------------------------------------------------------------------
# Floorplan and pins
# ------------------------------------------------------------------------------
PRINT = """print:
\t@echo "$(LDO_CTRL_N) $(LDO_CTRL_D)"
\t@echo "$(DIE_AREA)"
\t@echo "$(CORE_AREA)"
"""

STUBS = """proc option {arguments name} { lindex $arguments [expr {[lsearch -exact $arguments $name] + 1}] }
proc place_pin {args} {
  set location [option $args -location]
  puts "pin [option $args -pin_name] [option $args -layer] [lindex $location 0] [lindex $location 1]"
}
proc set_io_pin_constraint {args} { puts "constraint $args" }
source [lindex $argv 0]
"""


def flow_tree(folder, params):
    """A copy of the flow set-up beside a params file of the given text."""
    shutil.copytree(FLOW, folder / "flow" / "ldo_ctrl")
    (folder / "rtl").mkdir()
    (folder / "rtl" / "ldo_ctrl_params.vh").write_text(params)
    (folder / "print.mk").write_text(PRINT)
    return folder / "flow" / "ldo_ctrl" / "config.mk"


def floorplan(folder, params):
    config = flow_tree(folder, params)
    done = subprocess.run(["make", "-s", "-f", str(config), "-f", str(folder / "print.mk"),
                           f"DESIGN_CONFIG={config}", "print"], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.splitlines(), done.stderr


def pins(folder, size, direct, die):
    (folder / "stubs.tcl").write_text(STUBS)
    environment = {"PATH": "/usr/bin:/bin", "LDO_CTRL_N": str(size), "LDO_CTRL_D": str(direct), "DIE_AREA": die}
    done = subprocess.run(["tclsh", str(folder / "stubs.tcl"), str(FLOW / "pins.tcl")], env=environment,
                          capture_output=True, text=True, timeout=60)
    placed = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("pin ")]
    return done.returncode, [(name, layer, float(x), float(y)) for name, layer, x, y in placed], done.stderr


def sized(size, direct):
    return f"// ldo_ctrl_params.vh\n\n`define LDO_CTRL_N {size}\n`define LDO_CTRL_D {direct}\n"


def test_floorplan_at_34_pins(tmp_path):
    code, lines, error = floorplan(tmp_path, sized(32, 2))
    assert code == 0, error
    assert lines == ["32 2", "0 0 70 60", "4.6 5.44 65.32 54.4"]


@pytest.mark.parametrize("size, direct, width", [(44, 1, 93), (36, 1, 76.44), (56, 2, 119.68), (8, 1, 47)])
def test_floorplan_follows_size(tmp_path, size, direct, width):
    code, lines, error = floorplan(tmp_path, sized(size, direct))
    assert code == 0, error
    assert lines[1] == f"0 0 {width:g} 60"
    right = float(lines[2].split()[2])
    assert lines[2].split()[:2] == ["4.6", "5.44"] and lines[2].split()[3] == "54.4"
    assert right == pytest.approx(width - 4.68)
    sites = (right - 4.6) / 0.46
    assert sites == pytest.approx(round(sites))


@pytest.mark.parametrize("params", [
    sized(1, 1), sized(44, 0), sized("44x", 1), sized("044", 1), sized("44 // units", 1),
    "`define LDO_CTRL_N 44\n", "`define LDO_CTRL_D 1\n", sized(44, 1) + "`define LDO_CTRL_N 40\n", ""])
def test_garbled_params_stop_the_floorplan(tmp_path, params):
    code, _, error = floorplan(tmp_path, params)
    assert code != 0 and "ldo_ctrl_params.vh" in error


def test_missing_params_stop_the_floorplan(tmp_path):
    config = flow_tree(tmp_path, sized(32, 2))
    (tmp_path / "rtl" / "ldo_ctrl_params.vh").unlink()
    done = subprocess.run(["make", "-s", "-f", str(config), "-f", str(tmp_path / "print.mk"),
                           f"DESIGN_CONFIG={config}", "print"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


@pytest.mark.parametrize("size, direct", [(32, 2), (44, 1), (36, 1), (56, 2), (8, 1)])
def test_pins_in_order_at_the_gate_pitch(tmp_path, size, direct):
    code, lines, error = floorplan(tmp_path, sized(size, direct))
    assert code == 0, error
    width = float(lines[1].split()[2])
    code, placed, error = pins(tmp_path, size, direct, lines[1])
    assert code == 0, error

    names = [f"ctrl[{bit}]" for bit in range(size)] + [f"dir_n[{bit}]" for bit in range(direct)]
    assert [name for name, *_ in placed] == names + ["cmp", "clk", "rst_n"]
    assert {(layer, y) for _, layer, _, y in placed} == {("met2", 0.5)}
    x = [x for *_, x, _ in placed[:len(names)]]
    others = [x for *_, x, _ in placed[len(names):]]
    assert [other - x[-1] for other in others] == [pytest.approx(2.76), pytest.approx(4.6), pytest.approx(6.44)]
    assert all(b - a == pytest.approx(0.92) for a, b in zip(x, x[1:]))
    assert ((x[0] - 0.23) / 0.46) == pytest.approx(round((x[0] - 0.23) / 0.46))
    assert x[0] >= 19.55 - 1e-9 and width - x[-1] >= 19.55 - 1e-9
    if (size, direct) == (32, 2):
        assert (x[0], x[-1]) == (19.55, pytest.approx(49.91))


def test_pins_that_do_not_fit_fail(tmp_path):
    code, placed, error = pins(tmp_path, 44, 1, "0 0 70 60")
    assert code != 0 and not placed and "do not fit" in error

    # the narrowest die that keeps 34 pins on the track grid 19.55 um from both edges
    code, placed, error = pins(tmp_path, 32, 2, "0 0 69.46 60")
    assert code == 0 and len(placed) == 37, error
    code, placed, error = pins(tmp_path, 32, 2, "0 0 69.45 60")
    assert code != 0 and not placed
