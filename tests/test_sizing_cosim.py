# ==============================================================================
# test_sizing_cosim.py : regulator loop deck with ldo_ctrl in d_cosim
# ==============================================================================
import copy
import json
import math
import pathlib
import re

import numpy as np
import pytest

from tahlib.flow import ctrl
from tahlib.sizing import cosim, figures
from tahlib.sizing.spice import Condition, SpiceError, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "sizing_cosim" / "choice_example.json"
POINT = Condition("tt", 27, 1.8, "nom")

SMALL = {"unit": {"w": 1.0, "l": 0.15, "nf": 2}, "unit_cap": {"w": 1.0, "l": 0.5, "nf": 2}, "n": 4,
         "direct": {"count": 1, "w": 0.42, "l": 0.3, "nf": 1},
         "bleed": {"device": "sky130_fd_pr__res_xhigh_po_0p35", "l": 10.5, "count": 2},
         "decap": {"mim_w": 20.0, "mim_l": 20.0, "mim_count": 2, "mos_w": 5.0, "mos_l": 2.0, "mos_count": 3}}
SMALL_PORTS = (cosim.INPUTS, [("ctrl", 3, 0), ("dir_n", 0, 0)])


def small(**changes):
    choice = copy.deepcopy(SMALL)
    for path, value in changes.items():
        *keys, last = path.split("__")
        place = choice
        for key in keys:
            place = place[key]
        if value is None:
            del place[last]
        else:
            place[last] = value
    return choice


def fake_library(folder, outputs=SMALL_PORTS[1], inputs=cosim.INPUTS, name="ldo_ctrl"):
    """A library file with the headers that vlnggen writes beside it."""
    headers = folder / f"{name}_obj_dir"
    headers.mkdir(parents=True)
    for side, found in [("inputs", inputs), ("outputs", outputs)]:
        text = "".join(f"VL_DATA({'' if msb == 31 else 8},{port},{msb},{lsb})\n" for port, msb, lsb in found)
        (headers / f"{side}.h").write_text("/* Generated code: do not edit. */\n" + text)
    target = folder / f"{name}.so"
    target.write_bytes(b"")
    return target


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
def waves(phase=0.25, fclk_mhz=10.0, cycles=12, vreg=1.2, dip=None, units=None, cmp=None, vin=1.8):
    """Columns of a run whose decisions are units and cmp, with VREG flat but
    for an optional (time, volts) dip."""
    step = cosim.period(fclk_mhz)
    stop = cosim.stop_time(phase, fclk_mhz, cycles)
    time = np.linspace(0, stop, 40 * cycles + 81)
    level = np.full_like(time, vreg)
    if dip:
        level[np.argmin(abs(time - dip[0]))] = dip[1]
    word = np.zeros_like(time)
    out = np.zeros_like(time)
    for edge, count, high in zip(cosim.decision_times(phase, fclk_mhz, cycles), units or [], cmp or []):
        inside = (time >= edge - step / 2) & (time < edge)
        word[inside] = count
        out[inside] = vin * high
    return {"time": time, "vreg": level, "ivin": np.full_like(time, 20e-6), "out": out, "units": word,
            "between": np.zeros_like(time)}


def waves_text(columns):
    names = ["time", *cosim.VECTORS]
    rows = np.column_stack([columns["time"]] + [columns[name] for name in cosim.NAMES])
    return " ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows)


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------
def test_example_choice_accepted():
    choice = json.loads(EXAMPLE.read_text())
    assert cosim.check_choice(choice) is choice
    assert cosim.check_choice(small(n=2, bleed__count=0, decap__mim_count=0, unit__w=1e-3)) is not None


def test_study_file_keys_accepted():
    record = {"generated": "by python -m tahlib.sizing at 0123abc; do not edit", "tile_pitch": 21.5, "pitch": 0.92}
    assert cosim.check_choice(small(**record))
    assert cosim.check_choice(small(pitch=0.92))


