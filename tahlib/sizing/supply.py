# ==============================================================================
# supply.py : controller and comparator VIN current at every condition
# ==============================================================================
import argparse
import json
import math
import os
import pathlib
import sys
from dataclasses import dataclass

from tahlib import revision
from tahlib.flow import ctrl
from tahlib.flow import netlist as flow_netlist
from tahlib.sizing.spice import Condition, SpiceError, header, parse, run_all

ROOT = pathlib.Path(__file__).resolve().parents[2]
PARAMS = ctrl.PARAMS
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "ldo_ctrl" / "base" / "6_final.v"
COMPARATOR = ROOT / "netlists" / "comparator.spice"
OUTPUT = ROOT / "tahlib" / "sizing" / "supply.json"
WORK = ROOT / "build" / "sizing" / "supply"
COMMAND = "python -m tahlib.sizing.supply"

CONDITIONS = (Condition("tt", 27, 1.8),
              *(Condition(process, temp, vin)
                for process, temp in (("tt", 27), ("ss", 100), ("ss", -40), ("ff", -40), ("ff", 100))
                for vin in (1.62, 1.98)))
CLOCKS_MHZ = (10, 1)
BLOCKS = ("controller", "comparator")

EDGE = 100e-12          # clock, reset and cmp edges
STEPS = 100             # largest time step, per clock period
RELEASE = 0.25          # rst_n released before the first rising edge (periods)
SYNC = 2                # falling edge that releases the word from reset
ALTERNATING = 18        # cmp cycles alternating high and low, the last WINDOW measured
WINDOW = 16             # periods averaged
START = 4               # comparator periods before its window
VCM = 1.2               # comparator common mode
OVERDRIVE = 0.005       # INP about INN
LOAD = 5e-15            # comparator OUT

# ngspice's meas avg runs on to the first time point past its end, so the
# controller's window ends where the current is quiet rather than on an edge.
QUIET = 0.3             # controller window ends, periods after a rising edge


class SupplyError(RuntimeError):
    """A supply run that cannot give its figure."""


def figure(block, clock_mhz):
    return f"{block}_ua_{clock_mhz:g}mhz"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_params(path=PARAMS):
    """N and D of the controller, from its parameter header."""
    try:
        return ctrl.read_params(path)
    except ctrl.ParamsError as error:
        raise SupplyError(str(error)) from None


def controller_netlist(verilog, out, n, d, spef=None):
    """The routed controller as a subcircuit, whose widths must agree with N and D.

    With a SPEF, each net's routed wire capacitance goes in as a capacitor to VSS.
    """
    verilog = pathlib.Path(verilog)
    if not verilog.is_file():
        raise SupplyError(f"{verilog} is missing; 'make ctrl' builds it")
    if spef is not None and not pathlib.Path(spef).is_file():
        raise SupplyError(f"{spef} is missing; 'make ctrl' writes it with the routed netlist")
    try:
        netlist = flow_netlist.write(verilog, out, spef=spef)
    except flow_netlist.NetlistError as error:
        raise SupplyError(f"{verilog}: {error}") from None
    check_widths(netlist.widths, n, d, verilog)
    return netlist


def check_widths(widths, n, d, source="the routed netlist"):
    if widths.get("ctrl") != n or widths.get("dir_n") != d:
        raise SupplyError(f"{source} has ctrl[{widths.get('ctrl')}] and dir_n[{widths.get('dir_n')}], "
                          f"but {PARAMS.name} gives N = {n} and D = {d}")


def commit():
    try:
        return revision.describe(ROOT)
    except revision.RevisionError as error:
        raise SupplyError(str(error)) from None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Pattern:
    """The controller's cmp pattern, in clock cycles."""

    low: int                    # cmp low after the synchroniser, units turned on
    alternating: int = ALTERNATING
    window: int = WINDOW

    def __post_init__(self):
        if self.low < 1 or self.window < 2 or self.alternating < self.window:
            raise ValueError(f"pattern {self} holds no window")

    @property
    def first(self):
        """First cycle whose cmp alternates (high)."""
        return SYNC + 1 + self.low

    @property
    def last(self):
        return self.first + self.alternating - 1

    def units(self, cycle):
        """Units on after the falling edge of an alternating cycle."""
        return self.low - 1 if (cycle - self.first) % 2 == 0 else self.low


