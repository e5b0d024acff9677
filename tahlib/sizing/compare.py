# ==============================================================================
# compare.py : loop model against the transistor-level d_cosim run
# ==============================================================================
import argparse
import json
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from tahlib.sizing import cosim, figures, grid, loop, spice, study

COMMAND = "python -m tahlib.sizing.compare"
STARTUP_CYCLES = 12     # decisions of the start-up ramp that must match exactly

# allowed difference: absolute plus a share of the model's figure
TOLERANCE = {
    "settle_cycles": (4.0, 0.25),
    "error_mv":      (10.0, 0.0),
    "ripple_mv":     (0.0, 0.30),
}


class CompareError(ValueError):
    """Two runs that cannot be set side by side."""


def passives_of(res, cap):
    return res if res == cap else f"res_{res}_cap_{cap}"


def agree(model, transistor, tolerance=TOLERANCE):
    """Per figure: both values, the allowed difference and whether they agree."""
    rows = {}
    for name, (absolute, share) in tolerance.items():
        if name not in model or name not in transistor:
            raise CompareError(f"{name} is missing from a run")
        first, second = model[name], transistor[name]
        if first is None or second is None:
            rows[name] = {"model": first, "transistor": second, "allowed": None, "agree": first is second}
            continue
        allowed = absolute + share * abs(first)
        rows[name] = {"model": first, "transistor": second, "allowed": allowed,
                      "agree": abs(second - first) <= allowed}
    return rows


def model_units(words, phase, count):
    """The model's units on before the falling edge of each cycle after the release."""
    first = 1 if phase <= 0.5 else 2
    if len(words) < first + count:
        raise CompareError(f"the model holds {len(words)} falling edges, {first + count} are needed")
    return [int(value) for value in words[first:first + count]]


def startup_mismatches(model, transistor, count=STARTUP_CYCLES):
    if len(model) < count or len(transistor) < count:
        raise CompareError(f"a start-up shorter than {count} decisions")
    return [f"cycle {cycle}: model {first}, transistor level {second}"
            for cycle, (first, second) in enumerate(zip(model[:count], transistor[:count]), start=1)
            if first != second]


def model_point(design, case, offset_mv, phase, schedule="reg", fclk_mhz=10.0):
    points, _, _ = grid.points(design, [case], study.TABLES, [offset_mv], [phase])
    result = loop.run(points, design["n"], schedule, fclk_mhz)
    return loop.figures_of(result, 0, schedule), result["words"][:, 0]


def compare(design, case, offset_mv, phase, fclk_mhz=10.0):
    condition, res, cap = case
    model, words = model_point(design, case, offset_mv, phase, "reg", fclk_mhz)
    transistor_condition = spice.Condition(condition.process, condition.temp, condition.vin, passives_of(res, cap))
    found = cosim.simulate(design, transistor_condition, offset_mv, phase, "reg", fclk_mhz)
    rows = agree(model, found["figures"])
    start_model = model_units(words, phase, STARTUP_CYCLES)
    start_transistor = found["units"][:STARTUP_CYCLES]
    mismatches = startup_mismatches(start_model, start_transistor)
    return {"case": grid.case_name(case), "offset_mv": offset_mv, "phase": phase, "fclk_mhz": fclk_mhz,
            "figures": rows, "startup": {"model": start_model, "transistor": start_transistor,
                                         "mismatches": mismatches},
            "agree": all(row["agree"] for row in rows.values()) and not mismatches,
            "seconds_per_cycle": found["seconds_per_cycle"]}


# One regulator cycle's cost on d_cosim at each clock, at tt and 1.8 V from reset
COST_CYCLES = {10.0: 24, 1.0: 24, 0.1: 24}


def costs(design, workers=1, cycles=COST_CYCLES):
    """Seconds a cycle of the reg schedule at each clock, one ngspice thread a run."""
    condition = spice.Condition("tt", 27, 1.8)
    jobs = [(clock, count) for clock, count in cycles.items()]

    def one(job):
        clock, count = job
        found = cosim.simulate(design, condition, 0.0, 0.25, "reg", clock, count,
                               folder=study.WORK / "cosim" / f"cost_{clock:g}mhz")
        return f"{clock:g}", {"cycles": count, "seconds": round(found["seconds"], 2),
                              "seconds_per_cycle": round(found["seconds_per_cycle"], 4),
                              "tran_seconds_per_cycle": round(found["tran_seconds_per_cycle"], 4)}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


def worst_case(results, row="error"):
    """The grid point of the chosen design's worst figure of a row."""
    point = results["chosen"]["verdict"][row]["point"]
    for case in grid.cases():
        if grid.case_name(case) == point["case"]:
            return case, point["offset_mv"], point["phase"]
    raise CompareError(f"no case of the grid is named {point['case']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--results", type=pathlib.Path, default=study.WORK / "study.json")
    parser.add_argument("--choice", type=pathlib.Path, default=study.ROOT / "tahlib" / "sizing" / "choice.json")
    parser.add_argument("--row", default="error", help="the row whose worst grid point is run")
    parser.add_argument("--costs", action="store_true",
                        help="measure a cycle's cost at 10 MHz, 1 MHz and 100 kHz instead")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        results = json.loads(args.results.read_text())
        choice = cosim.check_choice(json.loads(args.choice.read_text()))
        design = {key: choice[key] for key in cosim.CHOICE}
        if args.costs:
            results["costs"] = costs(design, args.workers)
            args.results.write_text(json.dumps(results, indent=1) + "\n")
            for clock, entry in results["costs"].items():
                print(f"{clock} MHz: {entry['seconds_per_cycle']} s a cycle over {entry['cycles']} cycles")
            return 0
        case, offset, phase = worst_case(results, args.row)
        found = compare(design, case, offset, phase)
        results.setdefault("compare", {})[args.row] = found
        args.results.write_text(json.dumps(results, indent=1) + "\n")
    except (OSError, ValueError, CompareError, cosim.CosimError, spice.SpiceError, figures.FigureError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for name, row in found["figures"].items():
        print(f"{name}: model {row['model']}, transistor level {row['transistor']}, allowed {row['allowed']}, "
              f"{'agree' if row['agree'] else 'DISAGREE'}")
    for line in found["startup"]["mismatches"]:
        print(f"start-up {line}")
    return 0 if found["agree"] else 1


if __name__ == "__main__":
    sys.exit(main())
