"""Composition check: a block is built only from the primitives of a cell list.

python -m mazetta.checks.composition GDS --cells CELLS.toml [--top NAME]

The top cell may draw routing (li1, met1 to met5), the cuts between them (mcon, via to via4)
and the pin and label shapes of the routing layers. Everything else, devices included, must
come in through a direct child that the cell list names as a primitive. We look at the top
cell and its direct children only, and trust a child's name: what a primitive holds is its
own signoff's business. A top cell that places no cell at all fails, as there is no block
to judge.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from mazetta.primitives import cells
from mazetta.tech.sky130.layers import DRAWING, LABEL, PIN

ROUTING = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = ("mcon", "via", "via2", "via3", "via4")

ALLOWED = ({DRAWING[name] for name in ROUTING + CUTS}
           | {PIN[name] for name in ROUTING} | {LABEL[name] for name in ROUTING})

# layer names for the report
NAMES = {**{number: name for name, number in DRAWING.items()},
         **{number: f"{name}.pin" for name, number in PIN.items()},
         **{number: f"{name}.label" for name, number in LABEL.items()}}


@dataclass
class Finding:
    """One line of the report: a child cell, a layer of the top cell, or a note on the file."""
    gds: str
    top: str = ""
    subject: str = ""
    count: int = 0
    kind: str = ""          # "instance" or "shape"
    place: str = ""
    reason: str = ""        # why it fails; empty on a pass

    @property
    def passed(self):
        return not self.reason

    def line(self):
        status = "PASS" if self.passed else "FAIL"
        where = f"{self.gds} {self.top}".rstrip()
        if not self.subject:
            return f"{status} {where}: {self.reason}"
        plural = "" if self.count == 1 else "s"
        text = f"{status} {where}: {self.subject}, {self.count} {self.kind}{plural}"
        if self.reason:
            text += f" at {self.place}: {self.reason}"
        elif self.kind == "shape":
            text += " in the top cell"
        return text


def primitive_names(path):
    """Names of the cells in a cell list."""
    return set(cells.load(path))


def layer_name(info):
    number = (info.layer, info.datatype)
    name = NAMES.get(number)
    return f"{name} {info.layer}/{info.datatype}" if name else f"{info.layer}/{info.datatype}"


def _point(x, y, dbu):
    return f"{x * dbu:.10g},{y * dbu:.10g}"


# finding the top cell

def _top_cell(layout, name):
    """(top cell, reason): one of them is None."""
    tops = list(layout.top_cells())
    if not tops:
        return None, "the GDS holds no cell"
    if name is None:
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            return None, f"the GDS has {len(tops)} top cells ({names}), name one with --top"
        return tops[0], ""
    if not layout.has_cell(name):
        return None, f"no cell {name} in the GDS"
    cell = layout.cell(name)
    if not cell.is_top():
        parents = ", ".join(sorted(layout.cell(index).name for index in cell.each_parent_cell()))
        return None, f"{name} is not a top cell of the GDS, {parents} places it"
    return cell, ""


# judging the top cell

def _children(layout, top, primitives, gds):
    placed = {}
    for instance in top.each_inst():
        child = instance.cell
        count, first = placed.get(child.name, (0, None))
        origin = (instance.trans.disp.x, instance.trans.disp.y)
        placed[child.name] = (count + instance.size(), origin if first is None else min(first, origin))

    findings = []
    for name in sorted(placed):
        count, (x, y) = placed[name]
        finding = Finding(gds, top.name, name, count, "instance", _point(x, y, layout.dbu))
        if name not in primitives:
            finding.reason = "not a primitive"
        elif layout.cell(name).is_ghost_cell():
            finding.reason = "primitive referenced but not defined in the GDS"
        findings.append(finding)
    return findings


def _layers(layout, top, gds):
    infos = {index: layout.get_info(index) for index in layout.layer_indexes()}
    findings = []
    for index in sorted(infos, key=lambda index: (infos[index].layer, infos[index].datatype)):
        shapes = top.shapes(index)
        if shapes.is_empty():
            continue
        info = infos[index]
        finding = Finding(gds, top.name, layer_name(info), shapes.size(), "shape")
        if (info.layer, info.datatype) not in ALLOWED:
            # lower left corner of the lowest, leftmost shape, whatever the order in the file
            x, y = min((shape.bbox().left, shape.bbox().bottom) for shape in shapes.each())
            finding.place = _point(x, y, layout.dbu)
            finding.reason = "device layer in the top cell"
        findings.append(finding)
    return findings


def check(path, primitives, top_name=None):
    """Findings of one GDS file against a set of primitive names."""
    name = str(path)
    if not primitives:
        return [Finding(name, reason="the cell list names no primitive")]
    if not Path(path).is_file():
        return [Finding(name, reason="no GDS file there")]
    layout = kdb.Layout()
    try:
        layout.read(name)
    except RuntimeError as error:
        return [Finding(name, reason=f"cannot read the GDS: {str(error).splitlines()[0]}")]

    top, reason = _top_cell(layout, top_name)
    if top is None:
        return [Finding(name, top_name or "", reason=reason)]
    findings = _children(layout, top, primitives, name) + _layers(layout, top, name)
    if not any(finding.kind == "instance" for finding in findings):
        findings.append(Finding(name, top.name, reason="no primitive placed in the top cell"))
    return findings


def summary(findings):
    instances = sum(finding.count for finding in findings if finding.kind == "instance" and finding.passed)
    shapes = sum(finding.count for finding in findings if finding.kind == "shape")
    failed = sum(not finding.passed for finding in findings)
    verdict = "FAIL" if failed else "PASS"
    return (f"{verdict} composition: {instances} primitive instances, "
            f"{shapes} shapes in the top cell, {failed} failures")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.checks.composition",
                                     description="Composition check of a block built from primitives.")
    parser.add_argument("gds", help="GDS file of the block")
    parser.add_argument("--cells", required=True, help="cell list naming the primitives")
    parser.add_argument("--top", help="top cell, when the GDS holds more than one")
    args = parser.parse_args(argv)

    try:
        primitives = primitive_names(args.cells)
    except (OSError, ValueError) as error:
        print(f"FAIL composition: {error}")
        return 1
    findings = check(Path(args.gds), primitives, args.top)
    for finding in findings:
        print(finding.line())
    print(summary(findings))
    return 0 if all(finding.passed for finding in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
