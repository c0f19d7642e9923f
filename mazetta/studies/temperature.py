"""The correlator's benches at the hot and cold corners with the res_xhigh_po body coefficient applied."""

import argparse
import datetime
import os
import re
import shlex
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mazetta import runs
from mazetta.gmid import models

ROOT = Path(__file__).resolve().parents[2]

# body coefficient of the libs.tech/ngspice card, tc1 moving with the corner's sheet
TC1_NOMINAL = -1.47e-3
TC1_PER_SHEET = -5e-7
TC2 = 2.7e-6
TNOM = 25.0
SHEETS = {"low": 1700.0, "nom": 2000.0, "high": 2300.0}

UNIT = "sky130_fd_pr__res_xhigh_po"
UNIT_MODELS = Path("sky130A/libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice")
GENERIC_LIBRARY = Path("sky130A/libs.tech/ngspice/sky130.lib.spice")
GENERIC_SECTIONS = {"low": "ll", "nom": "tt", "high": "hh"}
GENERIC_PASSIVES = {"low": "res_low__cap_low", "nom": "res_typical__cap_typical", "high": "res_high__cap_high"}
GENERIC_MODELS = ("sky130A/libs.tech/ngspice/r+c/{passive}.spice",
                  "sky130A/libs.tech/ngspice/r+c/{passive}__lin.spice",
                  "sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__res_po.model.spice",
                  "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice")

# The combined body is rs * (l - 0.0592) / weff, so we scale l - 0.0592 rather than l to
# make the body follow the factor exactly.
LENGTH_OFFSET = 0.0592

BENCHES = {
    "static": "benches/static.sp",
    "small_signal": "benches/small_signal.sp",
    "large_signal": "benches/large_signal.sp",
}

# bare units (width, length in um): res_tempco's unit, and the same one turned, which gives
# the plan's 773 and 1313 ohm
BARE_UNITS = ((2.85, 5.73), (5.73, 2.85))
BARE_CORNERS = (("low", 125.0), ("high", -40.0))
BARE_TOLERANCE_PCT = 2.0
BARE_CURRENT = 10e-6

# printed figures keep ten digits, and decks find their data files under the project
START_LINES = ("set numdgt=10", f"setcs sourcepath = ( $sourcepath '{ROOT}' )")


class StudyError(runs.RunError):
    """A run, an input or the bare-unit check that the study cannot accept."""


# corners and rows

def study_corners(corners):
    """The corners at the coldest and the hottest temperature of the file."""
    temps = [corner["temp"] for corner in corners]
    hot, cold = max(temps), min(temps)
    if not cold < TNOM < hot:
        raise StudyError(f"the corners reach only {cold} to {hot} C, so there is no hot and cold end")
    return [corner for corner in corners if corner["temp"] in (cold, hot)]


def scope(row, benches, corners, sampled=()):
    """The corners at which the study judges a row, or the reason why it does not.

    A row over mismatch samples is judged where a bench of `sampled` ran its samples, and every
    other row on nominal runs only.
    """
    bench = row["figure"].split(".")[0]
    if bench not in benches:
        return None, f"its bench ({bench}) is not rerun by the study"
    over_samples = "statistic" in row or "samples" in row
    if over_samples != (bench in sampled):
        return None, ("it is judged over mismatch samples, which the study runs for "
                      f"{', '.join(sampled) or 'no bench'}" if over_samples else "its bench runs mismatch samples only")
    if "at" in row:
        return None, "its sweep (at) is not applied by the study"
    names = [corner["name"] for corner in corners if not over_samples or corner["name"] in benches[bench]]
    if "corners" in row and not over_samples:
        names = [name for name in names if name in row["corners"]]
        if not names:
            return None, f"it holds only at {', '.join(row['corners'])}"
    return names, None