@pytest.mark.parametrize("changes, words", [
    ({"n": None}, "misses n"),
    ({"decap__mos_count": None}, "choice.decap misses mos_count"),
    ({"m": 2}, "has unknown m"),
    ({"unit__mult": 2}, "choice.unit has unknown mult"),
    ({"unit__w": 0}, "choice.unit.w"),
    ({"unit_cap__l": -0.5}, "choice.unit_cap.l"),
    ({"decap__mim_w": math.nan}, "choice.decap.mim_w"),
    ({"decap__mos_l": math.inf}, "choice.decap.mos_l"),
    ({"bleed__l": "10.5"}, "choice.bleed.l"),
    ({"direct__w": True}, "choice.direct.w"),
    ({"n": 1}, "choice.n"),
    ({"n": 4.0}, "choice.n"),
    ({"direct__count": 0}, "choice.direct.count"),
    ({"unit__nf": 0}, "choice.unit.nf"),
    ({"decap__mim_count": -1}, "choice.decap.mim_count"),
    ({"bleed__device": "sky130_fd_pr__res_generic_po"}, "choice.bleed.device"),
    ({"decap": [1, 2]}, "choice.decap must be a dictionary"),
    ({"generated": ""}, "choice.generated"),
    ({"pitch": 0}, "choice.pitch"),
    ({"unit__generated": "x"}, "choice.unit has unknown generated"),
])
def test_rejected_choice(changes, words):
    with pytest.raises(cosim.CosimError, match=re.escape(words)):
        cosim.check_choice(small(**changes))


def test_rejected_choice_names_every_fault():
    choice = small(n=None, extra=1)
    with pytest.raises(cosim.CosimError, match="misses n and has unknown extra"):
        cosim.check_choice(choice)


# ------------------------------------------------------------------------------
# Library ports
# ------------------------------------------------------------------------------
def test_library_is_built_from_the_byte_wrapper():
    text = ctrl.wrapper(20, 1, "tahlib/sizing/cosim.py")
    assert "Generated by tahlib/sizing/cosim.py" in text
    assert "output wire [3:0] ctrl_2" in text and "assign ctrl_2   = ctrl[19:16];" in text


def test_nodes_follow_header_order(tmp_path):
    outputs = [("ctrl_2", 3, 0), ("dir_n_0", 0, 0), ("ctrl_0", 7, 0), ("ctrl_1", 7, 0)]
    found = cosim.ports(fake_library(tmp_path, outputs, name="ldo_ctrl_cosim"))
    names = cosim.nodes(found, 20, 1)
    assert names[:5] == [f"ctrl{bit}" for bit in range(19, 15, -1)] + ["dir_n0"]
    assert names[5:13] == [f"ctrl{bit}" for bit in range(7, -1, -1)]
    assert names[13:] == [f"ctrl{bit}" for bit in range(15, 7, -1)]


@pytest.mark.parametrize("outputs, inputs", [
    ([("ctrl", 2, 0), ("dir_n", 0, 0)], cosim.INPUTS),
    ([("ctrl", 4, 0), ("dir_n", 0, 0)], cosim.INPUTS),
    ([("ctrl", 3, 0)], cosim.INPUTS),
    ([("ctrl", 3, 0), ("dir_n", 0, 0), ("dir_n_1", 0, 0)], cosim.INPUTS),
    ([("ctrl", 3, 1), ("dir_n", 0, 0)], cosim.INPUTS),
    ([("word", 3, 0), ("dir_n", 0, 0)], cosim.INPUTS),
    (SMALL_PORTS[1], [("rst_n", 0, 0), ("clk", 0, 0), ("cmp", 0, 0)]),
])
def test_wrong_library_ports_fail(outputs, inputs):
    with pytest.raises(cosim.CosimError):
        cosim.nodes((inputs, outputs), 4, 1)


def test_library_without_headers_fails(tmp_path):
    target = tmp_path / "ldo_ctrl.so"
    target.write_bytes(b"")
    with pytest.raises(cosim.CosimError, match="has no"):
        cosim.ports(target)


def test_library_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cosim.CosimError, match="ngspice is not installed"):
        cosim.library(4, 1, tmp_path / "library")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def small_deck(schedule="reg", cycles=12, outputs=SMALL_PORTS, choice=SMALL, phase=0.25):
    return cosim.deck(choice, POINT, 1.5, phase, schedule, 10.0, cycles, "/lib/ldo_ctrl.so", outputs)


