"""The correlator's datasheet, written from a sign-off run and the temperature study's reports."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from mazetta import runs
from mazetta.studies.temperature import margin

GENERATOR = "python -m mazetta.views.datasheet"

# bench conditions behind every sign-off figure; test_views holds them equal to the decks
IBIAS_UA = 20
LOAD_FF = 50
# the template's differential swing, each way about LOCM
TEMPLATE_MV = 300

# DUMP high this long leaves under 1 percent of the integrated value at the slowest corner, with
# the loads' temperature coefficient (DUMP_RUN)
DUMP_HOLD_NS = 10
DUMP_WORST_CORNER = "ss_cold_rchigh"
DUMP_RUN = ("The DUMP time comes from benches/dump_reset.sp, run by hand on 2026-12-21 with ngspice-45 at the "
            "hot and cold corners on our rc netlist, with the loads' temperature coefficient applied as the "
            "temperature study applies it (Correlator block, section Integrator reset).")

DESCRIPTIONS = {
    "RFP": "RF input, AC-coupled through the coupling capacitors",
    "RFN": "RF input, complement of RFP",
    "LOP": "template input, DC-coupled around LOCM",
    "LON": "template input, complement of LOP",
    "LOCM": "LO common-mode reference for the template driver, high impedance",
    "OUTP": "multiplier output at the loads",
    "OUTN": "multiplier output, complement of OUTP",
    "INTP": "integrator output",
    "INTN": "integrator output, complement of INTP",
    "DUMP": "integrator reset, active high, 1.8 V logic",
    "IBIAS": f"{IBIAS_UA} uA reference current into the block",
    "VDD": "1.8 V supply",
    "VSS": "ground",
}
for bit, mark in enumerate(["LSB", "", "", "", "", "MSB"]):
    DESCRIPTIONS[f"TRIM{bit}"] = (f"offset trim code bit {bit}{f' ({mark})' if mark else ''}, offset binary, "
                                  f"1.8 V logic; high steers {2**bit} DAC unit{'s' if bit else ''} out of OUTP")

DIRECTIONS = {"in": "input", "out": "output", "inout": "supply"}
TRIM_PLOT = "trim.svg"
OWN_EXTRACTION = "our own extraction: wiring resistance on every signal net, VDD and VSS with capacitance only"
PROCESS = {"tt": "typical", "ss": "slow", "ff": "fast"}

CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
STUDY_HEADER = ["Row", "Limit", "Worst value (corner)", "Verdict"]
STUDY_VERDICTS = ("met", "unmet", "unmet (pending)", "unmet (stretch)")
STUDY_RUN = re.compile(r"The study was run with ``(.+)`` on (\d{4}-\d\d-\d\d) with (\S+)\.")
STUDY_SKIPPED = re.compile(r"- (\w+) \(([\w.]+)\), because (.+)")
NUMBER = r"-?\d+(?:\.\d*)?(?:e[+-]?\d+)?"


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from None


# configuration, limits and symbol

def read_limits(path):
    """The shared reader's corners and rows, each row with the unit that the tables print."""
    try:
        corners, rows = runs.read_limits(path)
    except runs.RunError as error:
        raise DatasheetError(str(error)) from None
    for row in rows:
        if "unit" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no unit")
    return corners, rows


