# ==============================================================================
# post.py : regulator figures from a bench's waveform
# ==============================================================================
"""Read the waveform that a regulator bench writes (ldo.dat in the run folder)
and print its figures as 'name = value'. Cycles are counted from the release
of RST_N, and the figures are those of the sizing study's loop model
(tahlib/sizing/figures.py), so that both are measured alike.  iq is the
exception: the bench takes it over the whole periods of the no-load limit
cycle after start-up, and the model over cycles 64 to 96."""
import argparse
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from tahlib.sizing import figures, tables  # noqa: E402

WAVEFORM = "ldo.dat"
COLUMNS = ("time", "v(vreg)", "v(vref)", "i(vin)", "v(rst_n)")

# cycles after the release that each bench runs
CYCLES = {"reg": 96, "load": 104, "idle": 192}


class PostError(ValueError):
    """A waveform that cannot give the bench's figures."""


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------
def read(path):
    """Columns of ldo.dat by name, the scale first."""
    try:
        columns = tables.read_columns(path, COLUMNS[1:])
    except tables.TableError as error:
        raise PostError(str(error)) from None
    if COLUMNS[0] not in columns:
        raise PostError(f"{path}: the scale is not {COLUMNS[0]}")
    return columns


def release(time, rst_n):
    """Time at which RST_N first rises through half of its final level."""
    high = rst_n[-1]
    if not high > 0.5:
        raise PostError(f"RST_N ends at {high:.3f} V, so the regulator was never released")
    half = high / 2
    for index in range(1, len(time)):
        if rst_n[index - 1] < half <= rst_n[index]:
            share = (half - rst_n[index - 1]) / (rst_n[index] - rst_n[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise PostError("RST_N never rises through half of its final level")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def bench_figures(bench, columns, period):
    """The bench's figures in the units of its rows. settle_cycles is one more
    than the cycles run where the running mean never stays in the band."""
    if bench not in CYCLES:
        raise PostError(f"no bench named {bench}: one of {', '.join(CYCLES)}")
    if not (math.isfinite(period) and period > 0):
        raise PostError(f"the clock period {period} is not positive")
    time, vreg = columns["time"], columns["v(vreg)"]
    vref = sum(columns["v(vref)"]) / len(columns["v(vref)"])
    start = release(time, columns["v(rst_n)"])
    cycles = CYCLES[bench]

    try:
        figures.floor_check(time, vreg)
        if time[-1] < start + cycles * period * (1 - 1e-6):
            raise PostError(f"the waveform ends {(time[-1] - start) / period:.2f} cycles after the release, "
                            f"before the bench's {cycles}")
        found = {}
        if bench in ("reg", "idle"):
            found["error_mv"] = figures.error_mv(time, vreg, start, period, vref)
            means = figures.cycle_means(time, vreg, start, period, cycles)
            settled = figures.settle_cycles(means, vref)
            found["settle_cycles"] = cycles + 1 if settled is None else settled
        if bench == "reg":
            found["ripple_mv"] = figures.ripple_mv(time, vreg, start, period)
        if bench == "idle":
            if settled is None:
                raise PostError("VREG never settles, so the limit cycle after start-up cannot be found")
            drawn = [-current for current in columns["i(vin)"]]
            iq, length, first = figures.steady_current_ua(time, drawn, vreg, start, period, cycles, settled)
            found["iq_ua"] = iq
            found["iq_period_cycles"] = length
            found["iq_window_cycles"] = cycles - first
        if bench == "load":
            found["droop_1ma_mv"] = figures.droop_mv(time, vreg, start, period, vref)
            found["undershoot_mv"] = figures.undershoot_mv(time, vreg, start, period, vref)
    except figures.FigureError as error:
        raise PostError(str(error)) from None
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=" or ".join(CYCLES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="the run folder")
    parser.add_argument("--fclk-mhz", type=float, default=None, help="the clock, by default SIGNOFF_FCLK_MHZ")
    args = parser.parse_args(argv)
    try:
        if not args.folder:
            raise PostError("no run folder: SIGNOFF_DIR is not set")
        fclk_mhz = args.fclk_mhz
        if fclk_mhz is None:
            told = os.environ.get("SIGNOFF_FCLK_MHZ")
            try:
                fclk_mhz = float(told)
            except (TypeError, ValueError):
                raise PostError(f"SIGNOFF_FCLK_MHZ is {told!r}, not a clock in MHz") from None
        if not (math.isfinite(fclk_mhz) and fclk_mhz > 0):
            raise PostError(f"the clock {fclk_mhz} MHz is not positive")
        found = bench_figures(args.bench, read(pathlib.Path(args.folder) / WAVEFORM), 1e-6 / fclk_mhz)
    except PostError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
