"""The correlator's every size, derived from a few choices by the rules below."""

import math
from dataclasses import dataclass, replace

from . import devices
from .design import Condition, Design, evaluate
from .devices import Mos, at, diode
from .resistor import MIM_DENSITY, MIM_DW, Array, Unit, unit_length

IBIAS = 20e-6
BIAS_WIDTH, BIAS_LONGEST = 0.69, 10.0
GATE_UNIT_WIDTH = 5.73
RF_LENGTH = 0.15
PAIR_FINGERS = 8
# The RF pair's gate fingers are kept short and contacted at both ends: 13.1 um fingers
# contacted at one end put 2.23 kOhm of poly behind each, which took about 15 percent of the
# bandwidth at ss_cold_rchigh on an rc extraction.
RF_FINGER_LONGEST = 3.5
TAIL_LENGTH = 0.5
TAIL_PROBE = 5.0             # finger of the table lookup that sizes the tail
TAIL_SATURATION = 0.1         # tail V* this far below its drain
NARROW_FINGER = 1.0
# a DAC unit is two fingers of half the narrow finger, the mirror primitive's two-finger unit
DAC_FINGER = 0.5
DAC_UNIT_FINGERS = 2
DAC_REFERENCE_UNITS = 16
# the steering switch, the narrowest nfet: it sits in saturation as the sink's cascode, and its
# drain is on the output
DAC_SWITCH_WIDTH = 0.42
DAC_SINK_DRAIN = 0.8
INTEGRATOR_OHMS, INTEGRATOR_FARADS = 40e3, 0.5e-12
# share of the RF signal lost in the coupling capacitor against the RF pair's input
COUPLING_LOSS = 0.0275
# The bias resistor puts the high-pass corner at this frequency at tt, so that with the sheet at
# its lowest, the loads' coefficient at 125 C and the capacitor at its smallest corner (about
# 1.5 times as high) it still stays under 2 MHz.
RF_HIGHPASS = 1.2e6
ARRAY_ERROR = 0.03


@dataclass(frozen=True)
class Choice:
    load: Array
    tail_ma: float
    share: float
    gm_id_rf: float
    quad_width: float
    quad_length: float
    dac_step_mv: float
    dac_length: float
    tail_node: float = 0.25
    quad_source: float = 0.6
    coupling_loss: float = COUPLING_LOSS


def fit(target, unit, max_series=64, max_parallel=16, tolerance=0.01):
    """The smallest series and parallel array of a unit within a tolerance of a resistance
    (27 C, nominal sheet), or else the nearest one."""
    ohms = unit.ohms(temp=27)
    candidates = []
    for parallel in range(1, max_parallel + 1):
        series = max(1, round(target * parallel / ohms))
        if series <= max_series:
            array = Array(unit, series, parallel)
            candidates.append((abs(array.ohms(temp=27) / target - 1), array))
    close = [item for item in candidates if item[0] <= tolerance]
    if close:
        return min(close, key=lambda item: (item[1].units, item[0]))[1]
    error, array = min(candidates, key=lambda item: item[0])
    if error > ARRAY_ERROR:
        raise ValueError(f"no array of {unit} comes within {ARRAY_ERROR:.0%} of {target:.0f} ohm")
    return array


def bias_array(target, width=BIAS_WIDTH, longest=BIAS_LONGEST):
    """Units in series of one width, each cut to the length that makes the total."""
    series = max(1, math.ceil(target / Unit(width, longest).ohms(temp=27)))
    return Array(Unit(width, round(max(unit_length(width, target / series), 0.5), 2)), series, 1)


def mim_side(farads):
    """Side of a square cap_mim_m3_1 of a capacitance at the nominal corner, on a 0.05 um grid."""
    side = math.sqrt(farads / MIM_DENSITY["nom"]) - MIM_DW["nom"]
    return round(math.ceil(side / 0.05) * 0.05, 2)


def _snap(value, step=0.05):
    return round(round(value / step) * step, 3)


def gate_array(ohms):
    """A short wide unit, or several in parallel, for the quad gate resistors."""
    for parallel in range(1, 9):
        length = unit_length(GATE_UNIT_WIDTH, ohms * parallel)
        if length >= 0.5:
            return Array(Unit(GATE_UNIT_WIDTH, round(length, 2)), 1, parallel)
    raise ValueError(f"no gate resistor of {ohms:.0f} ohm from {GATE_UNIT_WIDTH} um units")


def dac_parts(choice, tables, tt, quad):
    """DAC unit sink and the resistor that feeds its reference diode, for the step at tt.

    The step is taken with the LO switched, where the RF pair holds the quads' sources and each
    output sees its load alone, as the calibration loop and the static bench's sweep see it.
    """
    unit = Mos("dac_unit", DAC_FINGER, choice.dac_length, DAC_UNIT_FINGERS)
    unit_current = choice.dac_step_mv * 1e-3 / (2 * choice.load.ohms(temp=27))
    gate = unit.table(tables, tt.table).vgs("id_w", unit_current / unit.width, unit.length, DAC_SINK_DRAIN)
    reference = Mos("dac_reference", DAC_FINGER, choice.dac_length, DAC_UNIT_FINGERS * DAC_REFERENCE_UNITS)
    current = at(reference, tables, tt.table, gate, gate).id
    # the step follows the resistor, and the search sets the step, so the fewest units will do;
    # an even count, which the layout splits into two equal arrays
    target = (tt.vdd - gate) / current
    array = fit(target, choice.load.unit, tolerance=ARRAY_ERROR)
    if array.series % 2 and array.series > 1:
        array = min((Array(array.unit, array.series + step, array.parallel) for step in (-1, 1)),
                    key=lambda option: abs(option.ohms(temp=27) - target))
    return unit, array