def read_config(path):
    try:
        data = tomllib.loads(read_text(path, "sign-off configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    cells = [cell for cell in data.get("cell", []) if cell.get("name") == "correlator"]
    if len(cells) != 1 or not isinstance(cells[0].get("ports"), str):
        raise DatasheetError(f"{path} has no [[cell]] correlator with its ports")
    library = data.get("library", {})
    parasitics = library.get("parasitics")
    if parasitics not in ("c", "rc"):
        raise DatasheetError(f"{path}: [library] parasitics is {parasitics!r}")
    extracted = library.get("extracted", "")
    if extracted.startswith("$"):
        extracted = data.get("vars", {}).get(extracted[1:])
        if extracted is None:
            raise DatasheetError(f"{path}: [library] extracted names {library['extracted']}, which [vars] lacks")
    if extracted:
        return cells[0]["ports"].split(), OWN_EXTRACTION
    return cells[0]["ports"].split(), "capacitance only" if parasitics == "c" else "resistance and capacitance"


def read_symbol(path, ports):
    """The symbol's pins as (name, direction), which must be the configuration's ports in order."""
    pins = re.findall(r"^B 5 [^{]*\{name=(\w+) dir=(\w+)\}", read_text(path, "symbol"), re.M)
    if [name for name, _ in pins] != ports:
        raise DatasheetError(f"{path} has pins {' '.join(name for name, _ in pins)}, "
                             f"not the configuration's {' '.join(ports)}")
    for name, direction in pins:
        if direction not in DIRECTIONS or name not in DESCRIPTIONS:
            raise DatasheetError(f"{path}: pin {name} has direction {direction!r} or no description")
    return pins


# sign-off run

def read_values(path, rows, corners):
    """Every value of values.csv by row, as (value, where), with the rows' units and corners checked."""
    by_name = {row["name"]: row for row in rows}
    corner_names = {corner["name"] for corner in corners}
    values = {}
    lines = list(csv.reader(read_text(path, "sign-off values").splitlines()))
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{path} does not begin with {','.join(CSV_HEADER)}")

    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(CSV_HEADER)}")
        name, where, text, unit, netlist = line
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not in the limits file")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if unit != row["unit"]:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the limits file has {row['unit']!r}")
        if netlist != "layout":
            raise DatasheetError(f"{path}:{number}: value from the {netlist!r} netlist, not the extracted layout")
        if not where:
            raise DatasheetError(f"{path}:{number}: no corner")
        # a statistic row gives both ends of its interval under one place
        if "statistic" not in row and any(where == seen for _, seen in values.get(name, [])):
            raise DatasheetError(f"{path}:{number}: {name} at {where} a second time")
        values.setdefault(name, []).append((value, where))

    # a row judged per corner needs a value at every corner of its scope
    for name, found in values.items():
        at = {where for _, where in found if where in corner_names}
        if at:
            scope = set(by_name[name].get("corners", corner_names))
            if at != scope or len(at) != len(found):
                missing = sorted(scope - at)
                raise DatasheetError(f"{path}: row {name} has values at {', '.join(sorted(where for _, where in found))}"
                                     + (f" and none at {', '.join(missing)}" if missing else ""))
    return values


def read_report(path):
    try:
        report = json.loads(read_text(path, "sign-off report"))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not all(key in report for key in ("version", "name", "verdict", "checks")):
        raise DatasheetError(f"{path} lacks version, name, verdict or checks")
    if "spec" in report.get("not_run", []) or "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the run did not run the spec check (verdict {report['verdict']})")
    return report


def unmeasured_reasons(report):
    """Why the run has no value for a row: its pending text, or the note on a stretch row."""
    reasons = {}
    spec = report["checks"]["spec"]
    for item in spec.get("items", []):
        if item.get("status") != "pass" and item.get("pending"):
            reasons[item["name"]] = item["pending"]
    for note in spec.get("notes", []):
        found = re.fullmatch(r"stretch row (\w+), not measured: (.+)", note)
        if found:
            reasons[found[1]] = found[2]
    return reasons


# temperature study

def study_limit_text(row):
    """A row's limit as the study prints it."""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g} {row['unit']}")
    if "max" in row:
        parts.append(f"<= {row['max']:g} {row['unit']}")
    return ", ".join(parts)


def read_studies(paths, rows, corners):
    """Every report's judged rows as one table, and each report's run line; a row judged twice fails."""
    study, study_runs = {}, []
    for path in paths:
        judged, _, run = read_study(path, rows, corners)
        twice = sorted(set(judged) & set(study))
        if twice:
            raise DatasheetError(f"{path}: rows {', '.join(twice)} are judged in an earlier report too")
        study |= judged
        study_runs.append(run)
    return study, study_runs


