# ==============================================================================
# anatomy.py : where a regulator run's cycles spend their time
# ==============================================================================
"""Read a regulator bench's run folder (ldo.dat and the ngspice log with the
deck's rusage lines) and print where its time goes: the accepted time points
of the settled window by place in the cycle (after the rising edge of CLK,
where the comparator decides, after the falling edge, where the controller
switches, and between), the iterations a point and the time an iteration."""
import argparse
import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import post  # noqa: E402

# the decks' clock: first rise at half a period, falls a period after each rise's start
EDGE_WINDOW = 5e-9
WINDOWS = {"reg": (64, 96), "idle": (64, 96), "load": (48, 64)}

RUSAGE = {
    "trantime": "Transient analysis time",
    "iterations": "Transient iterations",
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "load": "Transient load time",
    "factor": "Transient factor time",
    "solve": "Transient solve time",
    "trunc": "Transient trunc time",
}


class AnatomyError(ValueError):
    """A run that cannot be read."""


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------
def read_rusage(path):
    """ngspice's transient accounting from a log, every figure of RUSAGE."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise AnatomyError(f"{path}: {error.strerror}") from None
    found = {}
    for key, label in RUSAGE.items():
        matches = re.findall(rf"^{re.escape(label)} = (\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise AnatomyError(f"{path}: '{label}' appears {len(matches)} times, not once")
        try:
            value = float(matches[0])
        except ValueError:
            raise AnatomyError(f"{path}: '{label} = {matches[0]}' is not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise AnatomyError(f"{path}: '{label}' is {value}")
        found[key] = value
    if found["iterations"] == 0 or found["timepoints"] == 0:
        raise AnatomyError(f"{path}: the transient took no iterations or time points")
    return found


# ------------------------------------------------------------------------------
# Time points
# ------------------------------------------------------------------------------
def place(time, period):
    """Where a time falls in the clock's cycle: 'rise' within EDGE_WINDOW of a
    rising edge's start, 'fall' within it of a falling edge's, else 'between'."""
    rise_phase = (time - period / 2) % period
    fall_phase = time % period
    if rise_phase < EDGE_WINDOW:
        return "rise"
    if fall_phase < EDGE_WINDOW:
        return "fall"
    return "between"


def points_by_place(time, start, first, last, period):
    """Accepted points a cycle in each place, over cycles first to last after start."""
    low, high = start + first * period, start + last * period
    counts = {"rise": 0, "fall": 0, "between": 0}
    for moment in time:
        if low <= moment < high:
            counts[place(moment, period)] += 1
    cycles = last - first
    return {key: value / cycles for key, value in counts.items()}


def anatomy(bench, folder, log, period):
    """The run's accounting and its points a cycle by place."""
    if bench not in WINDOWS:
        raise AnatomyError(f"no bench named {bench}: one of {', '.join(WINDOWS)}")
    folder = pathlib.Path(folder)
    usage = read_rusage(log)
    try:
        columns = post.read(folder / post.WAVEFORM)
        start = post.release(columns["time"], columns["v(rst_n)"])
    except post.PostError as error:
        raise AnatomyError(str(error)) from None
    time = columns["time"]
    first, last = WINDOWS[bench]
    if time[-1] < start + last * period:
        raise AnatomyError(f"the waveform ends at {time[-1]:.4g} s, before cycle {last}")
    if len(time) != usage["accepted"]:
        raise AnatomyError(f"ldo.dat holds {len(time)} points where the log accepted {usage['accepted']:.0f}")
    cycles = time[-1] / period
    return usage, points_by_place(time, start, first, last, period), cycles


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def report(bench, usage, places, cycles):
    iterations, trantime = usage["iterations"], usage["trantime"]
    first, last = WINDOWS[bench]
    lines = [
        f"transient time         {trantime:10.1f} s",
        f"cycles run             {cycles:10.2f}",
        f"time a cycle           {trantime / cycles:10.2f} s",
        f"time points            {usage['timepoints']:10.0f} ({usage['accepted']:.0f} accepted, {usage['rejected']:.0f} rejected)",
        f"points a cycle         {usage['timepoints'] / cycles:10.1f}",
        f"iterations             {iterations:10.0f}",
        f"iterations a point     {iterations / usage['timepoints']:10.2f}",
        f"time an iteration      {1e3 * trantime / iterations:10.2f} ms",
    ]
    for key in ("load", "factor", "solve", "trunc"):
        lines.append(f"  {key:20s} {100 * usage[key] / trantime:10.1f} %")
    lines.append(f"accepted points a cycle, cycles {first} to {last}")
    for key in ("rise", "fall", "between"):
        lines.append(f"  {key:20s} {places[key]:10.1f}")
    lines.append(f"  {'all':20s} {sum(places.values()):10.1f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=" or ".join(WINDOWS))
    parser.add_argument("folder", help="run folder holding ldo.dat")
    parser.add_argument("--log", help="ngspice log with the rusage lines (default: FOLDER/run.log)")
    parser.add_argument("--fclk-mhz", type=float, default=10.0)
    args = parser.parse_args(argv)
    try:
        if not (math.isfinite(args.fclk_mhz) and args.fclk_mhz > 0):
            raise AnatomyError(f"the clock {args.fclk_mhz} MHz is not positive")
        log = args.log or pathlib.Path(args.folder) / "run.log"
        usage, places, cycles = anatomy(args.bench, args.folder, log, 1e-6 / args.fclk_mhz)
    except AnatomyError as error:
        print(f"anatomy: {error}", file=sys.stderr)
        return 2
    print(report(args.bench, usage, places, cycles))
    return 0


if __name__ == "__main__":
    sys.exit(main())
