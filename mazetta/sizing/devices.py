"""Transistors of the correlator at an operating point, from the gm/ID tables."""

import math
from dataclasses import dataclass

from mazetta.gmid import lookup
from mazetta.roots import solve

# nfet_01v8 threshold mismatch of one device (continuous/models_global.spice and the
# subcircuit's delvto line): sigma = A / sqrt(W L), times three size factors
NFET_VT_MISMATCH = 3.356e-3


def nfet_vt_sigma(finger_width, length, total_width):
    """Threshold sigma in volts of an nfet_01v8 of fingers in parallel, each drawn alone."""
    factor = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / finger_width + 0.965)
              * (0.001 * 56 / (finger_width * length) + 0.999))
    return NFET_VT_MISMATCH * factor / math.sqrt(length * total_width)


def family(device, finger_width):
    """The table family whose width is nearest the drawn finger."""
    if device == "nfet":
        if finger_width >= 2.0:
            return "nfet_01v8_w4"
        return "nfet_01v8_w1" if finger_width >= 0.75 else "nfet_01v8_w0p5"
    if device == "pfet":
        return "pfet_01v8_w4"
    raise ValueError(f"unknown device {device!r}")


@dataclass(frozen=True)
class Mos:
    name: str
    finger_width: float
    length: float
    fingers: int
    device: str = "nfet"

    def __post_init__(self):
        if self.fingers < 1 or self.finger_width < 0.42 or self.length < 0.15:
            raise ValueError(f"{self.name}: {self.fingers} fingers of {self.finger_width} by {self.length} um "
                             f"is not a drawable device")

    @property
    def width(self):
        return self.finger_width * self.fingers

    def table(self, tables, corner):
        return lookup.load(str(tables), family(self.device, self.finger_width), corner)

    def vt_sigma(self):
        if self.device != "nfet":
            raise ValueError("only nfet_01v8 mismatch is modelled here")
        return nfet_vt_sigma(self.finger_width, self.length, self.width)


@dataclass
class Point:
    """A device's bias and its small-signal figures, whole-device values in SI units."""
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmbs: float
    cgg: float
    cdd: float
    css: float
    gm_id: float
    vstar: float


def at(mos, tables, corner, vgs, vds, vsb=0.0):
    figures = mos.table(tables, corner).point(mos.length, vgs, vds, vsb)
    w = mos.width
    return Point(vgs, vds, vsb, figures["id_w"] * w, figures["gm_w"] * w, figures["gds_w"] * w,
                 figures["gmbs_w"] * w, figures["cgg_w"] * w, figures["cdd_w"] * w, figures["css_w"] * w,
                 figures["gm_id"], figures["vstar"])


def current(mos, tables, corner, vgs, vds, vsb=0.0):
    """Drain current alone; below the table's first VDS step above zero it is taken as linear in VDS."""
    table = mos.table(tables, corner)
    first = table.lists[3][1]
    # a gate below its source only leaks: the table's VGS = 0 stands for it
    vgs = max(vgs, 0.0)
    if vds >= first:
        return table.lookup("id_w", mos.length, vgs, vds, vsb) * mos.width
    return table.lookup("id_w", mos.length, vgs, first, vsb) * mos.width * max(vds, 0.0) / first


def carrying(mos, tables, corner, current, vds, vsb=0.0):
    """The device's point when it carries a current at a drain voltage."""
    vgs = mos.table(tables, corner).vgs("id_w", current / mos.width, mos.length, vds, vsb)
    return at(mos, tables, corner, vgs, vds, vsb)


def diode(mos, tables, corner, current, vsb=0.0):
    """A diode-connected device (drain on gate) carrying a current."""
    table = mos.table(tables, corner)
    density = current / mos.width
    vgs = solve(lambda v: table.lookup("id_w", mos.length, v, v, vsb) - density, 0.1, 1.8, steps=36)
    return at(mos, tables, corner, vgs, vgs, vsb)
