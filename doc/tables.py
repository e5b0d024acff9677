# ==============================================================================
# tables.py : datasheet tables from a sign-off run
# ==============================================================================
"""Write the figure, area and check tables of a sign-off run as
reStructuredText includes under doc/tables/."""
import argparse
import csv
import json
import math
import pathlib
import subprocess
import sys

COLUMNS = ("row", "where", "value", "unit")
LAYOUT = "layout"        # column of the figures that no corner qualifies


class TableError(ValueError):
    """A sign-off run whose files cannot give a table."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{what}: '{text}' is not a finite number")
    return value


def read_values(path):
    """Rows of values.csv as (row, corner, point, value, unit)."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    found = []
    for line, record in enumerate(reader, start=2):
        place, _, statistic = (record["where"] or "").partition(",")
        words = place.split()
        if not record["row"] or not words:
            raise TableError(f"{path}:{line}: no row or corner")
        if words[0] == "the":
            # a figure of the layout, such as "the bounding box of ldo", has no corner
            words = [LAYOUT] + words
        point = ", ".join(part for part in (" ".join(words[1:]), statistic.strip()) if part)
        value = number(record["value"], f"{path}:{line}")
        found.append((record["row"], words[0], point, value, record["unit"] or ""))
    if not found:
        raise TableError(f"{path}: no values")
    return found


def read_report(path):
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error.msg})") from None
    for key in ("version", "name", "verdict", "figures", "checks"):
        if key not in report:
            raise TableError(f"{path}: no '{key}'")
    return report


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def grid(header, rows):
    """A simple reStructuredText table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def shown(values):
    """One value, or the least and greatest of several (a band's two ends)."""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def figures(values):
    """One line a row and point, one column a corner, in the order of the run."""
    corners, keys, cells, units = [], [], {}, {}
    for row, corner, point, value, unit in values:
        if corner not in corners:
            corners.append(corner)
        key = (row, point)
        if key not in keys:
            keys.append(key)
        cells.setdefault((key, corner), []).append(value)
        units[key] = unit
    header = ["Row", "Point", "Unit"] + corners
    rows = [[row, point or "-", units[(row, point)]] +
            [shown(cells[((row, point), corner)]) if ((row, point), corner) in cells else "" for corner in corners]
            for row, point in keys]
    return grid(header, rows)


def areas(report):
    found = sorted((name[:-len(".area_um2")], number(value, name))
                   for name, value in report["figures"].items() if name.endswith(".area_um2"))
    if not found:
        raise TableError(f"{report['name']}: the report gives no area")
    return grid(["Cell", "Area (um2)"], [[cell, f"{area:.2f}"] for cell, area in found])


def checks(report):
    rows = []
    for name, check in report["checks"].items():
        items = check.get("items", [])
        passed = sum(item.get("status") == "pass" for item in items)
        rows.append([name, check.get("status", "?").upper(), f"{passed} of {len(items)}" if items else "-"])
    if not rows:
        raise TableError(f"{report['name']}: the report holds no checks")
    return grid(["Check", "Status", "Items passed"], rows)


def banner(report, command, commit):
    return (f".. Generated by doc/tables.py from '{command}' (signoff {report['version']}, verdict "
            f"{report['verdict']}) at commit {commit}; run 'make tables' to write it again.\n\n")


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if done.returncode:
        raise TableError("git cannot name the commit")
    return done.stdout.strip()


def write(config, runs, out, named=None):
    """The three tables of one configuration's run, named after the configuration's file."""
    name = pathlib.Path(config).stem
    folder = pathlib.Path(runs) / name
    report = read_report(folder / "report.json")
    values = read_values(folder / "spec" / "values.csv")
    head = banner(report, f"signoff run {config}", named or commit())
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for kind, text in (("figures", figures(values)), ("areas", areas(report)), ("checks", checks(report))):
        path = out / f"{name}_{kind}.rst"
        path.write_text(head + text + "\n")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("configs", nargs="+", help="configuration files, such as signoff/primitives.toml")
    parser.add_argument("--runs", default="build/signoff", help="signoff's output folder")
    parser.add_argument("--out", default="doc/tables")
    args = parser.parse_args(argv)
    # The commit is named once, before the first table makes the tree dirty.
    try:
        named = commit()
        for config in args.configs:
            for path in write(config, args.runs, args.out, named):
                print(f"wrote {path}")
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