def three_sigma(values):
    """How far from zero the farther end of mean plus or minus three sample deviations lies.

    This holds both ends, where sign-off holds a max row to the upper end alone.
    """
    if len(values) < 2:
        raise StudyError(f"a sigma needs two samples or more, got {len(values)}")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def read_pending(path, name):
    """Patterns of the pending list that cover NAME:spec rows (NAME:spec alone covers every row).

    A row that sign-off meets but this study does not cannot stay under NAME:spec, since
    sign-off refuses a pending row under which nothing fails; it is listed as
    temperature:NAME:ROW, a key of the project's own.
    """
    rows = runs.read_pending(path)
    return runs.spec_items(rows, name) + runs.pending_items(rows, "temperature", name)


# the body coefficient

def body_factor(temp, res):
    """Scale of the body at a temperature and res corner, against its value at 25 C."""
    tc1 = TC1_NOMINAL + TC1_PER_SHEET * (SHEETS[res] - SHEETS["nom"])
    delta = temp - TNOM
    return 1 + tc1 * delta + TC2 * delta**2


def unit_widths(pdk_root):
    """The width-named res_xhigh_po units of the combined set, with their port lists and widths."""
    path = Path(pdk_root) / UNIT_MODELS
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read the kit's unit models: {error}") from None
    units = {}
    for line, following in zip(lines, lines[1:]):
        match = re.match(rf"\.subckt\s+({UNIT}_\w+)\s+(.*)", line, re.I)
        if match:
            width = re.search(r"\bw\s*=\s*([\d.]+)", following)
            if not width or UNIT not in following or match[2].split()[:3] != ["r0", "r1", "sub"]:
                raise StudyError(f"{path}: {match[1]} is not a unit on r0 r1 sub calling {UNIT} with a width")
            units[match[1]] = (match[2].strip(), float(width[1]))
    if not units:
        raise StudyError(f"{path} defines no {UNIT}_* unit")
    return units


def wrappers(temp, res, units):
    """The kit's width-named units again, each calling the base device with its body scaled.

    ngspice keeps the first .subckt of a name and ignores later ones with a warning, so these
    must go ahead of the model includes. The heads (rhead0) depend on w alone, so they stay as in
    sign-off. The two halves of the poly capacitance (l + 2.08) and the voltage coefficient's
    Efac (1/leff) follow the scaled length too, which we accept.
    """
    factor = body_factor(temp, res)
    lines = [f"* res_xhigh_po body scaled by {factor:.6f} (tc1 and tc2 at {temp:g} C, res {res})"]
    for name, (ports, width) in sorted(units.items()):
        lines += [f".subckt {name} {ports}",
                  f"x0 r0 r1 sub {UNIT} l={{{LENGTH_OFFSET} + (l - {LENGTH_OFFSET}) * {factor:.9f}}} "
                  f"w={width:g} mult=mult",
                  f".ends {name}"]
    return "\n".join(lines) + "\n"


def unwrapped_units(netlist_text, units):
    """res_xhigh_po instances of a netlist whose unit the study does not wrap, and how many it does."""
    strays, wrapped = set(), 0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = [word for word in words[1:] if "=" not in word][-1:]
        if model and model[0].lower().startswith(UNIT):
            if model[0] in units:
                wrapped += 1
            else:
                strays.add(model[0])
    return sorted(strays), wrapped


# decks

def header(corner, units=None, pdk_root=None, title=None, seed=None):
    """signoff's header for a corner, with the wrapped units ahead of the models when given.

    A seed gives the mismatch models and that sample's seed, as signoff writes a sample.
    """
    words = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if corner["res"] != "nom" or corner["cap"] != "nom":
        words += [f"res {corner['res']}", f"cap {corner['cap']}"]
    text = f"* {title or 'run at'} {', '.join(words)}\n"
    if units is not None:
        text += wrappers(corner["temp"], corner["res"], units)
    text += models.header(corner["process"], corner["res"], corner["cap"], mismatch=seed is not None, root=pdk_root)
    text += f".option seed={seed or 1}\n.temp {corner['temp']:g}\n{parameters(corner)}"
    return text


