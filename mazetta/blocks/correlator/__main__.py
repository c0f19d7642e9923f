"""python -m mazetta.blocks.correlator [--out DIR] [--record FILE]"""

import argparse
import sys
from pathlib import Path

from mazetta.primitives import cells as cell_list

from . import description, schematic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.blocks.correlator")
    parser.add_argument("--out", default="build/correlator", help="folder for the cell list, netlist and GDS")
    parser.add_argument("--record", default=str(description.record.RECORD), help="sizing record")
    parser.add_argument("--no-layout", action="store_true", help="write the cell list and netlist only")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    design, inverter = description.load(args.record)
    (out / "cells.toml").write_text(description.cell_list(design, inverter))
    cells = cell_list.load(out / "cells.toml")
    instances = description.instances(design)
    (out / f"{description.NAME}.spice").write_text(schematic.netlist(cells, instances))
    print(f"wrote {out / 'cells.toml'} and {out / description.NAME}.spice")
    if not args.no_layout:
        from . import layout
        from mazetta.tech.sky130.export import write_gds
        write_gds(layout.layout(cells, instances), out / f"{description.NAME}.gds")
        print(f"wrote {out / description.NAME}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
