"""NMOS current mirror with dummies: one diode-connected input and any outputs, in one row or
in several rows inside one cell.

Every device is built from two-finger units whose source regions are shared with their
neighbours. The units are placed common-centroid where the counts allow, and one description
(the unit sequence, or one per row) gives both the layout and the schematic netlist. A mirror
without outputs is a lone diode-connected device, used for bias replicas.
"""

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.export import as_drawing
from mazetta.tech.sky130.rules import nm

from . import entry as cell_entry
from .units import TRACK_STEP, centre, track_rows
from mazetta.tech.sky130.grids import placement, routing_li1_met1, routing_met1_met2
from mazetta.tech.sky130.library import LIBRARY, LIBNAME

MODEL = "sky130_fd_pr__nfet_01v8"
MAX_OUTPUTS = 9  # outputs are named by one digit in the unit sequence

# placement, in grid steps: units start two columns in and three rows up from the tap
UNIT_COLUMN = 2
UNIT_ROW = 3
# lowest met2 track of a row whose fingers are too narrow to carry its tracks: its via pad
# keeps the met1 spacing from the tap's met1 line
FIRST_TRACK_ROW = 4
MAX_RAISE = 16
EXTENSION_PAD = 165  # met1 below a track's centre: the via pad's half height and a margin
# rows of a multi-row mirror: their nets join on met1 columns beyond the rows' ends, two
# placement columns apart, the first one two columns past the tap
JOIN_PITCH = 2
JOIN_START = 2
ROW_GAP = 2         # placement rows between one row's top and the next row's tap


