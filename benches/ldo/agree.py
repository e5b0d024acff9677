# ==============================================================================
# agree.py : two runs of one regulator bench compared
# ==============================================================================
"""Compare two runs of one regulator bench, a reference and a candidate, each
a folder holding ldo.dat and cmp.dat (CLK and the comparator's output). They
agree when the settle cycles are the same, every mV figure is within 0.1 mV,
iq is within 0.1 uA and the comparator decides alike at every falling edge of
CLK after the release. Exit 0 when they agree, 1 when they do not, 2 when a
run cannot be read."""
import argparse
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

import post  # noqa: E402
from tahlib.sizing import tables  # noqa: E402

DECISIONS = "cmp.dat"
DECISION_COLUMNS = ("v(clk)", "v(xdut.cmp)")

# largest difference allowed, by the figure's unit
TOLERANCE = {"mv": 0.1, "ua": 0.1, "cycles": 0}


class AgreeError(ValueError):
    """A run that cannot be compared."""


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------
def falling_edges(time, clk, start):
    """Times after start at which CLK falls through half of its high level."""
    half = max(clk) / 2
    if not half > 0:
        raise AgreeError("CLK never rises")
    edges = []
    for index in range(1, len(time)):
        if clk[index - 1] > half >= clk[index] and time[index] > start:
            share = (clk[index - 1] - half) / (clk[index - 1] - clk[index])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def decisions(time, clk, cmp, start, count):
    """The comparator's output as high (1) or low (0) at the first count
    falling edges of CLK after start, read at the last point before each."""
    half = max(clk) / 2
    edges = falling_edges(time, clk, start)
    if len(edges) < count:
        raise AgreeError(f"CLK falls {len(edges)} times after the release, fewer than {count}")
    found = []
    index = 0
    for edge in edges[:count]:
        while index + 1 < len(time) and time[index + 1] < edge:
            index += 1
        found.append(1 if cmp[index] > half else 0)
    return found


def read_run(bench, folder, period):
    """The bench's figures and its decisions, one a cycle after the release."""
    folder = pathlib.Path(folder)
    try:
        columns = post.read(folder / post.WAVEFORM)
        found = post.bench_figures(bench, columns, period)
        start = post.release(columns["time"], columns["v(rst_n)"])
        try:
            edges = tables.read_columns(folder / DECISIONS, DECISION_COLUMNS)
        except tables.TableError as error:
            raise AgreeError(str(error)) from None
        if "time" not in edges:
            raise AgreeError(f"{folder / DECISIONS}: the scale is not time")
        return found, decisions(edges["time"], edges["v(clk)"], edges["v(xdut.cmp)"],
                                start, post.CYCLES[bench])
    except post.PostError as error:
        raise AgreeError(str(error)) from None


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def unit(name):
    """The tolerance's key for a figure, from the end of its name."""
    for key in TOLERANCE:
        if name.endswith("_" + key):
            return key
    raise AgreeError(f"no tolerance for the figure {name}")


def compare(reference, candidate):
    """Lines that say where two runs differ past the tolerance, none when they
    agree. Each run is (figures, decisions)."""
    figures_ref, decided_ref = reference
    figures_cand, decided_cand = candidate
    if set(figures_ref) != set(figures_cand):
        raise AgreeError(f"the runs give other figures: {sorted(figures_ref)} and {sorted(figures_cand)}")
    if len(decided_ref) != len(decided_cand):
        raise AgreeError(f"the runs hold {len(decided_ref)} and {len(decided_cand)} decisions")

    differences = []
    for name in sorted(figures_ref):
        first, second = figures_ref[name], figures_cand[name]
        if not (math.isfinite(first) and math.isfinite(second)):
            raise AgreeError(f"{name} is {first} and {second}")
        if abs(second - first) > TOLERANCE[unit(name)] + 1e-9:
            differences.append(f"{name}: {first:.6g} and {second:.6g}")
    cycles = [index + 1 for index, pair in enumerate(zip(decided_ref, decided_cand)) if pair[0] != pair[1]]
    if cycles:
        differences.append(f"decisions differ in cycles {', '.join(str(cycle) for cycle in cycles)}")
    return differences


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=" or ".join(post.CYCLES))
    parser.add_argument("reference")
    parser.add_argument("candidate")
    parser.add_argument("--fclk-mhz", type=float, default=10.0)
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.fclk_mhz) and args.fclk_mhz > 0):
            raise AgreeError(f"the clock {args.fclk_mhz} MHz is not positive")
        period = 1e-6 / args.fclk_mhz
        if args.bench not in post.CYCLES:
            raise AgreeError(f"no bench named {args.bench}: one of {', '.join(post.CYCLES)}")
        reference = read_run(args.bench, args.reference, period)
        candidate = read_run(args.bench, args.candidate, period)
        differences = compare(reference, candidate)
    except AgreeError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 2
    for name in sorted(reference[0]):
        print(f"{name:16s} {reference[0][name]:12.6g} {candidate[0][name]:12.6g}")
    print(f"decisions high   {sum(reference[1]):12d} {sum(candidate[1]):12d}")
    for line in differences:
        print(f"differs: {line}")
    print("agree" if not differences else "disagree")
    return 0 if not differences else 1


if __name__ == "__main__":
    sys.exit(main())
