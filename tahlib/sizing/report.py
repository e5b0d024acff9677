# ==============================================================================
# report.py : sizing datasheet tables from the study's results
# ==============================================================================
import argparse
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RESULTS = ROOT / "build" / "sizing" / "study.json"
MODEL = ROOT / "tahlib" / "sizing" / "model.json"
FOLDER = ROOT / "doc" / "tables"
COMMAND = "python -m tahlib.sizing.report"
LIMITS = {"startup": "<= 48 cycles", "startup_no_load": "<= 48 cycles", "error": "+/-30 mV", "imax": "<= 40 mV", "idle_error": "-40 to +150 mV",
          "iq": "<= 52 uA"}
FIGURES = {"startup": "settle_cycles", "startup_no_load": "idle settle_cycles", "error": "error_mv", "imax": "droop_1ma_mv at 1.62 V",
           "idle_error": "idle error_mv", "iq": "iq_ua"}

# A word that ends in one or two underscores before a space or punctuation is a
# reference in reStructuredText (ss_-40C names a target ss), so such words are
# written as literals.
REFERENCE = re.compile(r"\w__?(?=$|[\s\-.,:;!?\\/'\")\]}>])")


class ReportError(ValueError):
    """Results that cannot fill a table."""


def literal(text):
    return f"``{text}``"


def plain(cell):
    """Cell text in which no word reads as a reference."""
    words = []
    for word in str(cell).split(" "):
        core = word.rstrip(",;")
        if not core.startswith("``") and REFERENCE.search(core):
            word = literal(core) + word[len(core):]
        words.append(word)
    return " ".join(words)


def table(header, rows):
    """A reStructuredText simple table."""
    cells = [[plain(cell) for cell in header]] + [[plain(cell) for cell in row] for row in rows]
    if any(len(row) != len(header) for row in cells):
        raise ReportError("a row has the wrong number of cells")
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(cells[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule]) + "\n"


def value(entry):
    found = entry["value"]
    if found is None:
        return "never"
    return f"{found:.1f}" if isinstance(found, float) else str(found)


def point(entry):
    where = entry["point"]
    return f"{literal(where['case'])}, {where['offset_mv']:+g} mV, phase {where['phase']:g}"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def units_table(results):
    rows = [[unit, entry["n"], literal(entry["corner"]), f"{1e3 * entry['current']:.3f}"]
            for unit, entry in results["units"].items()]
    return table(["Unit W/L (um)", "N", "Worst corner", "Model current (mA)"], rows)


def fresh_table(results):
    rows = [[literal(corner), f"{1e3 * entry['model']:.4f}", f"{1e3 * entry['fresh']:.4f}",
             f"{100 * entry['difference']:+.4f}"] for corner, entry in results["fresh"].items()]
    return table(["Corner", "Model (mA)", "Fresh run (mA)", "Difference (%)"], rows)


def chosen_table(results):
    verdict = results["chosen"]["verdict"]
    rows = [[name, FIGURES[name], LIMITS[name], value(entry), f"{entry['margin']:.1f}", point(entry)]
            for name, entry in verdict.items()]
    rows.append(["ripple", "ripple_mv", "reported", f"{results['chosen']['ripple']['value']:.1f}", "",
                 point(results["chosen"]["ripple"])])
    rows.append(["undershoot", "undershoot_mv", "reported", f"{results['chosen']['undershoot']['value']:.1f}", "",
                 point(results["chosen"]["undershoot"])])
    return table(["Row", "Figure", "Accept", "Worst", "Margin", "Worst point"], rows)


def ranked_table(results, count=12):
    rows = []
    for entry in results["ranked"][:count]:
        verdict = entry["verdict"]
        rows.append([entry["label"], "yes" if entry["accepted"] else "no", f"{entry['direct_share']:.2f}",
                     value(verdict["startup"]), value(verdict["error"]), value(verdict["imax"]),
                     value(verdict["idle_error"]), value(verdict["iq"]), f"{entry['ripple']['value']:.0f}"])
    return table(["Candidate", "Accepted", "D s", "Settle", "Error (mV)", "Droop (mV)", "Idle error (mV)",
                  "iq (uA)", "Ripple (mV)"], rows)