@dataclass(frozen=True)
class MirrorParams:
    name: str
    width: int        # finger width, nm
    length: int       # gate length, nm
    fingers: tuple    # fingers per device, the input first
    dummies: int = 1  # dummy units (two fingers each) at each end of each row
    rows: int = 1     # rows of units, stacked in one cell

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"mirror name {self.name!r} is not a valid cell name")
        if not isinstance(self.fingers, (list, tuple)):
            raise ValueError(f"mirror fingers must be a list of finger counts, got {self.fingers!r}")
        if not self.fingers:
            raise ValueError("a mirror needs at least the input's finger count in fingers, got []")
        if len(self.fingers) - 1 > MAX_OUTPUTS:
            raise ValueError(f"a mirror has at most {MAX_OUTPUTS} outputs, got {len(self.fingers) - 1}")
        for count in self.fingers:
            if isinstance(count, bool) or not isinstance(count, int) or count < 2 or count % 2:
                raise ValueError(f"mirror finger counts must be even whole numbers of at least 2, "
                                 f"got {list(self.fingers)}")
        object.__setattr__(self, "fingers", tuple(self.fingers))
        templates.check_mos_params(2, self.width, self.length)
        if isinstance(self.dummies, bool) or not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"a mirror needs at least one dummy unit at each end, got {self.dummies!r}")
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise ValueError(f"a mirror needs at least one row, got {self.rows!r}")
        if self.rows > 1:
            units = sum(count // 2 for count in self.fingers)
            if units % self.rows:
                raise ValueError(f"{units} units do not fill {self.rows} rows equally")
            if (self.fingers[0] // 2) % self.rows:
                raise ValueError(f"the input's {self.fingers[0] // 2} units do not give each of "
                                 f"{self.rows} rows the same number, which each row's gates need")

    @property
    def outputs(self):
        return len(self.fingers) - 1

    @property
    def diode(self):
        return self.outputs == 0


@dataclass(frozen=True)
class Finger:
    name: str
    drain: str
    gate: str
    source: str


def parse(name, entry):
    """MirrorParams from a [cell.NAME] table of the cell list."""
    cell_entry.keys(name, entry, ("finger_width", "length", "fingers"), ("dummies", "rows"))
    values = dict(
        width=cell_entry.nm(name, "finger_width", entry["finger_width"]),
        length=cell_entry.nm(name, "length", entry["length"]),
        fingers=entry["fingers"],
        dummies=entry.get("dummies", 1),
        rows=entry.get("rows", 1),
    )
    try:
        return MirrorParams(name=name, **values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"cell {name}: {error}") from None


def roles(params):
    """Role letters of the devices: I for the input, then 1, 2, ... for the outputs."""
    return ["I"] + [str(index) for index in range(1, params.outputs + 1)]


def drain_net(params, role):
    if role == "D":
        return "S"
    if role == "I":
        return "IN"
    return "OUT" if params.outputs == 1 else f"OUT{role}"


def unit_sequence(params):
    """Roles of the two-finger units from left to right, D for a dummy.

    Slots are filled from the centre out in mirrored pairs, so a device with an even number
    of units is centred on the row. A device with an odd number of units needs the centre
    slot, which only exists for an odd total and only one device can take. Where more devices
    have odd unit counts, the row cannot be common-centroid: their single units take the
    mirrored pairs nearest the centre, two devices to a pair, one on each side. With two such
    devices (a 2:50 mirror has 1 and 25 units) both centroids end up at most half a unit off
    the centre, which is as close as those counts allow; each further pair of odd devices
    lands one slot further out. The remaining mirrored pairs are dealt out so that each
    device's pairs are spread evenly from the centre to the ends, which keeps the input units
    from bunching.
    """
    units = {role: count // 2 for role, count in zip(roles(params), params.fingers)}
    total = sum(units.values())
    slots = [None] * total
    centre = total // 2

    # mirrored slot pairs, nearest the centre first
    if total % 2:
        pairs = [(centre - 1 - step, centre + 1 + step) for step in range(total // 2)]
    else:
        pairs = [(centre - 1 - step, centre + step) for step in range(total // 2)]

    # single units of devices with odd counts; the input is served first
    odd = [role for role in units if units[role] % 2]
    if total % 2:
        slots[centre] = odd.pop(0)
        units[slots[centre]] -= 1
    for left_role, right_role in zip(odd[0::2], odd[1::2]):
        left, right = pairs.pop(0)
        slots[left], slots[right] = left_role, right_role
        units[left_role] -= 1
        units[right_role] -= 1

    # the remaining pairs, each device at an even spread over distance from the centre
    share = {role: units[role] // 2 / len(pairs) for role in units} if pairs else {}
    dealt = {role: 0 for role in units}
    for index, (left, right) in enumerate(pairs):
        open_roles = [role for role in units if dealt[role] < units[role] // 2]
        role = max(open_roles, key=lambda role: (index + 1) * share[role] - dealt[role])
        slots[left] = slots[right] = role
        dealt[role] += 1

    return "D" * params.dummies + "".join(slots) + "D" * params.dummies


def unit_grid(params):
    """Role sequences of the rows, bottom up, each with its dummies.

    One row is unit_sequence. In several rows the input's units come first, the same number
    in each row, and every other device's units fill the remaining slots in pairs placed point
    symmetric about the array's centre, nearest the centre first, dealt as in a single row so
    that each device spreads from the centre out. A device with an even number of units then
    has its centroid exactly at the centre. Single units of devices with odd counts take the
    pairs nearest the centre, two devices to a pair.
    """
    if params.rows == 1:
        return [unit_sequence(params)]
    rows = params.rows
    per_row = sum(count // 2 for count in params.fingers) // rows
    slots = [[None] * per_row for _ in range(rows)]
    centre = ((rows - 1) / 2, (per_row - 1) / 2)

    def partner(row, column):
        return rows - 1 - row, per_row - 1 - column

    def distance(place):
        row, column = place
        return ((row - centre[0]) * 2) ** 2 + (column - centre[1]) ** 2

    # input units: the same count in each row, point symmetric, from each row's middle out
    inputs = params.fingers[0] // 2 // rows
    for row in range(rows):
        order = sorted(range(per_row), key=lambda column: (abs(column - centre[1]), column))
        taken = 0
        for column in order:
            if taken == inputs:
                break
            if slots[row][column] is None:
                slots[row][column] = "I"
                taken += 1

    free = sorted((place for place in ((row, column) for row in range(rows) for column in range(per_row))
                   if slots[place[0]][place[1]] is None and place < partner(*place)), key=distance)
    lone = [place for place in ((row, column) for row in range(rows) for column in range(per_row))
            if slots[place[0]][place[1]] is None and place == partner(*place)]
    units = {role: count // 2 for role, count in zip(roles(params), params.fingers)}
    units["I"] = 0
    odd = [role for role in units if units[role] % 2]
    if lone:
        row, column = lone[0]
        slots[row][column] = odd.pop(0)
        units[slots[row][column]] -= 1
    for left_role, right_role in zip(odd[0::2], odd[1::2]):
        place = free.pop(0)
        (row, column), (other_row, other_column) = place, partner(*place)
        slots[row][column], slots[other_row][other_column] = left_role, right_role
        units[left_role] -= 1
        units[right_role] -= 1
    share = {role: units[role] // 2 / len(free) for role in units} if free else {}
    dealt = {role: 0 for role in units}
    for index, place in enumerate(free):
        open_roles = [role for role in units if dealt[role] < units[role] // 2]
        role = max(open_roles, key=lambda role: (index + 1) * share[role] - dealt[role])
        (row, column), (other_row, other_column) = place, partner(*place)
        slots[row][column] = slots[other_row][other_column] = role
        dealt[role] += 1
    dummies = "D" * params.dummies
    return [dummies + "".join(row) + dummies for row in slots]


def tracks_needed(params, sequence=None):
    """met2 tracks of a row: IN, one for the sources and one per output in it (a diode needs one)."""
    if params.diode:
        return 1
    if sequence is None:
        return params.outputs + 2
    return len({role for role in sequence if role not in "DI"}) + 2


def _unit(params, gate):
    return LIBRARY.mos("n", 2, params.width, params.length, gate)


def below(params):
    """True when the fingers are too narrow to carry the row's met2 tracks over their diffusion.

    The tracks then run under the units, between them and the tap, and every diffusion stripe
    reaches down to its own track on met1. The dummies then take their gate contact on top
    like the active units and tie their gates to their own sources, so that nothing else
    crosses the tracks.
    """
    try:
        track_rows(_unit(params, "top"), UNIT_ROW * templates.ROW, tracks_needed(params))
    except ValueError:
        return True
    return False


def _raised_rows(params, active, sequence=None):
    """(unit row, met2 rows low to high) for a row whose tracks run under the units."""
    needed = tracks_needed(params, sequence)
    stripe = active.pins()["sd0"]
    for raise_by in range(1, MAX_RAISE + 1):
        unit_row = UNIT_ROW + TRACK_STEP * raise_by
        high = unit_row * templates.ROW + stripe.xy[1][1] - 160
        rows = list(range(FIRST_TRACK_ROW, high // templates.ROW + 1, TRACK_STEP))
        if len(rows) >= needed:
            return unit_row, rows[-needed:]
    raise ValueError(f"{params.name}: no room for {needed} met2 tracks under the units")


def fingers(params):
    """Every finger of the mirror, left to right, with its nets."""
    result = []
    count = {}
    dummy_gate = "S" if below(params) else "B"
    for role in "".join(unit_grid(params)):
        drain = drain_net(params, role)
        gate = dummy_gate if role == "D" else "IN"
        for _ in range(2):
            index = count.get(role, 0)
            result.append(Finger(f"X{role}_{index}", drain, gate, "S"))
            count[role] = index + 1
    return result


def ports(params):
    outputs = ["OUT"] if params.outputs == 1 else [f"OUT{index}" for index in range(1, params.outputs + 1)]
    return ("IN", *outputs, "S", "B")


def netlist(params):
    """The schematic: one subcircuit, one device per finger."""
    width = params.width / 1000
    length = params.length / 1000
    if params.diode:
        title = f"diode-connected NMOS, {params.fingers[0]} fingers"
    else:
        title = f"NMOS mirror, fingers {', '.join(str(count) for count in params.fingers)} (input first)"
    if params.rows > 1:
        title += f" in {params.rows} rows"
    lines = [f"* {params.name}: {title} of {width:g} um by {length:g} um",
             f".subckt {params.name} {' '.join(ports(params))}"]
    for finger in fingers(params):
        lines.append(f"{finger.name} {finger.drain} {finger.gate} {finger.source} B {MODEL} "
                     f"w={width:g} l={length:g}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"




def layout(params):
    """The mirror as a laygo2 design."""
    if params.rows == 1:
        return _row(params, params.name, unit_sequence(params))
    return _rows(params)


def _rows(params):
    """Rows stacked bottom up, each its own subcell with its own tap, joined by met1 columns.

    Each net leaves every row on its own met2 track, extended past the row's end to the net's
    column; the nets alternate between the left and the right end, which keeps the ring close
    to the devices on both sides.
    """
    m1_m2 = routing_met1_met2()
    design = Design(name=params.name, libname=LIBNAME)
    sequences = unit_grid(params)
    nets = [net for net in ports(params) if net != "B"]
    sides = {net: -1 if index % 2 else 1 for index, net in enumerate(nets)}
    reach = {}
    unit_columns = int(_unit(params, "top").size()[0]) // templates.COLUMN
    total_columns = 2 * UNIT_COLUMN + unit_columns * len(sequences[0])
    for side in (1, -1):
        for order, net in enumerate(net for net in nets if sides[net] == side):
            reach[net] = (side, JOIN_START + JOIN_PITCH * order)

    top, placed = 0, []
    for index, sequence in enumerate(sequences):
        drawing = as_drawing(_row(params, f"{params.name}_r{index}", sequence, reach), LIBRARY)
        instance = LIBRARY.template(drawing.name).generate(name=f"R{index}")
        instance.xy = [0, top]
        design.append(instance)
        placed.append((drawing, top))
        top += templates.ROW * (-(-drawing.size[1] // templates.ROW) + ROW_GAP)

    # join each net's tracks on its column
    for net in nets:
        side, offset = reach[net]
        column = total_columns + offset if side > 0 else -offset
        ys = [base + drawing.pins[net].y0 + (drawing.pins[net].y1 - drawing.pins[net].y0) // 2
              for drawing, base in placed if net in drawing.pins]
        rows = [y // templates.ROW for y in ys]
        design.append(m1_m2.route([[column, min(rows)], [column, max(rows)]]))
        for row in rows:
            design.append(m1_m2.via([column, row]))
        middle = rows[len(rows) // 2]
        x, y = m1_m2[[column, middle]]
        half = int(m1_m2.vwidth[0]) // 2
        design.append(Pin(xy=[[x - half + 15, y - 60], [x + half - 15, y + 60]], layer=["met1", "pin"],
                          netname=net, name=net))
    tap = placed[0][0].pins["B"]
    design.append(Pin(xy=[[tap.x0, tap.y0], [tap.x1, tap.y1]], layer=["met1", "pin"], netname="B", name="B"))
    return design


def _row(params, name, sequence, reach=None):
    """One row of units over its tap; `reach` takes each net's track to a join column,
    (side, columns past the tap's end) by net."""
    grid = placement()
    li_m1 = routing_li1_met1()
    m1_m2 = routing_met1_met2()
    design = Design(name=name, libname=LIBNAME)

    under = below(params)
    active = _unit(params, "top")
    dummy = _unit(params, "top" if under else "bottom")
    present = [role for role in roles(params) if role in sequence]
    if under:
        unit_row, rows = _raised_rows(params, active, sequence)
    else:
        unit_row = UNIT_ROW
        rows = track_rows(active, unit_row * templates.ROW, tracks_needed(params, sequence))
    unit_width = int(active.size()[0])
    unit_columns = unit_width // templates.COLUMN
    total_columns = 2 * UNIT_COLUMN + unit_columns * len(sequence)

    body = LIBRARY.tap("p", total_columns).generate(name="TAP")
    design.place(body, grid, [0, 0])

    placed = []
    for index, role in enumerate(sequence):
        instance = (dummy if role == "D" else active).generate(name=f"U{index}{role}")
        design.place(instance, grid, [UNIT_COLUMN + index * unit_columns, unit_row])
        placed.append((role, instance))

    # met2 rows: IN lowest, outputs highest, sources between (a diode's drains meet IN on met1)
    outputs = [role for role in present if role != "I"]
    if params.diode:
        track = {"S": rows}
    else:
        track = {"IN": [rows[0]], "S": rows[1:len(rows) - len(outputs)]}
    for offset, role in enumerate(outputs):
        track[drain_net(params, role)] = [rows[-1 - offset]]

    # diffusion stripes to their met2 tracks
    column = lambda x: int(x) // templates.COLUMN
    reached = {net: set() for net in track}
    for role, instance in placed:
        for region in range(3):
            x = centre(instance.pins[f"sd{region}"])[0]
            net = drain_net(params, role) if region == 1 else "S"
            if net in reached:
                reached[net].add(column(x))
    for net, columns in reached.items():
        for x in sorted(columns):
            for row in track[net]:
                design.append(m1_m2.via([x, row]))

    # tracks under the units: each stripe down to its net's lowest track on met1
    if under:
        extended = set()
        for role, instance in placed:
            for region in range(3):
                pin = instance.pins[f"sd{region}"]
                x = centre(pin)[0]
                net = drain_net(params, role) if region == 1 else "S"
                if net not in track or x in extended:
                    continue
                extended.add(x)
                bottom = m1_m2[[column(x), min(track[net])]][1] - EXTENSION_PAD
                design.append(Rect(xy=[[pin.xy[0][0], bottom], [pin.xy[1][0], pin.xy[0][1]]],
                                   layer=["met1", "drawing"], netname=net))

    # drain tracks all span the active units, so that every port sits at the row's middle
    active_columns = [column(centre(instance.pins["sd1"])[0]) for role, instance in placed if role != "D"]
    for net, rows_of_net in track.items():
        if net != "S":
            design.append(m1_m2.route([[active_columns[0], rows_of_net[0]], [active_columns[-1], rows_of_net[0]]]))

    # source rows merged into met2 plates, each narrower than wide metal, which would need
    # more space to the drain rows
    half = int(m1_m2.hwidth[0]) // 2
    per_plate = (nm("met2.3b") - 2 * half) // (TRACK_STEP * templates.ROW) + 1
    plates = -(-len(track["S"]) // per_plate)
    for index in range(plates):
        rows_of_plate = track["S"][index * len(track["S"]) // plates:(index + 1) * len(track["S"]) // plates]
        low = m1_m2[[min(reached["S"]), rows_of_plate[0]]]
        high = m1_m2[[max(reached["S"]), rows_of_plate[-1]]]
        design.append(Rect(xy=[[low[0] - half, low[1] - half], [high[0] + half, high[1] + half]],
                           layer=["met2", "drawing"], netname="S"))

    # gate row on met1 across the active units
    pads = [centre(instance.pins["g"]) for role, instance in placed if role != "D"]
    gate_row = pads[0][1] // templates.ROW
    if len(pads) > 1:
        design.append(li_m1.route([[column(pads[0][0]), gate_row], [column(pads[-1][0]), gate_row]]))

    # diode connection: each input drain stripe straight up to its own gate pad
    for role, instance in placed:
        if role == "I":
            x = column(centre(instance.pins["sd1"])[0])
            design.append(m1_m2.route([[x, rows[0]], [x, gate_row]]))

    # dummy gates to the body tap, or under tracks to their own middle stripe (a source)
    tap_y = centre(body.pins["b"])[1]
    for role, instance in placed:
        if role == "D" and under:
            stripe, pad = instance.pins["sd1"], instance.pins["g"]
            design.append(Rect(xy=[[stripe.xy[0][0], stripe.xy[1][1] - 10], [stripe.xy[1][0], pad.xy[1][1]]],
                               layer=["met1", "drawing"], netname="S"))
        elif role == "D":
            x, y = centre(instance.pins["g"])
            design.append(m1_m2.route([[column(x), tap_y // templates.ROW], [column(x), y // templates.ROW]]))

    # tracks out to their join columns
    for net, (side, offset) in (reach or {}).items():
        if net not in track:
            continue
        row = track[net][len(track[net]) // 2]
        end = total_columns + offset if side > 0 else -offset
        start = max(reached[net]) if side > 0 else min(reached[net])
        design.append(m1_m2.route([[start, row], [end, row]]))

    # ports, labelled at the middle of their wires
    middle = (placed[0][1].xy[0] + placed[-1][1].xy[0] + unit_width) // 2
    labels = {}
    for net, rows_of_net in track.items():
        y = m1_m2[[0, rows_of_net[len(rows_of_net) // 2]]][1]
        labels[net] = ("met2", y, int(m1_m2.hwidth[0]) // 2)
    labels["B"] = ("met1", tap_y, int(li_m1.hwidth[0]) // 2)
    if params.diode:
        labels["IN"] = ("met1", pads[0][1], int(li_m1.hwidth[0]) // 2)
    for net in ports(params):
        if net not in labels:
            continue
        layer, y, half = labels[net]
        design.append(Pin(xy=[[middle - 60, y - half + 15], [middle + 60, y + half - 15]],
                          layer=[layer, "pin"], netname=net, name=net))
    return design
