"""Common-centroid array of cap_mim_m3_1 units: two groups in rows, inside a ring of shorted dummies."""

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect

from mazetta.sizing.resistor import MIM_DENSITY, MIM_DW
from mazetta.tech.sky130.geometry import Drawing
from mazetta.tech.sky130.library import LIBRARY, LIBNAME
from mazetta.tech.sky130.rules import nm
from mazetta.tech.sky130.templates import cut_centres

from . import entry as cell_entry

PORTS = ("TA", "BA", "TB", "BB", "D")
MODEL = "sky130_fd_pr__cap_mim_m3_1"
PLATES = {"A": ("TA", "BA"), "B": ("TB", "BB"), "D": ("D", "D")}

# space between neighbouring capm squares: a row's bottom plate must clear the next row's capm
GAP = max(nm("capm.11") + nm("capm.3"), nm("capm.2b") + 2 * nm("capm.3"), nm("capm.2a"))

# wires, nm
STRIP = 1000        # met4 top-plate strip and met2 bottom-plate strip along each row
JOIN = 1000         # vertical joins beside the array
JOIN_SPACE = 500    # between the two joins of one side
OVERLAP = 300       # dummy links reach this far into the plates they join

VIA3 = nm("via3.1_a")
VIA2 = nm("via2.1a_a")

# free met4 band across a dummy, for a row strip passing over it
BAND = STRIP // 2 + nm("m4.5ab")

# a dummy must hold one via3 on each side of the band
SMALLEST_UNIT = 2 * (BAND + nm("m4.3") + VIA3 + nm("capm.4"))


@dataclass(frozen=True)
class CapArrayParams:
    name: str
    unit: int       # capm side, nm
    columns: int    # active units per row
    rows: str       # one letter per active row, bottom up

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"capacitor array name {self.name!r} is not a valid cell name")
        if isinstance(self.unit, bool) or not isinstance(self.unit, int):
            raise TypeError(f"unit side must be an integer (nm), got {self.unit!r}")
        if self.unit % 10:
            raise ValueError(f"unit side {self.unit} nm is off the 10 nm grid that keeps the row centre on grid")
        if self.unit < SMALLEST_UNIT:
            raise ValueError(f"unit side {self.unit} nm is below the {SMALLEST_UNIT} nm that a dummy needs")
        if isinstance(self.columns, bool) or not isinstance(self.columns, int) or self.columns < 2:
            raise ValueError(f"an array needs at least 2 columns for its bottom-plate vias, got {self.columns!r}")
        if not isinstance(self.rows, str) or not self.rows or set(self.rows) - set("AB"):
            raise ValueError(f"rows must be a pattern of A and B such as 'ABBA', got {self.rows!r}")
        if "A" not in self.rows or "B" not in self.rows:
            raise ValueError(f"rows {self.rows!r} must hold both groups")
        if centroid(self.rows, "A") != centroid(self.rows, "B"):
            raise ValueError(f"rows {self.rows!r} do not give both groups one centroid")

    @property
    def pitch(self):
        return self.unit + GAP

    @property
    def ratio(self):
        """Drawn capacitance of group A over group B."""
        return self.rows.count("A") / self.rows.count("B")


@dataclass(frozen=True)
class Unit:
    name: str
    role: str
    column: int
    row: int

    @property
    def top(self):
        return PLATES[self.role][0]

    @property
    def bottom(self):
        return PLATES[self.role][1]


def centroid(rows, group):
    places = [index for index, role in enumerate(rows) if role == group]
    return sum(places) / len(places)


