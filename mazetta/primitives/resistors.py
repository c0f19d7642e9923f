"""res_xhigh_po array: equal units in one row, groups interleaved about the row centre, dummies at both ends.

Group k (A, B, ...) is `parallel` strings of `series` units each, with terminals k1 and k2.
A string starts at the bottom head of its first unit, and its units join head to head,
top and bottom in turn. A dummy is shorted head to head on met1 and tied to the substrate tap,
so no dummy wire runs along the row beside the terminals.
"""

import string
from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.grids import placement, routing_met1_met2
from mazetta.tech.sky130.library import LIBRARY, LIBNAME
from mazetta.tech.sky130.rules import nm

from . import entry as cell_entry
from .units import TRACK_STEP

UNIT_COLUMN = 2
LOWEST_TRACK_ROW = 4    # clear of the tap's met1


def _lowest_unit_row():
    """First row for the poly: poly.9 from the tap's diffusion and psdm.1 between the implants."""
    tap_top = templates.ROW + nm("licon.1") // 2 + nm("licon.7")
    poly = tap_top + nm("poly.9")
    implant = tap_top + 2 * nm("psd.5a") + nm("psdm.1")
    return -(-max(poly, implant) // templates.ROW)


@dataclass(frozen=True)
class ResArrayParams:
    name: str
    width: int          # unit body width, nm
    length: int         # unit length as the model takes it, nm
    series: tuple       # units in series, per group
    parallel: tuple     # strings in parallel, per group
    dummies: int = 1    # dummy units at each end

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"resistor array name {self.name!r} is not a valid cell name")
        if self.width not in templates.XHIGH_PO_WIDTHS:
            raise ValueError(f"unit width {self.width} nm is not a res_xhigh_po width {templates.XHIGH_PO_WIDTHS}")
        if isinstance(self.length, bool) or not isinstance(self.length, int) or self.length < 500 or self.length % 10:
            raise ValueError(f"unit length {self.length!r} nm must be at least 500 nm on a 10 nm grid")
        if len(self.series) != len(self.parallel) or not 1 <= len(self.series) <= 4:
            raise ValueError("series and parallel need one entry per group, one to four groups")
        for value in (*self.series, *self.parallel):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"series and parallel counts must be whole numbers of at least 1, got {value!r}")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"an array needs at least one dummy unit at each end, got {self.dummies!r}")

    @property
    def groups(self):
        return string.ascii_uppercase[:len(self.series)]

    def units(self, group):
        index = self.groups.index(group)
        return self.series[index] * self.parallel[index]


def parse(name, entry):
    """ResArrayParams from a [cell.NAME] table of the cell list."""
    cell_entry.keys(name, entry, ("unit_width", "unit_length", "series", "parallel"), ("dummies",))
    lists = {}
    for key in ("series", "parallel"):
        value = entry[key]
        if not isinstance(value, list) or not value:
            raise ValueError(f"cell {name}: {key} must be a list with one count per group, got {value!r}")
        lists[key] = tuple(cell_entry.count(name, key, item) for item in value)
    return ResArrayParams(
        name=name,
        width=cell_entry.nm(name, "unit_width", entry["unit_width"]),
        length=cell_entry.nm(name, "unit_length", entry["unit_length"]),
        series=lists["series"],
        parallel=lists["parallel"],
        dummies=cell_entry.count(name, "dummies", entry.get("dummies", 1)),
    )


def _mirrored(params):
    """Two groups of equal size are drawn as mirror images of each other."""
    return len(params.groups) == 2 and params.units("A") == params.units("B")


