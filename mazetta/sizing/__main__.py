"""python -m mazetta.sizing [--tables DIR] [--record FILE] [--doc FILE] [--jobs N]"""

import argparse
import sys
from pathlib import Path

from mazetta.gmid import lookup
from . import report, search, spec as specification, thesis
from .design import Condition, evaluate


def run(tables, spec, jobs=None):
    final, design, assessment, record = search.search(str(tables), spec, jobs)
    slip = {}
    for name in ("ss_hot_rclow", "ss_cold_rchigh", "ff_hot_rclow"):
        figures = evaluate(design, str(tables), Condition(spec.corner(name), "slip"), detail=False)
        if figures.problems:
            raise ValueError(f"{name} with the combined card's coefficient: {figures.problems[0]}")
        slip[name + "+slip"] = figures.values
    gm, current = thesis.operating_point()
    table = lookup.load(str(tables), "nfet_01v8_w4", spec.corner("tt").table)
    return {"choice": final, "design": design, "assessment": assessment, "record": record, "slip": slip,
            "thesis_width": thesis.width(table, current)}, {"simulator": table.simulator}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.sizing")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--record", default="build/sizing/record.toml")
    parser.add_argument("--doc", default="build/sizing/sizing.rst")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    spec = specification.load()
    result, tables = run(args.tables, spec, args.jobs)
    for path, text in ((args.record, report.record_text(result, tables)),
                       (args.doc, report.document_text(result, tables, spec))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
        print(f"wrote {path}")
    product = search.gain_bandwidth(result["assessment"])
    if product:
        print(f"gain-bandwidth product: {product[0]:.3f} V/V at {search.PRODUCT_GAIN} times {product[1]:.3f} GHz "
              f"at {search.PRODUCT_BANDWIDTH} (rc factor applied) = {product[2]:.3f} V/V GHz")
    for where, name, text, _ in result["assessment"].misses:
        print(f"sizing miss: {name} at {where}: {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