def parameters(corner):
    text = f".param vdd={corner['vdd']:g}\n"
    for name, value in corner["params"].items():
        text += f".param {name}={value}\n"
    return text


def deck_body(text, folder=None):
    """A bench deck without its title, .end and model lines, as signoff drops them.

    A file that the deck includes from its own folder is written in, as signoff writes it, so that
    the run folder holds it for a post script (the correlation bench's pulse table).
    """
    lines = text.splitlines()[1:]
    kept = []
    for line in lines:
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".end" or word == ".lib":
            continue
        if word in (".include", ".inc") and ("sky130" in line or "PDK_ROOT" in line):
            continue
        if word in (".include", ".inc") and folder is not None and len(words) == 2 \
                and (Path(folder) / words[1]).is_file():
            kept += (Path(folder) / words[1]).read_text().splitlines()
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def bench_deck(corner, units, netlist, body, pdk_root=None):
    return (header(corner, units, pdk_root) + f".include {Path(netlist).resolve()}\n" + body
            + parameters(corner) + ".end\n")


# simulation

def simulate(folder, deck):
    """One run of ours in its own folder; its figures by name."""
    run = runs.ngspice(folder, "run.sp", deck, lines=START_LINES)
    return runs.parse_figures(run.log, Path(folder) / "run.log")


# bare-unit check

def unit_tag(width, length):
    return f"w{width:g}_l{length:g}".replace(".", "p")


def generic_models(res, pdk_root, whole_section=False):
    """The res_xhigh_po share of a libs.tech/ngspice section, or the whole section.

    The whole section takes about 30 s to load because of its transistor cards, against
    about 4 s for the resistor's files, and a test holds the two equal.
    """
    if whole_section:
        return f".lib {Path(pdk_root) / GENERIC_LIBRARY} {GENERIC_SECTIONS[res]}\n"
    text = ".param mc_mm_switch=0\n.param mc_pr_switch=0\n"
    for name in GENERIC_MODELS:
        path = Path(pdk_root) / name.format(passive=GENERIC_PASSIVES[res])
        if not path.is_file():
            raise StudyError(f"the kit has no {path}")
        text += f".include {path}\n"
    return text


def bare_unit(folder, res, temp, model_set="combined", units=None, pdk_root=None):
    """Resistance of each bare unit at a res corner and temperature, by (width, length).

    The combined run is wrapped when units are given. The libs.tech/ngspice runs ("ngspice",
    or "ngspice_section" for the whole .lib section) use the generic device, which carries
    tc1 and tc2 itself.
    """
    pdk_root = Path(pdk_root or models.pdk_root())
    corner = {"process": "tt", "vdd": 1.8, "temp": temp, "res": res, "cap": res, "params": {}}
    if model_set == "combined":
        deck = header(corner, units, pdk_root, title="bare units at")
    elif model_set in ("ngspice", "ngspice_section"):
        deck = (f"* bare units, libs.tech/ngspice, res {res}, {temp:g} C\n"
                + generic_models(res, pdk_root, model_set == "ngspice_section") + f".temp {temp:g}\n")
    else:
        raise StudyError(f"unknown model set {model_set!r}")

    lines = []
    for index, (width, length) in enumerate(BARE_UNITS):
        if model_set == "combined":
            device = f"{UNIT}_{width:.2f}".replace(".", "p") + f" l={length:g}"
        else:
            device = f"{UNIT} w={width:g} l={length:g}"
        lines += [f"x{index} n{index} 0 0 {device}", f"i{index} 0 n{index} dc {BARE_CURRENT:g}"]
    lines.append(".control\nop")
    for index, (width, length) in enumerate(BARE_UNITS):
        tag = unit_tag(width, length)
        lines += [f"let {tag}_ohms = v(n{index}) / {BARE_CURRENT:g}", f"print {tag}_ohms"]
    lines.append(".endc\n.end\n")

    run = f"{model_set}_res_{res}_{temp:g}".replace("-", "m")
    figures = simulate(Path(folder) / run, deck + "\n".join(lines))
    values = {}
    for width, length in BARE_UNITS:
        found = figures.get(f"{unit_tag(width, length)}_ohms")
        if not found or len(found) != 1:
            raise StudyError(f"the bare-unit run at res {res}, {temp:g} C printed no single "
                             f"{unit_tag(width, length)}_ohms")
        values[(width, length)] = found[0]
    return values


