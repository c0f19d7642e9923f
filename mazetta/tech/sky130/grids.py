"""The placement grid and the routing grids, as laygo2 grid objects (nm)."""

import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from . import templates
from .library import LIBRARY


def _axis(name, pitch):
    return OneDimGrid(name=name, scope=[0, pitch], elements=[0])


def placement():
    return PlacementGrid(name="placement", vgrid=_axis("placement_x", templates.COLUMN),
                         hgrid=_axis("placement_y", templates.ROW))


def _routing(name, x_pitch, y_pitch, vertical, horizontal, via):
    """A routing grid with one vertical and one horizontal layer and the via between them."""
    vlayer, vwidth = vertical
    hlayer, hwidth = horizontal
    via_template = LIBRARY.template(via)
    return RoutingGrid(
        name=name,
        vgrid=_axis(f"{name}_x", x_pitch),
        hgrid=_axis(f"{name}_y", y_pitch),
        vwidth=CircularMapping([vwidth]),
        hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([vwidth // 2]),
        hextension=CircularMapping([hwidth // 2]),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via_template]]), dtype=object),
        primary_grid="vertical",
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
    )


def routing_li1_met1():
    """li1 columns under met1 rows, joined by mcon."""
    return _routing("routing_li1_met1", templates.COLUMN, templates.ROW, ("li1", 170), ("met1", 230), "via_mcon")


def routing_met1_met2():
    """met1 columns under met2 rows, joined by via."""
    return _routing("routing_met1_met2", templates.COLUMN, templates.ROW, ("met1", 260), ("met2", 260), "via_1")


def routing_met2_met3():
    """met3 columns over met2 rows, joined by via2; rows are three placement rows apart."""
    return _routing("routing_met2_met3", 3 * templates.COLUMN, 3 * templates.ROW, ("met3", 300), ("met2", 280), "via_2")


def all_grids():
    return {
        "placement": placement(),
        "routing_li1_met1": routing_li1_met1(),
        "routing_met1_met2": routing_met1_met2(),
        "routing_met2_met3": routing_met2_met3(),
    }
