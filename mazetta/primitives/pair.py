"""Common-centroid ABBA pair with dummies: common source, separate drains and gates, a body tap.

One description (the unit sequence) gives both the layout and the schematic netlist.
"""

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin

from mazetta.tech.sky130 import templates

from . import entry as cell_entry
from .units import centre, track_rows
from mazetta.tech.sky130.grids import placement, routing_li1_met1, routing_met1_met2
from mazetta.tech.sky130.library import LIBRARY, LIBNAME

PORTS = ("DA", "GA", "DB", "GB", "S", "B")
MODEL = "sky130_fd_pr__nfet_01v8"

# placement, in grid steps: units start two columns in and three rows up from the tap
UNIT_COLUMN = 2
UNIT_ROW = 3
# A pair whose gates are contacted at both ends takes each half's far pads two rows out to
# its own met2 row, and joins each half's two rows by met1 beyond the dummies (GA outermost),
# so its units sit further from the tap and the row's ends.
BOTH_UNIT_COLUMN = 6
BOTH_UNIT_ROW = 5
GATE_JOG = 2
JOIN_COLUMNS = 2


@dataclass(frozen=True)
class PairParams:
    name: str
    width: int      # finger width, nm
    length: int     # gate length, nm
    fingers: int    # fingers per device
    dummies: int = 1  # dummy units (two fingers each) at each end
    both_ends: bool = False  # gates contacted above and below the diffusion

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"pair name {self.name!r} is not a valid cell name")
        templates.check_mos_params(self.fingers, self.width, self.length)
        if self.fingers % 4:
            raise ValueError(f"an ABBA pair needs a multiple of 4 fingers per device, got {self.fingers}")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"a pair needs at least one dummy unit at each end, got {self.dummies!r}")
        if not isinstance(self.both_ends, bool):
            raise ValueError(f"both_ends must be true or false, got {self.both_ends!r}")


@dataclass(frozen=True)
class Finger:
    name: str
    drain: str
    gate: str
    source: str


def parse(name, entry):
    """PairParams from a [cell.NAME] table of the cell list."""
    cell_entry.keys(name, entry, ("finger_width", "length", "fingers"), ("dummies", "both_ends"))
    return PairParams(
        name=name,
        width=cell_entry.nm(name, "finger_width", entry["finger_width"]),
        length=cell_entry.nm(name, "length", entry["length"]),
        fingers=entry["fingers"],
        dummies=entry.get("dummies", 1),
        both_ends=entry.get("both_ends", False),
    )


