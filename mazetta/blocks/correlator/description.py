"""The correlator as primitive cells and their connections, from the sizing record.

Both views come from here: the schematic netlist instantiates these cells with these nets,
and the layout places the same cells and routes the same nets.
"""

import math
from dataclasses import dataclass

from mazetta.primitives import capacitors
from mazetta.roots import solve
from mazetta.sizing import record
from mazetta.sizing.design import MSB_SWITCH_FINGERS
from mazetta.sizing.devices import Mos
from mazetta.sizing.resistor import mim

NAME = "correlator"

# the trim code's bits are named TRIM5 (MSB) to TRIM0
PORTS = ("RFP", "RFN", "LOP", "LON", "LOCM", "OUTP", "OUTN", "INTP", "INTN", "DUMP",
         "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IBIAS", "VDD", "VSS")
UNCONNECTED = ()
BITS = 6

# The DAC's sinks are one mirror array in one ring: the reference diode's units, bits 5 to 0
# (OUT1 to OUT6) and one unit that is off (OUT7, its drain on VSS), common-centroid over its
# rows. The array takes the fewest rows that keep a row within DAC_WIDEST.
DAC_ROWS = (4, 8, 16)
DAC_WIDEST = 120.0          # um
DAC_PIECE_UNITS = 15        # most series units in one array of the reference resistor

CAP_COLUMNS, CAP_ROWS = 4, "ABBA"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict      # port of the cell -> net of the block


def _um(value):
    return round(value, 3)


def _pair(mos, both_ends=False):
    entry = {"generator": "abba_pair", "finger_width": _um(mos.finger_width), "length": _um(mos.length),
             "fingers": mos.fingers}
    if both_ends:
        entry["both_ends"] = True
    return entry


def _diode(mos):
    """A one-finger diode of the record drawn as two fingers of half its width."""
    return {"generator": "mirror", "finger_width": _um(mos.width / 2), "length": _um(mos.length), "fingers": [2]}


def _resistors(*arrays):
    unit = arrays[0].unit
    if any(array.unit != unit for array in arrays):
        raise ValueError("the groups of one resistor array must share their unit")
    return {"generator": "res_array", "unit_width": unit.width, "unit_length": _um(unit.length),
            "series": [array.series for array in arrays], "parallel": [array.parallel for array in arrays]}


def _cap_unit(farads):
    """capm side in um that gives `farads` per group of the block's array at the model's nominal density."""
    units = CAP_COLUMNS * CAP_ROWS.count("A")

    def excess(side):
        params = capacitors.CapArrayParams("probe", 10 * round(side * 100), CAP_COLUMNS, CAP_ROWS)
        return capacitors.hand_capacitance(params, "A") - farads

    side = solve(excess, 3.0, math.sqrt(farads / 1.5e-15 / units) + 5.0)
    return round(side, 2)


def dac_fingers(design):
    """Finger counts of the sink array: the reference, bits 5 to 0 and the unit that is off."""
    unit = design.dac_unit.fingers
    return [design.dac_reference.fingers] + [design.dac_bit(bit).fingers for bit in reversed(range(BITS))] + [unit]


