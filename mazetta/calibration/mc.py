"""The offset bench over mismatch samples at one corner, with a short report of the offsets before and after trim."""

import argparse
import datetime
import json
import os
import shlex
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mazetta import runs
from mazetta.gmid import models

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "correlator.limits.toml"
TYPICAL = "tt"
HISTOGRAM_BINS = 12
HISTOGRAM_WIDTH = 50

# what the offset bench prints, in order
FIGURES = ("untrimmed_mv", "trimmed_mv", "trimmed_abs_mv", "code", "out_of_range", "measured_codes", "transients")
COUNTS = ("code", "out_of_range", "measured_codes", "transients")


def corner(name, limits=LIMITS):
    """A [[corner]] of the limits file, with its passive corners defaulted as signoff does."""
    found = [one for one in runs.read_corners(limits) if one["name"] == name]
    if len(found) != 1:
        raise ValueError(f"{limits} has {len(found)} corners named {name!r}, not one")
    return found[0]


def header(seed, name=TYPICAL):
    """What signoff writes for a mismatch sample at a corner."""
    chosen = corner(name)
    cards = models.header(chosen["process"], chosen["res"], chosen["cap"], mismatch=True)
    return f"* {name} sample {seed}\n{cards}.option seed={seed}\n.temp {chosen['temp']:g}\n.param vdd={chosen['vdd']:g}\n"


def run_sample(seed, netlist, out, name=TYPICAL):
    folder = Path(out) / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed, name))
    command = [sys.executable, "-m", "mazetta.calibration", "--header", str(folder / "header.spice"),
               "--netlist", str(netlist), "--dir", str(folder)]
    environment = os.environ | {"SIGNOFF_VDD": f"{corner(name)['vdd']:g}", "OMP_NUM_THREADS": "1",
                                "OPENBLAS_NUM_THREADS": "1"}
    start = time.monotonic()
    with open(folder / "stderr.log", "w+") as errors:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=errors, text=True)
        printed = process.stdout.read()
        process.stdout.close()
        # wait4 gives this sample's own processor time while other samples run beside it
        _, status, usage = os.wait4(process.pid, 0)
        errors.seek(0)
        said = errors.read()
    (folder / "stderr.log").unlink()
    (folder / "command.log").write_text(printed + said)
    record = {"seed": seed, "seconds": round(time.monotonic() - start, 2),
              "cpu_seconds": round(usage.ru_utime + usage.ru_stime, 2)}
    code = os.waitstatus_to_exitcode(status)
    if code:
        record["error"] = (said.strip().splitlines() or [f"exit code {code}"])[-1]
        return record
    try:
        found = runs.parse_figures(printed, f"sample {seed}")
        values = {figure: runs.single(found, figure, f"sample {seed}") for figure in FIGURES}
    except runs.RunError as error:
        record["error"] = str(error)
        return record
    if set(found) != set(FIGURES):
        record["error"] = f"printed {sorted(found)}, not {list(FIGURES)}"
        return record
    record |= {figure: int(values[figure]) if figure in COUNTS else values[figure] for figure in FIGURES}
    return record


def histogram(values, bins=HISTOGRAM_BINS, width=HISTOGRAM_WIDTH):
    """Text rows 'low to high  count  bar', equal bins from the least to the greatest value."""
    low, high = min(values), max(values)
    size = (high - low) / bins or 1.0
    counts = [0] * bins
    for value in values:
        counts[min(int((value - low) / size), bins - 1)] += 1
    scale = width / max(counts)
    return [f"{low + index * size:7.2f} to {low + (index + 1) * size:7.2f} mV  {count:4d}  {'#' * round(count * scale)}"
            for index, count in enumerate(counts)]


def summary(records):
    untrimmed = [one["untrimmed_mv"] for one in records]
    trimmed = [one["trimmed_mv"] for one in records]
    worst = max(records, key=lambda one: (abs(one["trimmed_mv"]), -one["seed"]))
    mean, sigma = statistics.fmean(untrimmed), statistics.stdev(untrimmed)
    trimmed_mean, trimmed_sigma = statistics.fmean(trimmed), statistics.stdev(trimmed)
    return {"samples": len(records), "untrimmed_mean_mv": mean, "untrimmed_sigma_mv": sigma,
            "untrimmed_3sigma_mv": max(abs(mean - 3 * sigma), abs(mean + 3 * sigma)),
            "trimmed_mean_mv": trimmed_mean, "trimmed_sigma_mv": trimmed_sigma,
            "trimmed_3sigma_mv": max(abs(trimmed_mean - 3 * trimmed_sigma), abs(trimmed_mean + 3 * trimmed_sigma)),
            "worst_trimmed_mv": worst["trimmed_mv"], "worst_seed": worst["seed"],
            "out_of_range": sum(one["out_of_range"] for one in records),
            "transients_mean": statistics.fmean(one["transients"] for one in records),
            "seconds_mean": statistics.fmean(one["seconds"] for one in records),
            "seconds_max": max(one["seconds"] for one in records),
            "cpu_seconds_mean": statistics.fmean(one["cpu_seconds"] for one in records),
            "cpu_seconds_max": max(one["cpu_seconds"] for one in records),
            "cpu_seconds_total": sum(one["cpu_seconds"] for one in records)}


