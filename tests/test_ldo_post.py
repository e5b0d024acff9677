# ==============================================================================
# test_ldo_post.py : regulator figures from bench waveforms
# ==============================================================================
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ldo_post"
sys.path.insert(0, str(ROOT / "benches" / "ldo"))
import post  # noqa: E402

PERIOD = 100e-9
RELEASE = 175e-9
EDGE = 1e-9
VREF = 1.2
VDD = 1.8


def waveform(level, cycles, points=10, current=-20e-6):
    """Columns as a bench writes them: RST_N rising over 1 ns from RELEASE, and
    VREG = level(cycle, share) in each cycle after the release (cycle 1 first),
    VREF before it, with a step at each cycle's end.  The VIN current is a
    constant or current(cycle)."""
    columns = {name: [] for name in post.COLUMNS}
    drawn = current if callable(current) else (lambda cycle: current)

    def add(time, vreg, cycle):
        columns["time"].append(time)
        columns["v(vreg)"].append(vreg)
        columns["v(rst_n)"].append(min(VDD, max(0.0, (time - RELEASE) / EDGE * VDD)))
        columns["i(vin)"].append(drawn(cycle))

    add(0.0, VREF, 1)
    add(RELEASE, VREF, 1)
    start = RELEASE + EDGE / 2
    shares = [index / points for index in range(points)] + [1 - 1e-6]
    for cycle in range(1, cycles + 1):
        for share in shares:
            time = start + (cycle - 1 + share) * PERIOD
            if time > columns["time"][-1]:
                add(time, level(cycle, share), cycle)
    add(start + (cycles + 0.05) * PERIOD, level(cycles, 1.0), cycles)
    columns["v(vref)"] = [VREF] * len(columns["time"])
    return columns


