# ==============================================================================
# test_ldo_model.py : behavioural regulator model against an extracted run
# ==============================================================================
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ldo_model"
FIXTURE = ROOT / "tests" / "fixtures" / "ldo_model" / "reg_tt_100.txt"
VIEW = ROOT / "views" / "ldo.v"
BENCH = CASES / "ldo_model_tb.v"
RTL = ROOT / "rtl"

sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(CASES))
sys.path.insert(0, str(ROOT / "benches" / "ldo"))
import agree  # noqa: E402
import post  # noqa: E402
import reference  # noqa: E402
import test_ldo_agree as runs  # noqa: E402
from tahlib.sizing import beside, figures, tables  # noqa: E402

CYCLES = reference.CYCLES
PERIOD = reference.PERIOD
VREF = 1.2

# The extracted comparator trips 2.35 mV above VREF at tt, and the model is
# run with that offset, as the loop model is beside the extracted runs.
OFFSET = beside.OFFSET_MV * 1e-3

# agreement with the extracted run, each the largest difference allowed
SETTLE_CYCLES = 2               # settle cycles
STARTUP_MV = 30.0               # each cycle mean up to the settle cycle
SETTLED = (64, 96)              # window of the limit cycle, in cycles after the release
DUTY = 2 / 32                   # share of high decisions in the window
ERROR_MV = 10.0                 # mean VREG over the window
RIPPLE = 0.3                    # ripple over the window, as a share of the extracted

# planted faults, each the text of the model and what replaces it in a copy
PLANTS = {
    "inverted_sense": ("cmp <= volts > VREF - VSS + OFFSET;", "cmp <= !(volts > VREF - VSS + OFFSET);"),
    "unit_doubled": ("array    = units_on * unit_current", "array    = 2.0 * units_on * unit_current"),
    "unit_halved": ("array    = units_on * unit_current", "array    = 0.5 * units_on * unit_current"),
}


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def simulate(folder, plant=None, offset=OFFSET):
    """The model's figures, decisions and cycle means in the reg bench, from a
    copy of the model with the plant applied."""
    folder.mkdir(parents=True, exist_ok=True)
    model = VIEW.read_text()
    if plant is not None:
        old, new = PLANTS[plant]
        assert model.count(old) == 1, f"the plant {plant} finds its text {model.count(old)} times"
        model = model.replace(old, new)
    (folder / "ldo.v").write_text(model)

    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(RTL), f"-Pldo_model_tb.OFFSET={offset!r}",
                           "-o", str(binary), str(BENCH), str(folder / "ldo.v"), str(RTL / "ldo_ctrl.v")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return read_model(folder)


def read_model(folder):
    wave = tables.read_columns(folder / "vreg.dat", ["v(vreg)"])
    digital = tables.read_columns(folder / "cmp.dat", ["clk", "cmp", "rst_n"])
    start = post.release(digital["time"], digital["rst_n"])
    time, vreg = wave["time"], wave["v(vreg)"]
    figures.floor_check(time, vreg)
    means = figures.cycle_means(time, vreg, start, PERIOD, CYCLES)
    settled = figures.settle_cycles(means, VREF)
    return {"settle_cycles": CYCLES + 1 if settled is None else settled,
            "error_mv": figures.error_mv(time, vreg, start, PERIOD, VREF, *SETTLED),
            "ripple_mv": figures.ripple_mv(time, vreg, start, PERIOD, *SETTLED),
            "decisions": agree.decisions(digital["time"], digital["clk"], digital["cmp"], start, CYCLES),
            "means": [float(mean) for mean in means]}


def duty(decisions):
    window = decisions[SETTLED[0]:SETTLED[1]]
    return sum(window) / len(window)


def misses(extracted, model):
    """Where the model leaves the extracted run by more than the tolerances.

    Start-up is every cycle up to the extracted run's settle cycle, and there
    each decision must be the same. The limit cycle after it is compared by
    its share of high decisions, its mean and its ripple, because the model
    need not keep its phase."""
    found = []
    apart = model["settle_cycles"] - extracted["settle_cycles"]
    if abs(apart) > SETTLE_CYCLES:
        found.append(f"settle_cycles {model['settle_cycles']} against {extracted['settle_cycles']}")

    startup = range(1, extracted["settle_cycles"] + 1)
    differ = [cycle for cycle in startup if model["decisions"][cycle - 1] != extracted["decisions"][cycle - 1]]
    if differ:
        found.append(f"start-up decisions differ in cycles {', '.join(map(str, differ))}")
    worst = max(startup, key=lambda cycle: abs(model["means"][cycle - 1] - extracted["means"][cycle - 1]))
    if 1e3 * abs(model["means"][worst - 1] - extracted["means"][worst - 1]) > STARTUP_MV:
        found.append(f"cycle {worst} mean {model['means'][worst - 1]:.4f} V "
                     f"against {extracted['means'][worst - 1]:.4f} V")

    if abs(duty(model["decisions"]) - duty(extracted["decisions"])) > DUTY + 1e-9:
        found.append(f"high decisions in cycles {SETTLED[0] + 1} to {SETTLED[1]}: "
                     f"{duty(model['decisions']):.3f} against {duty(extracted['decisions']):.3f}")
    if abs(model["error_mv"] - extracted["error_mv"]) > ERROR_MV:
        found.append(f"error_mv {model['error_mv']:.2f} against {extracted['error_mv']:.2f}")
    if abs(model["ripple_mv"] - extracted["ripple_mv"]) > RIPPLE * extracted["ripple_mv"]:
        found.append(f"ripple_mv {model['ripple_mv']:.2f} against {extracted['ripple_mv']:.2f}")
    return found


