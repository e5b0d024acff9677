# ==============================================================================
# cosim.py : transistor-level regulator loop with ldo_ctrl in d_cosim
# ==============================================================================
import argparse
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

from tahlib.flow import ctrl
from tahlib.sizing import figures, loop
from tahlib.sizing.spice import Condition, SpiceError, device, header, parse, run

ROOT = pathlib.Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "sizing" / "cosim"
RTL = ROOT / "rtl" / "ldo_ctrl.v"

VREF        = 1.2
CLOCK_EDGE  = 0.1e-9
LOAD_EDGE   = 1e-9
GATE_EDGE   = 100e-12
HOLD        = 2e-9      # gates held at VIN, past the 1 ns output delay of d_cosim
COMPLIANCE  = 0.2       # load current falls linearly to zero below this VREG
LEVEL_LOW   = 0.1       # logic levels as fractions of VIN
LEVEL_HIGH  = 0.9
TIMEOUT     = 600       # library build, seconds

DECK     = "cosim.sp"
SETTINGS = "settings.json"
WAVES    = "waves.txt"
VECTORS  = ("v(vreg)", "ivin", "v(out)", "units", "between")
NAMES    = ("vreg", "ivin", "out", "units", "between")
INPUTS   = [("clk", 0, 0), ("rst_n", 0, 0), ("cmp", 0, 0)]


class CosimError(RuntimeError):
    """A choice, library, deck or waveform that gives no co-simulation result."""


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------
SIZE  = "size"          # positive number, um
COUNT = "count"         # (COUNT, least value), an integer
TEXT  = "text"          # string of one character or more
BLEEDS = tuple(f"sky130_fd_pr__res_{kind}_po_{width}" for kind in ("xhigh", "high")
               for width in ("0p35", "0p69", "1p41", "2p85", "5p73"))

# Every key of a choice and its kind; a new key is added here only.
CHOICE = {
    "unit":     {"w": SIZE, "l": SIZE, "nf": (COUNT, 1)},
    "unit_cap": {"w": SIZE, "l": SIZE, "nf": (COUNT, 1)},
    "n":        (COUNT, 2),
    "direct":   {"count": (COUNT, 1), "w": SIZE, "l": SIZE, "nf": (COUNT, 1)},
    "bleed":    {"device": BLEEDS, "l": SIZE, "count": (COUNT, 0)},
    "decap":    {"mim_w": SIZE, "mim_l": SIZE, "mim_count": (COUNT, 0),
                 "mos_w": SIZE, "mos_l": SIZE, "mos_count": (COUNT, 0)},
}

# Keys that the study's choice file adds and the deck does not use; each may be absent.
RECORD = {"generated": TEXT, "tile_pitch": SIZE, "pitch": SIZE}


def check_choice(choice, schema=CHOICE, path="choice", optional=RECORD):
    """The choice itself when it holds every key of the schema with a valid
    value and no key outside the schema and optional; CosimError otherwise."""
    if isinstance(schema, dict):
        if not isinstance(choice, dict):
            raise CosimError(f"{path} must be a dictionary, not {choice!r}")
        missing = sorted(set(schema) - set(choice))
        extra = sorted(map(str, set(choice) - set(schema) - set(optional)))
        if missing or extra:
            faults = [f"misses {', '.join(missing)}"] if missing else []
            faults += [f"has unknown {', '.join(extra)}"] if extra else []
            raise CosimError(f"{path} {' and '.join(faults)}")
        for key, kind in [*schema.items(), *((key, optional[key]) for key in optional if key in choice)]:
            check_choice(choice[key], kind, f"{path}.{key}", {})
        return choice

    if schema == SIZE:
        if isinstance(choice, bool) or not isinstance(choice, (int, float)) \
                or not math.isfinite(choice) or choice <= 0:
            raise CosimError(f"{path} must be a positive size, not {choice!r}")
    elif schema == TEXT:
        if not isinstance(choice, str) or not choice:
            raise CosimError(f"{path} must be a string, not {choice!r}")
    elif isinstance(schema, tuple) and schema[0] == COUNT:
        if isinstance(choice, bool) or not isinstance(choice, int) or choice < schema[1]:
            raise CosimError(f"{path} must be an integer of {schema[1]} or more, not {choice!r}")
    elif choice not in schema:
        raise CosimError(f"{path} must be one of {', '.join(schema)}, not {choice!r}")
    return choice