def write(path, columns):
    lines = [" ".join(post.COLUMNS)]
    lines += [" ".join(f"{columns[name][index]:.10e}" for name in post.COLUMNS)
              for index in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


def steady(offset):
    return lambda cycle, share: VREF + offset


# ------------------------------------------------------------------------------
# Release
# ------------------------------------------------------------------------------
def test_release_is_the_middle_of_the_rst_n_edge():
    columns = waveform(steady(0.0), 4)
    assert post.release(columns["time"], columns["v(rst_n)"]) == pytest.approx(RELEASE + EDGE / 2)


def test_never_released_fails():
    columns = waveform(steady(0.0), 4)
    columns["v(rst_n)"] = [0.0] * len(columns["time"])
    with pytest.raises(post.PostError, match="never released"):
        post.bench_figures("reg", columns, PERIOD)


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------
def test_reg_figures_of_a_hand_made_limit_cycle():
    # a triangle from VREF - 30 mV to VREF + 50 mV each cycle: mean VREF + 10 mV
    def triangle(cycle, share):
        return VREF - 0.030 + 0.080 * (1 - abs(2 * share - 1))
    found = post.bench_figures("reg", waveform(triangle, 96, points=20), PERIOD)
    assert found["error_mv"] == pytest.approx(10.0, abs=1e-3)
    assert found["ripple_mv"] == pytest.approx(80.0, abs=1e-3)
    assert found["settle_cycles"] == 8


def test_settles_after_a_start_up_ramp():
    level = lambda cycle, share: VREF * min(1.0, cycle / 20)  # noqa: E731
    found = post.bench_figures("reg", waveform(level, 96), PERIOD)
    # cycles 17 to 24 average 1.155 V (45 mV low) and cycles 18 to 25 1.1775 V
    assert found["settle_cycles"] == 25


def test_running_mean_leaving_at_cycle_95_never_settles():
    level = lambda cycle, share: VREF + (8 * 0.041 if cycle == 95 else 0.0)  # noqa: E731
    found = post.bench_figures("reg", waveform(level, 96), PERIOD)
    assert found["settle_cycles"] == 97


@pytest.mark.parametrize("high_first", [True, False])
def test_unequal_cycle_means_in_both_orders(high_first):
    # alternate cycles 70 mV apart average to VREF + 5 mV in either order
    high, low = VREF + 0.040, VREF - 0.030
    first, second = (high, low) if high_first else (low, high)
    level = lambda cycle, share: first if cycle % 2 else second  # noqa: E731
    found = post.bench_figures("reg", waveform(level, 96), PERIOD)
    assert found["settle_cycles"] == 8
    assert found["error_mv"] == pytest.approx(5.0, abs=1e-3)
    assert found["ripple_mv"] == pytest.approx(70.0)


def test_negative_droop():
    level = lambda cycle, share: VREF + (0.005 if cycle <= 64 else 0.0)  # noqa: E731
    found = post.bench_figures("load", waveform(level, 104), PERIOD)
    assert found["droop_1ma_mv"] == pytest.approx(-5.0, abs=1e-3)


@pytest.mark.parametrize("dips", [(89, 95), (95, 89)])
def test_undershoot_takes_the_deepest_dip_in_both_orders(dips):
    deep, shallow = dips

    def level(cycle, share):
        if share == 0.5 and cycle in dips:
            return VREF - (0.400 if cycle == deep else 0.100)
        return VREF
    found = post.bench_figures("load", waveform(level, 104), PERIOD)
    assert found["undershoot_mv"] == pytest.approx(400.0)


def test_undershoot_before_the_step_is_not_counted():
    level = lambda cycle, share: VREF - (0.6 if cycle == 70 else 0.0)  # noqa: E731
    found = post.bench_figures("load", waveform(level, 104), PERIOD)
    assert found["undershoot_mv"] == pytest.approx(0.0, abs=1e-6)


def test_iq_is_the_supply_current_drawn():
    found = post.bench_figures("idle", waveform(steady(0.03), 192, current=-25e-6), PERIOD)
    assert found["iq_ua"] == pytest.approx(25.0)
    assert found["error_mv"] == pytest.approx(30.0)


def test_idle_settles_after_a_start_up_overshoot():
    # 100 mV above VREF up to cycle 40, then at VREF.  The running mean that
    # ends at cycle 45 holds three high cycles (37.5 mV) and the one before it
    # four (50 mV).
    level = lambda cycle, share: VREF + (0.1 if cycle <= 40 else 0.0)  # noqa: E731
    found = post.bench_figures("idle", waveform(level, 192), PERIOD)
    assert found["settle_cycles"] == 45
    assert (found["iq_ua"], found["iq_period_cycles"], found["iq_window_cycles"]) == (pytest.approx(20.0), 1, 147)


@pytest.mark.parametrize("drop_cycle, message", [(187, "after cycle 192"), (188, "never settles")])
def test_idle_without_cycles_after_start_up_fails(drop_cycle, message):
    # settled at cycle 192 leaves no cycle to measure iq over, and past it never
    level = lambda cycle, share: VREF + (0.1 if cycle <= drop_cycle else 0.0)  # noqa: E731
    with pytest.raises(post.PostError, match=message):
        post.bench_figures("idle", waveform(level, 192), PERIOD)


def test_iq_over_whole_periods_of_the_limit_cycle():
    # from cycle 21 a pulse of 115 uA every 26 cycles and 30 uA between, VREG
    # 60 mV up on the pulse and falling back over the period, settled at cycle
    # 28.  Six whole periods run from cycle 37 to 192: (115 + 25 * 30) / 26 =
    # 33.269 uA, where cycles 64 to 96 hold one pulse in 32 cycles (32.656 uA).
    def level(cycle, share):
        return VREF + (0.06 * (1 - ((cycle - 21) % 26) / 26) - 0.03 if cycle > 20 else -0.5)

    def drawn(cycle):
        return -(115e-6 if cycle > 20 and (cycle - 21) % 26 == 0 else 30e-6)
    found = post.bench_figures("idle", waveform(level, 192, current=drawn), PERIOD)
    assert found["settle_cycles"] == 28
    assert found["iq_period_cycles"] == 26 and found["iq_window_cycles"] == 156
    assert found["iq_ua"] == pytest.approx((115 + 25 * 30) / 26, rel=1e-3)


def test_idle_settle_band_edges():
    assert post.bench_figures("idle", waveform(steady(0.0399), 192), PERIOD)["settle_cycles"] == 8
    with pytest.raises(post.PostError, match="never settles"):
        post.bench_figures("idle", waveform(steady(0.0401), 192), PERIOD)


@pytest.mark.parametrize("least, fails", [(-0.301, True), (-0.299, False)])
def test_vreg_floor(least, fails):
    level = lambda cycle, share: least if (cycle, share) == (3, 0.5) else VREF  # noqa: E731
    columns = waveform(level, 96)
    if fails:
        with pytest.raises(post.PostError, match="below -0.3 V"):
            post.bench_figures("reg", columns, PERIOD)
    else:
        assert post.bench_figures("reg", columns, PERIOD)["error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_waveform_shorter_than_the_bench_fails():
    with pytest.raises(post.PostError, match="before the bench's 104"):
        post.bench_figures("load", waveform(steady(0.0), 103), PERIOD)


def test_unknown_bench_fails():
    with pytest.raises(post.PostError, match="no bench named"):
        post.bench_figures("nokit", waveform(steady(0.0), 96), PERIOD)


# ------------------------------------------------------------------------------
# Files and the command
# ------------------------------------------------------------------------------
def test_read_back_what_was_written(tmp_path):
    columns = waveform(steady(0.02), 4)
    found = post.read(write(tmp_path / "ldo.dat", columns))
    assert found["v(vreg)"] == pytest.approx(columns["v(vreg)"])


def test_waveform_with_ngspice_case_is_read(tmp_path):
    columns = waveform(steady(0.0), 4)
    path = write(tmp_path / "ldo.dat", columns)
    path.write_text(path.read_text().replace("v(vreg)", "v(VREG)", 1).replace("v(rst_n)", "v(RST_N)", 1))
    assert post.read(path)["v(rst_n)"][-1] == pytest.approx(VDD)


def test_scale_other_than_time_fails(tmp_path):
    path = write(tmp_path / "ldo.dat", waveform(steady(0.0), 4))
    path.write_text(path.read_text().replace("time", "v-sweep", 1))
    with pytest.raises(post.PostError, match="the scale is not time"):
        post.read(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(post.PostError, match="no such file"):
        post.read(tmp_path / "ldo.dat")


@pytest.mark.parametrize("case, message", [("garbled.dat", "unreadable number"), ("no_vref.dat", "were written"),
                                           ("short_row.dat", "4 columns, not 5")])
def test_garbled_waveforms_fail(case, message):
    with pytest.raises(post.PostError, match=message):
        post.read(CASES / case)


def test_time_going_back_fails(tmp_path):
    columns = waveform(steady(0.0), 96)
    columns["time"][5] = columns["time"][3]
    with pytest.raises(post.PostError, match="backwards"):
        post.bench_figures("reg", columns, PERIOD)


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path / "ldo.dat", waveform(steady(0.012), 96))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_FCLK_MHZ", "10.0")
    assert post.main(["reg"]) == 0
    printed = capsys.readouterr().out
    assert "error_mv = 12" in printed and "settle_cycles = 8" in printed


def test_main_without_a_clock_fails(tmp_path, capsys, monkeypatch):
    write(tmp_path / "ldo.dat", waveform(steady(0.0), 96))
    monkeypatch.delenv("SIGNOFF_FCLK_MHZ", raising=False)
    assert post.main(["reg", "--folder", str(tmp_path)]) == 1
    assert "SIGNOFF_FCLK_MHZ" in capsys.readouterr().err


def test_main_with_a_garbled_waveform_fails(tmp_path, capsys):
    shutil.copy(CASES / "garbled.dat", tmp_path / "ldo.dat")
    assert post.main(["idle", "--folder", str(tmp_path), "--fclk-mhz", "10"]) == 1
    assert "unreadable number" in capsys.readouterr().err
