"""CMOS inverter: an nfet over a p-tap, a pfet in its own n-well under an n-tap, common gate and drain.

The nfet has its gate row on top and the pfet at the bottom, and the two templates are placed
so that these rows coincide: both gates share one poly bar and one contact row.
"""

from dataclasses import dataclass

from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Rect

from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.geometry import GRID_NM
from mazetta.tech.sky130.rules import nm

from . import entry as cell_entry
from .units import centre
from mazetta.tech.sky130.grids import placement, routing_li1_met1, routing_met1_met2
from mazetta.tech.sky130.library import LIBRARY, LIBNAME

PORTS = ("A", "Y", "VDD", "VSS")
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}

# placement, in grid steps: the nfet starts two columns in and three rows up from the p-tap
UNIT_COLUMN = 2
UNIT_ROW = 3


@dataclass(frozen=True)
class CmosParams:
    """An nfet and a pfet of the same length and finger count, as the inverter and the
    transmission gate draw them."""
    name: str
    n_width: int      # nfet finger width, nm
    p_width: int      # pfet finger width, nm
    length: int = 150  # gate length, nm
    fingers: int = 1   # fingers of each device

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"cell name {self.name!r} is not a valid cell name")
        templates.check_mos_params(self.fingers, self.n_width, self.length)
        templates.check_mos_params(self.fingers, self.p_width, self.length)


def parse(name, entry):
    """CmosParams from a [cell.NAME] table of the cell list."""
    cell_entry.keys(name, entry, ("n_width", "p_width"), ("length", "fingers"))
    values = dict(
        n_width=cell_entry.nm(name, "n_width", entry["n_width"]),
        p_width=cell_entry.nm(name, "p_width", entry["p_width"]),
        length=cell_entry.nm(name, "length", entry.get("length", 0.15)),
        fingers=cell_entry.count(name, "fingers", entry.get("fingers", 1)),
    )
    try:
        return CmosParams(name=name, **values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"cell {name}: {error}") from None


