# ==============================================================================
# characterise.py : regulator characterisation tables
# ==============================================================================
"""Write the datasheet tables of the regulator's characterisation runs from the
spec/values.csv of each signoff sim run: every figure at each corner and VIN
end, or the mismatch samples of a run that took them."""
import argparse
import dataclasses
import math
import pathlib
import re
import shlex
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "ldo"))
sys.path.insert(0, str(ROOT / "doc"))

import post  # noqa: E402
import tables  # noqa: E402
from tables import TableError  # noqa: E402
from tahlib import revision  # noqa: E402

CONDITION = re.compile(r"(\w+)=(\S+)")


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
class CommandParser(argparse.ArgumentParser):
    def error(self, message):
        raise TableError(f"{self.prog}: {message}")


@dataclasses.dataclass
class Run:
    command: str
    config: str
    bench: str
    folder: pathlib.Path
    corners: list
    clock: str
    vins: list
    samples: int


def parse(command, root=ROOT):
    """The run that a signoff sim command made, as far as its tables need it."""
    words = shlex.split(command)
    if len(words) < 2 or words[1] != "sim":
        raise TableError(f"'{command}' is not a signoff sim command")
    parser = CommandParser(prog=f"'{command}'", add_help=False)
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("-j", type=int)
    parser.add_argument("-D", action="append", default=[])
    parser.add_argument("--out")
    parser.add_argument("--corner")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--at", action="append", default=[])
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--schematic", action="store_true")
    args = parser.parse_args(words[2:])

    at = {}
    for setting in args.at:
        name, _, values = setting.partition("=")
        at[name] = [value for value in values.split(",") if value]
    for wrong, words in (
        (len(args.benches) != 1, "runs more than one bench"),
        (args.benches[0] not in post.CYCLES, f"runs no bench of the regulator ({', '.join(post.CYCLES)})"),
        (args.schematic, "runs the schematic, and the tables are of the extracted block"),
        (not args.out, "names no --out folder"),
        (not args.corner, "names no corners"),
        (len(at.get("fclk_mhz", [])) != 1, "sets no single clock with --at fclk_mhz="),
        (not at.get("vdd"), "sets no VIN with --at vdd="),
    ):
        if wrong:
            raise TableError(f"'{command}' {words}")
    return Run(command, args.config, args.benches[0], pathlib.Path(root) / args.out, args.corner.split(","),
               at["fclk_mhz"][0], [tables.number(vin, f"'{command}'") for vin in at["vdd"]], args.samples)


def label(clock):
    """10.0 as 10mhz, 0.1 as 100khz, for file names."""
    mhz = tables.number(clock, "the clock")
    return f"{mhz:g}mhz" if mhz >= 1 else f"{mhz * 1000:g}khz"


# ------------------------------------------------------------------------------
# Configuration and values
# ------------------------------------------------------------------------------
def spec_rows(config, root=ROOT):
    """[[spec]] rows of a configuration and the files it includes, by name."""
    found, pending, seen = {}, [config], set()
    while pending:
        path = pathlib.Path(root) / pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            settings = tomllib.loads(path.read_text())
        except OSError as error:
            raise TableError(f"{path}: {error.strerror}") from None
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: not TOML ({error})") from None
        include = settings.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for entry in settings.get("spec", []):
            found[entry["name"]] = entry
    return found


@dataclasses.dataclass
class Value:
    row: str
    quantity: str
    corner: str
    vin: float
    sample: int
    number: float


def conditions(point, what):
    """The conditions and sample number of a point such as 'fclk_mhz=10.0 vdd=1.62 sample 3'."""
    words, found, sample = point.split(), {}, None
    while words:
        word = words.pop(0)
        match = CONDITION.fullmatch(word)
        if match:
            found[match[1]] = tables.number(match[2], what)
        elif word == "sample" and words and words[0].isdigit():
            sample = int(words.pop(0))
        else:
            raise TableError(f"{what}: cannot read '{word}' in the point '{point}'")
    return found, sample


def read(run, root=ROOT):
    """Every value of the run's bench, checked against the command that made it."""
    rows = spec_rows(run.config, root)
    path = run.folder / "spec" / "values.csv"
    found = []
    for row, corner, point, number, _ in tables.read_values(path):
        what = f"{path}: {row} at {corner} {point}"
        if row not in rows:
            raise TableError(f"{what}: {run.config} has no row {row}")
        bench, _, quantity = rows[row].get("figure", "").partition(".")
        if bench != run.bench:
            raise TableError(f"{what}: the row is of bench {bench}, not {run.bench}")
        given, sample = conditions(point, what)
        if corner not in run.corners:
            raise TableError(f"{what}: the command ran no corner {corner}")
        if not math.isclose(given.get("fclk_mhz", math.nan), float(run.clock)):
            raise TableError(f"{what}: the command ran the clock at {run.clock} MHz")
        vin = given.get("vdd", math.nan)
        if not any(math.isclose(vin, one) for one in run.vins):
            raise TableError(f"{what}: the command ran no VIN of {vin} V")
        found.append(Value(row, quantity, corner, vin, sample, number))
    return rows, found