def test_deck_of_small_choice():
    text = small_deck()
    lines = text.splitlines()
    assert lines[0].startswith("* cosim.sp : reg at tt_27C_1.80V_nom")
    assert f".include {ROOT / 'netlists' / 'comparator.spice'}" in lines

    def count(pattern):
        return sum(bool(re.match(pattern, line)) for line in lines)

    # devices, each repeated
    assert count(r"XU\d+ ctrl\d+ vin vreg 0 array_unit$") == 4
    assert count(r"XD0 dir_n0 vin vreg direct_switch$") == 1
    assert count(r"XP\d+ VREG CTRL VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15$") == 2
    assert count(r"XC\d+ VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5$") == 2
    assert count(r"XP1 VREG GATE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.3$") == 1
    assert "XR1 vreg bleed1 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5" in lines
    assert "XR2 bleed1 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10.5" in lines
    assert count(r"XM\d+ vreg 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20$") == 2
    assert count(r"XMOS\d+ 0 vreg 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2$") == 3
    assert not re.search(r"\bm\s*=", text, re.I)
    assert count(r"[CLR]") == 0

    # sources, controller and bridges
    assert "XCMP clk vreg inn out vin 0 comparator" in lines
    assert "VOFF  inn    vref {offset}" in lines and ".param offset = 0.0015" in lines
    assert ".param start  = 2.25e-07" in lines and ".param period = 1e-07" in lines
    assert "+    [dctrl3 dctrl2 dctrl1 dctrl0 ddir_n0] ldo_ctrl" in lines
    assert "+      [ctrl3 ctrl2 ctrl1 ctrl0 dir_n0] logic_out" in lines
    assert count(r"AH(ctrl\d|dir_n0) \[~d\w+ dhold_n\] h\w+ gate_hold$") == 5
    assert '.model ldo_ctrl  d_cosim     simulation="/lib/ldo_ctrl.so"' in lines

    # load, start and run
    assert "VLOAD il   0 pwl(0 0.0005)" in lines
    assert "BLOAD vreg 0 i = v(il) * min(1, max(v(vreg), 0) / 0.2)" in lines
    assert ".ic v(ctrl3)={vin} v(ctrl2)={vin} v(ctrl1)={vin} v(ctrl0)={vin} v(dir_n0)={vin}" in lines
    assert ".ic v(vreg)=0 v(vin)={vin} v(vref)={vref} v(inn)={vref + offset}" in lines
    assert ".ic v(out)={vin} v(xcmp.xl)={vin} v(xcmp.xr)={vin} v(xcmp.da)={vin} v(xcmp.db)={vin}" in lines
    assert "tran 1e-09 1.425e-06 0 1e-09 uic" in lines
    assert count(r"let units = units \+ \(v\(ctrl\d\) lt 0\.9\)$") == 4
    assert "wrdata waves.txt v(vreg) ivin v(out) units between" in lines


def test_deck_follows_library_order():
    outputs = [("dir_n", 0, 0), ("ctrl", 3, 0)]
    text = small_deck(outputs=(cosim.INPUTS, outputs))
    assert "+    [ddir_n0 dctrl3 dctrl2 dctrl1 dctrl0] ldo_ctrl" in text.splitlines()


def test_load_schedule_steps():
    points = cosim.load_points("load", 0.25, 10.0)
    start, step = 2.25e-7, 1e-7
    assert points[0] == (0.0, 1e-3)
    assert points[1:3] == [pytest.approx((start + 64 * step, 1e-3)), pytest.approx((start + 64 * step + 1e-9, 1e-4))]
    assert points[3:] == [pytest.approx((start + 88 * step, 1e-4)), pytest.approx((start + 88 * step + 1e-9, 1e-3))]
    assert "VLOAD il   0 pwl(0 0.001 6.625e-06 0.001 6.626e-06 0.0001 9.025e-06 0.0001 9.026e-06 0.001)" \
        in small_deck("load", 104)
    assert "VLOAD il   0 pwl(0 0)" in small_deck("idle", 96)


