"""The correlator's sizes, and its estimated figures at one corner."""

import math
from dataclasses import dataclass, field, replace

from mazetta.gmid.lookup import OutsideGrid
from . import devices
from .devices import Mos, at, carrying, current, diode, solve
from .resistor import Array, mim

# bench conditions of the specification
LO_SWING = 0.3            # differential LO in each static state, V
LOAD_CAP = 50e-15         # on each output
SOURCE_OHMS = 50.0        # RF source, per side
SOURCE_DIFFERENTIAL = 100.0
LO_HZ, IF_HZ = 100e6, 10e6
P1DB_TARGET = 0.1         # differential RF, Vpp

# extraction allowances, from the compact layout's extraction
# Each output of the compact block with 900 ohm loads, extracted on 2026-12-20: 48.7 and 53.1 fF
# (python -m mazetta.checks.output_wiring), about 14 fF of it to the quad sources, 13 to 16 fF
# to VSS and 8 to 9 fF to VDD.
OUTPUT_WIRING_CAP = 53e-15
# the RF pair's input beyond its own gate capacitance: Miller from the drain and the gate wiring
RF_INPUT_EXTRA_CAP = 15e-15
# Conversion gain measured over the estimate: the temperature study read 2.012 V/V at
# ff_hot_rclow on the block of 2026-12-20, where these estimates gave 2.21 V/V.
GAIN_ALLOWANCE = 0.91
# bandwidth kept once wiring resistance is extracted, rc netlist against capacitance only at
# ss_cold_rchigh: 0.9171 against 0.9173 GHz on the same compact block (signoff sim small_signal)
RC_BANDWIDTH_FACTOR = 0.9998
# The MSB's switch pair is drawn with this many of the record's switch fingers: on one, at 32
# units, its VGS held B5 low enough for the MSB sinks' channel-length modulation to take 0.43 mV
# off the 31 to 32 step at ss_hot_rclow in the extracted block.
MSB_SWITCH_FINGERS = 2
SOURCE_NODE_WIRING_CAP = 5e-15
SOURCE_WIRING_OHMS = 2.0
RF_PATH_ALLOWANCE = 30e-12     # RF delay the estimate misses: 50 ps against 19.6 ps at tt on the block extracted on 2026-12-19
LO_EDGE = 100e-12          # rise of the bench's square-wave LO
SATURATION_MARGIN = 0.05   # VDS above V* that counts as saturated
NOISE_GAMMA = 1.0
RING_SHARE = 0.6           # guard rings and well spacing, against the devices they enclose
ROUTING_SHARE = 0.3


@dataclass(frozen=True)
class Design:
    load: Array
    rf: Mos
    quad: Mos
    tail: Mos
    tail_reference: Mos
    tail_resistor: Array
    dac_unit: Mos
    dac_reference_units: int
    dac_resistor: Array
    dac_switch: Mos
    replica_rf: Mos
    replica_rf_top: Array
    replica_rf_bottom: Array
    replica_lo: Mos
    replica_lo_top: Array
    replica_lo_bottom: Array
    gate_resistor: Array
    integrator_resistor: Array
    integrator_cap: tuple
    coupling_cap: tuple
    rf_bias_resistor: Array
    dump_n: Mos
    dump_p: Mos
    ibias: float = 20e-6

    @property
    def dac_reference(self):
        unit = self.dac_unit
        return Mos("dac_reference", unit.finger_width, unit.length, unit.fingers * self.dac_reference_units)

    def dac_bit(self, bit):
        unit = self.dac_unit
        return Mos(f"dac_bit{bit}", unit.finger_width, unit.length, unit.fingers * 2**bit)


@dataclass
class Condition:
    corner: object
    tempco: object = None

    @property
    def name(self):
        return self.corner.name + ("" if self.tempco is None else "+tc" if self.tempco == "ngspice" else f"+{self.tempco}")


