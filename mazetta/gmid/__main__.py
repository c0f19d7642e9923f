"""python -m mazetta.gmid [--out DIR] [--jobs N] [--family NAME ...] [--corner NAME ...]"""

import argparse
import sys

from .sweep import CORNERS, FAMILIES, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.gmid")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time (default: one per core)")
    parser.add_argument("--family", action="append", choices=sorted(FAMILIES))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args(argv)
    for path in build(args.out, args.family, args.corner, args.jobs):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