def dac_rows(design):
    """The fewest rows, each with the same number of reference units, that keep a row narrow enough."""
    from mazetta.tech.sky130.templates import finger_pitch
    fingers = dac_fingers(design)
    units = sum(fingers) // design.dac_unit.fingers
    reference = fingers[0] // design.dac_unit.fingers
    pitch = finger_pitch(round(design.dac_unit.length * 1000)) / 1000
    for rows in DAC_ROWS:
        if units % rows or reference % rows:
            continue
        if (units // rows + 2) * design.dac_unit.fingers * pitch <= DAC_WIDEST:
            return rows
    raise ValueError(f"no row count in {DAC_ROWS} keeps the DAC's {units} units within {DAC_WIDEST} um")


def _dac_unit(mos):
    """The record's DAC unit, which must be the mirror's two-finger unit."""
    if mos.fingers != 2:
        raise ValueError(f"the DAC unit must be two fingers in the record, got {mos.fingers}")
    return {"finger_width": _um(mos.finger_width), "length": _um(mos.length)}


def dac_resistor_pieces(design):
    """The fewest equal series arrays, none longer than DAC_PIECE_UNITS, for the reference resistor."""
    resistor = design.dac_resistor
    if resistor.parallel != 1:
        raise ValueError(f"the DAC resistor must be one series string, got {resistor.parallel} in parallel")
    for pieces in range(1, resistor.series + 1):
        if resistor.series % pieces == 0 and resistor.series // pieces <= DAC_PIECE_UNITS:
            return pieces
    raise ValueError(f"the DAC resistor's {resistor.series} units do not split into arrays")


def _caps(farads):
    return {"generator": "cap_array", "unit": _cap_unit(farads), "columns": CAP_COLUMNS, "rows": CAP_ROWS}


def cells(design, inverter):
    """Primitive cells of the block by name, as entries of a cell list (lengths in um).

    `inverter` holds the record's switch-driver devices by kind ("n", "p").
    """
    if design.tail.finger_width != design.tail_reference.finger_width or design.tail.length != design.tail_reference.length:
        raise ValueError("the tail and its diode must share one finger for the mirror primitive")
    table = {
        "corr_rf": _pair(design.rf, both_ends=True),
        "corr_quad": _pair(design.quad),
        "corr_tail": {"generator": "mirror", "finger_width": _um(design.tail.finger_width),
                      "length": _um(design.tail.length),
                      "fingers": [design.tail_reference.fingers, design.tail.fingers]},
        "corr_replica_rf": _diode(design.replica_rf),
        "corr_replica_lo": _diode(design.replica_lo),
        "corr_loads": _resistors(design.load, design.load),
        "corr_gate_res": _resistors(design.gate_resistor, design.gate_resistor),
        "corr_int_res": _resistors(design.integrator_resistor, design.integrator_resistor),
        "corr_rf_bias": _resistors(design.rf_bias_resistor, design.rf_bias_resistor),
        "corr_rrf_top": _resistors(design.replica_rf_top),
        "corr_rrf_bottom": _resistors(design.replica_rf_bottom),
        "corr_rlo_top": _resistors(design.replica_lo_top),
        "corr_rlo_bottom": _resistors(design.replica_lo_bottom),
        "corr_int_cap": _caps(mim(*design.integrator_cap)),
        "corr_cpl_cap": _caps(mim(*design.coupling_cap)),
        "corr_dump_inv": {"generator": "inverter", "n_width": _um(inverter["n"].finger_width),
                          "p_width": _um(inverter["p"].finger_width), "length": _um(inverter["n"].length)},
        "corr_dump_tg": {"generator": "tgate", "n_width": _um(design.dump_n.finger_width),
                         "p_width": _um(design.dump_p.finger_width), "length": _um(design.dump_n.length)},
    }
    if design.tail_resistor is not None:
        table["corr_tail_res"] = _resistors(design.tail_resistor)
    table["corr_dac"] = {"generator": "mirror", **_dac_unit(design.dac_unit),
                         "fingers": dac_fingers(design), "rows": dac_rows(design)}
    # the switch: the record's nfet, drawn as a transmission gate with a pfet of the same size
    switch = design.dac_switch
    table["corr_dac_sw"] = {"generator": "tgate", "n_width": _um(switch.finger_width),
                            "p_width": _um(switch.finger_width), "length": _um(switch.length),
                            "fingers": switch.fingers}
    table["corr_dac_sw_msb"] = dict(table["corr_dac_sw"], fingers=MSB_SWITCH_FINGERS * switch.fingers)
    table["corr_dac_inv"] = dict(table["corr_dump_inv"])
    resistor = design.dac_resistor
    table["corr_dac_res"] = {"generator": "res_array", "unit_width": resistor.unit.width,
                             "unit_length": _um(resistor.unit.length),
                             "series": [resistor.series // dac_resistor_pieces(design)], "parallel": [1]}
    for inner in ("corr_rf", "corr_quad", "corr_tail", "corr_replica_rf", "corr_replica_lo", "corr_dac"):
        table[f"{inner}_ring"] = {"generator": "ringed", "cell": inner}
    return table


def instances(design):
    """Every placed cell with its nets."""
    placed = [
        Instance("XRF", "corr_rf_ring", {"DA": "SP", "GA": "GRP", "DB": "SN", "GB": "GRN", "S": "TAIL", "B": "VSS"}),
        Instance("XQP", "corr_quad_ring", {"DA": "OUTP", "GA": "GP", "DB": "OUTN", "GB": "GN", "S": "SP", "B": "VSS"}),
        Instance("XQN", "corr_quad_ring", {"DA": "OUTN", "GA": "GP", "DB": "OUTP", "GB": "GN", "S": "SN", "B": "VSS"}),
        Instance("XTAIL", "corr_tail_ring", {"IN": "IBIAS", "OUT": "TAIL", "S": "VSS", "B": "VSS"}),
        Instance("XLOAD", "corr_loads", {"A1": "VDD", "A2": "OUTP", "B1": "VDD", "B2": "OUTN", "B": "VSS"}),
        Instance("XGR", "corr_gate_res", {"A1": "LOP", "A2": "GP", "B1": "LON", "B2": "GN", "B": "VSS"}),
        Instance("XIR", "corr_int_res", {"A1": "OUTP", "A2": "INTP", "B1": "OUTN", "B2": "INTN", "B": "VSS"}),
        Instance("XIC", "corr_int_cap", {"TA": "INTP", "BA": "VSS", "TB": "INTN", "BB": "VSS", "D": "VSS"}),
        Instance("XCC", "corr_cpl_cap", {"TA": "GRP", "BA": "RFP", "TB": "GRN", "BB": "RFN", "D": "VSS"}),
        Instance("XRB", "corr_rf_bias", {"A1": "RFCM", "A2": "GRP", "B1": "RFCM", "B2": "GRN", "B": "VSS"}),
        Instance("XRRT", "corr_rrf_top", {"A1": "VDD", "A2": "RFCM", "B": "VSS"}),
        Instance("XDRF", "corr_replica_rf_ring", {"IN": "RFCM", "S": "RFS", "B": "VSS"}),
        Instance("XRRB", "corr_rrf_bottom", {"A1": "RFS", "A2": "VSS", "B": "VSS"}),
        Instance("XRLT", "corr_rlo_top", {"A1": "VDD", "A2": "LOCM", "B": "VSS"}),
        Instance("XDLO", "corr_replica_lo_ring", {"IN": "LOCM", "S": "LOS", "B": "VSS"}),
        Instance("XRLB", "corr_rlo_bottom", {"A1": "LOS", "A2": "VSS", "B": "VSS"}),
        Instance("XDINV", "corr_dump_inv", {"A": "DUMP", "Y": "DUMPB", "VDD": "VDD", "VSS": "VSS"}),
        Instance("XTG", "corr_dump_tg", {"A": "INTP", "Z": "INTN", "GN": "DUMP", "GP": "DUMPB", "VDD": "VDD", "VSS": "VSS"}),
    ]
    if design.tail_resistor is not None:
        placed.append(Instance("XRT", "corr_tail_res", {"A1": "VDD", "A2": "IBIAS", "B": "VSS"}))
    return placed + dac_instances(design)


def dac_instances(design):
    """The trim DAC: code 0 steers every unit into OUTN, code 63 into OUTP.

    Bit k's inverter makes TKBk from TRIMk; its switches join the bit's sink node Bk to OUTP
    while TRIMk is high and to OUTN while it is low. Each switch is a transmission gate whose
    pfet is held off, so that the nfet alone conducts: it sits in saturation as the sink's
    cascode and keeps the sink array's wiring off the output, which an on pfet would join to it.
    """
    placed = []
    for bit in range(BITS):
        trim, inverted = f"TRIM{bit}", f"TKB{bit}"
        switch = "corr_dac_sw_msb" if bit == BITS - 1 else "corr_dac_sw"
        placed += [
            Instance(f"XI{bit}", "corr_dac_inv", {"A": trim, "Y": inverted, "VDD": "VDD", "VSS": "VSS"}),
            Instance(f"XSP{bit}", switch, {"A": f"B{bit}", "Z": "OUTP", "GN": trim, "GP": "VDD",
                                           "VDD": "VDD", "VSS": "VSS"}),
            Instance(f"XSN{bit}", switch, {"A": f"B{bit}", "Z": "OUTN", "GN": inverted, "GP": "VDD",
                                           "VDD": "VDD", "VSS": "VSS"}),
        ]
    sinks = {f"OUT{index}": f"B{bit}" for index, bit in enumerate(reversed(range(BITS)), start=1)}
    placed.append(Instance("XDAC", "corr_dac_ring",
                           {"IN": "DACG", **sinks, f"OUT{BITS + 1}": "VSS", "S": "VSS", "B": "VSS"}))
    # the reference resistor from VDD to the diodes' gate, in equal series pieces
    pieces = dac_resistor_pieces(design)
    ends = ["VDD"] + [f"DR{piece}" for piece in range(1, pieces)] + ["DACG"]
    for piece in range(pieces):
        placed.append(Instance(f"XDR{piece}", "corr_dac_res", {"A1": ends[piece], "A2": ends[piece + 1], "B": "VSS"}))
    return placed


def cell_list(design, inverter):
    """The block's primitive cells as the text of a cell list."""
    lines = ["# primitive cells of the correlator, generated from the sizing record by",
             "# python -m mazetta.blocks.correlator; do not edit", 'kit = "sky130"', ""]
    for name, entry in cells(design, inverter).items():
        lines.append(f"[cell.{name}]")
        for key, value in entry.items():
            if isinstance(value, bool):
                text = "true" if value else "false"
            else:
                text = f'"{value}"' if isinstance(value, str) else repr(value).replace("(", "[").replace(")", "]")
            lines.append(f"{key} = {text}")
        lines.append("")
    return "\n".join(lines)


def load(path=record.RECORD):
    """The record's design and its switch-driver devices."""
    data = record.read(path)
    inverter = {}
    for kind in ("n", "p"):
        entry = data.get("device", {}).get(f"inverter_{kind}")
        if not isinstance(entry, dict):
            raise ValueError(f"sizing record {path} has no [device.inverter_{kind}]")
        inverter[kind] = Mos(f"inverter_{kind}", float(entry["finger_width"]), float(entry["length"]),
                             int(entry["fingers"]), "nfet" if kind == "n" else "pfet")
    return record.load(path), inverter
