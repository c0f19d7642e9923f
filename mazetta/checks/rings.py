"""Guard ring check: every placed matched primitive must sit in a closed, contacted tap ring.

python -m mazetta.checks.rings GDS... [--cells mazetta/primitives/cells.toml]

For each instance of a matched primitive we take the bounding box of its diffusion and look
for a tap ring of the right type, drawn outside the instance, whose hole holds that box and
reaches no further than 5 um from it on any side. The licon cuts in the ring are projected on
its centre line to give the contacted share of the line and its largest uncontacted stretch.
When no such ring exists, we call it open if tap of the right type flanks the devices within
5 um on at least three of the four sides (a ring with a gap, or with one side left out), too
far if a closed ring surrounds them further out, and missing otherwise.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from mazetta.primitives import cells
from mazetta.primitives.rings import RING_OF as RING_TYPES
from mazetta.tech.sky130.layers import DRAWING
from mazetta.tech.sky130.rules import rule

NEAR = 5.0              # um, furthest a ring's hole may reach from the devices' box
LEAST_COVERAGE = 60     # percent of the centre line that the cuts must contact
DEVICE_LAYER = "diff"
CUT_LAYER = "licon1"


@dataclass
class Finding:
    """One line of the report: an instance judged, or a note on a whole file or top cell."""
    gds: str
    top: str = ""
    cell: str = ""
    place: str = ""
    ring: str = ""
    coverage: float | None = None   # percent
    gap: float | None = None        # um
    reason: str = ""                # why it fails; empty on a pass
    note: str = ""

    @property
    def passed(self):
        return not self.reason

    @property
    def judged(self):
        return bool(self.cell)

    def line(self):
        status = "PASS" if self.passed else "FAIL"
        where = f"{self.gds} {self.top}".rstrip()
        if not self.judged:
            return f"{status} {where}: {self.reason or self.note}"
        coverage = "-" if self.coverage is None else f"{self.coverage:.1f} %"
        gap = "-" if self.gap is None else f"{self.gap:.2f} um"
        text = (f"{status} {where}: {self.cell} at {self.place}, {self.ring} ring, "
                f"coverage {coverage}, largest gap {gap}")
        return f"{text}: {self.reason}" if self.reason else text


def matched_cells(path):
    """Matched primitives of a cell list, as ring type by cell name."""
    return {name: RING_TYPES[generator]
            for name, (generator, _) in cells.load(path).items() if generator in RING_TYPES}


# geometry helpers

def _region(layout, cell, name):
    index = layout.find_layer(*DRAWING[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def _path_key(elements):
    return tuple((element.inst().parent_cell.cell_index(), element.inst().cell_index,
                  str(element.specific_cplx_trans()), element.ia(), element.ib())
                 for element in elements)


def _tap_shapes(layout, top):
    """Every tap shape in the top cell's coordinates, with the instance path it came through."""
    index = layout.find_layer(*DRAWING["tap"])
    if index is None:
        return []
    shapes = []
    iterator = top.begin_shapes_rec(index)
    while not iterator.at_end():
        polygon = iterator.shape().polygon
        if polygon is not None:
            shapes.append((_path_key(iterator.path()), polygon.transformed(iterator.trans())))
        iterator.next()
    return shapes


def _typed(tap, implants, kind):
    """The part of the tap that makes a ring of this kind, merged."""
    if kind == "p":
        return ((tap & implants["psdm"]) - implants["nwell"]).merged()
    return ((tap & implants["nsdm"]) & implants["nwell"]).merged()


def _holes_around(region, devices):
    """(ring, hole) pairs whose hole holds the devices' box."""
    found = []
    for polygon in region.each():
        for number in range(polygon.holes()):
            hole = kdb.Polygon(list(polygon.each_point_hole(number)))
            if (kdb.Region(devices) - kdb.Region(hole)).is_empty():
                found.append((polygon, hole))
    return found


def _reach(hole, devices):
    """Furthest the hole's box lies from the devices' box on any side, in dbu."""
    box = hole.bbox()
    return max(devices.left - box.left, devices.bottom - box.bottom,
               box.right - devices.right, box.top - devices.top)


def _is_rectangle(points):
    return kdb.Polygon(points).is_box() and len(points) == 4