def read_study(path, rows, corners):
    """The study's worst value, corner and verdict by row, the rows it skips, and its run line."""
    lines = read_text(path, "temperature study report").splitlines()
    by_name = {row["name"]: row for row in rows}
    corner_names = {corner["name"] for corner in corners}

    # the one simple table of the report
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+(  =+)*", line)]
    tables = [rules[index:index + 3] for index in range(0, len(rules) - 2)
              if rules[index + 1] == rules[index] + 2 and len(lines[rules[index]].split()) == len(STUDY_HEADER)]
    if len(tables) != 1:
        raise DatasheetError(f"{path}: expected one table headed {', '.join(STUDY_HEADER)}, found {len(tables)}")
    top, head, bottom = tables[0]
    starts = [found.start() for found in re.finditer(r"=+", lines[top])]
    if lines[top] != lines[head] or lines[top] != lines[bottom]:
        raise DatasheetError(f"{path}: the table's rules differ")

    def cells(line):
        return [line[start:end].strip() for start, end in zip(starts, starts[1:] + [None])]

    if cells(lines[top + 1]) != STUDY_HEADER:
        raise DatasheetError(f"{path}: table header {cells(lines[top + 1])}, not {STUDY_HEADER}")
    study = {}
    for line in lines[head + 1:bottom]:
        for start in starts[1:]:
            if line[start - 2:start].strip():
                raise DatasheetError(f"{path}: line {line!r} runs across a column boundary")
        name, limit, worst, verdict = cells(line)
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{path}: row {name!r} is not in the limits file")
        if name in study:
            raise DatasheetError(f"{path}: row {name} appears twice")
        if limit != study_limit_text(row):
            raise DatasheetError(f"{path}: row {name} has limit {limit!r}, the limits file gives "
                                 f"{study_limit_text(row)!r}")
        if verdict not in STUDY_VERDICTS:
            raise DatasheetError(f"{path}: row {name} has verdict {verdict!r}")
        measured = re.fullmatch(rf"({NUMBER}) \((\w+)\)", worst)
        unprinted = re.fullmatch(r"not printed \((.+)\)", worst)
        if measured:
            if measured[2] not in corner_names:
                raise DatasheetError(f"{path}: row {name} names corner {measured[2]!r}")
            study[name] = {"value": float(measured[1]), "corner": measured[2], "verdict": verdict}
        elif unprinted and verdict != "met":
            study[name] = {"value": None, "corner": unprinted[1], "verdict": verdict}
        else:
            raise DatasheetError(f"{path}: row {name} has worst value {worst!r} with verdict {verdict!r}")

    skipped = {}
    for line in lines[bottom + 1:]:
        found = STUDY_SKIPPED.fullmatch(line)
        if found:
            if found[1] not in by_name or found[1] in study or found[1] in skipped:
                raise DatasheetError(f"{path}: skipped row {found[1]!r} is unknown or listed twice")
            skipped[found[1]] = found[3]
    missing = [name for name in by_name if name not in study and name not in skipped]
    if missing:
        raise DatasheetError(f"{path}: rows {', '.join(missing)} are neither in the table nor skipped")

    runs = [STUDY_RUN.fullmatch(line) for line in lines]
    runs = [found for found in runs if found]
    if len(runs) != 1:
        raise DatasheetError(f"{path}: expected one line naming the study's run, found {len(runs)}")
    return study, skipped, {"command": runs[0][1], "date": runs[0][2], "simulator": runs[0][3]}


# judging

def worst(row, found):
    """The value of least margin, and where; the first one read wins a tie."""
    least = None
    for value, where in found:
        if least is None or margin(row, value) < margin(row, least[0]):
            least = (value, where)
    return least


# text

def number(value, digits=4):
    """A value to a number of significant digits, without an exponent."""
    if value == 0:
        return "0"
    # the exponent after rounding, so that 0.0009999 reads as 0.00100
    exponent = int(f"{abs(value):.{digits - 1}e}".split("e")[1])
    decimals = max(0, digits - 1 - exponent)
    if abs(value) >= 10000:
        return f"{value:,.{decimals}f}"
    return f"{value:.{decimals}f}"


def limit_number(value):
    return f"{value:,}" if value == int(value) and abs(value) >= 10000 else f"{value:g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {limit_number(row['min'])} {row['unit']}")
    if "max" in row:
        parts.append(f"at most {limit_number(row['max'])} {row['unit']}")
    return " and ".join(parts)


def value_text(value, where, corner_names):
    return f"{number(value)} at {where}" if where in corner_names else f"{number(value)} ({where})"


