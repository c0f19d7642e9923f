"""A primitive of the cell list placed inside its own guard ring.

The inner cell is written as a subcell of its own name, the same cell as the primitive's own
GDS, so a check can find it by name.
The ring is the inner cell's body: a met1 strap joins the ring to the inner body pin.
"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from mazetta.tech.sky130 import templates
from mazetta.tech.sky130.export import as_drawing, drawing_boxes
from mazetta.tech.sky130.geometry import snap_up
from mazetta.tech.sky130.library import LIBRARY, LIBNAME

from . import entry as cell_entry

# ring kind each inner generator needs: "p" is p-tap on the substrate, "n" is n-tap in an n-well
RING_OF = {"abba_pair": "p", "mirror": "p"}
CLEARANCE = 600     # from everything drawn in the inner cell to the ring's tap (psdm.1 past the implants), nm
STRAP = 260         # met1 strap from the ring to the body pin


@dataclass(frozen=True)
class RingedParams:
    name: str
    inner: str          # cell name of the wrapped primitive
    module: object      # its generator module
    params: object      # its parameters
    kind: str           # "p" or "n"
    body: str = "B"     # the inner port that the ring joins


def parse(name, entry, known):
    """RingedParams from a [cell.NAME] table; `known` holds the cells read before it."""
    cell_entry.keys(name, entry, ("cell",))
    inner = entry["cell"]
    if not isinstance(inner, str) or inner not in known:
        raise ValueError(f"cell {name}: cell {inner!r} is not a cell listed before it")
    generator, params = known[inner]
    if generator not in RING_OF:
        raise ValueError(f"cell {name}: generator {generator} of {inner} has no ring kind")
    from .cells import GENERATORS
    return RingedParams(name, inner, GENERATORS[generator], params, RING_OF[generator])


def _instance(cellname, name, xy):
    instance = LIBRARY.template(cellname).generate(name=name)
    instance.xy = np.array(xy)
    return instance


def netlist(params):
    """The inner subcircuit and a wrapper of the same ports."""
    inner = params.module.netlist(params.params)
    ports = next(line.split()[2:] for line in inner.splitlines() if line.startswith(".subckt"))
    return (inner + f"* {params.name}: {params.inner} inside a {params.kind}-tap ring\n"
            f".subckt {params.name} {' '.join(ports)}\n"
            f"X0 {' '.join(ports)} {params.inner}\n"
            f".ends {params.name}\n")


def layout(params):
    """The inner cell at the origin, the ring around it and the strap to its body pin."""
    drawing = as_drawing(params.module.layout(params.params), LIBRARY)
    design = Design(name=params.name, libname=LIBNAME)
    design.append(_instance(drawing.name, "CORE", [0, 0]))

    inner = drawing_boxes(drawing.name, LIBRARY)
    x0 = min(box.x0 for box in inner) - CLEARANCE
    y0 = min(box.y0 for box in inner) - CLEARANCE
    x1 = max(box.x1 for box in inner) + CLEARANCE
    y1 = max(box.y1 for box in inner) + CLEARANCE
    width, height = snap_up(x1 - x0), snap_up(y1 - y0)
    ring = LIBRARY.register(templates.ring(params.kind, width, height))
    design.append(_instance(ring.name, "RING", [x0, y0]))

    body = drawing.pins[params.body]
    if body.layer != "met1":
        raise ValueError(f"{params.inner}: body pin {params.body} is on {body.layer}, the strap needs met1")
    middle = (body.x0 + body.x1) // 2
    ring_pin = ring.pins["ring"]
    design.append(Rect(xy=[[middle - STRAP // 2, y0 + ring_pin.y0], [middle + STRAP // 2, body.y1]],
                       layer=["met1", "drawing"], name="STRAP"))

    for net, box in drawing.pins.items():
        design.append(Pin(xy=[[box.x0, box.y0], [box.x1, box.y1]], layer=[box.layer, "pin"], netname=net, name=net))
    return design
