# ==============================================================================
# spice.py : kit models, conditions and batch ngspice runs of the study
# ==============================================================================
import os
import pathlib
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass

from tahlib.tech import DEVICES

PROCESSES = ("tt", "ss", "ff")
PASSIVES = ("nom", "low", "high", "res_low_cap_high", "res_high_cap_low")
TIMEOUT = 1800          # one run, seconds; a run that takes longer fails


class SpiceError(RuntimeError):
    """An ngspice run that failed or printed what cannot be read."""


@dataclass(frozen=True)
class Condition:
    """Process, temperature, VIN and passive corner of one simulation."""

    process: str
    temp: float
    vin: float
    passives: str = "nom"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"unknown process '{self.process}'")
        if self.passives not in PASSIVES:
            raise ValueError(f"unknown passive corner '{self.passives}'")
        if not 1.0 <= self.vin <= 2.0 or not -60 <= self.temp <= 150:
            raise ValueError(f"condition out of range: {self}")

    @property
    def name(self):
        temp = f"n{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.process}_{temp}C_{self.vin:.2f}V_{self.passives}"

    def as_dict(self):
        return asdict(self)


# ------------------------------------------------------------------------------
# Models
# ------------------------------------------------------------------------------
def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = pathlib.Path(root, "sky130A", "libs.tech", "combined")
    if not (folder / "sky130.lib.spice").is_file():
        raise SpiceError(f"{folder} holds no sky130.lib.spice")
    return folder


def passive_corners(passives):
    """(res, cap) corners of a passive name."""
    if passives in ("nom", "low", "high"):
        return passives, passives
    parts = passives.split("_")
    return parts[1], parts[3]


def rescap(res, cap):
    if res == "nom":
        return "res_typical__cap_typical"
    return f"res_{res}__cap_{cap}"


def model_lines(condition):
    """The kit's transistor corner with the passive corner put in its place.

    The kit pairs its passive corners with typical transistors only, so the
    parameter files are loaded one by one here."""
    folder = kit_folder()
    res, cap = passive_corners(condition.passives)
    files = [f"continuous/parameters_fet_{condition.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{condition.process}.spice",
             f"corners/{condition.process}/specialized_cells.spice",
             f"rescap/{rescap(res, cap)}.spice",
             f"rescap/{rescap(res, cap)}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = folder / name
        if not path.is_file():
            raise SpiceError(f"the kit has no {path}")
        lines.append(f".include {path}")
    return lines


def header(condition, title):
    return "\n".join([f"* {title}", *model_lines(condition), f".temp {condition.temp:g}",
                      f".param vin={condition.vin:g}", ".option method=gear reltol=1e-4", ""])


def device(kind):
    return DEVICES[kind]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(^|\W)(error|fatal|aborted|singular|timestep too small)(\W|$)", re.I)


def parse(text, names):
    """The named figures of an ngspice log, each printed exactly once as 'name = number'."""
    found = {}
    for line in text.splitlines():
        if FAILURE.search(line) and not line.startswith("Circuit:"):
            raise SpiceError(f"ngspice reports: {line.strip()}")
        match = VALUE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise SpiceError(f"{match[1]} printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise SpiceError(f"{match[1]} = {match[2]} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if value != value or abs(value) == float("inf")]
    if bad:
        raise SpiceError(f"{', '.join(bad)} is not finite")
    return found


def run(deck, folder, name="run", timeout=TIMEOUT):
    """Run one deck in its own folder on one thread; returns its log and seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: no result within {timeout} s") from None
    seconds = time.monotonic() - start
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited {done.returncode}: {log.strip().splitlines()[-1:] }")
    return log, seconds


def run_all(jobs, workers=None):
    """Run (deck, folder) pairs side by side; every failure is raised."""
    workers = workers or int(os.environ.get("SIZING_WORKERS", os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