def margin_text(row, value):
    left = margin(row, value)
    limit = row["min"] if "min" in row else row["max"]
    sign = "+" if left >= 0 else "-"
    share = f" ({sign}{number(abs(left) / abs(limit) * 100, 2)} %)" if limit else ""
    return f"{sign}{number(abs(left), 3)}{share}"


def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return lines


def spec_lines(rows, values, reasons, study, corner_names):
    body, unmeasured = [], []
    for row in rows:
        cells = [row["name"], limit_text(row)]
        found = values.get(row["name"])
        if found:
            value, where = worst(row, found)
            cells += [value_text(value, where, corner_names), margin_text(row, value)]
        elif row["name"] in reasons:
            cells += ["not measured", ""]
            unmeasured.append(f"- {row['name']}: {reasons[row['name']]}")
        else:
            raise DatasheetError(f"row {row['name']} has no value in values.csv and the run does not say why")

        entry = study.get(row["name"])
        if entry and entry["value"] is not None:
            cells += [f"{number(entry['value'])} at {entry['corner']}", margin_text(row, entry["value"])]
        elif entry:
            cells += [f"not printed ({entry['corner']})", ""]
        else:
            cells += ["not run", ""]
        body.append(cells)
    return table(["Row", "Limit", "Sign-off worst", "Margin", "Temperature study worst", "Margin"], body), unmeasured