# ------------------------------------------------------------------------------
# Schedules and timing
# ------------------------------------------------------------------------------
# Cycles of each schedule and its load steps as (cycle, A), as the loop model
# runs them; the first step holds from t = 0.
SCHEDULES = {name: (entry["cycles"], entry["load"]) for name, entry in loop.SCHEDULES.items()}

# Figures of each schedule and their window, from the end of one cycle to the end of another
FIGURES = {
    "reg":  {"settle_cycles": (0, 96), "error_mv": (64, 96), "ripple_mv": (64, 96)},
    "load": {"droop_mv": (48, 64), "undershoot_mv": (88, 104)},
    "idle": {"iq_ua": (64, 96), "error_mv": (64, 96)},
}


def period(fclk_mhz):
    if isinstance(fclk_mhz, bool) or not isinstance(fclk_mhz, (int, float)) or not fclk_mhz > 0:
        raise CosimError(f"clock frequency must be a positive number of MHz, not {fclk_mhz!r}")
    return 1e-6 / fclk_mhz


def release(phase, fclk_mhz):
    if isinstance(phase, bool) or not isinstance(phase, (int, float)) or not 0 <= phase < 1:
        raise CosimError(f"release phase must be in [0, 1), not {phase!r}")
    return (2 + phase) * period(fclk_mhz)


def stop_time(phase, fclk_mhz, cycles):
    return release(phase, fclk_mhz) + cycles * period(fclk_mhz)


def decision_times(phase, fclk_mhz, cycles):
    """Falling edge of each cycle's decision.

    The clock rises at k T and falls at k T + T / 2, and cycle k (from 1)
    starts (k - 1) T after the release at (2 + phase) T.  Decision k is made
    on the falling edge that lies in cycle k, its start included.  That edge
    registers the cmp decided on the rising edge half a period before it."""
    first = 1.5 if phase <= 0.5 else 2.5
    return [(cycle + first) * period(fclk_mhz) for cycle in range(1, cycles + 1)]


def load_points(schedule, phase, fclk_mhz):
    """PWL corners of the load current, each step a ramp that starts at its cycle's end."""
    steps = SCHEDULES[schedule][1]
    start = release(phase, fclk_mhz)
    points = [(0.0, steps[0][1])]
    for (_, before), (cycle, after) in zip(steps, steps[1:]):
        at = start + cycle * period(fclk_mhz)
        points += [(at, before), (at + LOAD_EDGE, after)]
    return points