def _sides_flanked(region, devices, near):
    bands = (kdb.Box(devices.left, devices.bottom - near, devices.right, devices.bottom),
             kdb.Box(devices.left, devices.top, devices.right, devices.top + near),
             kdb.Box(devices.left - near, devices.bottom, devices.left, devices.top),
             kdb.Box(devices.right, devices.bottom, devices.right + near, devices.top))
    return sum(not (region & kdb.Region(band)).is_empty() for band in bands)


# coverage along the centre line

def coverage(outer, hole, cuts, half_space):
    """(contacted length, centre-line perimeter, largest gap) of a rectangular ring.

    outer and hole are kdb.Box, cuts a list of kdb.Box, half_space half the least cut spacing,
    all in dbu. The results are in half dbu, because the centre line can fall on half a dbu.
    """
    left, bottom = outer.left + hole.left, outer.bottom + hole.bottom
    right, top = outer.right + hole.right, outer.top + hole.top
    width, height = right - left, top - bottom
    perimeter = 2 * (width + height)
    grow = 2 * half_space

    # position along the line runs anticlockwise from the lower left corner
    spans = []
    for cut in cuts:
        if cut.bottom < hole.bottom:
            spans.append((2 * cut.left - left - grow, 2 * cut.right - left + grow))
        if cut.right > hole.right:
            spans.append((width + 2 * cut.bottom - bottom - grow, width + 2 * cut.top - bottom + grow))
        if cut.top > hole.top:
            spans.append((width + height + right - 2 * cut.right - grow,
                          width + height + right - 2 * cut.left + grow))
        if cut.left < hole.left:
            spans.append((2 * width + height + top - 2 * cut.top - grow,
                          2 * width + height + top - 2 * cut.bottom + grow))

    # wrap onto [0, perimeter)
    pieces = []
    for start, end in spans:
        if end - start >= perimeter:
            return perimeter, perimeter, 0
        start, end = start % perimeter, start % perimeter + (end - start)
        if end <= perimeter:
            pieces.append((start, end))
        else:
            pieces.extend([(start, perimeter), (0, end - perimeter)])
    if not pieces:
        return 0, perimeter, perimeter

    merged = []
    for start, end in sorted(pieces):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    contacted = sum(end - start for start, end in merged)
    gaps = [following[0] - previous[1] for previous, following in zip(merged, merged[1:])]
    gaps.append(perimeter - merged[-1][1] + merged[0][0])
    return contacted, perimeter, max(gaps)


# judging one instance

def _place(trans, dbu):
    x, y = trans.disp.x * dbu, trans.disp.y * dbu
    angle = trans.angle % 360
    orientation = f"m{angle / 2:g}" if trans.is_mirror() else f"r{angle:g}"
    if abs(trans.mag - 1) > 1e-9:
        orientation += f" *{trans.mag:g}"
    return f"{x:.10g},{y:.10g} {orientation}"


def _judge(finding, layout, top, instance, kind, tap_shapes, implants, cuts):
    dbu = layout.dbu
    cell, key, trans = instance
    near = round(NEAR / dbu)

    devices = _region(layout, cell, DEVICE_LAYER).transformed(trans).bbox()
    if devices.empty():
        finding.reason = f"no {DEVICE_LAYER} {DRAWING[DEVICE_LAYER][0]}/{DRAWING[DEVICE_LAYER][1]} in the primitive"
        return finding

    # tap drawn outside this instance
    outside = kdb.Region()
    for path, polygon in tap_shapes:
        if path[:len(key)] != key:
            outside.insert(polygon)
    wanted = _typed(outside, implants, kind)

    around = _holes_around(wanted, devices)
    close = [(ring, hole) for ring, hole in around if _reach(hole, devices) <= near]
    if not close:
        finding.reason = _why_not(wanted, around, outside, implants, kind, devices, near, dbu)
        return finding

    ring, hole = min(close, key=lambda pair: pair[1].area())
    outline = list(ring.each_point_hull())
    if ring.holes() != 1 or not _is_rectangle(outline) or not _is_rectangle(list(hole.each_point_hull())):
        finding.reason = "ring not rectangular, coverage not measured"
        return finding

    inside = cuts.inside(kdb.Region(ring))
    half_space = round(rule("licon.2") / 2 / dbu)
    contacted, perimeter, gap = coverage(ring.bbox(), hole.bbox(), [cut.bbox() for cut in inside.each()],
                                         half_space)
    finding.coverage = 100 * contacted / perimeter
    finding.gap = gap * dbu / 2
    if contacted * 100 < LEAST_COVERAGE * perimeter:
        finding.reason = f"coverage under {LEAST_COVERAGE} %"
    return finding