def datasheet(pins, extraction, corners, rows, values, report, study, study_runs, plot):
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    reasons = unmeasured_reasons(report)
    corner_names = [corner["name"] for corner in corners]
    supplies = sorted({corner["vdd"] for corner in corners})
    temps = sorted({corner["temp"] for corner in corners})

    out = ["# Correlator datasheet", "",
           f"Generated by `{GENERATOR}`. Edit the generator or its inputs, not this file.", "",
           "The correlator is a double-balanced Gilbert-cell multiplier on SKY130 1.8 V devices, used as an "
           "active correlator in an IR-UWB receiver. It multiplies the RF pulse with a template on the LO port, "
           "and a passive RC integrator with a dump switch integrates the product over a window. A 6-bit "
           "current-steering DAC trims the output offset: code 0 puts the whole DAC current into OUTN and "
           "code 63 into OUTP, so V(OUTP) - V(OUTN) falls by one step for each code. The calibration loop "
           "(python -m mazetta.calibration) sets the code from the mean output with the template clock running.", ""]

    out += ["## Ports", "",
            "The ports are listed in the order of the block's subcircuit, which the xschem symbol keeps.", ""]
    out += table(["Pin", "Port", "Direction", "Description"],
                 [[str(index), name, DIRECTIONS[direction], DESCRIPTIONS[name]]
                  for index, (name, direction) in enumerate(pins, start=1)])
    out.append("")

    out += ["## Operating conditions", ""]
    out += table(["Condition", "Value"], [
        ["supply", " and ".join(f"{number(vdd, 2)} V" for vdd in supplies)],
        ["temperature", f"{number(temps[0], 2)} to {number(temps[-1], 3)} C"],
        ["bias", f"{IBIAS_UA} uA from VDD into IBIAS"],
        ["load", f"{LOAD_FF} fF from each of OUTP and OUTN to ground"],
        ["template", f"LOP - LON switched between +{TEMPLATE_MV} and -{TEMPLATE_MV} mV about LOCM "
                     f"({2 * TEMPLATE_MV} mVpp differential), from an ideal source in every bench; a driver's "
                     "output resistance adds to the quad gate resistors and delays the template"],
        ["DUMP", f"high for at least {DUMP_HOLD_NS} ns before each window, which leaves under 1 percent of the "
                 f"integrated value at {DUMP_WORST_CORNER}, the slowest corner, with the loads' temperature "
                 "coefficient"],
    ])
    out += ["", "Every figure below is taken over these corners, on the netlist extracted from the layout "
            f"({extraction}):", ""]
    out += table(["Corner", "Devices", "Temperature", "Resistors and capacitors"],
                 [[corner["name"], PROCESS.get(corner["process"], corner["process"]), f"{number(corner['temp'], 2)} C",
                   f"res {corner['res']}, cap {corner['cap']}"
                   if (corner["res"], corner["cap"]) != ("nom", "nom") else "typical"] for corner in corners])
    out.append("")

    binding_table, binding_unmeasured = spec_lines(binding, values, reasons, study, corner_names)
    stretch_table, stretch_unmeasured = spec_lines(stretch, values, reasons, study, corner_names)
    out += ["## Specification", "",
            "Each row gives the worst value over its corners and its margin to the limit, in the row's unit and "
            "as a share of the limit. A negative margin means the row is not met. The temperature study reruns "
            "the static, small_signal and large_signal benches at the hot and cold corners, and a command bench "
            "such as the offset bench over mismatch samples at two of them, on the netlist that its run below "
            "names, with the load resistors' temperature coefficient applied, which sign-off does not see, and "
            "holds each figure to the same limit. Its runs are named under Source runs, each "
            "with the benches it reruns.", ""]
    out += binding_table + ["", "### Stretch rows", ""] + stretch_table + [""]

    unmeasured = binding_unmeasured + stretch_unmeasured
    if unmeasured:
        out += ["These rows have no value yet, for the reason the sign-off run gives:", ""] + unmeasured + [""]

    out += ["### Definitions", ""]
    definitions = []
    for row in rows:
        scope = f"at {', '.join(row['corners'])}" if "corners" in row else "at every corner"
        found = values.get(row["name"], [])
        if found and not any(where in corner_names for _, where in found):
            scope = found[0][1]
        if "statistic" in row:
            scope += f", over {row['samples']} mismatch samples"
        elif "samples" in row:
            scope += f", in each of {row['samples']} mismatch samples"
        definitions.append([row["name"], row.get("about", ""), scope])
    out += table(["Row", "Definition", "Taken"], definitions) + [""]

    out += ["## Plots", "",
            "The correlation bench moves a 5th-derivative Gaussian pulse against the template and compares "
            "the integrator output, less a rest run, with numpy's correlation of the same samples.", "",
            f"![Correlation curve at tt, ss_hot_rchigh and ff_cold_rclow against numpy]({plot.name})", "",
            "The static bench sweeps all 64 codes on the mean of the two switched LO states, and the offset "
            "bench calibrates 40 mismatch samples at tt on the mean output with the template clock running.", "",
            f"![Trim curve at tt and the corners of the lowest and highest load resistance, and the offset "
            f"before and after calibration]({TRIM_PLOT})", ""]

    out += ["## Source runs", "",
            f"The sign-off values come from the signoff {report['version']} run of the {report['name']} "
            f"configuration, whose verdict was {report['verdict']}. Its report gives no date.", ""]
    for run in study_runs:
        out += [f"The temperature study was run with `{run['command']}` on {run['date']} with {run['simulator']}.", ""]
    out += [DUMP_RUN, ""]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--values", default="build/signoff/correlator/spec/values.csv")
    parser.add_argument("--report", default="build/signoff/correlator/report.json")
    parser.add_argument("--study", nargs="+", default=["doc/temperature_study.rst", "doc/temperature_correlation.rst"],
                        help="the temperature study's reports, each judging rows that no other judges")
    parser.add_argument("--limits", default="signoff/correlator.limits.toml")
    parser.add_argument("--config", default="signoff/correlator.toml")
    parser.add_argument("--symbol", default="views/correlator.sym")
    parser.add_argument("--plot", default="doc/correlation.svg", help="linked by its name, beside the datasheet")
    parser.add_argument("--out", default="build/datasheet/datasheet.md")
    args = parser.parse_args(argv)

    try:
        ports, extraction = read_config(args.config)
        pins = read_symbol(args.symbol, ports)
        corners, rows = read_limits(args.limits)
        values = read_values(args.values, rows, corners)
        report = read_report(args.report)
        study, study_runs = read_studies(args.study, rows, corners)
        if not Path(args.plot).is_file():
            raise DatasheetError(f"no plot at {args.plot}")
        trim_plot = Path(args.plot).with_name(TRIM_PLOT)
        if not trim_plot.is_file():
            raise DatasheetError(f"no plot at {trim_plot}")
        text = datasheet(pins, extraction, corners, rows, values, report, study, study_runs, Path(args.plot))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