@dataclass
class Figures:
    condition: str
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    def __getitem__(self, key):
        return self.values[key]


def _ohms(array, corner, tempco):
    return array.ohms(corner.res, corner.temp, tempco)


def tail_reference(design, tables, corner, tempco):
    """IBIAS and the tracking resistor's current into one diode; returns its VGS and both currents."""
    resistor = _ohms(design.tail_resistor, corner, tempco) if design.tail_resistor else math.inf
    mos, table = design.tail_reference, corner.table

    def excess(vgs):
        supplied = design.ibias + (corner.vdd - vgs) / resistor
        drawn = at(mos, tables, table, vgs, vgs).id
        return supplied - drawn

    vgs = solve(excess, 0.3, 1.5)
    tracking = (corner.vdd - vgs) / resistor
    return vgs, tracking


def resistor_diode(mos, top, bottom, tables, corner, vdd):
    """VDD, a resistor, a diode and a resistor to ground: the diode's gate and source voltages and current."""

    def excess(source):
        flowing = source / bottom
        return (vdd - source - diode(mos, tables, corner, flowing, vsb=source).vgs) / top - flowing

    source = solve(excess, 0.01, 0.8, steps=36)
    flowing = source / bottom
    return source + diode(mos, tables, corner, flowing, vsb=source).vgs, source, flowing


def dac_reference(design, tables, corner, tempco):
    resistor = _ohms(design.dac_resistor, corner, tempco)
    mos = design.dac_reference

    def excess(vgs):
        return (corner.vdd - vgs) / resistor - at(mos, tables, corner.table, vgs, vgs).id

    vgs = solve(excess, 0.3, 1.5)
    return vgs, (corner.vdd - vgs) / resistor


def quad_split(design, tables, corner, total, gates, drain):
    """Source voltage and the two quads of a pair sharing a total current, gates at (on, off)."""
    mos = design.quad

    def excess(source):
        return sum(devices.current(mos, tables, corner, gate - source, drain - source, source) for gate in gates) - total

    source = solve(excess, 0.0, min(0.8, max(gates) - 0.05), steps=40)
    return source, [at(mos, tables, corner, gate - source, drain - source, source) for gate in gates]


def rf_split(design, tables, corner, tail_current, common, differential, drain):
    """Tail node voltage and the difference of the RF pair's currents at a differential input."""
    mos = design.rf
    gates = (common + differential / 2, common - differential / 2)

    def currents(tail):
        return [current(mos, tables, corner, gate - tail, drain - tail, tail) for gate in gates]

    tail = solve(lambda node: sum(currents(node)) - tail_current, 0.0, min(0.8, drain), steps=40)
    one, two = currents(tail)
    return tail, one - two


def p1db(design, tables, corner, tail_current, common, drain):
    """Differential input in Vpp at 1 dB compression of the RF pair's fundamental.

    The pair's static transfer is taken on a grid of inputs and a sine is run through it.
    """
    top = 0.8
    inputs = [top * (index / 40) ** 1.5 for index in range(41)]
    outputs = [rf_split(design, tables, corner, tail_current, common, v, drain)[1] for v in inputs]
    samples = 64

    def fundamental(amplitude):
        total = 0.0
        for index in range(samples):
            phase = 2 * math.pi * (index + 0.5) / samples
            level = amplitude * math.sin(phase)
            total += math.copysign(_interpolate(inputs, outputs, abs(level)), level) * math.sin(phase)
        return 2 * total / samples

    small = 0.002
    reference = fundamental(small) / small

    def compression(amplitude):
        return 20 * math.log10(fundamental(amplitude) / amplitude / reference) + 1.0

    if compression(top) > 0:
        raise ValueError(f"the RF pair does not compress by 1 dB below {2 * top:g} Vpp")
    return 2 * solve(compression, small, top, steps=30)


def _interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise ValueError(f"{x:g} lies past the sampled transfer")


