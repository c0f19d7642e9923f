"""The offset bench over mismatch samples at tt, with a short report of the offsets before and after trim."""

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

from mazetta.calibration.__main__ import FIGURES
from mazetta import runs
from mazetta.gmid import models

ROOT = Path(__file__).resolve().parents[2]
VDD = 1.8
TEMP = 27
HISTOGRAM_BINS = 12
HISTOGRAM_WIDTH = 50


def header(seed):
    """What signoff writes for a tt mismatch sample."""
    return f"* tt sample {seed}\n{models.header('tt', mismatch=True)}.option seed={seed}\n.temp {TEMP}\n.param vdd={VDD:g}\n"


def run_sample(seed, netlist, out):
    folder = Path(out) / f"sample_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(seed))
    command = [sys.executable, "-m", "mazetta.calibration", "--header", str(folder / "header.spice"),
               "--netlist", str(netlist), "--dir", str(folder)]
    environment = os.environ | {"SIGNOFF_VDD": f"{VDD:g}", "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    record = {"seed": seed, "seconds": round(time.monotonic() - start, 2)}
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        record["error"] = (done.stderr.strip().splitlines() or [f"exit code {done.returncode}"])[-1]
        return record
    try:
        figures = runs.parse_figures(done.stdout, f"sample {seed}")
        values = {name: runs.single(figures, name, f"sample {seed}") for name in FIGURES}
    except runs.RunError as error:
        record["error"] = str(error)
        return record
    if set(figures) != set(FIGURES):
        record["error"] = f"printed {sorted(figures)}, not {list(FIGURES)}"
        return record
    record |= {name: int(values[name]) if name in ("code", "out_of_range", "measured_codes") else values[name]
               for name in FIGURES}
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
            "seconds_mean": statistics.fmean(one["seconds"] for one in records),
            "seconds_max": max(one["seconds"] for one in records)}


def report(records, figures, command, date, netlist):
    untrimmed = [one["untrimmed_mv"] for one in records]
    share = 100 * figures["out_of_range"] / figures["samples"]
    rows = [("Untrimmed mean", f"{figures['untrimmed_mean_mv']:.3f} mV"),
            ("Untrimmed sigma", f"{figures['untrimmed_sigma_mv']:.3f} mV"),
            ("Untrimmed 3 sigma", f"{figures['untrimmed_3sigma_mv']:.3f} mV"),
            ("Trimmed 3 sigma", f"{figures['trimmed_3sigma_mv']:.3f} mV"),
            ("Worst trimmed offset", f"{figures['worst_trimmed_mv']:.3f} mV (seed {figures['worst_seed']})"),
            ("Outside the trim range", f"{figures['out_of_range']} of {figures['samples']} ({share:.1f} %)"),
            ("Wall time per sample", f"{figures['seconds_mean']:.1f} s mean, {figures['seconds_max']:.1f} s most")]
    left = max(len(row[0]) for row in rows)
    right = max(len(row[1]) for row in rows)
    rule = f"{'=' * left}  {'=' * right}"
    table = [rule, f"{'Figure':<{left}}  Value", rule, *(f"{a:<{left}}  {b}" for a, b in rows), rule]
    title = "Offset calibration over mismatch samples"
    lines = [title, "=" * len(title), "",
             f"We ran the offset bench on {figures['samples']} mismatch samples of {netlist} at tt, 27 C and 1.8 V, "
             "with seeds 1 to {0}. Each sample finds its trim code by successive approximation on the sign of the "
             "offset, which is the mean of V(OUTP) - V(OUTN) with the LO held at +300 mV and at -300 mV, RF quiet. "
             "The 3 sigma figures are the larger end of mean plus or minus three sample deviations.".format(figures["samples"]),
             "", *table, "", "The untrimmed offset (at code 32) falls as follows.", "", "::", "",
             *(f"   {row}" for row in histogram(untrimmed)), "",
             f"The report was written by ``{command}`` on {date}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.calibration.mc", description=__doc__)
    parser.add_argument("--netlist", required=True, help="the extracted .subckt correlator")
    parser.add_argument("--samples", type=int, default=500, help="seeds 1 to this")
    parser.add_argument("--jobs", type=int, default=1, help="samples at a time, one ngspice thread each")
    parser.add_argument("--out", required=True, help="folder of the sample run folders and samples.json")
    parser.add_argument("--report", required=True, help="reStructuredText report")
    arguments = parser.parse_args(argv)
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        print(f"no netlist at {netlist}", file=sys.stderr)
        return 1
    if arguments.samples < 2:
        parser.error("a sigma needs two samples or more")
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        records = list(pool.map(lambda seed: run_sample(seed, netlist, out), range(1, arguments.samples + 1)))
    (out / "samples.json").write_text(json.dumps(records, indent=1) + "\n")

    failed = [one for one in records if "error" in one]
    for one in failed:
        print(f"sample {one['seed']} failed: {one['error']} (see {out}/sample_{one['seed']})", file=sys.stderr)
    if failed:
        return 1

    figures = summary(records)
    command = "python -m mazetta.calibration.mc " + shlex.join(argv if argv is not None else sys.argv[1:])
    Path(arguments.report).write_text(report(records, figures, command, datetime.date.today().isoformat(), arguments.netlist))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