def slow_table(results):
    rows = []
    for name in ("chosen", "rival"):
        entry = results["slow"][name]
        for clock in ("1", "0.1"):
            verdict = entry[clock]["verdict"]
            rows.append([entry["label"], {"1": "1 MHz", "0.1": "100 kHz"}[clock], value(verdict["startup"]),
                         value(verdict["error"]), value(verdict["imax"]), value(verdict["idle_error"]),
                         value(verdict["iq"]), f"{entry[clock]['ripple']['value']:.0f}"])
    return table(["Design", "Clock", "Settle", "Error (mV)", "Droop (mV)", "Idle error (mV)", "iq (uA)",
                  "Ripple (mV)"], rows)


def sweep_table(model, vref="1.2"):
    """Model current against N at one VREF, by corner, with the swept points."""
    corners = list(model["corners"])
    sizes = sorted({int(size) for corner in corners for size in model["corners"][corner][vref]["points"]})
    rows = []
    for size in sizes:
        row = [size]
        for corner in corners:
            points = model["corners"][corner][vref]["points"]
            if str(size) not in points:
                raise ReportError(f"corner {corner} has no point at N = {size}")
            row.append(f"{1e3 * points[str(size)]:.3f}")
        rows.append(row)
    return table(["N", *[f"{literal(corner)} (mA)" for corner in corners]], rows)


def fit_table(model):
    rows = []
    for corner, by_vref in model["corners"].items():
        for vref, fit in by_vref.items():
            a2, a1, a0 = fit["coefficients"]
            rows.append([literal(corner), vref, f"{1e6 * a2:+.4f}", f"{1e6 * a1:+.3f}", f"{1e6 * a0:+.2f}",
                         f"{100 * fit['residual']:.2f}"])
    return table(["Corner", "VREF (V)", "a2 (uA)", "a1 (uA)", "a0 (uA)", "Largest residual (%)"], rows)


def hand_table(results):
    entry = results["hand"]
    card = entry["card"]
    rows = [["hand calculation (uA)", f"{1e6 * entry['hand']:.2f}"], ["ngspice (uA)", f"{1e6 * entry['simulated']:.2f}"],
            ["ratio", f"{entry['ratio']:.3f}"]]
    rows += [[f"card {name}", f"{value:.6g}"] for name, value in card.items()]
    return table(["Item", "Value"], rows)


def area_table(results):
    entry = results["chosen"]["area"]
    rows = [[name, f"{value:.0f}"] for name, value in entry["parts"].items()]
    rows += [["total", f"{entry['total']:.0f}"], ["margin to 30000", f"{entry['margin']:.0f}"]]
    return table(["Part", "Area (um2)"], rows)


def confirmed_table(results):
    entry = results["confirmed"]
    rows = [[name, FIGURES[name], LIMITS[name], value(row), f"{row['margin']:.1f}", point(row)]
            for name, row in entry["verdict"].items()]
    rows.append(["ripple", "ripple_mv", "reported", f"{entry['ripple']['value']:.1f}", "", point(entry["ripple"])])
    rows.append(["undershoot", "undershoot_mv", "reported", f"{entry['undershoot']['value']:.1f}", "",
                 point(entry["undershoot"])])
    return table(["Row", "Figure", "Accept", "Worst", "Margin", "Worst point"], rows)


def iq_table(results):
    parts = results["confirmed"]["iq_parts"]
    names = {"drawn_ua": "array and bleed (VIN current of the array)", "gate_ua": "switch gates that toggle",
             "controller_ua": "controller", "comparator_ua": "comparator", "iq_ua": "iq"}
    return table(["Part", "Current (uA)"], [[names[name], f"{parts[name]:.2f}"] for name in names])


