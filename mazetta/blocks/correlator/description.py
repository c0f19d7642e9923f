"""The correlator as primitive cells and their connections, from the sizing record.

Both views come from here: the schematic netlist instantiates these cells with these nets,
and the layout places the same cells and routes the same nets.
"""

import math
from dataclasses import dataclass

from mazetta.primitives import capacitors
from mazetta.roots import solve
from mazetta.sizing import record
from mazetta.sizing.devices import Mos
from mazetta.sizing.resistor import mim

NAME = "correlator"

# TRIM stays unconnected until the DAC lands; its bits are named TRIM5 to TRIM0
PORTS = ("RFP", "RFN", "LOP", "LON", "LOCM", "OUTP", "OUTN", "INTP", "INTN", "DUMP",
         "TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IBIAS", "VDD", "VSS")
UNCONNECTED = ("TRIM5", "TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0")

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
    for inner in ("corr_rf", "corr_quad", "corr_tail", "corr_replica_rf", "corr_replica_lo"):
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