def parse(name, entry):
    """CapArrayParams from a [cell.NAME] table of the cell list.

    rows is the row pattern read from the bottom up ("ABBA", or "BBAABB" for a 1:2 ratio);
    every row holds `columns` units of one group.
    """
    cell_entry.keys(name, entry, ("unit", "columns", "rows"))
    rows = entry["rows"]
    if not isinstance(rows, str):
        raise ValueError(f"cell {name}: rows must be a pattern such as \"ABBA\", got {rows!r}")
    unit = cell_entry.nm(name, "unit", entry["unit"])
    columns = cell_entry.count(name, "columns", entry["columns"], least=2)
    try:
        return CapArrayParams(name=name, unit=unit, columns=columns, rows=rows)
    except ValueError as error:
        raise ValueError(f"cell {name}: {error}") from None


def unit_grid(params):
    """Roles of the units, one string per row from the bottom up, with the dummy ring."""
    ring = "D" * (params.columns + 2)
    return [ring] + ["D" + role * params.columns + "D" for role in params.rows] + [ring]


def units(params):
    """Every unit of the array with its nets, rows from the bottom up, left to right."""
    result = []
    count = {"A": 0, "B": 0, "D": 0}
    for row, roles in enumerate(unit_grid(params)):
        for column, role in enumerate(roles):
            result.append(Unit(f"X{role}{count[role]}", role, column, row))
            count[role] += 1
    return result


