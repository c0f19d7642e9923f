"""Transmission gate: an nfet over a p-tap and a pfet in its own n-well under an n-tap.

The two devices face each other with their diffusion, and their gate rows sit outside, next
to the taps, so that GN and GP stay apart. Sources (A) and drains (Z) are joined column by
column on met1 across the gap and along two met2 rows in it.
"""

from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.rules import nm

# one nfet and one pfet, as in the inverter, so its entry reader serves both generators
from .inverter import MODELS, parse
from .units import centre
from mazetta.tech.sky130.grids import placement, routing_li1_met1, routing_met1_met2
from mazetta.tech.sky130.library import LIBRARY, LIBNAME

PORTS = ("A", "Z", "GN", "GP", "VDD", "VSS")

# placement, in grid steps: the nfet starts two columns in and three rows up from the p-tap
UNIT_COLUMN = 2
UNIT_ROW = 3


def netlist(params):
    """The schematic: one device per finger."""
    length = params.length / 1000
    lines = [f"* {params.name}: transmission gate, nfet {params.fingers} x {params.n_width / 1000:g} um, "
             f"pfet {params.fingers} x {params.p_width / 1000:g} um, {length:g} um long",
             f".subckt {params.name} {' '.join(PORTS)}"]
    for kind, width, gate, rail in (("n", params.n_width, "GN", "VSS"), ("p", params.p_width, "GP", "VDD")):
        for index in range(params.fingers):
            lines.append(f"X{kind.upper()}{index} Z {gate} A {rail} {MODELS[kind]} "
                         f"w={width / 1000:g} l={length:g}")
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"



def layout(params):
    """The transmission gate as a laygo2 design."""
    grid = placement()
    li_m1 = routing_li1_met1()
    m1_m2 = routing_met1_met2()
    design = Design(name=params.name, libname=LIBNAME)

    n_unit = LIBRARY.mos("n", params.fingers, params.n_width, params.length, "bottom")
    p_unit = LIBRARY.mos("p", params.fingers, params.p_width, params.length, "top")
    device_columns = int(n_unit.size()[0]) // templates.COLUMN
    total_columns = 2 * UNIT_COLUMN + device_columns

    # nfet over the p-tap
    ptap = LIBRARY.tap("p", total_columns).generate(name="PTAP")
    design.place(ptap, grid, [0, 0])
    lower = n_unit.generate(name="MN")
    design.place(lower, grid, [UNIT_COLUMN, UNIT_ROW])

    # pfet on the first row where its n-well keeps diff/tap.9 from the n-diffusion
    n_diff_top = max(box.y1 for box in LIBRARY.drawings[n_unit.cellname].on("diff")) + int(lower.xy[1])
    p_diff_offset = min(box.y0 for box in LIBRARY.drawings[p_unit.cellname].on("diff"))
    p_low = n_diff_top + nm("diff/tap.9") + nm("diff/tap.8") - p_diff_offset
    upper = p_unit.generate(name="MP")
    design.place(upper, grid, [UNIT_COLUMN, -(-p_low // templates.ROW)])

    # n-tap above the GP contacts, as far from them as a poly contact must keep from diffusion
    gp_y = centre(upper.pins["g"])[1]
    tap_half = nm("licon.1") // 2 + nm("licon.7")
    tap_y = gp_y + nm("licon.1") // 2 + nm("licon.14") + tap_half
    ntap = LIBRARY.tap("n", total_columns).generate(name="NTAP")
    design.place(ntap, grid, [0, -(-tap_y // templates.ROW) - 1])

    # one n-well over the pfet's and the n-tap's, since the tap's own is narrower than nwell.1
    wells = [box.moved(int(instance.xy[0]), int(instance.xy[1]))
             for instance in (upper, ntap) for box in LIBRARY.drawings[instance.cellname].on("nwell")]
    design.append(Rect(xy=[[min(box.x0 for box in wells), min(box.y0 for box in wells)],
                           [max(box.x1 for box in wells), max(box.y1 for box in wells)]], layer=["nwell", "drawing"]))

    column = lambda x: int(x) // templates.COLUMN
    regions = range(params.fingers + 1)
    columns = [column(centre(lower.pins[f"sd{region}"])[0]) for region in regions]

    # each nfet stripe joined to the pfet stripe above it on met1
    half = int(m1_m2.vwidth[0]) // 2
    for region in regions:
        x, low = centre(lower.pins[f"sd{region}"])
        high = centre(upper.pins[f"sd{region}"])[1]
        net = "A" if region % 2 == 0 else "Z"
        design.append(Rect(xy=[[x - half, low], [x + half, high]], layer=["met1", "drawing"], netname=net))

    # A and Z rows on met2 in the gap, each across the whole device
    gap_top = int(upper.pins["sd0"].xy[0][1])
    gap_bottom = int(lower.pins["sd0"].xy[1][1])
    middle_row = round((gap_top + gap_bottom) / 2 / templates.ROW)
    track = {"A": middle_row - 1, "Z": middle_row + 1}
    for net, row in track.items():
        for region in regions[0::2] if net == "A" else regions[1::2]:
            design.append(m1_m2.via([columns[region], row]))
        design.append(m1_m2.route([[columns[0], row], [columns[-1], row]]))

    # gate rows on met1 across each device
    gate_y = {"GN": centre(lower.pins["g"])[1], "GP": gp_y}
    for y in gate_y.values():
        design.append(li_m1.route([[columns[0], y // templates.ROW], [columns[-1], y // templates.ROW]]))

    # ports, labelled at the middle of their wires
    middle = (columns[0] + columns[-1]) * templates.COLUMN // 2
    met1_half = int(li_m1.hwidth[0]) // 2
    met2_half = int(m1_m2.hwidth[0]) // 2
    rows = {net: ("met2", m1_m2[[0, row]][1], met2_half) for net, row in track.items()}
    rows.update({net: ("met1", y, met1_half) for net, y in gate_y.items()})
    rows["VSS"] = ("met1", centre(ptap.pins["b"])[1], met1_half)
    rows["VDD"] = ("met1", centre(ntap.pins["b"])[1], met1_half)
    for net in PORTS:
        layer, y, wire_half = rows[net]
        design.append(Pin(xy=[[middle - 60, y - wire_half + 15], [middle + 60, y + wire_half - 15]],
                          layer=[layer, "pin"], netname=net, name=net))
    return design