def evaluate(design, tables, condition, detail=True):
    """Estimated figures at one corner; `detail` adds the linear range, the slowest estimate."""
    corner, tempco = condition.corner, condition.tempco
    table = corner.table
    out = Figures(condition.name)
    value = out.values
    vdd = corner.vdd
    try:
        rl = _ohms(design.load, corner, tempco)
        value["rload_ohm"] = rl

        # bias
        vref, tracking = tail_reference(design, tables, corner, tempco)
        value["tail_reference_v"] = vref
        value["tracking_ua"] = tracking * 1e6
        rfcm, tail_target, replica_rf_current = resistor_diode(
            design.replica_rf, _ohms(design.replica_rf_top, corner, tempco),
            _ohms(design.replica_rf_bottom, corner, tempco), tables, table, vdd)
        locm, source_target, replica_lo_current = resistor_diode(
            design.replica_lo, _ohms(design.replica_lo_top, corner, tempco),
            _ohms(design.replica_lo_bottom, corner, tempco), tables, table, vdd)
        value.update(rfcm_v=rfcm, locm_v=locm, replica_tail_v=tail_target, replica_source_v=source_target)

        # DAC current at its reference's drain voltage, for the loads' drop
        dac_vgs, dac_current = dac_reference(design, tables, corner, tempco)
        unit_reference = at(design.dac_unit, tables, table, dac_vgs, dac_vgs)

        # core in the switched state, by fixed point
        tail_node, source, out_cm = tail_target, source_target, vdd - 0.5
        dac_total = 63 * unit_reference.id
        for _ in range(40):
            tail_point = at(design.tail, tables, table, vref, tail_node)
            rf_current = tail_point.id / 2
            out_cm = vdd - rl * (rf_current + dac_total / 2)
            source, (on, off) = quad_split(design, tables, table, rf_current,
                                           (locm + LO_SWING / 2, locm - LO_SWING / 2), out_cm)
            rf_point = carrying(design.rf, tables, table, rf_current, source - tail_node, tail_node)
            new = rfcm - rf_point.vgs
            if abs(new - tail_node) < 1e-6:
                break
            tail_node = 0.5 * (tail_node + new)
        tail_current = tail_point.id
        value.update(tail_ma=tail_current * 1e3, tail_v=tail_node, source_v=source, out_v=out_cm)
        value["tail_tracking_share"] = tracking / (tracking + design.ibias)

        # at rest, for the offset of the quads; the DAC's step with the LO switched
        rest_source, (rest_one, rest_two) = quad_split(design, tables, table, rf_current, (locm, locm), out_cm)
        value["rest_out_ohm"] = rest_output_ohms(rl, rest_one, rest_two)
        value["switched_out_ohm"] = rl
        dac = trim(design, tables, condition, value["switched_out_ohm"], out_cm)
        value.update(dac)
        sink_drain = dac["dac_sink_v"]
        unit_current = dac["dac_unit_ua"] * 1e-6

        # headroom
        margins = {
            "tail": tail_node - tail_point.vstar,
            "rf": source - tail_node - rf_point.vstar,
            "quad": out_cm - source - on.vstar,
        }
        for name, margin in margins.items():
            value[f"headroom_{name}_v"] = margin - SATURATION_MARGIN

        # gain
        g_on, g_off = on.gm + on.gmbs, off.gm + off.gmbs
        split = (g_on - g_off) / (g_on + g_off)
        drain_share = 1 / (1 + rf_point.gds / (g_on + g_off))
        degeneration = 1 / (1 + rf_point.gm * SOURCE_WIRING_OHMS)
        c_int = mim(*design.integrator_cap, corner.cap)
        r_int = _ohms(design.integrator_resistor, corner, tempco)
        z_int = complex(r_int, -1 / (2 * math.pi * IF_HZ * c_int))
        integrator = abs(z_int / (z_int + rl))
        c_coupling = mim(*design.coupling_cap, corner.cap)
        c_rf_input = rf_point.cgg + RF_INPUT_EXTRA_CAP
        coupling = c_coupling / (c_coupling + c_rf_input)
        edge = math.sin(math.pi * LO_HZ * LO_EDGE) / (math.pi * LO_HZ * LO_EDGE)
        static = rf_point.gm * rl * split * drain_share * degeneration * integrator * coupling
        value.update(loss_drain=drain_share, loss_degeneration=degeneration, loss_integrator=integrator,
                     loss_coupling=coupling, loss_edge=edge)
        value["rf_gate_ff"] = rf_point.cgg * 1e15
        value["rf_input_ff"] = c_rf_input * 1e15
        r_bias = _ohms(design.rf_bias_resistor, corner, tempco)
        value["rf_low_mhz"] = 1 / (2 * math.pi * r_bias * (c_coupling + c_rf_input)) / 1e6
        value.update(gm_rf_ms=rf_point.gm * 1e3, gm_id_rf=rf_point.gm_id, quad_split=split,
                     static_gain=static, conversion_gain=2 / math.pi * static * edge * GAIN_ALLOWANCE,
                     gain_losses_pct=100 * (1 - split * drain_share * degeneration * integrator * coupling * edge))

        # supply
        replicas = replica_rf_current + replica_lo_current
        idd = tail_current + tracking + design.ibias + dac_current + 63 * unit_current + replicas
        value["idd_ma"] = idd * 1e3

        # output pole and the quad source node
        switch_cap = 6 * at(design.dac_switch, tables, table, vdd - sink_drain, max(out_cm - sink_drain, 0.05), 0.6).cdd
        load_cap = design.load.output_capacitance(corner.cap)
        int_cap = design.integrator_resistor.output_capacitance(corner.cap)
        c_out = LOAD_CAP + on.cdd + off.cdd + load_cap + switch_cap + int_cap + OUTPUT_WIRING_CAP
        c_source = rf_point.cdd + on.css + off.css + SOURCE_NODE_WIRING_CAP
        c_input = c_rf_input * c_coupling / (c_rf_input + c_coupling)
        poles = [1 / (2 * math.pi * rl * c_out), (g_on + g_off) / (2 * math.pi * c_source),
                 1 / (2 * math.pi * SOURCE_OHMS * c_input)]
        value.update(c_quads_ff=(on.cdd + off.cdd) * 1e15, c_load_ff=load_cap * 1e15, c_switches_ff=switch_cap * 1e15,
                     c_integrator_ff=int_cap * 1e15)
        value.update(c_out_ff=c_out * 1e15, c_source_ff=c_source * 1e15, output_pole_ghz=poles[0] / 1e9,
                     source_pole_ghz=poles[1] / 1e9)

        def magnitude(frequency):
            return 1 / math.prod(math.hypot(1, frequency / pole) for pole in poles)

        value["rf_bw_ghz"] = solve(lambda f: magnitude(f) - 1 / math.sqrt(2), 1e6, 100e9) / 1e9
        value["rf_bw_rc_ghz"] = value["rf_bw_ghz"] * RC_BANDWIDTH_FACTOR

        # path skew: RF through the input and the quad source node, LO through the gate resistor
        # each LO gate drives one quad of each pair
        quad_gate_cap = 2 * at(design.quad, tables, table, locm - rest_source, out_cm - rest_source, rest_source).cgg
        rg = _ohms(design.gate_resistor, corner, tempco)
        rf_delay = c_source / (g_on + g_off) + SOURCE_OHMS * c_input + RF_PATH_ALLOWANCE
        lo_delay = rg * quad_gate_cap
        value.update(rf_delay_ps=rf_delay * 1e12, lo_delay_ps=lo_delay * 1e12,
                     path_skew_ps=(rf_delay - lo_delay) * 1e12, quad_gate_ff=quad_gate_cap * 1e15)

        # untrimmed offset, one sigma
        drop = rl * (rf_current + dac_total / 2)
        load_sigma = drop * math.sqrt(2) * design.load.sigma()
        vt = design.quad.vt_sigma()
        rest_gm = rest_one.gm
        quads_rest = math.sqrt(2) * rl * rest_gm * math.sqrt(2) * vt
        quads_switched = quads_rest * switched_sensitivity(design, tables, table, rf_current, locm, out_cm)
        clm = rl * rf_point.gds * vt
        dac_mid = rl * math.sqrt(63) * dac["dac_unit_sigma_pct"] / 100 * unit_current
        value.update(offset_loads_mv=load_sigma * 1e3, offset_quads_rest_mv=quads_rest * 1e3,
                     offset_quads_switched_mv=quads_switched * 1e3, offset_rf_drain_mv=clm * 1e3,
                     offset_dac_mv=dac_mid * 1e3, offset_code32_mv=unit_current * rl * 1e3)
        value["offset_switched_mv"] = math.sqrt(load_sigma**2 + quads_switched**2 + clm**2 + dac_mid**2) * 1e3
        value["offset_rest_mv"] = math.sqrt(load_sigma**2 + quads_rest**2 + dac_mid**2) * 1e3

        # linear range, and the on quad's drain at that swing
        if detail:
            value["p1db_mvpp"] = 1e3 * p1db(design, tables, table, tail_current, rfcm, source)
        swing = value["static_gain"] * P1DB_TARGET / 2
        value["headroom_quad_at_swing_v"] = out_cm - swing / 2 - source - on.vstar - SATURATION_MARGIN

        # noise, from the formula of the review
        gm = rf_point.gm
        factor = 1 + (2 * NOISE_GAMMA / gm + 2 / (gm**2 * rl)) / SOURCE_DIFFERENTIAL
        value["nf_dsb_db"] = 10 * math.log10(factor) + 10 * math.log10(math.pi**2 / 8)
    except (OutsideGrid, ValueError) as error:
        out.problems.append(str(error))
    return out