@pytest.fixture(scope="module")
def extracted():
    return reference.read(FIXTURE)


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("model"))


# ------------------------------------------------------------------------------
# Against the extracted run
# ------------------------------------------------------------------------------
def test_model_agrees_with_the_extracted_run(extracted, model):
    assert misses(extracted, model) == []


def test_every_decision_is_the_extracted_one(extracted, model):
    differ = [cycle for cycle, pair in enumerate(zip(model["decisions"], extracted["decisions"]), start=1)
              if pair[0] != pair[1]]
    assert differ == []


@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_fault_is_caught(tmp_path, extracted, plant):
    assert misses(extracted, simulate(tmp_path, plant)) != []


# ------------------------------------------------------------------------------
# Reference file
# ------------------------------------------------------------------------------
def test_reference_holds_every_cycle(extracted):
    assert len(extracted["decisions"]) == len(extracted["means"]) == CYCLES
    assert set(extracted["decisions"]) == {0, 1}


def test_missing_reference_fails(tmp_path):
    with pytest.raises(reference.ReferenceFileError, match="no such reference file"):
        reference.read(tmp_path / "reg_tt_100.txt")


def test_garbled_reference_fails():
    with pytest.raises(reference.ReferenceFileError, match=r"garbled.txt:\d+: .* is not a number"):
        reference.read(CASES / "garbled.txt")


def lines_of_fixture():
    return FIXTURE.read_text().splitlines()


def cycle_line(lines, cycle):
    return next(index for index, line in enumerate(lines) if line.split()[:1] == [str(cycle)])


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines.pop(cycle_line(lines, 40)), "cycle 41 where cycle 40 was expected"),
    (lambda lines: lines.pop(cycle_line(lines, 96)), "95 cycles, not 96"),
    (lambda lines: lines.__setitem__(cycle_line(lines, 7), "7 2 0.5"), "decision '2' is neither 0 nor 1"),
    (lambda lines: lines.__setitem__(cycle_line(lines, 7), "7 0 nan"), "'nan' is not finite"),
    (lambda lines: lines.__setitem__(cycle_line(lines, 7), "7 0"), "2 columns, not 3"),
    (lambda lines: lines.pop(next(i for i, line in enumerate(lines) if line.startswith("settle_cycles"))),
     "no settle_cycles"),
])
def test_damaged_reference_fails(tmp_path, change, message):
    lines = lines_of_fixture()
    change(lines)
    path = tmp_path / "reg_tt_100.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(reference.ReferenceFileError, match=message):
        reference.read(path)


def test_reduced_run_reads_back(tmp_path):
    folder = runs.run_folder(tmp_path / "run", offset=0.005)
    reduced = reference.reduce(folder)
    path = tmp_path / "reference.txt"
    path.write_text(reference.text(reduced, path.name))
    found = reference.read(path)
    assert found["decisions"] == reduced["decisions"] == [cycle % 2 for cycle in range(1, CYCLES + 1)]
    assert found["settle_cycles"] == 8
    assert found["means"] == pytest.approx(reduced["means"], abs=1e-6)
    assert found["error_mv"] == pytest.approx(5.0, abs=1e-3)


def test_reduction_of_a_missing_run_fails(tmp_path):
    with pytest.raises(reference.ReferenceFileError, match="no such file"):
        reference.reduce(tmp_path)


# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------
def test_model_passes_verilator_lint():
    """The model's state takes initial values, and the comparator and the
    controller's reset stages are flops beside asynchronous logic, as intended,
    so those two warnings are waived."""
    assert shutil.which("verilator"), "verilator is not installed"
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-PROCASSINIT", "-Wno-SYNCASYNCNET",
                           f"-I{RTL}", "--top-module", "ldo", str(VIEW), str(RTL / "ldo_ctrl.v")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