def numbers(value):
    return f"{value:.6g}"


def stimulus_lines(period):
    clock = (f"VCLK clk 0 pulse(0 {{vin}} {numbers(period / 2 - EDGE / 2)} {numbers(EDGE)} {numbers(EDGE)} "
             f"{numbers(period / 2 - EDGE)} {numbers(period)})")
    return ["VVIN vin 0 {vin}", clock]


def control_lines(saved, stop, period, window, measures, result):
    """Transient with the largest step a hundredth of a period, then the mean current."""
    step = period / STEPS

    # KLU takes a quarter off a controller run and gives the same current to seven digits
    return [".options klu", ".control", f"save {' '.join(saved)}",
            f"tran {numbers(step)} {numbers(stop)} 0 {numbers(step)}",
            f"meas tran vin_mean avg i(VVIN) from={numbers(window[0])} to={numbers(window[1])}",
            *measures,
            f"let {result} = -vin_mean * 1e6",
            f"print {result}", ".endc", ".end", ""]


def controller_deck(condition, clock_mhz, netlist, n, d, pattern=None):
    """Deck and figure names: mean VIN current and the word at the ends of the last two cycles."""
    pattern = pattern or Pattern(n // 2)
    period = 1e-6 / clock_mhz
    cmp_start = (pattern.first - 0.4) * period - EDGE / 2
    end = pattern.last + 1 - 0.5 + QUIET
    window = ((end - pattern.window) * period, end * period)
    ports = ["clk", "rst_n", "cmp", *[f"ctrl_{k}" for k in range(n)], *[f"dir_n_{k}" for k in range(d)]]
    title = f"ldo_ctrl VIN current, {condition.name}, {clock_mhz:g} MHz"

    measures, names = [], [figure("controller", clock_mhz)]
    for cycle in (pattern.last - 1, pattern.last):
        at = numbers((cycle + 0.4) * period)
        for port in ports[3:]:
            name = f"{port}_c{cycle}"
            measures.append(f"meas tran {name} find v({port}) at={at}")
            names.append(name)

    lines = [header(condition, title),
             f".include {pathlib.Path(netlist).resolve()}", "",
             flow_netlist.wrap(["XDUT", *ports, "vin", "0", "ldo_ctrl"]),
             *stimulus_lines(period),
             (f"VRST rst_n 0 pwl(0 0 {numbers(RELEASE * period - EDGE / 2)} 0 "
              f"{numbers(RELEASE * period + EDGE / 2)} {{vin}})"),
             (f"VCMP cmp 0 pulse(0 {{vin}} {numbers(cmp_start)} {numbers(EDGE)} {numbers(EDGE)} "
              f"{numbers(period - EDGE)} {numbers(2 * period)})"), "",
             *control_lines(["vvin#branch", *ports[3:]], window[1], period, window, measures, names[0])]
    return "\n".join(lines), names


def comparator_deck(condition, clock_mhz, netlist=COMPARATOR, start=START, window=WINDOW):
    """Deck and figure names: mean VIN current and OUT after a high and a low decision."""
    period = 1e-6 / clock_mhz
    stop = (start + window) * period
    title = f"comparator VIN current, {condition.name}, {clock_mhz:g} MHz"
    names = [figure("comparator", clock_mhz), "out_high", "out_low"]

    # INP is high at rising edges 2kT + T/2, so with an even stop the last two decisions are high, then low
    last = start + window
    if last % 2:
        raise ValueError(f"start {start} and window {window} periods end on an odd period")
    measures = [f"meas tran out_high find v(out) at={numbers((last - 0.6) * period)}",
                f"meas tran out_low find v(out) at={numbers((last - 0.1) * period)}"]
    lines = [header(condition, title),
             f".include {pathlib.Path(netlist).resolve()}", "",
             "XDUT clk inp inn out vin 0 comparator",
             f"COUT out 0 {numbers(LOAD)}",
             *stimulus_lines(period),
             f"VINN inn 0 {numbers(VCM)}",
             (f"VINP inp 0 pulse({numbers(VCM - OVERDRIVE)} {numbers(VCM + OVERDRIVE)} "
              f"{numbers(period / 4 - EDGE / 2)} {numbers(EDGE)} {numbers(EDGE)} {numbers(period - EDGE)} "
              f"{numbers(2 * period)})"), "",
             *control_lines(["vvin#branch", "out"], stop, period, (start * period, stop), measures, names[0])]
    return "\n".join(lines), names


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def controller_figure(log, names, condition, clock_mhz, n, pattern=None):
    """Mean current once the word is seen to move as the pattern drives it."""
    pattern = pattern or Pattern(n // 2)
    found = parse(log, names)
    half = condition.vin / 2
    for cycle in (pattern.last - 1, pattern.last):
        units = pattern.units(cycle)
        for k in range(n):
            level = found[f"ctrl_{k}_c{cycle}"]
            if not (level < 0.2 * condition.vin if k < units else level > 0.8 * condition.vin):
                raise SupplyError(f"controller, {condition.name}, {clock_mhz:g} MHz: ctrl[{k}] is {level:.3f} V "
                                  f"after cycle {cycle}, where {units} units should be on")
        cmp_high = (cycle - pattern.first) % 2 == 0
        for name in names:
            if name.startswith("dir_n_") and name.endswith(f"_c{cycle}") and (found[name] > half) != cmp_high:
                raise SupplyError(f"controller, {condition.name}, {clock_mhz:g} MHz: {name} is {found[name]:.3f} V, "
                                  f"with cmp {'high' if cmp_high else 'low'}")
    return positive(found[names[0]], names[0], condition)


def comparator_figure(log, names, condition, clock_mhz):
    found = parse(log, names)
    if not (found["out_high"] > 0.8 * condition.vin and found["out_low"] < 0.2 * condition.vin):
        raise SupplyError(f"comparator, {condition.name}, {clock_mhz:g} MHz: OUT is {found['out_high']:.3f} V "
                          f"after INP above INN and {found['out_low']:.3f} V after INP below")
    return positive(found[names[0]], names[0], condition)


def positive(value, name, condition):
    if not value > 0:
        raise SupplyError(f"{name} at {condition.name} is {value:g} uA, not a supply current")
    return value


# ------------------------------------------------------------------------------
# Runs and file
# ------------------------------------------------------------------------------
def jobs(conditions, n, d, controller, work=WORK, pattern=None):
    """(deck, folder, name) for every run, with what reads its log."""
    runs = []
    for condition in conditions:
        for block in BLOCKS:
            for clock_mhz in CLOCKS_MHZ:
                if block == "controller":
                    deck, names = controller_deck(condition, clock_mhz, controller, n, d, pattern)
                    reader = (lambda log, names=names, condition=condition, clock_mhz=clock_mhz:
                              controller_figure(log, names, condition, clock_mhz, n, pattern))
                else:
                    deck, names = comparator_deck(condition, clock_mhz)
                    reader = (lambda log, names=names, condition=condition, clock_mhz=clock_mhz:
                              comparator_figure(log, names, condition, clock_mhz))
                key = figure(block, clock_mhz)
                folder = pathlib.Path(work, condition.name, key)
                runs.append((condition, key, (deck, folder, key), reader))
    return runs


def measure(conditions=CONDITIONS, workers=2, work=WORK, verilog=ROUTED, pattern=None):
    n, d = read_params()
    if pattern is not None and pattern.low > n:
        raise SupplyError(f"the pattern alternates about {pattern.low} units, more than the {n} of the array")
    controller = controller_netlist(verilog, pathlib.Path(work, "ldo_ctrl.spice"), n, d,
                                    pathlib.Path(verilog).with_suffix(".spef"))
    runs = jobs(conditions, n, d, pathlib.Path(work, "ldo_ctrl.spice"), work, pattern)
    try:
        done = run_all([job for _, _, job, _ in runs], workers)
    except SpiceError as error:
        raise SupplyError(str(error)) from None
    results = {}
    for (condition, key, job, reader), (log, seconds) in zip(runs, done):
        try:
            value = reader(log)
        except SpiceError as error:
            raise SupplyError(f"{job[1] / job[2]}.out: {error}") from None
        entry = results.setdefault(condition.name, {**condition.as_dict(), "seconds": {}})
        entry[key] = round(value, 4)
        entry["seconds"][key] = round(seconds, 1)
    return document(results, n, d, controller.widths, commit(), controller.wire_farads,
                    (pattern or Pattern(n // 2)).low)


def document(results, n, d, widths, revision, wire_farads, units=None):
    """The file's contents, after every condition is checked for all its figures.
    units is the count of units on about which the controller's cmp alternates."""
    check_widths(widths, n, d)
    keys = [figure(block, clock_mhz) for block in BLOCKS for clock_mhz in CLOCKS_MHZ]
    if not results:
        raise SupplyError("no condition was run")
    for name, entry in results.items():
        missing = [key for key in keys if key not in entry or key not in entry.get("seconds", {})]
        if missing:
            raise SupplyError(f"{name} has no {', '.join(missing)}")
        bad = [key for key in keys if not (isinstance(entry[key], (int, float)) and math.isfinite(entry[key])
                                           and entry[key] > 0)]
        if bad:
            raise SupplyError(f"{name}: {', '.join(bad)} is not a positive current")
    if not (isinstance(wire_farads, (int, float)) and math.isfinite(wire_farads) and wire_farads > 0):
        raise SupplyError(f"the controller holds {wire_farads} F of wire; its SPEF was not read")
    return {"generated": f"by {COMMAND}; do not edit", "n": n, "d": d, "commit": revision,
            "controller_wire_ff": round(wire_farads * 1e15, 2),
            "controller_units": n // 2 if units is None else units,
            "clock_mhz": list(CLOCKS_MHZ), "conditions": results}


def write(contents, path=OUTPUT):
    path = pathlib.Path(path)
    path.write_text(json.dumps(contents, indent=2) + "\n")
    return path


def table(contents):
    keys = [figure(block, clock_mhz) for block in BLOCKS for clock_mhz in CLOCKS_MHZ]
    lines = [f"{'condition':<22}" + "".join(f"{key:>22}" for key in keys)]
    for name, entry in contents["conditions"].items():
        lines.append(f"{name:<22}" + "".join(f"{entry[key]:>22.3f}" for key in keys))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Controller and comparator VIN current.")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("SIZING_WORKERS", 2)),
                        help="ngspice runs at once (default 2)")
    parser.add_argument("--output", default=str(OUTPUT), help="JSON file to write")
    parser.add_argument("--condition", action="append", default=None,
                        help="run only this condition (such as tt_27C_1.80V_nom); repeatable")
    parser.add_argument("--units", type=int, default=None,
                        help="units on about which the controller's cmp alternates (default N / 2); "
                             "1 alternates between none and one, as with no load")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    if args.units is not None and args.units < 1:
        parser.error("--units must be 1 or more")
    conditions = CONDITIONS
    if args.condition:
        names = {condition.name for condition in CONDITIONS}
        unknown = sorted(set(args.condition) - names)
        if unknown:
            parser.error(f"no condition named {', '.join(unknown)}")
        conditions = tuple(condition for condition in CONDITIONS if condition.name in args.condition)
    try:
        pattern = None if args.units is None else Pattern(args.units)
        contents = measure(conditions=conditions, workers=args.workers, pattern=pattern)
    except (SupplyError, ValueError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    write(contents, args.output)
    print(table(contents))
    print(f"supply: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