def netlist(params):
    """The schematic: one device per finger."""
    length = params.length / 1000
    lines = [f"* {params.name}: inverter, nfet {params.fingers} x {params.n_width / 1000:g} um, "
             f"pfet {params.fingers} x {params.p_width / 1000:g} um, {length:g} um long",
             f".subckt {params.name} {' '.join(PORTS)}"]
    for kind, width, rail in (("n", params.n_width, "VSS"), ("p", params.p_width, "VDD")):
        for index in range(params.fingers):
            lines.append(f"X{kind.upper()}{index} Y A {rail} {rail} {MODELS[kind]} w={width / 1000:g} l={length:g}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"



def _fine_rows():
    """Placement on columns and on the 5 nm grid, for the n-tap, whose height follows the pfet width."""
    return PlacementGrid(name="placement_fine",
                         vgrid=OneDimGrid(name="fine_x", scope=[0, templates.COLUMN], elements=[0]),
                         hgrid=OneDimGrid(name="fine_y", scope=[0, GRID_NM], elements=[0]))


def layout(params):
    """The inverter as a laygo2 design."""
    grid = placement()
    li_m1 = routing_li1_met1()
    m1_m2 = routing_met1_met2()
    design = Design(name=params.name, libname=LIBNAME)

    nfet = LIBRARY.mos("n", params.fingers, params.n_width, params.length, "top")
    p_unit = LIBRARY.mos("p", params.fingers, params.p_width, params.length, "bottom")
    device_columns = int(nfet.size()[0]) // templates.COLUMN
    total_columns = 2 * UNIT_COLUMN + device_columns

    # nfet over the p-tap, pfet with its bottom gate row on the nfet's top one
    ptap = LIBRARY.tap("p", total_columns).generate(name="PTAP")
    design.place(ptap, grid, [0, 0])
    lower = nfet.generate(name="MN")
    design.place(lower, grid, [UNIT_COLUMN, UNIT_ROW])
    gate_y = centre(lower.pins["g"])[1]
    upper = p_unit.generate(name="MP")
    design.place(upper, grid, [UNIT_COLUMN, (gate_y - templates.GATE_ROW_Y) // templates.ROW])

    # the n-tap sits one diffusion spacing above the pfet, so that both n-wells overlap
    p_diff_top = max(box.y1 for box in LIBRARY.drawings[p_unit.cellname].on("diff")) + int(upper.xy[1])
    tap_half = nm("licon.1") // 2 + nm("licon.7")
    tap_y = p_diff_top + nm("difftap.3") + tap_half - templates.ROW
    ntap = LIBRARY.tap("n", total_columns).generate(name="NTAP")
    design.place(ntap, _fine_rows(), [0, tap_y // GRID_NM])

    # one n-well over the pfet's and the n-tap's, since the tap's own is narrower than nwell.1
    wells = [box.moved(int(instance.xy[0]), int(instance.xy[1]))
             for instance in (upper, ntap) for box in LIBRARY.drawings[instance.cellname].on("nwell")]
    design.append(Rect(xy=[[min(box.x0 for box in wells), min(box.y0 for box in wells)],
                           [max(box.x1 for box in wells), max(box.y1 for box in wells)]], layer=["nwell", "drawing"]))

    column = lambda x: int(x) // templates.COLUMN
    row_below = lambda y: int(y) // templates.ROW
    row_above = lambda y: -(-int(y) // templates.ROW)
    regions = range(params.fingers + 1)
    vss_row = row_below(centre(ptap.pins["b"])[1])
    vdd_row = round(centre(ntap.pins["b"])[1] / templates.ROW)

    # sources to the rails on met1, away from the shared gate row
    for region in regions[0::2]:
        x, y = centre(lower.pins[f"sd{region}"])
        design.append(m1_m2.route([[column(x), vss_row], [column(x), row_below(y)]]))
        x, y = centre(upper.pins[f"sd{region}"])
        design.append(m1_m2.route([[column(x), row_above(y)], [column(x), vdd_row]]))

    # drains on met2; the via rows lean away from the gate row to keep met1 spacing there
    drain_columns = [column(centre(lower.pins[f"sd{region}"])[0]) for region in regions[1::2]]
    drain_rows = (row_below(centre(lower.pins["sd1"])[1]), row_above(centre(upper.pins["sd1"])[1]))
    for row in drain_rows:
        for x in drain_columns:
            design.append(m1_m2.via([x, row]))
        if len(drain_columns) > 1:
            design.append(m1_m2.route([[drain_columns[0], row], [drain_columns[-1], row]]))
    link_x = m1_m2[[drain_columns[0], 0]][0]
    half = int(m1_m2.hwidth[0]) // 2
    low_y, high_y = (m1_m2[[0, row]][1] for row in drain_rows)
    design.append(Rect(xy=[[link_x - half, low_y - half], [link_x + half, high_y + half]],
                       layer=["met2", "drawing"], netname="Y"))

    # gate row on met1 across the device
    gate_row = gate_y // templates.ROW
    first = column(centre(lower.pins["sd0"])[0])
    last = column(centre(lower.pins[f"sd{params.fingers}"])[0])
    design.append(li_m1.route([[first, gate_row], [last, gate_row]]))

    # ports, labelled at the middle of their wires
    middle = (first + last) * templates.COLUMN // 2
    met1_half = int(li_m1.hwidth[0]) // 2
    link_y = (low_y + high_y) // 2
    boxes = {"Y": [[link_x - half + 15, link_y - 60], [link_x + half - 15, link_y + 60]]}
    for net, y in (("A", gate_y), ("VSS", centre(ptap.pins["b"])[1]), ("VDD", centre(ntap.pins["b"])[1])):
        boxes[net] = [[middle - 60, y - met1_half + 15], [middle + 60, y + met1_half - 15]]
    for net in PORTS:
        layer = "met2" if net == "Y" else "met1"
        design.append(Pin(xy=boxes[net], layer=[layer, "pin"], netname=net, name=net))
    return design
