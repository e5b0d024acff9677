# ==============================================================================
# test_ldo_anatomy.py : a regulator run's time points by place
# ==============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "ldo"))
import anatomy  # noqa: E402

PERIOD = 100e-9
STEP = 1e-9
RELEASE = 175e-9

LOG = """Total elapsed time (seconds) = 668.257
Transient iterations = {iterations}
Transient timepoints = {timepoints}
Accepted timepoints = {accepted}
Rejected timepoints = {rejected}
Transient analysis time = 661.579
Transient load time = 484.478
Transient sync time = 0
Transient factor time = 77.3657
Transient solve time = 14.826
Transient trunc time = 34.1245
"""


def grid(step=STEP, end=97.8 * PERIOD):
    """A point each step, a quarter of a step off the edges so that none lies on a window's end."""
    count = int(round(end / step))
    return [0.0] + [(index + 0.25) * step for index in range(count)] + [end]


def write_run(folder, time, rejected=100, log=None):
    folder.mkdir()
    lines = ["time v(VREG) v(VREF) i(VIN) v(RST_N)"]
    for moment in time:
        rst_n = min(1.8, max(0.0, (moment - RELEASE) / STEP * 1.8))
        lines.append(f"{moment:.10e} 1.2 1.2 -1e-05 {rst_n:.10e}")
    (folder / "ldo.dat").write_text("\n".join(lines) + "\n")
    accepted = len(time)
    text = log if log is not None else LOG.format(
        iterations=4 * (accepted + rejected), timepoints=accepted + rejected,
        accepted=accepted, rejected=rejected)
    (folder / "run.log").write_text(text)
    return folder


# ------------------------------------------------------------------------------
# Places in the cycle
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("time, expected", [
    (50e-9, "rise"),
    (54.99e-9, "rise"),
    (55.01e-9, "between"),
    (100e-9, "fall"),
    (104.99e-9, "fall"),
    (105.01e-9, "between"),
    (149.99e-9, "between"),
    (1050e-9, "rise"),
])
def test_place_edges(time, expected):
    assert anatomy.place(time, PERIOD) == expected


def test_uniform_grid_counts_by_hand():
    # a point each ns: five after each edge's start, ninety between
    places = anatomy.points_by_place(grid(), RELEASE, 64, 96, PERIOD)
    assert places == pytest.approx({"rise": 5, "fall": 5, "between": 90}, abs=0.05)


def test_half_the_step_halves_the_points_between():
    fine = anatomy.points_by_place(grid(), RELEASE, 64, 96, PERIOD)
    coarse = anatomy.points_by_place(grid(2 * STEP), RELEASE, 64, 96, PERIOD)
    assert coarse["between"] == pytest.approx(fine["between"] / 2, abs=1)


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------
def test_run_read_and_reported(tmp_path):
    folder = write_run(tmp_path / "run", grid())
    usage, places, cycles = anatomy.anatomy("idle", folder, folder / "run.log", PERIOD)
    assert cycles == pytest.approx(97.8)
    assert usage["trantime"] == pytest.approx(661.579)
    assert usage["accepted"] == len(grid())
    assert places["between"] == pytest.approx(90, abs=0.05)
    text = anatomy.report("idle", usage, places, cycles)
    assert "time a cycle                 6.76 s" in text
    assert "iterations a point           4.00" in text


def test_main_prints_and_exits_zero(tmp_path, capsys):
    folder = write_run(tmp_path / "run", grid())
    assert anatomy.main(["reg", str(folder)]) == 0
    assert "accepted points a cycle, cycles 64 to 96" in capsys.readouterr().out


def test_missing_log_fails(tmp_path):
    folder = write_run(tmp_path / "run", grid())
    (folder / "run.log").unlink()
    with pytest.raises(anatomy.AnatomyError, match="run.log"):
        anatomy.anatomy("reg", folder, folder / "run.log", PERIOD)


def test_log_without_a_figure_fails(tmp_path):
    text = LOG.format(iterations=100, timepoints=10, accepted=9, rejected=1)
    text = text.replace("Transient factor time = 77.3657\n", "")
    folder = write_run(tmp_path / "run", grid(), log=text)
    with pytest.raises(anatomy.AnatomyError, match="Transient factor time"):
        anatomy.anatomy("reg", folder, folder / "run.log", PERIOD)


def test_garbled_figure_fails(tmp_path):
    text = LOG.format(iterations=100, timepoints="1o", accepted=9, rejected=1)
    folder = write_run(tmp_path / "run", grid(), log=text)
    with pytest.raises(anatomy.AnatomyError, match="not a number"):
        anatomy.anatomy("reg", folder, folder / "run.log", PERIOD)


def test_figure_given_twice_fails(tmp_path):
    text = LOG.format(iterations=100, timepoints=10, accepted=9, rejected=1)
    folder = write_run(tmp_path / "run", grid(), log=text + "Transient iterations = 7\n")
    with pytest.raises(anatomy.AnatomyError, match="2 times"):
        anatomy.anatomy("reg", folder, folder / "run.log", PERIOD)


def test_points_unlike_the_log_fail(tmp_path):
    time = grid()
    text = LOG.format(iterations=100, timepoints=len(time) + 2, accepted=len(time) + 1, rejected=1)
    folder = write_run(tmp_path / "run", time, log=text)
    with pytest.raises(anatomy.AnatomyError, match="accepted"):
        anatomy.anatomy("reg", folder, folder / "run.log", PERIOD)


def test_waveform_ending_before_the_window_fails(tmp_path):
    folder = write_run(tmp_path / "run", grid(end=95 * PERIOD))
    with pytest.raises(anatomy.AnatomyError, match="before cycle 96"):
        anatomy.anatomy("reg", folder, folder / "run.log", PERIOD)


def test_missing_waveform_fails(tmp_path):
    folder = write_run(tmp_path / "run", grid())
    (folder / "ldo.dat").unlink()
    assert anatomy.main(["reg", str(folder)]) == 2


def test_unknown_bench_fails(tmp_path):
    folder = write_run(tmp_path / "run", grid())
    assert anatomy.main(["ripple", str(folder)]) == 2
