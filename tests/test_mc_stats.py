# ==============================================================================
# test_mc_stats.py : Monte Carlo offset statistics
# ==============================================================================
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "comparator"))
import mc_stats  # noqa: E402


def sample(folder, number, value, seed=None):
    path = folder / f"tt_vcm_1.2_vdd_1.62_sample_{number}"
    path.mkdir()
    (path / "run.sp").write_text(f"* run\n.option seed={number if seed is None else seed} method=gear\n")
    (path / "run.log").write_text(f"Circuit: run\nvos_mv = {value}\nngspice-45 done\n")
    return path


def test_statistics_of_known_values(tmp_path):
    for number, value in enumerate([1.0, -2.0, 4.0], start=1):
        sample(tmp_path, number, value)
    found = mc_stats.samples(tmp_path)
    assert [seed for _, seed, _ in found] == [1, 2, 3]
    stats = mc_stats.statistics([value for _, _, value in found])
    assert stats["mean"] == pytest.approx(1.0)
    assert stats["sigma"] == pytest.approx(math.sqrt(9.0))
    assert (stats["least"], stats["greatest"]) == (-2.0, 4.0)


@pytest.mark.parametrize("values", [[3.0, -1.0], [-1.0, 3.0]])
def test_least_and_greatest_in_both_orders(values):
    stats = mc_stats.statistics(values)
    assert (stats["least"], stats["greatest"]) == (-1.0, 3.0)


def test_table_names_command_and_seeds(tmp_path):
    for number in (1, 2):
        sample(tmp_path, number, number * 1.5)
    text = mc_stats.table(mc_stats.samples(tmp_path), "signoff sim x", "abc123")
    assert "signoff sim x" in text and "abc123" in text
    assert "Seeds           1 to 2" in text


def test_empty_folder_fails(tmp_path):
    with pytest.raises(mc_stats.StatsError, match="no sample"):
        mc_stats.samples(tmp_path)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(mc_stats.StatsError, match="no sample"):
        mc_stats.samples(tmp_path / "absent")


def test_missing_sample_fails(tmp_path):
    sample(tmp_path, 1, 1.0)
    sample(tmp_path, 3, 1.0)
    with pytest.raises(mc_stats.StatsError, match="lacks samples"):
        mc_stats.samples(tmp_path)


def test_missing_log_fails(tmp_path):
    sample(tmp_path, 1, 1.0)
    (sample(tmp_path, 2, 1.0) / "run.log").unlink()
    with pytest.raises(mc_stats.StatsError, match="sample 2"):
        mc_stats.samples(tmp_path)


@pytest.mark.parametrize("value", ["1.2.3", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    sample(tmp_path, 1, 1.0)
    sample(tmp_path, 2, value)
    with pytest.raises(mc_stats.StatsError, match="sample 2"):
        mc_stats.samples(tmp_path)


def test_run_without_figure_fails(tmp_path):
    path = sample(tmp_path, 1, 1.0)
    (path / "run.log").write_text("Error: OUT is low at the upper end of the range\n")
    with pytest.raises(mc_stats.StatsError, match="0 times"):
        mc_stats.samples(tmp_path)


def test_one_sample_fails():
    with pytest.raises(mc_stats.StatsError, match="two samples"):
        mc_stats.statistics([1.0])


def test_main_fails_without_runs(tmp_path, capsys):
    assert mc_stats.main([str(tmp_path), str(tmp_path / "out.rst"), "--command", "x"]) == 1
    assert not (tmp_path / "out.rst").exists()
