# ==============================================================================
# __main__.py : python -m tahlib build CELL
# ==============================================================================
import argparse
import os
import sys

from tahlib import cells
from tahlib.tech import TechError, check_kit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tahlib")
    sub = parser.add_subparsers(dest="command", required=True)
    build = sub.add_parser("build", help="write build/gds/CELL.gds")
    build.add_argument("cell", nargs="+", help="cell names, or all")
    build.add_argument("--out", default="build/gds")
    build.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    try:
        check_kit(args.kit)
        names = cells.CELLS if args.cell == ["all"] else args.cell
        for name in names:
            canvas = cells.build(name)
            path = canvas.write(os.path.join(args.out, f"{name}.gds"))
            print(f"wrote {path}")
    except (TechError, KeyError) as error:
        print(f"tahlib: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