def nominal(run, rows, values, path):
    """{(quantity, corner, VIN): value} of the rows without samples, each at every corner and VIN end."""
    quantities = list(dict.fromkeys(entry["figure"].partition(".")[2] for entry in rows.values()
                                    if entry.get("figure", "").startswith(run.bench + ".") and not entry.get("samples")))
    cells = {}
    for value in values:
        if value.sample is not None:
            continue
        key = (value.quantity, value.corner, value.vin)
        if key in cells and cells[key][1] != value.number:
            raise TableError(f"{path}: the rows {cells[key][0]} and {value.row} give {value.quantity} at "
                             f"{value.corner} VIN {value.vin:g} V as {cells[key][1]} and {value.number}")
        cells[key] = (value.row, value.number)
    for quantity in quantities:
        for corner in run.corners:
            for vin in run.vins:
                if (quantity, corner, vin) not in cells:
                    raise TableError(f"{path}: no {quantity} at {corner} VIN {vin:g} V")
    return quantities, {key: number for key, (_, number) in cells.items()}


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def shown(bench, quantity, number):
    if quantity == "settle_cycles":
        return "never" if number > post.CYCLES[bench] else f"{number:.0f}"
    return f"{number:.2f}"


def figure_table(run, root=ROOT):
    """One line a corner and VIN end, one column a figure."""
    rows, values = read(run, root)
    quantities, cells = nominal(run, rows, values, run.folder / "spec" / "values.csv")
    lines = [[corner, f"{vin:.2f}"] + [shown(run.bench, quantity, cells[(quantity, corner, vin)]) for quantity in quantities]
             for corner in run.corners for vin in run.vins]
    return tables.grid(["Corner", "VIN (V)"] + quantities, lines)


def margin(entry, number):
    """Distance inside the row's nearer limit, negative outside it."""
    ends = [number - entry["min"]] * ("min" in entry) + [entry["max"] - number] * ("max" in entry)
    if not ends:
        raise TableError(f"the row {entry['name']} has no limit")
    return min(ends)


def worst(entry, samples):
    """(sample, value) with the least margin; the lower sample where two are alike."""
    return min(sorted(samples.items()), key=lambda item: margin(entry, item[1]))


def mismatch_table(run, root=ROOT):
    """One line a sampled row, corner and VIN end, naming the worst sample."""
    rows, values = read(run, root)
    path = run.folder / "spec" / "values.csv"
    _, cells = nominal(run, rows, values, path)
    sampled = [entry for entry in rows.values() if entry.get("samples") and entry.get("figure", "").startswith(run.bench + ".")]
    if not sampled:
        raise TableError(f"{run.config} has no row of bench {run.bench} with samples")

    blocks = []
    for entry in sampled:
        quantity, unit = entry["figure"].partition(".")[2], entry.get("unit", "")
        lines = []
        for corner in run.corners:
            for vin in run.vins:
                samples = {}
                for value in values:
                    if (value.row, value.corner, value.vin) == (entry["name"], corner, vin) and value.sample is not None:
                        if value.sample in samples:
                            raise TableError(f"{path}: sample {value.sample} of {entry['name']} at {corner} VIN {vin:g} V twice")
                        samples[value.sample] = value.number
                if sorted(samples) != list(range(1, run.samples + 1)):
                    raise TableError(f"{path}: {entry['name']} at {corner} VIN {vin:g} V has samples "
                                     f"{', '.join(map(str, sorted(samples))) or 'none'}, not 1 to {run.samples}")
                numbers = list(samples.values())
                sample, value = worst(entry, samples)
                distance = margin(entry, value)
                base = cells.get((quantity, corner, vin))
                lines.append([corner, f"{vin:.2f}", "" if base is None else f"{base:.2f}",
                              f"{statistics.fmean(numbers):.2f}", f"{statistics.stdev(numbers):.2f}",
                              f"{min(numbers):.2f}", f"{max(numbers):.2f}", f"{value:.2f}", str(sample),
                              f"{distance:.2f}", "met" if distance >= 0 else "missed"])
        header = ["Corner", "VIN (V)"] + [f"{name} ({unit})" for name in ("Nominal", "Mean", "Sigma", "Least", "Greatest", "Worst")]
        blocks.append(tables.grid(header + ["Sample", f"Margin ({unit})", "Result"], lines))
    return "\n\n".join(blocks)


def banner(run, commit):
    again = "make characterise-mc" if run.samples else f"make characterise CLOCKS={run.clock}"
    return f".. Generated by doc/characterise.py from the run of '{run.command}' at commit {commit}; run '{again}' to write it again.\n\n"


def write(command, out, commit, root=ROOT):
    run = parse(command, root)
    stem = pathlib.Path(run.config).stem
    if run.samples:
        text, name = mismatch_table(run, root), f"{stem}_characterise_{run.bench}_{label(run.clock)}_mc.rst"
    else:
        text, name = figure_table(run, root), f"{stem}_characterise_{run.bench}_{label(run.clock)}.rst"
    path = pathlib.Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(banner(run, commit) + text + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("commands", nargs="+", help="each run's signoff sim command, one argument each")
    parser.add_argument("--out", default="doc/tables")
    args = parser.parse_args(argv)

    # The commit is named once, before the first table makes the tree dirty.
    try:
        named = revision.describe()
    except revision.RevisionError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    failed = 0
    for command in args.commands:
        try:
            print(f"wrote {write(command, args.out, named)}")
        except TableError as error:
            print(f"characterise: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