def rest_output_ohms(rl, one, two):
    """Half the differential resistance at the outputs with the LO at rest.

    A DAC code moves current from one output to the other, so the outputs move in opposite
    directions. Each quad pair then has one drain going up and one going down, its source stays
    where it was, and each quad's whole drain conductance reaches its output; each output has one
    quad of each pair beside its load. The static bench sweeps the code at rest, where this
    takes about a quarter off the step; in the switched state the RF pair holds the quads'
    sources and the load alone is left.
    """
    return 1 / (1 / rl + one.gds + two.gds)


def trim(design, tables, condition, rl, out_cm):
    """The DAC's step, range and their spread from mismatch, with the outputs at out_cm.

    `rl` is the output's resistance with the LO switched, where the static bench sweeps the code.
    """
    corner, tempco = condition.corner, condition.tempco
    table, vdd = corner.table, corner.vdd
    vgs, reference_current = dac_reference(design, tables, corner, tempco)
    reference = at(design.dac_unit, tables, table, vgs, vgs)

    # the sink's drain: the MSB switch's source sits a VGS below VDD, or at the output in triode
    msb_switch = replace(design.dac_switch, fingers=design.dac_switch.fingers * MSB_SWITCH_FINGERS)
    switch = carrying(msb_switch, tables, table, 32 * reference.id, 0.3, 0.6)
    sink_drain = min(out_cm - 0.02, vdd - switch.vgs)
    unit = at(design.dac_unit, tables, table, vgs, sink_drain)
    step = 2 * unit.id * rl
    unit_sigma = unit.gm_id * design.dac_unit.vt_sigma()
    common_sigma = math.hypot(reference.gm_id * design.dac_reference.vt_sigma(),
                              design.dac_resistor.sigma(), design.load.sigma())
    transition = math.hypot(math.sqrt(63) * unit_sigma, common_sigma)
    return {
        "dac_reference_v": vdd - vgs,
        "dac_reference_ua": reference_current * 1e6,
        "dac_unit_ua": unit.id * 1e6,
        "dac_unit_gm_id": unit.gm_id,
        "dac_sink_v": sink_drain,
        "trim_step_mv": step * 1e3,
        "trim_range_up_mv": 31 * step * 1e3,
        "trim_range_down_mv": 32 * step * 1e3,
        "dac_unit_sigma_pct": 100 * unit_sigma,
        "dac_common_sigma_pct": 100 * common_sigma,
        "trim_step_max_3s_mv": step * (1 + 3 * transition) * 1e3,
        "trim_step_min_3s_mv": step * (1 - 3 * transition) * 1e3,
        "trim_range_min_3s_mv": 31 * step * (1 - 3 * math.hypot(unit_sigma / math.sqrt(31), common_sigma)) * 1e3,
    }