def bare_unit_deviation(wrapped, generic, tolerance=BARE_TOLERANCE_PCT):
    """Deviation of the wrapped unit from the generic device in percent; past tolerance fails."""
    if not (wrapped > 0 and generic > 0):
        raise StudyError(f"bare unit reads {wrapped} ohm against {generic} ohm")
    deviation = 100 * (wrapped / generic - 1)
    if abs(deviation) > tolerance:
        raise StudyError(f"the combined unit reads {wrapped:.1f} ohm against {generic:.1f} ohm for the "
                         f"libs.tech/ngspice device, {deviation:+.2f} %, past {tolerance} %")
    return deviation


def check_bare_unit(folder, units, pdk_root=None, jobs=2):
    """Each bare unit through the wrapper against the generic device at both ends; returns the lines read."""
    work = [(res, temp, model_set) for res, temp in BARE_CORNERS for model_set in ("combined", "ngspice")]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        readings = list(pool.map(lambda item: bare_unit(folder, item[0], item[1], item[2],
                                                    units if item[2] == "combined" else None, pdk_root), work))
    readings = dict(zip(work, readings))
    checked, failures = [], []
    for res, temp in BARE_CORNERS:
        for unit in BARE_UNITS:
            wrapped = readings[(res, temp, "combined")][unit]
            generic = readings[(res, temp, "ngspice")][unit]
            try:
                deviation = bare_unit_deviation(wrapped, generic)
            except StudyError as error:
                failures.append(f"{unit[0]:g} by {unit[1]:g} um at res {res} and {temp:g} C: {error}")
                continue
            checked.append((unit, res, temp, wrapped, generic, deviation))
    if failures:
        raise StudyError("bare-unit check failed:\n  " + "\n  ".join(failures))
    return checked


# benches

def read_inputs(netlist, benches, units):
    """The deck bodies by bench, once the netlist is found to hold only units that are wrapped."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"no extracted netlist at {netlist}")
    strays, wrapped = unwrapped_units(netlist.read_text(), units)
    if strays:
        raise StudyError(f"{netlist} holds res_xhigh_po units that the study does not wrap: {', '.join(strays)}")
    if not wrapped:
        raise StudyError(f"{netlist} holds no res_xhigh_po unit to wrap")
    bodies = {}
    for bench, deck in benches.items():
        try:
            bodies[bench] = deck_body(Path(deck).read_text(), Path(deck).parent)
        except OSError as error:
            raise StudyError(f"cannot read the deck of bench {bench}: {error}") from None
    return bodies


def post_figures(folder, command):
    """Figures that a bench's post script prints from a run folder, as signoff runs it."""
    try:
        result = subprocess.run(shlex.split(command), cwd=ROOT, capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": str(Path(folder).resolve())})
    except OSError as error:
        raise StudyError(f"{folder}: post script {command!r} cannot run: {error}") from None
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"{folder}: post script exited with {result.returncode}: {result.stderr.strip()[-500:]}")
    figures = runs.parse_figures(result.stdout, f"{folder} post script")
    if not figures:
        raise StudyError(f"{folder}: post script printed no figure")
    return figures