def report(records, figures, command, date, netlist, name=TYPICAL):
    untrimmed = [one["untrimmed_mv"] for one in records]
    share = 100 * figures["out_of_range"] / figures["samples"]
    rows = [("Untrimmed mean", f"{figures['untrimmed_mean_mv']:.3f} mV"),
            ("Untrimmed sigma", f"{figures['untrimmed_sigma_mv']:.3f} mV"),
            ("Untrimmed 3 sigma", f"{figures['untrimmed_3sigma_mv']:.3f} mV"),
            ("Trimmed 3 sigma", f"{figures['trimmed_3sigma_mv']:.3f} mV"),
            ("Worst trimmed offset", f"{figures['worst_trimmed_mv']:.3f} mV (seed {figures['worst_seed']})"),
            ("Outside the trim range", f"{figures['out_of_range']} of {figures['samples']} ({share:.1f} %)"),
            ("Transients per sample", f"{figures['transients_mean']:.2f} mean"),
            ("Processor time per sample", f"{figures['cpu_seconds_mean']:.1f} s mean, {figures['cpu_seconds_max']:.1f} s most, "
                                          f"{figures['cpu_seconds_total'] / 60:.1f} min in all"),
            ("Wall time per sample", f"{figures['seconds_mean']:.1f} s mean, {figures['seconds_max']:.1f} s most")]
    left = max(len(row[0]) for row in rows)
    right = max(len(row[1]) for row in rows)
    rule = f"{'=' * left}  {'=' * right}"
    table = [rule, f"{'Figure':<{left}}  Value", rule, *(f"{a:<{left}}  {b}" for a, b in rows), rule]
    title = "Offset calibration over mismatch samples"
    chosen = corner(name)
    lines = [title, "=" * len(title), "",
             f"We ran the offset bench on {figures['samples']} mismatch samples of {netlist} at {name} "
             f"({chosen['temp']:g} C, {chosen['vdd']:g} V), with seeds 1 to {figures['samples']}. Each sample first finds "
             "a code by successive approximation on the sign of the switched-state mean (V(OUTP) - V(OUTN) averaged over "
             "the LO held at +300 mV and at -300 mV, RF quiet). From that code the loop walks by the mean output with "
             "the template clock running, each read from a short transient, until the sign changes, and keeps the "
             "smaller of the two codes that bracket the change. Every offset below is that running mean. "
             "The 3 sigma figures are the larger end of mean plus or minus three sample deviations, and processor "
             "time counts the bench and its ngspice runs.",
             "", *table, "", "The untrimmed offset (at code 32) falls as follows.", "", "::", "",
             *(f"   {row}" for row in histogram(untrimmed)), "",
             f"The report was written by ``{command}`` on {date}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.calibration.mc", description=__doc__)
    parser.add_argument("--netlist", required=True, help="the extracted .subckt correlator")
    parser.add_argument("--samples", type=int, default=500, help="seeds 1 to this")
    parser.add_argument("--jobs", type=int, default=1, help="samples at a time, one ngspice thread each")
    parser.add_argument("--corner", default=TYPICAL, help="a corner of the limits file (default tt)")
    parser.add_argument("--out", required=True, help="folder of the sample run folders and samples.json")
    parser.add_argument("--report", required=True, help="reStructuredText report")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        print(f"no netlist at {netlist}", file=sys.stderr)
        return 1
    if arguments.samples < 2:
        parser.error("a sigma needs two samples or more")
    try:
        corner(arguments.corner)
    except (ValueError, runs.RunError) as error:
        parser.error(str(error))
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = list(pool.map(lambda seed: run_sample(seed, netlist, out, arguments.corner),
                                range(1, arguments.samples + 1)))
    (out / "samples.json").write_text(json.dumps(records, indent=1) + "\n")

    failed = [one for one in records if "error" in one]
    for one in failed:
        print(f"sample {one['seed']} failed: {one['error']} (see {out}/sample_{one['seed']})", file=sys.stderr)
    if failed:
        return 1

    figures = summary(records)
    command = "python -m mazetta.calibration.mc " + shlex.join(argv if argv is not None else sys.argv[1:])
    Path(arguments.report).write_text(report(records, figures, command, datetime.date.today().isoformat(), arguments.netlist,
                                                  arguments.corner))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