@pytest.mark.parametrize("argument, value", [
    ("schedule", "burst"), ("cycles", 0), ("cycles", 12.0), ("phase", 1.0), ("phase", -0.01),
    ("fclk_mhz", 0.0), ("fclk_mhz", 300.0), ("offset_mv", math.nan),
])
def test_rejected_run(argument, value):
    settings = {"offset_mv": 0.0, "phase": 0.25, "schedule": "reg", "fclk_mhz": 10.0, "cycles": 12}
    cosim.check_run(**settings)
    with pytest.raises(cosim.CosimError):
        cosim.check_run(**settings | {argument: value})


def test_decisions_fall_in_their_cycles():
    for phase in [0.0, 0.25, 0.5, 0.75, 0.99]:
        start = cosim.release(phase, 10.0)
        for cycle, edge in enumerate(cosim.decision_times(phase, 10.0, 5), start=1):
            assert start + (cycle - 1) * 1e-7 - 1e-15 <= edge < start + cycle * 1e-7
            assert edge - 2.5e-8 > 0


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------
def test_waves_read_back(tmp_path):
    columns = waves()
    path = tmp_path / "waves.txt"
    path.write_text(waves_text(columns))
    found = cosim.read_waves(path, cosim.stop_time(0.25, 10.0, 12))
    assert np.allclose(found["time"], columns["time"]) and np.allclose(found["vreg"], 1.2)


def garble(text, how):
    lines = text.splitlines(keepends=True)
    return {"empty": "",
            "header": lines[0].replace("ivin", "i(vvin)") + "".join(lines[1:]),
            "no header": "".join(lines[1:]),
            "cut line": text[:len(text) - 30],
            "cut rows": "".join(lines[:-3]),
            "one row": "".join(lines[:2]),
            "token": text.replace(lines[5].split()[2], "1.2.3", 1),
            "nan": text.replace(lines[7].split()[1], "nan", 1),
            "extra field": text.replace(lines[9], lines[9].rstrip("\n") + " 0\n", 1),
            "backwards": "".join([lines[0], lines[1], lines[3], lines[2], *lines[4:]]),
            "binary": text[:200] + "\x00\x7f\x00" + text[203:]}[how]


@pytest.mark.parametrize("how", ["empty", "header", "no header", "cut line", "cut rows", "one row", "token", "nan",
                                 "extra field", "backwards", "binary"])
def test_garbled_waves_fail(tmp_path, how):
    path = tmp_path / "waves.txt"
    path.write_text(garble(waves_text(waves()), how))
    with pytest.raises(cosim.CosimError):
        cosim.read_waves(path, cosim.stop_time(0.25, 10.0, 12))