def unit_sequence(params):
    """Groups of the units from left to right, D for a dummy.

    Two groups of equal size alternate, ABAB..., so that B is A turned by half a turn about
    the row centre: its strings run from the right and start at the top heads, which puts the
    two groups' ends on opposite sides of the row (the loads' outputs do not run side by side). Otherwise the left half takes half of each group's units, spread in proportion
    to the counts, and the right half mirrors it, which centres every group with an even
    count. Odd units go to the middle, which centres one odd group only.
    """
    if _mirrored(params):
        core = "AB" * params.units("A")
    else:
        halves = {group: params.units(group) // 2 for group in params.groups}
        total = sum(halves.values())
        slots = []
        for group, count in halves.items():
            slots += [((k + 0.5) * total / count, params.groups.index(group), group) for k in range(count)]
        left = "".join(group for _, _, group in sorted(slots))
        middle = "".join(group for group in params.groups if params.units(group) % 2)
        core = left + middle + left[::-1]
    return "D" * params.dummies + core + "D" * params.dummies


@dataclass(frozen=True)
class Unit:
    name: str
    position: int
    bottom: str    # net of the bottom head (r0)
    top: str       # net of the top head (r1)


def units(params):
    """Every unit with its nets, in the order of the row."""
    sequence = unit_sequence(params)
    result = []
    for group in params.groups:
        positions = [position for position, role in enumerate(sequence) if role == group]
        if group == "B" and _mirrored(params):
            positions.reverse()
        series = params.series[params.groups.index(group)]
        for index, position in enumerate(positions):
            string_index, step = divmod(index, series)
            inner = lambda joint: f"{group}_{string_index}_{joint}"
            below = f"{group}1" if step == 0 else inner(step - 1)
            after = f"{group}2" if step == series - 1 else inner(step)
            # joints alternate top (even) and bottom (odd)
            if step == 0:
                bottom, top = below, after
            elif (step - 1) % 2 == 0:
                top, bottom = below, after
            else:
                bottom, top = below, after
            if group == "B" and _mirrored(params):
                bottom, top = top, bottom
            result.append(Unit(f"X{group}{index}", position, bottom, top))
    dummies = [position for position, role in enumerate(sequence) if role == "D"]
    result += [Unit(f"XD{index}", position, "B", "B") for index, position in enumerate(dummies)]
    return sorted(result, key=lambda unit: unit.position)


def ports(params):
    return [f"{group}{end}" for group in params.groups for end in "12"] + ["B"]


def model(params):
    return f"sky130_fd_pr__res_xhigh_po_{templates.XHIGH_PO_MODELS[params.width]}"


def netlist(params):
    """The schematic: one subcircuit, one resistor per unit."""
    length = params.length / 1000
    groups = ", ".join(f"{group} {s}s{p}p" for group, s, p in zip(params.groups, params.series, params.parallel))
    lines = [f"* {params.name}: res_xhigh_po array of {params.width / 1000:g} um by {length:g} um units, {groups}",
             f".subckt {params.name} {' '.join(ports(params))}"]
    for unit in units(params):
        lines.append(f"{unit.name} {unit.bottom} {unit.top} B {model(params)} l={length:g}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


def _tracks(params, side):
    """Nets on one side's met2 tracks, nearest the heads first.

    Each group's terminal and its own chain sit next to each other, and the groups alternate
    which of the two comes first (AT, AC, BC, BT, ...), with an empty track between any two.
    """
    nets = {getattr(unit, side) for unit in units(params)} - {"B"}
    order = []
    for index, group in enumerate(params.groups):
        terminals = [net for net in (f"{group}1", f"{group}2") if net in nets]
        chain = [f"chain_{group}"] if any(net.startswith(f"{group}_") for net in nets) else []
        order += terminals + chain if index % 2 == 0 else chain + terminals
    # an empty track between every two, which cuts the coupling of the terminals (the loads'
    # outputs) to their neighbours by about half for 0.4 um more height each
    spaced = []
    for net in order:
        spaced += [None, net] if spaced else [net]
    return spaced


# Tracks lie beyond the heads, not over them: a track over the heads of the other group's units
# (the loads' two outputs) coupled to them by about 7 fF. Each head reaches its track by a met1
# finger.
TRACK_CLEAR = 3


def _track_of(net):
    return f"chain_{net[0]}" if "_" in net else net


def layout(params):
    """The array as a laygo2 design."""
    grid = placement()
    m1_m2 = routing_met1_met2()
    design = Design(name=params.name, libname=LIBNAME)
    row_of = lambda y: y // templates.ROW

    unit_template = LIBRARY.xhigh_po(params.width, params.length)
    unit_columns = int(unit_template.size()[0]) // templates.COLUMN
    heads = {side: unit_template.pins()[pin].xy for side, pin in (("bottom", "r0"), ("top", "r1"))}
    members = units(params)
    total_columns = 2 * UNIT_COLUMN + unit_columns * len(members)

    # tracks below the bottom heads reach down from inside the head; those above reach up
    tracks = {side: _tracks(params, side) for side in ("bottom", "top")}
    pad_low, pad_high = int(heads["bottom"][0][1]), int(heads["bottom"][1][1])
    unit_row = _lowest_unit_row()
    while (row_of(unit_row * templates.ROW + pad_low + 160) - TRACK_CLEAR
           - TRACK_STEP * (len(tracks["bottom"]) - 1) < LOWEST_TRACK_ROW):
        unit_row += 1
    unit_y = unit_row * templates.ROW
    first_bottom = row_of(unit_y + pad_low + 160) - TRACK_CLEAR
    first_top = row_of(unit_y + int(heads["top"][1][1]) - 160) + TRACK_CLEAR
    rows = {"bottom": {net: first_bottom - TRACK_STEP * k for k, net in enumerate(tracks["bottom"]) if net},
            "top": {net: first_top + TRACK_STEP * k for k, net in enumerate(tracks["top"]) if net}}
    pad_rows = {"bottom": row_of(unit_y + pad_low + 160), "top": row_of(unit_y + int(heads["top"][1][1]) - 160)}

    body = LIBRARY.tap("p", total_columns).generate(name="TAP")
    design.place(body, grid, [0, 0])
    centre = {}
    for unit in members:
        column = UNIT_COLUMN + unit.position * unit_columns
        design.place(unit_template.generate(name=f"U{unit.position}{unit.name[1:]}"), grid, [column, unit_row])
        centre[unit.position] = column + unit_columns // 2

    # each head to its track: a via, and a met1 finger where the track lies outside the head;
    # a dummy is strapped head to head and reaches down to the tap instead
    tap_row = row_of((int(body.pins["b"].xy[0][1]) + int(body.pins["b"].xy[1][1])) // 2)
    reached = {side: {} for side in rows}
    for unit in members:
        column = centre[unit.position]
        if unit.bottom == "B":
            design.append(m1_m2.route([[column, tap_row], [column, pad_rows["top"]]]))
            continue
        for side in ("bottom", "top"):
            net = getattr(unit, side)
            row = rows[side][_track_of(net)]
            design.append(m1_m2.via([column, row]))
            beyond = row < pad_rows["bottom"] if side == "bottom" else row > pad_rows["top"]
            if beyond:
                design.append(m1_m2.route([[column, row], [column, pad_rows[side]]]))
            reached[side].setdefault(net, []).append(column)

    # met2 along the tracks: chains joint by joint, every other net end to end
    labels = {}
    for side in ("bottom", "top"):
        for net, columns in reached[side].items():
            row = rows[side][_track_of(net)]
            low, high = min(columns), max(columns)
            if low == high:
                low, high = low - 1, high + 1
            design.append(m1_m2.route([[low, row], [high, row]]))
            if "_" not in net and net not in labels:
                labels[net] = ((low + high) / 2, row)

    # ports, labelled at the middle of their wires
    half = int(m1_m2.hwidth[0]) // 2
    for net, (column, row) in labels.items():
        x = int(column * templates.COLUMN)
        y = row * templates.ROW
        design.append(Pin(xy=[[x - 60, y - half + 15], [x + 60, y + half - 15]],
                          layer=["met2", "pin"], netname=net, name=net))
    tap_y = (int(body.pins["b"].xy[0][1]) + int(body.pins["b"].xy[1][1])) // 2
    x = total_columns * templates.COLUMN // 2
    design.append(Pin(xy=[[x - 60, tap_y - 100], [x + 60, tap_y + 100]], layer=["met1", "pin"], netname="B", name="B"))
    return design
