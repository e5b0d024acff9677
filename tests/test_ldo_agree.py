# ==============================================================================
# test_ldo_agree.py : two runs of a regulator bench compared
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "benches" / "ldo"))
import agree  # noqa: E402
import test_ldo_post as bench  # noqa: E402

CYCLES = 96


def clock(pattern, cycles=CYCLES, points=8):
    """CLK and cmp as the scratch decks write them: CLK high in the second half
    of each period from t = 0, and cmp set at each rising edge to
    pattern(cycle), where cycle 1 is the first whose falling edge follows the
    release."""
    time, clk, cmp = [], [], []
    level = 0.0
    for period in range(cycles + 3):
        for step in range(points):
            share = step / points
            now = (period + share) * bench.PERIOD
            high = share >= 0.5
            if high and step == points // 2:
                # the release at 1.75 periods makes the falling edge that ends period 1 cycle 1's
                level = bench.VDD if pattern(period) else 0.0
            time.append(now)
            clk.append(bench.VDD if high else 0.0)
            cmp.append(level)
    return {"time": time, "v(clk)": clk, "v(xdut.cmp)": cmp}


def write_clock(path, columns):
    names = ("time",) + agree.DECISION_COLUMNS
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[name][index]:.10e}" for name in names) for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")


def run_folder(folder, offset=0.0, pattern=lambda cycle: cycle % 2):
    folder.mkdir()
    bench.write(folder / "ldo.dat", bench.waveform(bench.steady(offset), CYCLES))
    write_clock(folder / agree.DECISIONS, clock(pattern))
    return folder


def figures(**changes):
    found = {"error_mv": 1.0, "ripple_mv": 20.0, "settle_cycles": 26}
    found.update(changes)
    return found


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------
def test_decisions_follow_the_pattern_from_the_release():
    columns = clock(lambda cycle: cycle % 3 == 0)
    found = agree.decisions(columns["time"], columns["v(clk)"], columns["v(xdut.cmp)"], bench.RELEASE, CYCLES)
    assert found == [1 if cycle % 3 == 0 else 0 for cycle in range(1, CYCLES + 1)]


def test_too_few_falling_edges_fail():
    columns = clock(lambda cycle: 1, cycles=40)
    with pytest.raises(agree.AgreeError, match="fewer than 96"):
        agree.decisions(columns["time"], columns["v(clk)"], columns["v(xdut.cmp)"], bench.RELEASE, CYCLES)


def test_a_clock_that_never_rises_fails():
    with pytest.raises(agree.AgreeError, match="never rises"):
        agree.decisions([0.0, 1e-9], [0.0, 0.0], [0.0, 0.0], 0.0, 1)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def test_equal_runs_agree():
    run = (figures(), [1, 0] * 48)
    assert agree.compare(run, run) == []


@pytest.mark.parametrize("step, differs", [(0.099, False), (0.101, True)])
@pytest.mark.parametrize("swap", [False, True])
def test_millivolt_figures_at_the_limit_in_both_orders(step, differs, swap):
    first, second = (figures(), [0] * 96), (figures(error_mv=1.0 + step), [0] * 96)
    if swap:
        first, second = second, first
    assert bool(agree.compare(first, second)) == differs


@pytest.mark.parametrize("step, differs", [(0.099, False), (0.101, True)])
def test_iq_at_the_limit(step, differs):
    first = ({"error_mv": 30.0, "iq_ua": 14.4}, [0] * 96)
    second = ({"error_mv": 30.0, "iq_ua": 14.4 + step}, [0] * 96)
    assert bool(agree.compare(first, second)) == differs


@pytest.mark.parametrize("swap", [False, True])
def test_one_settle_cycle_apart_disagrees_in_both_orders(swap):
    first, second = (figures(), [0] * 96), (figures(settle_cycles=27), [0] * 96)
    if swap:
        first, second = second, first
    assert agree.compare(first, second) == ["settle_cycles: " + ("27 and 26" if swap else "26 and 27")]


@pytest.mark.parametrize("swap", [False, True])
def test_one_decision_flipped_disagrees_in_both_orders(swap):
    decided = [1, 0] * 48
    flipped = list(decided)
    flipped[40] = 1 - flipped[40]
    first, second = (figures(), decided), (figures(), flipped)
    if swap:
        first, second = second, first
    assert agree.compare(first, second) == ["decisions differ in cycles 41"]


def test_other_figures_fail():
    with pytest.raises(agree.AgreeError, match="other figures"):
        agree.compare((figures(), [0]), ({"iq_ua": 1.0}, [0]))


def test_a_figure_without_a_tolerance_fails():
    with pytest.raises(agree.AgreeError, match="no tolerance"):
        agree.compare(({"gain_db": 1.0}, [0]), ({"gain_db": 1.0}, [0]))


def test_a_figure_that_is_not_a_number_fails():
    with pytest.raises(agree.AgreeError, match="nan"):
        agree.compare((figures(error_mv=float("nan")), [0]), (figures(), [0]))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_command_agrees_on_equal_folders(tmp_path, capsys):
    reference = run_folder(tmp_path / "reference")
    candidate = run_folder(tmp_path / "candidate")
    assert agree.main(["reg", str(reference), str(candidate)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "agree"


def test_command_finds_an_offset_and_a_decision(tmp_path, capsys):
    reference = run_folder(tmp_path / "reference")
    candidate = run_folder(tmp_path / "candidate", offset=0.0002, pattern=lambda cycle: cycle % 2 or cycle == 10)
    assert agree.main(["reg", str(reference), str(candidate)]) == 1
    out = capsys.readouterr().out
    assert "differs: error_mv" in out and "cycles 10" in out


def test_command_fails_without_decisions(tmp_path):
    reference = run_folder(tmp_path / "reference")
    candidate = run_folder(tmp_path / "candidate")
    (candidate / agree.DECISIONS).unlink()
    assert agree.main(["reg", str(reference), str(candidate)]) == 2


def test_command_fails_on_a_garbled_line(tmp_path):
    reference = run_folder(tmp_path / "reference")
    candidate = run_folder(tmp_path / "candidate")
    with open(candidate / agree.DECISIONS, "a") as handle:
        handle.write("1.0e-6 garbled\n")
    assert agree.main(["reg", str(reference), str(candidate)]) == 2


def test_command_fails_on_an_unknown_bench(tmp_path):
    reference = run_folder(tmp_path / "reference")
    assert agree.main(["ripple", str(reference), str(reference)]) == 2