def build(choice, tables, spec, iterations=3):
    tt = spec.corner("tt")
    corner, vdd = tt.table, tt.vdd
    tail_current = choice.tail_ma * 1e-3
    nfet4 = Mos("probe", 4.0, RF_LENGTH, 1)

    # RF pair at its gm/ID
    vds_rf = choice.quad_source - choice.tail_node
    table = nfet4.table(tables, corner)
    vgs = table.vgs("gm_id", choice.gm_id_rf, RF_LENGTH, vds_rf, choice.tail_node)
    density = table.lookup("id_w", RF_LENGTH, vgs, vds_rf, choice.tail_node)
    rf_width = tail_current / 2 / density
    rf_fingers = 4 * math.ceil(rf_width / RF_FINGER_LONGEST / 4)
    rf = Mos("rf", max(_snap(rf_width / rf_fingers), 0.5), RF_LENGTH, rf_fingers)
    quad = Mos("quad", _snap(choice.quad_width / PAIR_FINGERS), choice.quad_length, PAIR_FINGERS)

    # tail at a V* below its drain, and its reference diode
    probe = Mos("probe", TAIL_PROBE, TAIL_LENGTH, 1)
    table = probe.table(tables, corner)
    vgs = table.vgs("gm_id", 2 / (choice.tail_node - TAIL_SATURATION), TAIL_LENGTH, choice.tail_node)
    width = tail_current / table.lookup("id_w", TAIL_LENGTH, vgs, choice.tail_node)
    reference_current = IBIAS / (1 - choice.share) if choice.share < 1 else 2.5 * IBIAS
    # one mirror of equal fingers: the diode is two of them, and the tail's finger count
    # sets the ratio, so the finger width follows from the tail's width
    ratio = max(1, round(tail_current / reference_current))
    finger = _snap(width / (2 * ratio))
    tail = Mos("tail", finger, TAIL_LENGTH, 2 * ratio)
    reference = Mos("tail_reference", finger, TAIL_LENGTH, 2)
    gate = devices.solve(lambda v: at(tail, tables, corner, v, choice.tail_node).id - tail_current, 0.3, 1.5)
    tracking = at(reference, tables, corner, gate, gate).id - (IBIAS if choice.share < 1 else 0.0)
    tail_resistor = bias_array((vdd - gate) / tracking) if choice.share > 0 and tracking > 0 else None

    unit, dac_resistor = dac_parts(choice, tables, tt, quad)

    replica_rf = Mos("replica_rf", NARROW_FINGER, RF_LENGTH, 1)
    replica_lo = Mos("replica_lo", NARROW_FINGER, choice.quad_length, 1)
    rf_density = tail_current / 2 / rf.width
    lo_density = tail_current / 4 / quad.width
    tail_bottom, source_bottom = choice.tail_node, choice.quad_source - 0.08

    design = None
    for _ in range(iterations):
        current_a = rf_density * replica_rf.width
        current_b = lo_density * replica_lo.width
        rfcm = tail_bottom + diode(replica_rf, tables, corner, current_a, tail_bottom).vgs
        locm = source_bottom + diode(replica_lo, tables, corner, current_b, source_bottom).vgs
        arrays = {
            "replica_rf_top": bias_array((vdd - rfcm) / current_a),
            "replica_rf_bottom": bias_array(tail_bottom / current_a),
            "replica_lo_top": bias_array((vdd - locm) / current_b),
            "replica_lo_bottom": bias_array(source_bottom / current_b),
        }
        previous = design
        design = Design(
            load=choice.load, rf=rf, quad=quad, tail=tail, tail_reference=reference, tail_resistor=tail_resistor,
            dac_unit=unit, dac_reference_units=DAC_REFERENCE_UNITS, dac_resistor=dac_resistor,
            dac_switch=Mos("dac_switch", DAC_SWITCH_WIDTH, 0.15, 1),
            replica_rf=replica_rf, replica_lo=replica_lo, **arrays,
            gate_resistor=previous.gate_resistor if previous else gate_array(200.0),
            integrator_resistor=bias_array(INTEGRATOR_OHMS),
            integrator_cap=(mim_side(INTEGRATOR_FARADS),) * 2,
            coupling_cap=previous.coupling_cap if previous else (mim_side(1e-12),) * 2,
            rf_bias_resistor=previous.rf_bias_resistor if previous else bias_array(80e3),
            dump_n=Mos("dump_n", 2.0, 0.15, 1), dump_p=Mos("dump_p", 4.0, 0.15, 1, "pfet"),
            ibias=IBIAS)
        figures = evaluate(design, tables, Condition(tt), detail=False)
        if figures.problems:
            raise ValueError(f"at tt: {figures.problems[0]}")
        value = figures.values

        # move the replicas' bottom nodes by what the core misses its targets by
        tail_bottom += choice.tail_node - value["tail_v"]
        source_bottom += choice.quad_source - value["source_v"]

        # gate resistor matches the LO path to the RF path; coupling and bias from the RF input
        rg = value["rf_delay_ps"] * 1e-12 / (value["quad_gate_ff"] * 1e-15)
        design = _with(design, gate_resistor=gate_array(rg))
        input_cap = value["rf_input_ff"] * 1e-15
        coupling = input_cap * (1 - choice.coupling_loss) / choice.coupling_loss
        side = mim_side(coupling)
        design = _with(design, coupling_cap=(side, side),
                       rf_bias_resistor=bias_array(1 / (2 * math.pi * RF_HIGHPASS * (coupling + input_cap))))
    return design


def _with(design, **changes):
    return replace(design, **changes)


# DAC switch drivers, at the smallest drawable size
INVERTER_N = Mos("inverter_n", 0.42, 0.15, 1)
INVERTER_P = Mos("inverter_p", 0.84, 0.15, 1, "pfet")