def switched_sensitivity(design, tables, corner, current, locm, drain):
    """How much of a quad's threshold offset still reaches the output in the switched state.

    The ratio of the pair's differential transconductance at the LO level to that at rest,
    both by finite differences through the table.
    """
    step = 0.002

    def difference(differential):
        gates = (locm + differential / 2, locm - differential / 2)
        _, (one, two) = quad_split(design, tables, corner, current, gates, drain)
        return one.id - two.id

    at_rest = (difference(step) - difference(-step)) / (2 * step)
    switched = (difference(LO_SWING + step) - difference(LO_SWING - step)) / (2 * step)
    return abs(switched / at_rest)


def area_parts(design):
    """Estimated area by part, in um2: drawn devices with dummies, rings and spacing."""
    from mazetta.tech.sky130.templates import finger_pitch

    def mos_area(mos, count=1, dummies=2):
        pitch = finger_pitch(round(mos.length * 1000)) / 1000
        return count * (mos.fingers + dummies) * pitch * (mos.finger_width + 1.6)

    def resistor_area(array, count=1, dummies=0.2):
        if array is None:
            return 0.0
        unit = array.unit
        return count * array.units * (1 + dummies) * (unit.width + 1.4) * (unit.length + 2.6)

    def cap_area(size, count):
        return count * (size[0] + 2.0) * (size[1] + 2.0)

    parts = {
        "RF pair": mos_area(design.rf, 2),
        "quads": mos_area(design.quad, 4),
        "tail and reference": mos_area(design.tail) + mos_area(design.tail_reference),
        "DAC sinks": mos_area(design.dac_unit, 63 + design.dac_reference_units, 0),
        "DAC switches and drivers": mos_area(design.dac_switch, 12) + 12 * 4.0,
        "replicas and dump switch": (mos_area(design.replica_rf) + mos_area(design.replica_lo)
                                     + mos_area(design.dump_n) + mos_area(design.dump_p)),
        "loads": resistor_area(design.load, 2),
        "bias resistors": sum(resistor_area(array) for array in (
            design.tail_resistor, design.dac_resistor, design.replica_rf_top, design.replica_rf_bottom,
            design.replica_lo_top, design.replica_lo_bottom)),
        "gate, integrator and RF bias resistors": (resistor_area(design.gate_resistor, 4)
                                                    + resistor_area(design.integrator_resistor, 2)
                                                    + resistor_area(design.rf_bias_resistor, 2)),
        "integrator capacitors": cap_area(design.integrator_cap, 2),
        "coupling capacitors": cap_area(design.coupling_cap, 2),
    }
    devices = sum(value for key, value in parts.items() if "capacitors" not in key and "resistor" not in key
                  and key != "loads")
    parts["guard rings"] = RING_SHARE * devices
    parts["routing"] = ROUTING_SHARE * sum(parts.values())
    return parts


def area_um2(design):
    return sum(area_parts(design).values())