def check_run(offset_mv, phase, schedule, fclk_mhz, cycles):
    if schedule not in SCHEDULES:
        raise CosimError(f"unknown schedule '{schedule}'; the schedules are {', '.join(SCHEDULES)}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise CosimError(f"cycles must be a positive integer, not {cycles!r}")
    if isinstance(offset_mv, bool) or not isinstance(offset_mv, (int, float)) or not math.isfinite(offset_mv):
        raise CosimError(f"offset must be a finite number of mV, not {offset_mv!r}")
    release(phase, fclk_mhz)
    if period(fclk_mhz) / 2 <= 2 * HOLD:
        raise CosimError(f"a {fclk_mhz:g} MHz clock leaves no room for the {HOLD * 1e9:g} ns gate hold")


# ------------------------------------------------------------------------------
# Controller library
# ------------------------------------------------------------------------------
PORT = re.compile(r"VL_DATA\((\w*),(\w+),(\d+),(\d+)\)")
OUTPUT = re.compile(r"(ctrl|dir_n)(?:_(\d+))?")


def library(n, d, folder=None):
    """The d_cosim library of ldo_ctrl for N and D, built with ngspice vlnggen
    unless its folder already holds one built from the same sources."""
    folder = pathlib.Path(folder or FOLDER / f"ctrl_n{n}_d{d}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    top = ctrl.wrapper(n, d, "tahlib/sizing/cosim.py")
    params = f"// Generated by tahlib/sizing/cosim.py, do not edit\n`define LDO_CTRL_N {n}\n`define LDO_CTRL_D {d}\n"
    sources = [str(folder / ctrl.WRAPPER), str(RTL)]
    target = folder / f"{pathlib.Path(ctrl.WRAPPER).stem}.so"

    # --x-initial-edge, as in the Makefile, gives the synchroniser's first
    # step from X to 0 the falling edge that clears ctrl in Icarus.
    command = ["ngspice", "vlnggen", "--", "--x-initial-edge", f"-I{folder}", f"-I{ROOT / 'rtl'}", *sources]
    stamp = hashlib.sha256("\n".join([RTL.read_text(), params, top, *command]).encode()).hexdigest()

    # Runs side by side may ask for the same library.
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if target.is_file() and (folder / "stamp").is_file() and (folder / "stamp").read_text() == stamp:
            return target

        for path in folder.iterdir():
            if path.is_dir():
                shutil.rmtree(path)
            elif path.name != "lock":
                path.unlink()
        (folder / "ldo_ctrl_params.vh").write_text(params)
        (folder / ctrl.WRAPPER).write_text(top)
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise CosimError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise CosimError(f"vlnggen built no library within {TIMEOUT} s") from None
        log = done.stdout + done.stderr
        (folder / "vlnggen.log").write_text(log)
        if done.returncode != 0 or not target.is_file():
            raise CosimError(f"vlnggen built no {target}: {' / '.join(log.strip().splitlines()[-3:])}")
        nodes(ports(target), n, d)
        (folder / "stamp").write_text(stamp)
        return target


def ports(target):
    """Inputs and outputs of a library as (name, msb, lsb), in the order of its headers."""
    target = pathlib.Path(target)
    found = {}
    for side in ["inputs", "outputs"]:
        path = target.with_name(f"{target.stem}_obj_dir") / f"{side}.h"
        try:
            found[side] = [(name, int(msb), int(lsb)) for _, name, msb, lsb in PORT.findall(path.read_text())]
        except OSError:
            raise CosimError(f"the library has no {path}") from None
    return found["inputs"], found["outputs"]


def nodes(found, n, d):
    """Gate node of each output bit, in the order of the d_cosim outputs
    (the headers' ports, most significant bit first)."""
    inputs, outputs = found
    if inputs != INPUTS:
        raise CosimError(f"the library's inputs are {inputs}, not clk, rst_n and cmp")
    names = []
    for port, msb, lsb in outputs:
        match = OUTPUT.fullmatch(port)
        if not match or lsb != 0:
            raise CosimError(f"the library has an unknown output {port}[{msb}:{lsb}]")
        first = ctrl.BYTE * int(match[2]) if match[2] else 0
        names += [f"{match[1]}{first + bit}" for bit in range(msb, -1, -1)]
    expected = [f"ctrl{bit}" for bit in range(n)] + [f"dir_n{bit}" for bit in range(d)]
    if sorted(names) != sorted(expected):
        raise CosimError(f"the library's outputs {outputs} are not ctrl[{n - 1}:0] and dir_n[{d - 1}:0]")
    return names


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def fingers(prefix, count, d, g, s, b, kind, w, l):
    return [f"X{prefix}{index + 1} {d} {g} {s} {b} {device(kind)} W={w:.9g} L={l:.9g}" for index in range(count)]


def netlist(choice):
    unit, cap, direct = choice["unit"], choice["unit_cap"], choice["direct"]
    lines = [".subckt array_unit CTRL VIN VREG VSS"]
    lines += fingers("P", unit["nf"], "VREG", "CTRL", "VIN", "VIN", "pfet", unit["w"], unit["l"])
    lines += fingers("C", cap["nf"], "VSS", "VREG", "VSS", "VSS", "nfet", cap["w"], cap["l"])
    lines += [".ends", "", ".subckt direct_switch GATE VIN VREG"]
    lines += fingers("P", direct["nf"], "VREG", "GATE", "VIN", "VIN", "pfet", direct["w"], direct["l"])
    lines += [".ends", ""]

    lines += [f"XU{bit} ctrl{bit} vin vreg 0 array_unit" for bit in range(choice["n"])]
    lines += [f"XD{bit} dir_n{bit} vin vreg direct_switch" for bit in range(direct["count"])]

    bleed = choice["bleed"]
    chain = ["vreg"] + [f"bleed{index}" for index in range(1, bleed["count"])] + ["0"]
    lines += [f"XR{index + 1} {chain[index]} {chain[index + 1]} 0 {bleed['device']} l={bleed['l']:.9g}"
              for index in range(bleed["count"])]

    decap = choice["decap"]
    lines += [f"XM{index + 1} vreg 0 {device('mim')} w={decap['mim_w']:.9g} l={decap['mim_l']:.9g}"
              for index in range(decap["mim_count"])]
    lines += fingers("MOS", decap["mos_count"], "0", "vreg", "0", "0", "nfet", decap["mos_w"], decap["mos_l"])
    return lines


def rule(title):
    return f"* {'-' * 78}\n* {title}\n* {'-' * 78}"


def wrap(first, names, last, width=8, follow=None):
    """Names in rows of width, the first row after first and the others on
    continuation lines, or on lines that begin with follow."""
    rows = [" ".join(names[index:index + width]) for index in range(0, len(names), width)]
    follow = follow or "+" + " " * (len(first) - 1)
    lines = [(follow if index else first) + row for index, row in enumerate(rows)]
    lines[-1] += last
    return lines


def deck(choice, condition, offset_mv, phase, schedule, fclk_mhz, cycles, target, found):
    """The deck for the library at target, whose ports (inputs, outputs) are found."""
    check_choice(choice)
    check_run(offset_mv, phase, schedule, fclk_mhz, cycles)
    analog = nodes(found, choice["n"], choice["direct"]["count"])
    digital = [f"d{name}" for name in analog]
    held = [f"h{name}" for name in analog]
    step = period(fclk_mhz)
    load = " ".join(f"{time:.9g} {current:.6g}" for time, current in load_points(schedule, phase, fclk_mhz))
    title = (f"cosim.sp : {schedule} at {condition.name}, offset {offset_mv:g} mV, phase {phase:g}, "
             f"{fclk_mhz:g} MHz, {cycles} cycles")
    vin = condition.vin

    text = [header(condition, title).rstrip("\n"),
            "* Generated by tahlib/sizing/cosim.py.",
            f".include {ROOT / 'netlists' / 'comparator.spice'}",
            "",
            f".param period = {step:.9g}",
            f".param edge   = {CLOCK_EDGE:g}",
            f".param hold   = {HOLD:g}",
            f".param vref   = {VREF:g}",
            f".param offset = {offset_mv * 1e-3:.9g}",
            f".param start  = {release(phase, fclk_mhz):.9g}",
            "",
            rule("Supplies, clock and reset"),
            "VVIN  vin    0    {vin}",
            "VREF  vref   0    {vref}",
            "VOFF  inn    vref {offset}",
            "VCLK  clk    0    pulse(0 {vin} {period - edge / 2} {edge} {edge} {period / 2 - edge} {period})",
            "VRST  rst_n  0    pwl(0 0 {start - edge / 2} 0 {start + edge / 2} {vin})",
            "VHOLD hold_n 0    pwl(0 0 {hold - edge / 2} 0 {hold + edge / 2} {vin})",
            "",
            rule("Comparator"),
            "XCMP clk vreg inn out vin 0 comparator",
            "",
            rule("Controller"),
            "* Outputs go in the order of the library's headers, most significant bit first.",
            *(["* The library's top is ldo_ctrl_cosim.v beside it, which splits ctrl into",
               f"* ports of at most {ctrl.BYTE} bits."] if pathlib.Path(target).stem == "ldo_ctrl_cosim" else []),
            "AINPUTS [clk rst_n out hold_n] [dclk drst_n dcmp dhold_n] logic_in",
            "ADUT [dclk drst_n dcmp]",
            *wrap("+    [", digital, "] ldo_ctrl"),
            "",
            "* d_cosim holds its outputs low until the library's first word arrives",
            "* one output delay (1 ns) after t = 0, and low gates turn the switches on.",
            "* Each gate is therefore driven through an inverting bridge from its",
            "* inverted bit ANDed with hold_n.  Digital nodes start low, so every gate",
            "* starts at VIN and stays there until hold_n rises at 2 ns, after the",
            "* reset has set ctrl to all ones.  From then on each gate follows its bit.",
            *[f"AH{name} [~d{name} dhold_n] h{name} gate_hold" for name in analog],
            *wrap("AGATES [", held, "]"),
            *wrap("+      [", analog, "] logic_out"),
            "",
            f".model ldo_ctrl  d_cosim     simulation=\"{target}\"",
            ".model logic_in  adc_bridge  in_low={vin / 2} in_high={vin / 2} rise_delay=1p fall_delay=1p",
            ".model gate_hold d_and       rise_delay=1p fall_delay=1p",
            f".model logic_out dac_bridge  out_low={{vin}} out_high=0 t_rise={GATE_EDGE:g} t_fall={GATE_EDGE:g}",
            "",
            rule("Array, bleed and decoupling"),
            *netlist(choice),
            "",
            rule("Load"),
            f"VLOAD il   0 pwl({load})",
            f"BLOAD vreg 0 i = v(il) * min(1, max(v(vreg), 0) / {COMPLIANCE:g})",
            "",
            rule("Initial state"),
            "* VREG starts at 0 V.  The comparator starts precharged with OUT high, so",
            "* the direct switches, like the units, stay off until its first decision",
            "* on the rising edge at T.",
            ".ic v(vreg)=0 v(vin)={vin} v(vref)={vref} v(inn)={vref + offset}",
            ".ic v(clk)=0 v(rst_n)=0 v(hold_n)=0",
            *wrap(".ic ", [f"v({name})={{vin}}" for name in analog], "", width=6, follow=".ic "),
            ".ic v(out)={vin} v(xcmp.xl)={vin} v(xcmp.xr)={vin} v(xcmp.da)={vin} v(xcmp.db)={vin}",
            ".ic v(xcmp.xlatch.q)={vin} v(xcmp.xlatch.qb)=0 v(xcmp.xlatch.outb)=0",
            ".ic v(xcmp.xlatch.sb)=0 v(xcmp.xlatch.sd)={vin} v(xcmp.xlatch.rb)=0 v(xcmp.xlatch.rd)={vin}",
            "",
            ".options noinit",
            "",
            rule("Run"),
            ".control",
            f"tran {step / 100:.9g} {stop_time(phase, fclk_mhz, cycles):.9g} 0 {step / 100:.9g} uic",
            "",
            "* units on, and gates caught between logic levels",
            "let ivin = -i(vvin)",
            "let units = 0 * time",
            "let between = 0 * time",
            *[line for bit in range(choice["n"]) for line in (
                f"let units = units + (v(ctrl{bit}) lt {vin / 2:.6g})",
                f"let between = between + ((v(ctrl{bit}) gt {LEVEL_LOW * vin:.6g}) "
                f"and (v(ctrl{bit}) lt {LEVEL_HIGH * vin:.6g}))")],
            "",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12",
            f"wrdata {WAVES} {' '.join(VECTORS)}",
            "let points = length(time)",
            "echo \"points = $&points\"",
            "rusage trantime",
            ".endc",
            "",
            ".end",
            ""]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_name(choice, condition, offset_mv, phase, schedule, fclk_mhz, cycles):
    digest = hashlib.sha256(json.dumps(choice, sort_keys=True).encode()).hexdigest()[:8]
    return f"{schedule}_{condition.name}_{offset_mv:g}mV_ph{phase:g}_{fclk_mhz:g}MHz_{cycles}c_{digest}"


def write_deck(choice, condition, offset_mv, phase, schedule, fclk_mhz, cycles, folder=None, target=None):
    """Write the deck and its settings into the run folder, after building the
    controller library unless target names one; returns the folder."""
    check_choice(choice)
    check_run(offset_mv, phase, schedule, fclk_mhz, cycles)
    if target is None:
        target = library(choice["n"], choice["direct"]["count"])
    target = pathlib.Path(target).resolve()
    found = ports(target)

    folder = pathlib.Path(folder or FOLDER / "runs" / run_name(choice, condition, offset_mv, phase, schedule,
                                                                   fclk_mhz, cycles))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / WAVES).unlink(missing_ok=True)
    (folder / DECK).write_text(deck(choice, condition, offset_mv, phase, schedule, fclk_mhz, cycles, target, found))
    settings = {"choice": choice, "condition": condition.as_dict(), "offset_mv": offset_mv, "phase": phase,
                "schedule": schedule, "fclk_mhz": fclk_mhz, "cycles": cycles, "library": str(target)}
    (folder / SETTINGS).write_text(json.dumps(settings, indent=1) + "\n")
    return folder


def run_deck(folder):
    """Run the deck of a run folder; returns its figures, decisions and times."""
    folder = pathlib.Path(folder)
    try:
        settings = json.loads((folder / SETTINGS).read_text())
        text = (folder / DECK).read_text()
        condition = Condition(**settings["condition"])
        schedule, phase, fclk_mhz, cycles = (settings[key] for key in ["schedule", "phase", "fclk_mhz", "cycles"])
        check_run(settings["offset_mv"], phase, schedule, fclk_mhz, cycles)
        n = check_choice(settings["choice"])["n"]
        target = pathlib.Path(settings["library"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CosimError(f"{folder} holds no readable deck and settings: {error}") from None
    if not target.is_file():
        raise CosimError(f"the controller library {target} is missing")

    (folder / WAVES).unlink(missing_ok=True)
    log, seconds = run(text, folder, DECK.removesuffix(".sp"))
    points, tran_seconds = check_log(log)
    waves = read_waves(folder / WAVES, stop_time(phase, fclk_mhz, cycles))
    if waves["time"].size != points:
        raise CosimError(f"{WAVES} holds {waves['time'].size} points, ngspice wrote {points}")

    found, omitted = schedule_figures(schedule, waves, phase, fclk_mhz, cycles)
    units, cmp = decisions(waves, condition.vin, phase, fclk_mhz, cycles)
    wrong = replay_mismatches(units, cmp, n)
    if wrong:
        raise CosimError("the word does not follow cmp: " + "; ".join(wrong))
    return {"figures": found, "omitted": omitted, "units": units, "cmp": cmp,
            "falling_edges": decision_times(phase, fclk_mhz, cycles),
            "seconds": seconds, "seconds_per_cycle": seconds / cycles,
            "tran_seconds": tran_seconds, "tran_seconds_per_cycle": tran_seconds / cycles,
            "settings": settings}


def simulate(choice, condition, offset_mv, phase, schedule, fclk_mhz, cycles=None, folder=None):
    if cycles is None and schedule in SCHEDULES:
        cycles = SCHEDULES[schedule][0]
    return run_deck(write_deck(choice, condition, offset_mv, phase, schedule, fclk_mhz, cycles, folder))


# ------------------------------------------------------------------------------
# Log and waveforms
# ------------------------------------------------------------------------------
COMPLAINT = re.compile(r"warning|cannot open|failed to load|not found", re.I)
TRAN_TIME = re.compile(r"^Transient analysis time\s*=\s*(\S+)\s*$", re.M)


def check_log(log):
    """Points written and transient seconds of a log that reports no failure."""
    for line in log.splitlines():
        if COMPLAINT.search(line) and not line.startswith("Circuit:"):
            raise CosimError(f"ngspice reports: {line.strip()}")
    points = parse(log, ["points"])["points"]
    times = TRAN_TIME.findall(log)
    if len(times) != 1:
        raise CosimError(f"the log gives the transient time {len(times)} times")
    try:
        return int(points), float(times[0])
    except ValueError:
        raise CosimError(f"transient time {times[0]!r} is not a number") from None


def read_waves(path, stop):
    """Columns of the wrdata file by name; the file must reach the stop time."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CosimError(f"{path} cannot be read: {error}") from None
    if not lines or lines[0].split() != ["time", *VECTORS]:
        raise CosimError(f"{path} does not begin with the names time {' '.join(VECTORS)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(VECTORS) + 1:
            raise CosimError(f"{path}:{number}: {len(fields)} fields, not {len(VECTORS) + 1}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CosimError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if len(rows) < 2:
        raise CosimError(f"{path} holds {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CosimError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise CosimError(f"{path}: time runs backwards")
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise CosimError(f"{path} ends at {time[-1]:.6g} s, not at the stop time {stop:.6g} s")
    return {"time": time} | {name: data[:, index + 1] for index, name in enumerate(NAMES)}


# ------------------------------------------------------------------------------
# Figures and decisions
# ------------------------------------------------------------------------------
def schedule_figures(schedule, waves, phase, fclk_mhz, cycles):
    """The schedule's figures whose windows the run holds, and the reason for each other one."""
    time, vreg = waves["time"], waves["vreg"]
    figures.floor_check(time, vreg)
    start, step = release(phase, fclk_mhz), period(fclk_mhz)
    compute = {
        "settle_cycles": lambda first, last: figures.settle_cycles(
            figures.cycle_means(time, vreg, start, step, last), VREF),
        "error_mv":      lambda first, last: figures.error_mv(time, vreg, start, step, VREF, first, last),
        "ripple_mv":     lambda first, last: figures.ripple_mv(time, vreg, start, step, first, last),
        "droop_mv":      lambda first, last: figures.droop_mv(time, vreg, start, step, VREF, first, last),
        "undershoot_mv": lambda first, last: figures.undershoot_mv(time, vreg, start, step, VREF, first, last),
        "iq_ua":         lambda first, last: figures.current_ua(time, waves["ivin"], start, step, first, last),
    }
    found, omitted = {}, {}
    for name, (first, last) in FIGURES[schedule].items():
        if last > cycles:
            omitted[name] = f"needs cycles {first + 1} to {last}, the run has {cycles}"
        else:
            found[name] = compute[name](first, last)
    return found, omitted


def decisions(waves, vin, phase, fclk_mhz, cycles):
    """Units on and cmp of each cycle's decision, both read a quarter period
    before its falling edge."""
    time = waves["time"]
    units, cmp = [], []
    for cycle, edge in enumerate(decision_times(phase, fclk_mhz, cycles), start=1):
        at = edge - period(fclk_mhz) / 4
        between = float(np.interp(at, time, waves["between"]))
        count = float(np.interp(at, time, waves["units"]))
        if between != 0 or abs(count - round(count)) > 1e-9:
            raise CosimError(f"cycle {cycle}: ctrl is between logic levels at {at * 1e9:.2f} ns")
        level = float(np.interp(at, time, waves["out"])) / vin
        if LEVEL_LOW < level < LEVEL_HIGH:
            raise CosimError(f"cycle {cycle}: cmp is at {level:.2f} VIN at {at * 1e9:.2f} ns")
        units.append(int(round(count)))
        cmp.append(int(level >= LEVEL_HIGH))
    return units, cmp


def replay(cmp, n, moving=3):
    """Units on before each decision of a thermometer word that leaves reset
    at decision moving, the third falling edge after the release."""
    units = [0]
    for cycle, high in enumerate(cmp[:-1], start=1):
        if cycle < moving:
            units.append(0)
        else:
            units.append(max(units[-1] - 1, 0) if high else min(units[-1] + 1, n))
    return units


def replay_mismatches(units, cmp, n, shown=3):
    if len(units) != len(cmp):
        return [f"{len(units)} units for {len(cmp)} decisions"]
    return [f"cycle {cycle}: {value} units on, {expected} expected"
            for cycle, (value, expected) in enumerate(zip(units, replay(cmp, n)), start=1)
            if value != expected][:shown]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m tahlib.sizing.cosim",
                                     description="Regulator loop at transistor level with ldo_ctrl in d_cosim.")
    parser.add_argument("--choice", required=True, type=pathlib.Path, help="JSON file of the array choice")
    parser.add_argument("--process", required=True)
    parser.add_argument("--temp", required=True, type=float)
    parser.add_argument("--vin", required=True, type=float)
    parser.add_argument("--passives", default="nom")
    parser.add_argument("--offset", default=0.0, type=float, help="comparator offset, mV")
    parser.add_argument("--phase", default=0.25, type=float, help="release phase within the clock period")
    parser.add_argument("--schedule", required=True, choices=sorted(SCHEDULES))
    parser.add_argument("--fclk", default=10.0, type=float, help="clock frequency, MHz")
    parser.add_argument("--cycles", type=int, help="cycles after the release, by default the schedule's")
    parser.add_argument("--out", required=True, type=pathlib.Path, help="folder for the JSON result")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    cycles = options.cycles if options.cycles is not None else SCHEDULES[options.schedule][0]
    try:
        choice = check_choice(json.loads(options.choice.read_text()))
        condition = Condition(options.process, options.temp, options.vin, options.passives)
        result = simulate(choice, condition, options.offset, options.phase, options.schedule, options.fclk, cycles)
        name = run_name(choice, condition, options.offset, options.phase, options.schedule, options.fclk, cycles)
        path = options.out / f"{name}.json"
        options.out.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(result, indent=1) + "\n")
    except (OSError, ValueError, CosimError, SpiceError, figures.FigureError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1

    for name, value in result["figures"].items():
        print(f"{name} = {'none' if value is None else f'{value:.6g}'}")
    for name, reason in result["omitted"].items():
        print(f"# {name} omitted: {reason}")
    for name in ["seconds", "seconds_per_cycle", "tran_seconds_per_cycle"]:
        print(f"{name} = {result[name]:.4g}")
    print(f"# written to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
