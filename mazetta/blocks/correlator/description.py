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

# The DAC's sinks are rows of one mirror cell, each with one reference unit (the diode),
# two units of bit 5, one of bit 4 and one shared unit. The shared units give bits 3 to 0
# and one unit that is off, spread over the rows so that each bit's centroid sits at the
# middle row (bit 0 and the off unit take the two middle rows).
DAC_SHARED = {3: (0, 2, 4, 6, 9, 11, 13, 15), 2: (1, 5, 10, 14), 1: (3, 12), 0: (7,), None: (8,)}
DAC_ROW_UNITS = {"reference": 1, 5: 2, 4: 1, "shared": 1}
DAC_PIECE_UNITS = 12        # most series units in one array of the reference resistor

CAP_COLUMNS, CAP_ROWS = 4, "ABBA"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict      # port of the cell -> net of the block


def _um(value):
    return round(value, 3)


def _pair(mos):
    return {"generator": "abba_pair", "finger_width": _um(mos.finger_width), "length": _um(mos.length),
            "fingers": mos.fingers}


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


def _dac_rows(design):
    """Rows of the sink array, checked against the record's unit counts."""
    rows = design.dac_reference_units // DAC_ROW_UNITS["reference"]
    if rows * DAC_ROW_UNITS["reference"] != design.dac_reference_units:
        raise ValueError(f"{design.dac_reference_units} reference units do not fill whole DAC rows")
    counts = {bit: 0 for bit in range(BITS)}
    for bit in (5, 4):
        counts[bit] = DAC_ROW_UNITS[bit] * rows
    for bit, places in DAC_SHARED.items():
        if bit is not None:
            counts[bit] += len(places)
    shared = sorted(row for places in DAC_SHARED.values() for row in places)
    if shared != list(range(rows)):
        raise ValueError(f"the shared DAC units must take each of the {rows} rows once")
    unit_fingers = design.dac_unit.fingers
    wrong = {bit: count for bit, count in counts.items() if count * unit_fingers != design.dac_bit(bit).fingers}
    if wrong:
        raise ValueError(f"the DAC rows give bits {wrong} units, against the record's binary weights")
    return rows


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
        "corr_rf": _pair(design.rf),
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
    _dac_rows(design)
    per_row = [DAC_ROW_UNITS[key] for key in ("reference", 5, 4, "shared")]
    table["corr_dac"] = {"generator": "mirror", **_dac_unit(design.dac_unit),
                         "fingers": [2 * units for units in per_row]}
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
    shared = {row: bit for bit, rows in DAC_SHARED.items() for row in rows}
    for row in range(_dac_rows(design)):
        bit = shared[row]
        placed.append(Instance(f"XDAC{row:02d}", "corr_dac_ring",
                               {"IN": "DACG", "OUT1": "B5", "OUT2": "B4",
                                "OUT3": "VSS" if bit is None else f"B{bit}", "S": "VSS", "B": "VSS"}))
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