def test_missing_waves_fail(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_waves(tmp_path / "waves.txt", 1e-6)


# ------------------------------------------------------------------------------
# Figures and decisions
# ------------------------------------------------------------------------------
def test_figures_of_each_schedule():
    columns = waves(cycles=104, vreg=1.19)
    found, omitted = cosim.schedule_figures("reg", columns, 0.25, 10.0, 104)
    assert found == {"settle_cycles": 8, "error_mv": pytest.approx(-10), "ripple_mv": pytest.approx(0)}
    assert not omitted
    found, _ = cosim.schedule_figures("load", columns, 0.25, 10.0, 104)
    assert found == {"droop_mv": pytest.approx(10), "undershoot_mv": pytest.approx(10)}
    found, _ = cosim.schedule_figures("idle", columns, 0.25, 10.0, 104)
    assert found == {"iq_ua": pytest.approx(20), "error_mv": pytest.approx(-10)}


def test_short_run_names_omitted_figures():
    found, omitted = cosim.schedule_figures("load", waves(cycles=70), 0.25, 10.0, 70)
    assert list(found) == ["droop_mv"] and list(omitted) == ["undershoot_mv"]
    assert "cycles 89 to 104" in omitted["undershoot_mv"]


@pytest.mark.parametrize("floor, fails", [(-0.301, True), (-0.299, False)])
def test_floor_just_past_the_limit(floor, fails):
    columns = waves(dip=(5e-7, floor))
    if fails:
        with pytest.raises(figures.FigureError, match="below -0.3 V"):
            cosim.schedule_figures("reg", columns, 0.25, 10.0, 12)
    else:
        cosim.schedule_figures("reg", columns, 0.25, 10.0, 12)


def test_decisions_read_back():
    cmp = [0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0]
    units = cosim.replay(cmp, 4)
    assert units == [0, 0, 0, 1, 2, 3, 2, 1, 2, 1, 0, 0]
    for phase in [0.0, 0.25, 0.75]:
        assert cosim.decisions(waves(phase, units=units, cmp=cmp), 1.8, phase, 10.0, 12) == (units, cmp)


def test_word_at_its_ends_holds():
    assert cosim.replay([0] * 10, 4) == [0, 0, 0, 1, 2, 3, 4, 4, 4, 4]
    assert cosim.replay([0] * 6 + [1] * 6, 4)[-3:] == [1, 0, 0]


@pytest.mark.parametrize("column, value, words", [("between", 1.0, "ctrl"), ("units", 2.5, "ctrl"),
                                                  ("out", 0.9, "cmp")])
def test_decision_between_levels_fails(column, value, words):
    columns = waves(units=[0] * 12, cmp=[0] * 12)
    columns[column][:] = value
    with pytest.raises(cosim.CosimError, match=words):
        cosim.decisions(columns, 1.8, 0.25, 10.0, 12)


def test_word_off_by_one_fails_both_ways():
    cmp = [0] * 8
    units = cosim.replay(cmp, 4)
    for change in [1, -1]:
        wrong = list(units)
        wrong[5] += change
        assert cosim.replay_mismatches(wrong, cmp, 4)[0].startswith("cycle 6:")
    assert cosim.replay_mismatches(units[:-1], cmp, 4)
    assert cosim.replay_mismatches(units, cmp, 4) == []


# ------------------------------------------------------------------------------
# Runs on stand-ins for ngspice
# ------------------------------------------------------------------------------
def stand_in(folder, monkeypatch, columns, log=None):
    """A run folder whose ngspice run writes the given columns."""
    target = fake_library(folder / "library")
    run_folder = cosim.write_deck(SMALL, POINT, 0.0, 0.25, "reg", 10.0, 12, folder / "run", target)

    def fake(deck, where, name):
        (where / cosim.WAVES).write_text(waves_text(columns))
        text = log if log is not None else f"points = {columns['time'].size}\nTransient analysis time = 1.5\n"
        return text, 2.0
    monkeypatch.setattr(cosim, "run", fake)
    return run_folder


def test_stand_in_run_gives_result(tmp_path, monkeypatch):
    cmp = [0] * 8 + [1] * 4
    folder = stand_in(tmp_path, monkeypatch, waves(units=cosim.replay(cmp, 4), cmp=cmp))
    result = cosim.run_deck(folder)
    assert result["units"] == cosim.replay(cmp, 4) and result["cmp"] == cmp
    assert result["falling_edges"][:2] == [pytest.approx(2.5e-7), pytest.approx(3.5e-7)]
    assert result["seconds_per_cycle"] == pytest.approx(2.0 / 12)
    assert result["tran_seconds_per_cycle"] == pytest.approx(1.5 / 12)
    assert list(result["omitted"]) == ["settle_cycles", "error_mv", "ripple_mv"]


def test_run_below_floor_fails(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, monkeypatch, waves(units=[0] * 12, cmp=[0] * 12, dip=(8e-7, -0.35)))
    with pytest.raises(figures.FigureError, match="below -0.3 V"):
        cosim.run_deck(folder)


def test_run_with_stray_word_fails(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, monkeypatch, waves(units=[0, 0, 0, 2] + [3] * 8, cmp=[0] * 12))
    with pytest.raises(cosim.CosimError, match="does not follow cmp"):
        cosim.run_deck(folder)


GOOD_LOG = "points = {points}\nTransient analysis time = 1.5\n"


@pytest.mark.parametrize("log", [
    "", "points = {points}\n", "Transient analysis time = 1.5\n",
    "points = {wrong}\nTransient analysis time = 1.5\n",
    "points = {points}\npoints = {points}\nTransient analysis time = 1.5\n",
    GOOD_LOG + "Transient analysis time = 1.5\n",
    "points = {points}\nTransient analysis time = 1.5s\n",
    "Instance: adut   Message: d_cosim failed to load simulation binary x.so.\n" + GOOD_LOG,
    "Cannot open shared library x.so: cannot open shared object file\n" + GOOD_LOG,
    "WARNING: output scheduled with impossible delay (-1e-12) at 1e-07/1e-07.\n" + GOOD_LOG,
    "doAnalyses: TRAN:  Timestep too small\n" + GOOD_LOG,
])
def test_run_with_bad_log_fails(tmp_path, monkeypatch, log):
    columns = waves(units=[0] * 12, cmp=[0] * 12)
    size = columns["time"].size
    folder = stand_in(tmp_path, monkeypatch, columns, log=log.format(points=size, wrong=size + 1))
    with pytest.raises((cosim.CosimError, SpiceError)):
        cosim.run_deck(folder)


def test_run_with_missing_library_fails(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, monkeypatch, waves())
    (tmp_path / "library" / "ldo_ctrl.so").unlink()
    with pytest.raises(cosim.CosimError, match="library .* is missing"):
        cosim.run_deck(folder)


def test_command_line_writes_figures(tmp_path, monkeypatch, capsys):
    result = {"figures": {"settle_cycles": None, "error_mv": -11.25}, "omitted": {"ripple_mv": "needs more"},
              "units": [0, 1], "cmp": [0, 1], "seconds": 3.0, "seconds_per_cycle": 1.5,
              "tran_seconds": 2.0, "tran_seconds_per_cycle": 1.0, "settings": {}}
    monkeypatch.setattr(cosim, "simulate", lambda *arguments: result)
    code = cosim.main(["--choice", str(EXAMPLE), "--process", "tt", "--temp", "27", "--vin", "1.8",
                       "--schedule", "reg", "--out", str(tmp_path)])
    printed = capsys.readouterr().out.splitlines()
    assert code == 0
    assert printed[:3] == ["settle_cycles = none", "error_mv = -11.25", "# ripple_mv omitted: needs more"]
    written = list(tmp_path.glob("reg_tt_27C_1.80V_nom_0mV_ph0.25_10MHz_96c_*.json"))
    assert len(written) == 1 and json.loads(written[0].read_text())["units"] == [0, 1]


@pytest.mark.parametrize("arguments", [["--process", "nokit"], ["--vin", "3.3"], ["--choice", "missing.json"],
                                       ["--phase", "1.5"]])
def test_command_line_rejects(tmp_path, capsys, arguments):
    options = {"--choice": str(EXAMPLE), "--process": "tt", "--temp": "27", "--vin": "1.8", "--schedule": "reg",
               "--out": str(tmp_path)} | dict([arguments])
    assert cosim.main([word for pair in options.items() for word in pair]) == 1
    assert capsys.readouterr().err.startswith("cosim: ")


# ------------------------------------------------------------------------------
# ngspice and Verilator
# ------------------------------------------------------------------------------
TINY = small(unit__w=1.0, unit__nf=2, bleed__count=1, decap__mim_count=4, decap__mos_count=0)


def test_deck_without_library_fails_in_ngspice(tmp_path):
    text = cosim.deck(TINY, POINT, 0.0, 0.25, "reg", 10.0, 1, tmp_path / "ldo_ctrl.so", SMALL_PORTS)
    log, _ = run(text, tmp_path, "cosim")
    with pytest.raises(cosim.CosimError, match="cannot open|failed to load"):
        cosim.check_log(log)


def test_tiny_loop_runs(tmp_path):
    result = cosim.simulate(TINY, POINT, 0.0, 0.25, "reg", 10.0, 96, tmp_path)
    assert set(result["figures"]) == {"settle_cycles", "error_mv", "ripple_mv"} and not result["omitted"]
    assert len(result["units"]) == len(result["cmp"]) == 96
    assert max(result["units"]) > 0 and set(result["cmp"]) == {0, 1}
    assert result["seconds_per_cycle"] > 0


def test_split_word_follows_cmp(tmp_path):
    choice = small(n=34, unit__nf=1, unit_cap__nf=1, bleed__count=1, decap__mim_count=1, decap__mos_count=0)
    result = cosim.simulate(choice, POINT, 0.0, 0.75, "reg", 10.0, 6, tmp_path)
    assert result["units"] == [0, 0, 0, 1, 2, 3] and result["cmp"] == [0] * 6
