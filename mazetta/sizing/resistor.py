"""res_xhigh_po and cap_mim_m3_1 as the kit's combined models give them, with the body's
temperature coefficient of the libs.tech/ngspice set applied on request."""

import math
from dataclasses import dataclass

# combined set, continuous/models_resistors.spice and the parameters_res_* files
SHEET = {"nom": 2000.0, "low": 1700.0, "high": 2300.0}
HEAD_FACTOR = {"nom": 1.0, "low": 0.875, "high": 1.125}
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25.0

# libs.tech/ngspice body coefficient: tc1 moves with the sheet's deviation from 2000 ohm/sq
BODY_TC1, BODY_TC1_SLOPE, BODY_TC2 = -1.47e-3, -5e-7, 2.7e-6
# the combined card multiplies the whole sheet, not its deviation
SLIP_TC1 = BODY_TC1 + BODY_TC1_SLOPE * SHEET["nom"]

# mismatch: body and head (continuous/models_global.spice)
BODY_MISMATCH = 4.64e-2
HEAD_MISMATCH = 6.3e-2

# poly over field oxide, per um2, and its cap corner factor (models_capacitors, parameters_cap_*)
POLY_CAP = 1.06e-16
POLY_CAP_FACTOR = {"nom": 1.0, "low": 0.81, "high": 1.19}

# cap_mim_m3_1: area density and the edge shrink by cap corner
MIM_DENSITY = {"nom": 2.0e-15, "low": 1.78e-15, "high": 2.23e-15}
MIM_DW = {"nom": 0.15, "low": 0.055, "high": 0.245}

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# metal of one joint between two units in series (both heads' li1 and met1, their vias and the
# met2 between them): 3 to 4 fF each on the correlator's extracted loads of 2026-12-19
JOINT_CAP = 3.5e-15


def _narrow(width):
    return 0.0672 * max(0.69 - width, 0.0)


def body_tc(res, mode):
    if mode is None:
        return 0.0, 0.0
    if mode == "ngspice":
        return BODY_TC1 + BODY_TC1_SLOPE * (SHEET[res] - SHEET["nom"]), BODY_TC2
    if mode == "slip":
        return SLIP_TC1, BODY_TC2
    raise ValueError(f"unknown temperature coefficient {mode!r}; known: ngspice, slip")


@dataclass(frozen=True)
class Unit:
    """One res_xhigh_po unit, width and length in um."""
    width: float
    length: float

    def __post_init__(self):
        if self.width not in WIDTHS:
            raise ValueError(f"res_xhigh_po comes in widths {WIDTHS} um, not {self.width}")
        if self.length < 0.5:
            raise ValueError(f"unit length {self.length} um is below 0.5 um")

    @property
    def weff(self):
        return self.width - 0.056

    def head(self, res="nom", temp=TNOM):
        base = 188.2 / (self.weff - _narrow(self.width) + 1.41) * HEAD_FACTOR[res]
        delta = temp - TNOM
        return base * (1 + HEAD_TC[0] * delta + HEAD_TC[1] * delta**2)

    def body(self, res="nom", temp=TNOM, tempco=None):
        base = SHEET[res] * (self.length - 0.0592) / (self.weff - _narrow(self.width))
        tc1, tc2 = body_tc(res, tempco)
        delta = temp - TNOM
        return base * (1 + tc1 * delta + tc2 * delta**2)

    def ohms(self, res="nom", temp=TNOM, tempco=None):
        """Resistance at small bias; the voltage terms of the card move it by under 0.1 percent here."""
        return 2 * self.head(res, temp) + self.body(res, temp, tempco)

    def sigma(self):
        """Relative sigma of one unit's resistance in a mismatch sample (both heads draw together)."""
        total = self.ohms()
        body = self.body() / total * BODY_MISMATCH / math.sqrt(self.width * self.length)
        head = 2 * self.head() / total * HEAD_MISMATCH / math.sqrt(self.width)
        return math.hypot(body, head)

    def capacitance(self, cap="nom"):
        """Poly-to-substrate capacitance of one unit, half at each end."""
        return POLY_CAP * POLY_CAP_FACTOR[cap] * self.weff * (self.length + 2.08)

    @property
    def area(self):
        return self.width * self.length


@dataclass(frozen=True)
class Array:
    """Units in `series` strings, `parallel` strings side by side."""
    unit: Unit
    series: int
    parallel: int = 1

    def __post_init__(self):
        if self.series < 1 or self.parallel < 1:
            raise ValueError("an array needs at least one unit in series and one in parallel")

    @property
    def units(self):
        return self.series * self.parallel

    def ohms(self, res="nom", temp=TNOM, tempco=None):
        return self.unit.ohms(res, temp, tempco) * self.series / self.parallel

    def sigma(self):
        return self.unit.sigma() / math.sqrt(self.units)

    def output_capacitance(self, cap="nom"):
        """Poly capacitance, and the metal of each joint between two units, seen at the far end
        when the near end is at AC ground.

        Each node's share is weighted by the square of its place along the string, which
        gives the admittance of the string at frequencies below its own RC.
        """
        per_node = self.parallel * self.unit.capacitance(cap)
        total = 0.0
        for node in range(self.series + 1):
            share = 0.5 if node in (0, self.series) else 1.0
            joint = JOINT_CAP * self.parallel if 0 < node < self.series else 0.0
            total += (share * per_node + joint) * (node / self.series) ** 2
        return total

    @property
    def area(self):
        return self.units * self.unit.area


def unit_length(width, ohms):
    """Length in um of one unit of a width that makes a resistance at 27 C on the nominal sheet."""
    probe = Unit(width, 1.0)
    per_um = SHEET["nom"] / (probe.weff - _narrow(width))
    return (ohms - 2 * probe.head(temp=27)) / per_um + 0.0592


def mim(width, length, cap="nom"):
    """cap_mim_m3_1 of a drawn width and length in um."""
    return MIM_DENSITY[cap] * (width + MIM_DW[cap]) * (length + MIM_DW[cap])
