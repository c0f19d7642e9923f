"""python -m mazetta.primitives [--out DIR] [--cells FILE] [--list] [CELL ...]"""

import argparse
import sys

from .cells import DEFAULT_CELLS, build, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.primitives")
    parser.add_argument("--out", default="build/primitives", help="folder for gds/ and spice/")
    parser.add_argument("--cells", default=str(DEFAULT_CELLS), help="cell list (TOML)")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("only", nargs="*", help="build only these cells")
    args = parser.parse_args(argv)
    if args.list:
        print(" ".join(load(args.cells)))
        return 0
    for name in build(args.out, args.cells, args.only):
        print(f"wrote {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
