"""The command line that the benches' post scripts share: a run folder in, figures out."""

import argparse
import os
import sys
from pathlib import Path


def parser(description):
    """An argument parser with the run folder, which defaults to $SIGNOFF_DIR."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", type=Path, help="run folder; default $SIGNOFF_DIR")
    return parser


def run(name, folder, compute):
    """Print what compute(folder) returns as name = number; 1 when it cannot, with the reason."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = compute(Path(folder))
    except (ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0