def run_benches(out, bodies, corners, netlist, units, pdk_root=None, jobs=2, posts=None):
    """Every bench at every corner, one ngspice run each; figures by bench and corner."""
    work = [(bench, corner) for bench in bodies for corner in corners]

    def one(item):
        bench, corner = item
        deck = bench_deck(corner, units, netlist, bodies[bench], pdk_root)
        folder = Path(out) / bench / corner["name"]
        try:
            figures = simulate(folder, deck)
            if bench in (posts or {}):
                for name, values in post_figures(folder, posts[bench]).items():
                    figures.setdefault(name, []).extend(values)
            return figures
        except runs.RunError as error:
            return error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, work))
    failures = [f"{bench} at {corner['name']}: {result}" for (bench, corner), result in zip(work, results)
                if isinstance(result, runs.RunError)]
    if failures:
        raise StudyError("runs failed:\n  " + "\n  ".join(failures))
    figures = {}
    for (bench, corner), result in zip(work, results):
        figures.setdefault(bench, {})[corner["name"]] = result
    return figures


def run_samples(out, commands, corners, netlist, units, samples, pdk_root=None, jobs=2):
    """Each bench command once per mismatch sample at each corner, as signoff runs a command bench.

    Figures by bench and corner, each a list over the samples.
    """
    work = [(bench, corner, seed) for bench in commands for corner in corners for seed in range(1, samples + 1)]

    def one(item):
        bench, corner, seed = item
        folder = Path(out) / bench / f"{corner['name']}_sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header(corner, units, pdk_root, f"{corner['name']} sample {seed},", seed))
        told = os.environ | {"SIGNOFF_HEADER": str((folder / "header.spice").resolve()),
                             "SIGNOFF_NETLIST": str(Path(netlist).resolve()), "SIGNOFF_DIR": str(folder.resolve()),
                             "SIGNOFF_CORNER": corner["name"], "SIGNOFF_PROCESS": corner["process"],
                             "SIGNOFF_VDD": f"{corner['vdd']:g}", "SIGNOFF_TEMP": f"{corner['temp']:g}",
                             "SIGNOFF_SEED": str(seed), "OMP_NUM_THREADS": "1"}
        try:
            result = subprocess.run(shlex.split(commands[bench]), cwd=ROOT, env=told, capture_output=True, text=True)
        except OSError as error:
            return StudyError(f"command {commands[bench]!r} cannot run: {error}")
        (folder / "command.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            return StudyError(f"{folder}: exited with {result.returncode}: {result.stderr.strip()[-500:]}")
        try:
            found = runs.parse_figures(result.stdout, folder / "command.log")
            return {name: runs.single(found, name, folder / "command.log") for name in found}
        except runs.RunError as error:
            return error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, work))
    failures = [f"{bench} at {corner['name']} sample {seed}: {result}"
                for (bench, corner, seed), result in zip(work, results) if isinstance(result, runs.RunError)]
    if failures:
        raise StudyError("sample runs failed:\n  " + "\n  ".join(failures))
    figures = {}
    for (bench, corner, _), result in zip(work, results):
        for name, value in result.items():
            figures.setdefault(bench, {}).setdefault(corner["name"], {}).setdefault(name, []).append(value)
    return figures


# judging