def unit_sequence(params):
    """Roles of the two-finger units from left to right: D for a dummy, A and B for the halves.

    Groups alternate ABBA and BAAB. Neighbouring units share a source region, which then
    carries two fingers' current, while the two end regions carry one; alternating the
    groups gives each half one of those lightly loaded ends.
    """
    core = "".join("ABBA" if group % 2 == 0 else "BAAB" for group in range(params.fingers // 4))
    return "D" * params.dummies + core + "D" * params.dummies


def fingers(params):
    """Every finger of the pair, left to right, with its nets."""
    result = []
    count = {"A": 0, "B": 0, "D": 0}
    for role in unit_sequence(params):
        drain = {"A": "DA", "B": "DB", "D": "S"}[role]
        gate = {"A": "GA", "B": "GB", "D": "B"}[role]
        for _ in range(2):
            result.append(Finger(f"X{role}{count[role]}", drain, gate, "S"))
            count[role] += 1
    return result


def netlist(params):
    """The schematic: one subcircuit, one device per finger."""
    width = params.width / 1000
    length = params.length / 1000
    ends = ", gates contacted at both ends" if params.both_ends else ""
    lines = [f"* {params.name}: ABBA pair, {params.fingers} fingers of {width:g} um by {length:g} um per half{ends}",
             f".subckt {params.name} {' '.join(PORTS)}"]
    for finger in fingers(params):
        lines.append(f"{finger.name} {finger.drain} {finger.gate} {finger.source} B {MODEL} "
                     f"w={width:g} l={length:g}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"




def layout(params):
    """The pair as a laygo2 design."""
    grid = placement()
    li_m1 = routing_li1_met1()
    m1_m2 = routing_met1_met2()
    design = Design(name=params.name, libname=LIBNAME)

    sequence = unit_sequence(params)
    both = params.both_ends
    sides = {"A": "both", "B": "both", "D": "bottom"} if both else {"A": "top", "B": "bottom", "D": "bottom"}
    units = {role: LIBRARY.mos("n", 2, params.width, params.length, gate) for role, gate in sides.items()}
    unit_column, unit_row = (BOTH_UNIT_COLUMN, BOTH_UNIT_ROW) if both else (UNIT_COLUMN, UNIT_ROW)
    unit_width = int(units["A"].size()[0])
    unit_columns = unit_width // templates.COLUMN
    total_columns = 2 * unit_column + unit_columns * len(sequence)

    body = LIBRARY.tap("p", total_columns).generate(name="TAP")
    design.place(body, grid, [0, 0])

    placed = []
    for index, role in enumerate(sequence):
        instance = units[role].generate(name=f"U{index}{role}")
        design.place(instance, grid, [unit_column + index * unit_columns, unit_row])
        placed.append((role, instance))

    unit_y = unit_row * templates.ROW
    rows = track_rows(units["A"], unit_y, 3)
    track = {"DB": [rows[0]], "DA": [rows[-1]], "S": rows[1:-1]}

    # diffusion stripes to their met2 tracks
    column = lambda x: int(x) // templates.COLUMN
    reached = {net: set() for net in track}
    for role, instance in placed:
        for region in range(3):
            x = centre(instance.pins[f"sd{region}"])[0]
            net = "S" if region != 1 or role == "D" else f"D{role}"
            reached[net].add(column(x))
    for net, columns in reached.items():
        for x in sorted(columns):
            for row in track[net]:
                design.append(m1_m2.via([x, row]))
    for net, rows_of_net in track.items():
        for row in rows_of_net:
            design.append(m1_m2.route([[min(reached[net]), row], [max(reached[net]), row]]))

    # gate rows on met1, or for both ends on met2
    gate_rows = {}
    if both:
        gate_rows = _both_gate_rows(design, placed, m1_m2, column, total_columns)
    else:
        for role in "AB":
            pads = [centre(instance.pins["g"]) for unit_role, instance in placed if unit_role == role]
            row = pads[0][1] // templates.ROW
            design.append(li_m1.route([[column(pads[0][0]), row], [column(pads[-1][0]), row]]))

    # dummy gates to the body tap
    tap_y = centre(body.pins["b"])[1]
    for role, instance in placed:
        if role != "D":
            continue
        x, y = centre(instance.pins["g"])
        design.append(m1_m2.route([[column(x), tap_y // templates.ROW], [column(x), y // templates.ROW]]))

    # ports, labelled at the middle of their wires
    middle = (placed[0][1].xy[0] + placed[-1][1].xy[0] + unit_width) // 2
    ports = {}
    for net, rows_of_net in track.items():
        y = m1_m2[[0, rows_of_net[len(rows_of_net) // 2]]][1]
        ports[net] = ("met2", y, int(m1_m2.hwidth[0]) // 2)
    for role in "AB":
        if both:
            ports[f"G{role}"] = ("met2", m1_m2[[0, gate_rows[role]]][1], int(m1_m2.hwidth[0]) // 2)
            continue
        pad = next(instance.pins["g"] for unit_role, instance in placed if unit_role == role)
        ports[f"G{role}"] = ("met1", centre(pad)[1], int(li_m1.hwidth[0]) // 2)
    ports["B"] = ("met1", tap_y, int(li_m1.hwidth[0]) // 2)
    for net, (layer, y, half) in ports.items():
        design.append(Pin(xy=[[middle - 60, y - half + 15], [middle + 60, y + half - 15]],
                          layer=[layer, "pin"], netname=net, name=net))
    return design


def _both_gate_rows(design, placed, m1_m2, column, total_columns):
    """Met2 rows of a pair with gates contacted at both ends; returns each half's top row.

    Above the diffusion A's pads sit on A's row and B's pads jog up to B's row; below it B's
    pads sit on B's row and A's jog down. Met1 columns beyond the dummies join each half's
    two rows, A's outermost.
    """
    pads = {(role, side): [centre(instance.pins[pin]) for unit_role, instance in placed if unit_role == role]
            for role in "AB" for side, pin in (("top", "g"), ("bottom", "g_bottom"))}
    top = pads["A", "top"][0][1] // templates.ROW
    bottom = pads["A", "bottom"][0][1] // templates.ROW
    rows = {("A", "top"): top, ("B", "top"): top + GATE_JOG,
            ("B", "bottom"): bottom, ("A", "bottom"): bottom - GATE_JOG}
    ends = {"A": (0, total_columns), "B": (JOIN_COLUMNS, total_columns - JOIN_COLUMNS)}
    for role in "AB":
        left, right = ends[role]
        left, right = left + JOIN_COLUMNS, right - JOIN_COLUMNS
        for side in ("top", "bottom"):
            row = rows[role, side]
            for x, y in pads[role, side]:
                pad_row = y // templates.ROW
                if pad_row != row:
                    design.append(m1_m2.route([[column(x), pad_row], [column(x), row]]))
                design.append(m1_m2.via([column(x), row]))
            design.append(m1_m2.route([[left, row], [right, row]]))
        for x in (left, right):
            design.append(m1_m2.route([[x, rows[role, "bottom"]], [x, rows[role, "top"]]]))
            for side in ("top", "bottom"):
                design.append(m1_m2.via([x, rows[role, side]]))
    return {role: rows[role, "top"] for role in "AB"}