def _why_not(wanted, around, outside, implants, kind, devices, near, dbu):
    """Reason for an instance with no ring of its type within reach."""
    closed = kdb.Region()
    for ring, _ in around:
        closed.insert(ring)
    if _sides_flanked(wanted - closed, devices, near) >= 3:
        return f"ring open: {kind} tap flanks the devices within {NEAR:g} um but does not close"
    if around:
        reach = min(_reach(hole, devices) for _, hole in around) * dbu
        return f"ring too far: the closest {kind} ring's hole reaches {reach:.2f} um from the devices, over {NEAR:g} um"
    other = "n" if kind == "p" else "p"
    if any(_reach(hole, devices) <= near for _, hole in _holes_around(_typed(outside, implants, other), devices)):
        return f"ring missing: an {other} ring surrounds the devices, they need a {kind} ring"
    return f"ring missing: no {kind} tap surrounds the devices"


# judging files

def _instances(layout, top, matched):
    """(cell, path key, transformation into the top) of every matched instance under the top."""
    targets = [layout.cell(name).cell_index() for name in matched if layout.has_cell(name)]
    if not targets:
        return []
    found = []
    iterator = kdb.RecursiveInstanceIterator(layout, top)
    iterator.targets = targets
    while not iterator.at_end():
        key = _path_key(list(iterator.path()) + [iterator.current_inst_element()])
        found.append((iterator.inst_cell(), key, iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return found


def check_file(path, matched):
    """Findings of one GDS file."""
    name = str(path)
    layout = kdb.Layout()
    try:
        layout.read(name)
    except RuntimeError as error:
        return [Finding(name, reason=f"cannot read the GDS: {str(error).splitlines()[0]}")]
    tops = list(layout.top_cells())
    if not tops:
        return [Finding(name, reason="the GDS holds no cell")]

    findings = []
    for top in tops:
        instances = _instances(layout, top, matched)
        if not instances:
            if top.name in matched:
                note = f"the matched primitive itself ({matched[top.name]} ring), no instance to judge"
            else:
                note = "no matched primitive placed, nothing to judge"
            findings.append(Finding(name, top.name, note=note))
            continue
        tap_shapes = _tap_shapes(layout, top)
        implants = {layer: _region(layout, top, layer) for layer in ("psdm", "nsdm", "nwell")}
        cuts = _region(layout, top, CUT_LAYER)
        for instance in instances:
            cell, _, trans = instance
            kind = matched[cell.name]
            finding = Finding(name, top.name, cell.name, _place(trans, layout.dbu), kind)
            findings.append(_judge(finding, layout, top, instance, kind, tap_shapes, implants, cuts))
    return findings


def check(paths, matched):
    """Findings of every GDS file; no file, no matched cell or no instance judged in all of them is a failure."""
    if not matched:
        return [Finding("-", reason="no matched primitive to look for")]
    if not paths:
        return [Finding("-", reason="no GDS file given")]
    findings = []
    for path in paths:
        findings.extend(check_file(path, matched))
    # files whose cells were all renamed would otherwise pass with nothing judged
    if not any(finding.judged for finding in findings):
        findings.append(Finding("-", reason="no instance of a matched primitive in any file, so nothing was judged"))
    return findings


def summary(findings):
    judged = sum(finding.judged for finding in findings)
    failed = sum(not finding.passed for finding in findings)
    files = len({finding.gds for finding in findings if finding.gds != "-"})
    verdict = "FAIL" if failed else "PASS"
    return f"{verdict} rings: {judged} instances judged in {files} files, {failed} failures"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.checks.rings",
                                     description="Guard ring check of the matched primitives.")
    parser.add_argument("gds", nargs="*", help="GDS files to check")
    parser.add_argument("--cells", default=str(cells.DEFAULT_CELLS), help="cell list naming the matched primitives")
    args = parser.parse_args(argv)

    try:
        matched = matched_cells(args.cells)
    except (OSError, ValueError) as error:
        print(f"FAIL rings: {error}")
        return 1
    findings = check([Path(path) for path in args.gds], matched)
    for finding in findings:
        print(finding.line())
    print(summary(findings))
    return 0 if all(finding.passed for finding in findings) else 1


if __name__ == "__main__":
    sys.exit(main())