def netlist(params):
    """The schematic: one subcircuit, one device per unit, top plate first."""
    side = params.unit / 1000
    per_group = {group: params.columns * params.rows.count(group) for group in "AB"}
    lines = [f"* {params.name}: MIM array, {per_group['A']} + {per_group['B']} units of {side:g} um "
             f"in rows {params.rows}, shorted dummies around",
             f".subckt {params.name} {' '.join(PORTS)}"]
    for unit in units(params):
        lines.append(f"{unit.name} {unit.top} {unit.bottom} {MODEL} w={side:g} l={side:g}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


def hand_capacitance(params, group, cap="nom"):
    """One group's capacitance in farads from the model card's area, edge and corner terms."""
    side = params.unit / 1000
    area = MIM_DENSITY[cap]
    edge = MIM_DENSITY[cap] * MIM_DW[cap] / 2  # per um of perimeter
    unit = area * side**2 + edge * 4 * side + area * MIM_DW[cap] ** 2
    return unit * params.columns * params.rows.count(group)


# templates, each anchored at the lower left corner of a unit's pitch square

def _capm(drawing, side):
    low, high = GAP // 2, GAP // 2 + side
    drawing.add("capm", low, low, high, high)
    grow = nm("capm.3")
    drawing.pins["bottom"] = drawing.add("met3", low - grow, low - grow, high + grow, high + grow)


def _via3_plate(drawing, xs, ys):
    """via3 cuts at every (x, y) and the met4 plate over them; returns the plate."""
    half = VIA3 // 2
    for x in xs:
        for y in ys:
            drawing.add("via3", x - half, y - half, x + half, y + half)
    grow = half + nm("m4.3")
    return drawing.add("met4", xs[0] - grow, ys[0] - grow, xs[-1] + grow, ys[-1] + grow)


def _plate_cuts(side):
    """Top-plate contact columns across a unit."""
    low, high = GAP // 2, GAP // 2 + side
    inset = nm("capm.4")
    return cut_centres(low + inset, high - inset, VIA3, nm("via3.2"))


def _strip_cuts(side):
    """Top-plate contact rows under the row strip."""
    middle = (side + GAP) // 2
    inset = nm("m4.3")
    return cut_centres(middle - STRIP // 2 + inset, middle + STRIP // 2 - inset, VIA3, nm("via3.2"))


def _dummy_cuts(side):
    """Contact rows above the free band of a dummy, and their mirror images below it."""
    pitch = side + GAP
    high = GAP // 2 + side
    upper = cut_centres(pitch // 2 + BAND + nm("m4.3"), high - nm("capm.4"), VIA3, nm("via3.2"))
    lower = [pitch - y for y in reversed(upper)]
    return lower, upper


def unit_template(side):
    """An active unit: its top plate is contacted under the row strip only.

    Magic takes no account of capm lying between met4 and met3, and reads met4 over the
    plate as coupling between the plates, so we keep that met4 to the strip.
    """
    drawing = Drawing(f"capm_unit_{side}")
    _capm(drawing, side)
    drawing.pins["top"] = _via3_plate(drawing, _plate_cuts(side), _strip_cuts(side))
    drawing.size = (side + GAP, side + GAP)
    return drawing


def dummy_template(side):
    """A dummy unit: its top plate is contacted above and below the band that a row strip may cross."""
    drawing = Drawing(f"capm_dummy_{side}")
    _capm(drawing, side)
    columns = _plate_cuts(side)
    lower, upper = _dummy_cuts(side)
    drawing.pins["lower"] = _via3_plate(drawing, columns, lower)
    drawing.pins["upper"] = _via3_plate(drawing, columns, upper)
    drawing.size = (side + GAP, side + GAP)
    return drawing


def _link_cuts(drawing, centres, across, vertical):
    """via3 cuts from a met4 link down to the ring's met3, in the gap between two dummies."""
    half = VIA3 // 2
    enclosure = nm("via3.5")
    for centre in centres:
        x, y = (across, centre) if not vertical else (centre, across)
        drawing.add("via3", x - half, y - half, x + half, y + half)
    first, last = centres[0] - half - enclosure, centres[-1] + half + enclosure
    reach = half + enclosure
    if vertical:
        drawing.add("met3", first, across - reach, last, across + reach)
    else:
        drawing.add("met3", across - reach, first, across + reach, last)


def link_template(side, vertical):
    """Joins a dummy's plates to the next dummy's across the gap, and both to the ring below.

    Placed at the left (or lower) dummy of the two.
    """
    drawing = Drawing(f"capm_link_{'v' if vertical else 'h'}_{side}")
    pitch = side + GAP
    half = VIA3 // 2 + nm("m4.3")
    columns = _plate_cuts(side)
    lower, upper = _dummy_cuts(side)
    if vertical:
        drawing.add("met4", columns[0] - half, upper[-1] + half - OVERLAP,
                    columns[-1] + half, pitch + lower[0] - half + OVERLAP)
        _link_cuts(drawing, columns, pitch, vertical)
    else:
        for cuts in (lower, upper):
            drawing.add("met4", columns[-1] + half - OVERLAP, cuts[0] - half,
                        pitch + columns[0] - half + OVERLAP, cuts[-1] + half)
            _link_cuts(drawing, cuts, pitch, vertical)
    drawing.size = (pitch, pitch)
    return drawing


def via2_template(side):
    """A column of via2 in the gap right of a unit, from the row's met3 strip to its met2 strip."""
    drawing = Drawing(f"capm_via2_{side}")
    pitch = side + GAP
    middle = pitch // 2
    half = VIA2 // 2
    ys = cut_centres(middle - STRIP // 2 + nm("via2.5"), middle + STRIP // 2 - nm("via2.5"), VIA2, nm("via2.2"))
    for y in ys:
        drawing.add("via2", pitch - half, y - half, pitch + half, y + half)
    met2 = half + nm("via2.5")
    drawing.add("met2", pitch - met2, ys[0] - met2, pitch + met2, ys[-1] + met2)
    met3 = half + nm("m3.4")
    drawing.add("met3", pitch - met3, ys[0] - met3, pitch + met3, ys[-1] + met3)
    drawing.size = (pitch, pitch)
    return drawing


def _template(drawing):
    return LIBRARY.template(LIBRARY.register(drawing).name)


def _grid(pitch):
    axis = lambda name: OneDimGrid(name=name, scope=[0, pitch], elements=[0])
    return PlacementGrid(name="capm_units", vgrid=axis("capm_units_x"), hgrid=axis("capm_units_y"))


def _rect(layer, x0, y0, x1, y1):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])


def _pin(net, layer, x0, y0, x1, y1):
    return Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=net, name=net)


def layout(params):
    """The array as a laygo2 design.

    Group A's rows leave to the left and group B's to the right, drawn as mirror images so
    that both groups see the same wiring. Each side has a met4 join for the top plates next
    to the array and a met2 join for the bottom plates outside it.
    """
    side, pitch = params.unit, params.pitch
    grid = _grid(pitch)
    design = Design(name=params.name, libname=LIBNAME)
    roles = unit_grid(params)
    columns, rows = len(roles[0]), len(roles)
    width, height = columns * pitch, rows * pitch
    middle = pitch // 2
    grow = GAP // 2 - nm("capm.3")  # met3 edge inside the pitch square

    masters = {"A": _template(unit_template(side)), "D": _template(dummy_template(side))}
    masters["B"] = masters["A"]
    link = {vertical: _template(link_template(side, vertical)) for vertical in (False, True)}
    via2 = _template(via2_template(side))

    # units
    for unit in units(params):
        instance = masters[unit.role].generate(name=f"U{unit.name[1:]}")
        design.place(instance, grid, [unit.column, unit.row])

    # dummy ring: met3 all round, each dummy joined to its neighbours in the ring
    for y in (0, (rows - 1) * pitch):
        design.append(_rect("met3", grow, y + grow, width - grow, y + pitch - grow))
    for x in (0, (columns - 1) * pitch):
        design.append(_rect("met3", x + grow, grow, x + pitch - grow, height - grow))
    for row in (0, rows - 1):
        for column in range(columns - 1):
            design.place(link[False].generate(name=f"LH{row}_{column}"), grid, [column, row])
    for column in (0, columns - 1):
        for row in range(rows - 1):
            design.place(link[True].generate(name=f"LV{column}_{row}"), grid, [column, row])

    # active rows
    left_join = (-JOIN, 0)
    right_join = (width, width + JOIN)
    outer_left = (-2 * JOIN - JOIN_SPACE, -JOIN - JOIN_SPACE)
    outer_right = (width + JOIN + JOIN_SPACE, width + 2 * JOIN + JOIN_SPACE)
    reach = VIA2 // 2 + nm("via2.5")
    cuts = _plate_cuts(side)
    plate = (cuts[0] - VIA3 // 2 - nm("m4.3"), cuts[-1] + VIA3 // 2 + nm("m4.3"))
    for row, role in enumerate(params.rows, start=1):
        y = row * pitch + middle
        design.append(_rect("met3", pitch + grow, row * pitch + grow, width - pitch - grow, (row + 1) * pitch - grow))
        for column in range(1, params.columns):
            design.place(via2.generate(name=f"V{row}_{column}"), grid, [column, row])
        if role == "A":
            top = (left_join[0], params.columns * pitch + plate[1])
            bottom = (outer_left[0], params.columns * pitch + reach)
        else:
            top = (pitch + plate[0], right_join[1])
            bottom = (2 * pitch - reach, outer_right[1])
        design.append(_rect("met4", top[0], y - STRIP // 2, top[1], y + STRIP // 2))
        design.append(_rect("met2", bottom[0], y - STRIP // 2, bottom[1], y + STRIP // 2))

    # joins and their ports, labelled at the middle
    joins = {"TA": ("met4", left_join), "BA": ("met2", outer_left),
             "TB": ("met4", right_join), "BB": ("met2", outer_right)}
    # every join spans all active rows, so that each side's pair of joins is the same length
    y0, y1 = pitch + middle - STRIP // 2, len(params.rows) * pitch + middle + STRIP // 2
    for net, (layer, (x0, x1)) in joins.items():
        design.append(_rect(layer, x0, y0, x1, y1))
        y = (y0 + y1) // 2
        design.append(_pin(net, layer, x0 + 15, y - 60, x1 - 15, y + 60))
    design.append(_pin("D", "met3", width // 2 - 60, grow + 15, width // 2 + 60, pitch - grow - 15))
    return design
