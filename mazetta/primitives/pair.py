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


@dataclass(frozen=True)
class PairParams:
    name: str
    width: int      # finger width, nm
    length: int     # gate length, nm
    fingers: int    # fingers per device
    dummies: int = 1  # dummy units (two fingers each) at each end

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"pair name {self.name!r} is not a valid cell name")
        templates.check_mos_params(self.fingers, self.width, self.length)
        if self.fingers % 4:
            raise ValueError(f"an ABBA pair needs a multiple of 4 fingers per device, got {self.fingers}")
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"a pair needs at least one dummy unit at each end, got {self.dummies!r}")


@dataclass(frozen=True)
class Finger:
    name: str
    drain: str
    gate: str
    source: str


def parse(name, entry):
    """PairParams from a [cell.NAME] table of the cell list."""
    cell_entry.keys(name, entry, ("finger_width", "length", "fingers"), ("dummies",))
    return PairParams(
        name=name,
        width=cell_entry.nm(name, "finger_width", entry["finger_width"]),
        length=cell_entry.nm(name, "length", entry["length"]),
        fingers=entry["fingers"],
        dummies=entry.get("dummies", 1),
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
    lines = [f"* {params.name}: ABBA pair, {params.fingers} fingers of {width:g} um by {length:g} um per half",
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
    units = {role: LIBRARY.mos("n", 2, params.width, params.length, gate)
             for role, gate in (("A", "top"), ("B", "bottom"), ("D", "bottom"))}
    unit_width = int(units["A"].size()[0])
    unit_columns = unit_width // templates.COLUMN
    total_columns = 2 * UNIT_COLUMN + unit_columns * len(sequence)

    body = LIBRARY.tap("p", total_columns).generate(name="TAP")
    design.place(body, grid, [0, 0])

    placed = []
    for index, role in enumerate(sequence):
        instance = units[role].generate(name=f"U{index}{role}")
        design.place(instance, grid, [UNIT_COLUMN + index * unit_columns, UNIT_ROW])
        placed.append((role, instance))

    unit_y = UNIT_ROW * templates.ROW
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

    # gate rows on met1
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
        pad = next(instance.pins["g"] for unit_role, instance in placed if unit_role == role)
        ports[f"G{role}"] = ("met1", centre(pad)[1], int(li_m1.hwidth[0]) // 2)
    ports["B"] = ("met1", tap_y, int(li_m1.hwidth[0]) // 2)
    for net, (layer, y, half) in ports.items():
        design.append(Pin(xy=[[middle - 60, y - half + 15], [middle + 60, y + half - 15]],
                          layer=[layer, "pin"], netname=net, name=net))
    return design