def supply_table(results):
    """Controller and comparator VIN current by condition, as the supply runs measured them."""
    data = results["supply"]
    keys = ["controller_ua_10mhz", "controller_ua_1mhz", "comparator_ua_10mhz", "comparator_ua_1mhz"]
    rows = [[literal(name), *[f"{entry[key]:.2f}" for key in keys], f"{max(entry['seconds'].values()):.0f}"]
            for name, entry in data["conditions"].items()]
    return table(["Condition", "Controller 10 MHz (uA)", "Controller 1 MHz (uA)", "Comparator 10 MHz (uA)",
                  "Comparator 1 MHz (uA)", "Longest run (s)"], rows)


def compare_table(results, row="error"):
    entry = results["compare"][row]
    rows = []
    for name, found in entry["figures"].items():
        allowed = "" if found["allowed"] is None else f"{found['allowed']:.1f}"
        rows.append([name, value({"value": found["model"]}), value({"value": found["transistor"]}), allowed,
                     "yes" if found["agree"] else "no"])
    start = entry["startup"]
    rows.append([f"first {len(start['model'])} words", " ".join(map(str, start["model"])),
                 " ".join(map(str, start["transistor"])), "equal", "no" if start["mismatches"] else "yes"])
    return table(["Figure", "Loop model", "d_cosim", "Allowed difference", "Agree"], rows)


def costs_table(results):
    rows = [[f"{float(clock):g}", entry["cycles"], f"{entry['seconds']:.1f}", f"{entry['seconds_per_cycle']:.3f}"]
            for clock, entry in results["costs"].items()]
    return table(["Clock (MHz)", "Cycles", "Run (s)", "Cost (s a cycle)"], rows)


def probe_table(results):
    entry = results["probe"]
    rows = [[name, value(row), f"{row['margin']:.1f}", entry["failing"][name], point(row)]
            for name, row in entry["verdict"].items()]
    return table(["Row", "Worst", "Margin", "Points failing", "Worst point"], rows)


TABLES = {
    "sizing_sweep": lambda results, model: sweep_table(model),
    "sizing_fit": lambda results, model: fit_table(model),
    "sizing_hand": lambda results, model: hand_table(results),
    "sizing_area": lambda results, model: area_table(results),
    "sizing_confirmed": lambda results, model: confirmed_table(results),
    "sizing_iq": lambda results, model: iq_table(results),
    "sizing_supply": lambda results, model: supply_table(results),
    "sizing_compare": lambda results, model: compare_table(results),
    "sizing_costs": lambda results, model: costs_table(results),
    "sizing_units": units_table,
    "sizing_fresh": fresh_table,
    "sizing_chosen": chosen_table,
    "sizing_ranked": ranked_table,
    "sizing_slow": slow_table,
    "sizing_probe": probe_table,
}
SINGLE = ("sizing_units", "sizing_fresh", "sizing_chosen", "sizing_ranked", "sizing_slow", "sizing_probe")


def write(results, model, folder=FOLDER):
    """Every table, or none: a table whose figures are missing fails the report."""
    if "generated" not in results or "generated" not in model:
        raise ReportError("the results or the model name no run")
    bodies = {}
    for name, maker in TABLES.items():
        try:
            bodies[name] = maker(results, model) if name not in SINGLE else maker(results)
        except (KeyError, TypeError, ValueError) as error:
            raise ReportError(f"{name}: the results lack {error}") from None
    written = []
    for name, body in bodies.items():
        source = "tahlib/sizing/model.json" if name in ("sizing_sweep", "sizing_fit") else "build/sizing/study.json"
        made = model["generated"] if source.endswith("model.json") else results["generated"]
        path = pathlib.Path(folder) / f"{name}.rst"
        path.write_text(f".. Generated by {COMMAND} from {source}, made {made}.\n\n" + body)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--results", type=pathlib.Path, default=RESULTS)
    parser.add_argument("--model", type=pathlib.Path, default=MODEL)
    parser.add_argument("--out", type=pathlib.Path, default=FOLDER)
    args = parser.parse_args(argv)
    try:
        results = json.loads(args.results.read_text())
        model = json.loads(args.model.read_text())
        for path in write(results, model, args.out):
            print(f"wrote {path}")
    except (OSError, ValueError) as error:
        print(f"sizing report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