def margin(row, value):
    """How far a value lies inside the row's limits, in its unit; negative when it is past one."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
        # as in sign-off, a lone max met only by a negative figure fails; the lower end of a
        # statistic's interval is no such figure
        if "min" not in row and "statistic" not in row and value < 0:
            margins.append(value)
    return min(margins)


def judge(rows, figures, corners, pending=(), sampled=()):
    """Each row's worst value and corner, its verdict, and the rows the study does not run.

    A figure that a run did not print leaves its row unmet, as in sign-off, so a pending row
    whose bench does not print it yet does not stop the study. A row with a statistic is judged
    on the statistic of its samples at each corner (three_sigma).
    """
    judged, skipped = [], []
    for row in rows:
        names, reason = scope(row, figures, corners, sampled)
        if names is None:
            skipped.append((row, reason))
            continue
        bench, figure = row["figure"].split(".")
        worst, unprinted = None, []
        for name in names:
            values = figures[bench].get(name)
            if values is None:
                raise StudyError(f"no run of bench {bench} at corner {name}")
            if figure.lower() not in values:
                unprinted.append(name)
                continue
            found = values[figure.lower()]
            if "statistic" in row:
                if row["statistic"] != "3sigma":
                    raise StudyError(f"row {row['name']} asks for the statistic {row['statistic']!r}")
                found = [three_sigma(found)]
            for value in found:
                if worst is None or margin(row, value) < margin(row, worst[0]):
                    worst = (value, name)
        if not unprinted and margin(row, worst[0]) >= 0:
            verdict = "met"
        elif row.get("stretch"):
            verdict = "unmet (stretch)"
        elif runs.covered(row["name"], pending):
            verdict = "unmet (pending)"
        else:
            verdict = "unmet"
        judged.append({"row": row, "value": worst and worst[0], "corner": worst and worst[1],
                       "unprinted": unprinted, "verdict": verdict})
    return judged, skipped


def worst_text(entry):
    if entry["unprinted"]:
        where = entry["unprinted"][0] if len(entry["unprinted"]) == 1 else f"{len(entry['unprinted'])} corners"
        return f"not printed ({where})"
    return f"{entry['value']:.4g} ({entry['corner']})"


def failing(judged):
    return [entry["row"]["name"] for entry in judged if entry["verdict"] == "unmet"]


# report

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return ", ".join(parts)


def table(header_row, body):
    widths = [max(len(str(cells[column])) for cells in [header_row, *body]) for column in range(len(header_row))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in body]
    return "\n".join(lines + [rule])


def report(judged, skipped, bare, corners, command, date, simulator, sampled=None):
    title = "Temperature study of the correlator"
    lines = [title, "=" * len(title), "",
             "Sign-off simulates the res_xhigh_po units with the kit's combined models, whose body ignores "
             "its temperature coefficient. This study reruns the benches on the extracted netlist at the "
             "hot and cold corners with the same models, but with the body length of every unit scaled by "
             "1 + tc1·(T - 25) + tc2·(T - 25)², with tc2 = 2.7e-6/K² and tc1 = -1.47e-3/K less 5e-7/K per "
             "ohm/sq of the corner's sheet above 2000 ohm/sq. Each figure is held to its row in the "
             "specification.", ""]

    factors = ", ".join(f"{body_factor(corner['temp'], corner['res']):.3f} at {corner['name']}"
                        for corner in corners)
    lines += [f"The body was scaled by {factors}.", ""]
    if sampled:
        sample_corners, samples = sampled
        lines += [f"The command benches ran {samples} mismatch samples (seeds 1 to {samples}) at "
                  f"{' and '.join(corner['name'] for corner in sample_corners)}. A 3 sigma row is judged on the end "
                  "of mean plus or minus three sample deviations that lies farther from zero, at each corner, "
                  "and a row over samples without a statistic on its worst sample.", ""]

    body = [[entry["row"]["name"], limit_text(entry["row"]), worst_text(entry), entry["verdict"]]
            for entry in judged]
    lines += [table(["Row", "Limit", "Worst value (corner)", "Verdict"], body), ""]

    lines += ["Before any bench, one bare unit of each size was simulated through the wrapper and compared "
              f"with the libs.tech/ngspice generic device, and each had to agree within {BARE_TOLERANCE_PCT:g} "
              "percent:", ""]
    for (width, length), res, temp, wrapped, generic, deviation in bare:
        lines.append(f"- {width:g} um wide and {length:g} um long, res {res}, {temp:g} C: {wrapped:.1f} ohm "
                     f"against {generic:.1f} ohm ({deviation:+.2f} %)")
    lines.append("")

    if skipped:
        lines += ["These rows are not run by the study:", ""]
        lines += [f"- {row['name']} ({row['figure']}), because {reason}" for row, reason in skipped]
        lines.append("")

    lines += [f"The study was run with ``{command}`` on {date} with {simulator}."]
    return "\n".join(lines) + "\n"


def bench_table(pairs):
    if not pairs:
        return dict(BENCHES)
    benches = {}
    for pair in pairs:
        name, _, deck = pair.partition("=")
        if not re.fullmatch(r"\w+", name) or not deck:
            raise StudyError(f"--bench takes NAME=DECK, not {pair!r}")
        benches[name] = deck
    return benches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.studies.temperature")
    parser.add_argument("--netlist", default="build/extracted/correlator.spice")
    parser.add_argument("--limits", default="signoff/correlator.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--name", default="correlator", help="NAME of the NAME:spec:ROW pending keys")
    parser.add_argument("--bench", action="append", metavar="NAME=DECK",
                        help=f"a bench to rerun (default: {', '.join(BENCHES)})")
    parser.add_argument("--post", action="append", metavar="NAME=COMMAND", default=[],
                        help="a bench's post script, run in the project root with SIGNOFF_DIR set")
    parser.add_argument("--command", action="append", metavar="NAME=COMMAND", default=[],
                        help="a command bench run once per mismatch sample at the --sample-corners")
    parser.add_argument("--sample-corners", default="ss_hot_rclow,ss_cold_rchigh",
                        help="the corners of the command benches, comma-separated")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples of each command bench")
    parser.add_argument("--out", default="build/studies/temperature")
    parser.add_argument("--report", default="build/studies/temperature/temperature_study.rst")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if args.command and args.samples < 2:
        parser.error("--samples must be 2 or more, for a sigma")
    command = " ".join(["python -m mazetta.studies.temperature",
                        shlex.join(argv if argv is not None else sys.argv[1:])]).strip()

    try:
        benches = bench_table(args.bench)
        posts = dict(item.split("=", 1) for item in args.post if "=" in item)
        if len(posts) != len(args.post) or set(posts) - set(benches):
            raise StudyError(f"--post takes NAME=COMMAND for a bench that runs, got {args.post}")
        commands = dict(item.split("=", 1) for item in args.command if "=" in item)
        if len(commands) != len(args.command) or set(commands) & set(benches):
            raise StudyError(f"--command takes NAME=COMMAND for a bench that no deck runs, got {args.command}")
        corners, rows = runs.read_limits(args.limits)
        corners = study_corners(corners)
        sample_corners = [corner for corner in corners if corner["name"] in args.sample_corners.split(",")]
        if commands and len(sample_corners) != len(args.sample_corners.split(",")):
            raise StudyError(f"--sample-corners {args.sample_corners} names a corner that the study does not run")
        pending = read_pending(args.pending, args.name)
        simulator = runs.version()
        units = unit_widths(models.pdk_root())
        bodies = read_inputs(args.netlist, benches, units)

        out = Path(args.out)
        bare = check_bare_unit(out / "bare_unit", units, jobs=args.jobs)
        figures = run_benches(out, bodies, corners, args.netlist, units, jobs=args.jobs, posts=posts)
        if commands:
            figures |= run_samples(out, commands, sample_corners, args.netlist, units, args.samples, jobs=args.jobs)
        judged, skipped = judge(rows, figures, corners, pending, sampled=tuple(commands))
    except runs.RunError as error:
        print(f"temperature study: {error}", file=sys.stderr)
        return 1

    date = datetime.date.today().isoformat()
    text = report(judged, skipped, bare, corners, command, date, simulator,
                  (sample_corners, args.samples) if commands else None)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text)
    print(text, end="")
    unmet = failing(judged)
    if unmet:
        print(f"temperature study: unmet and not pending: {', '.join(unmet)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
