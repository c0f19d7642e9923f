"""The offset bench: calibrate one sample and print its figures as name = number."""

import argparse
import dataclasses
import json
import os
import re
import sys
import time
from pathlib import Path

from mazetta.calibration import search, session, template, testbench
from mazetta import runs


def header_vdd(header):
    """The last .param vdd of a header, as ngspice would take it."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text())
    if not found:
        raise ValueError(f"{header} sets no .param vdd")
    return float(found[-1])


class OperatingPoints:
    """The output levels of one sample by code and LO split, each solved once in the session."""

    def __init__(self, bench):
        self.bench = bench
        self.solved = {}
        self.seconds = {}

    def levels(self, code, split):
        if (code, split) not in self.solved:
            start = time.monotonic()
            self.bench.set_code(code)
            self.solved[code, split] = self.bench.levels(split)
            self.seconds[code] = self.seconds.get(code, 0) + time.monotonic() - start
        return self.solved[code, split]

    def switched_mv(self, code):
        """The mean output at the two template peaks."""
        high, low = (self.levels(code, split) for split in (testbench.LO_PEAK_V, -testbench.LO_PEAK_V))
        return ((high[0] - high[1]) + (low[0] - low[1])) / 2 * 1e3


def run(header, netlist, folder, vdd):
    """Calibrate one sample in folder; the result and the number of transients run.

    Each code measured is written to calibration.log and calibration.json.
    """
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(f"no file {path}")
    folder = runs.prepare(folder)
    deck = folder / "offset.sp"
    deck.write_text(testbench.deck(header, netlist))
    # ngspice reads its start-up file from the working folder
    os.chdir(folder)
    bench = session.Session(deck, vdd, log_path=folder / "ngspice.log")
    points = OperatingPoints(bench)

    def simulate(code, start, form):
        bench.set_code(code)
        return bench.transient(start, form.max_step_s, form.window()[1])

    running = template.Running(points.levels, simulate)

    result = None
    try:
        result = search.calibrate(points.switched_mv, running)
    finally:
        bench.close()
        write_logs(folder, points, running, result)
    return result, len(running.runs)


def write_logs(folder, points, running, result):
    switched = {code: points.switched_mv(code) for code, split in points.solved if split == testbench.LO_PEAK_V
                and (code, -testbench.LO_PEAK_V) in points.solved}
    with open(folder / "calibration.log", "w") as log:
        log.write("switched-state mean\ncode  offset_mv  seconds\n")
        for code, value in switched.items():
            log.write(f"{code:4d}  {value:9.4f}  {points.seconds[code]:7.2f}\n")
        log.write("\nrunning mean, one short transient each\ncode  offset_mv  integrator_mv  started_mv  cpu_seconds\n")
        for one in running.runs:
            log.write(f"{one.code:4d}  {one.output_mv:9.4f}  {one.integrator_mv:13.4f}  {one.started_mv:10.4f}  "
                      f"{one.cpu_seconds:11.2f}\n")
        if result:
            log.write(f"final code {result.code}, running mean {result.offset_mv:.4f} mV"
                      f"{', outside the trim range' if result.out_of_range else ''}\n")
        else:
            log.write("failed; see ngspice.log\n")
    record = {"switched_mv": switched,
              "transients": [{"code": one.code, "output_mv": one.output_mv, "integrator_mv": one.integrator_mv,
                              "start": one.start, "levels": one.levels, "cpu_seconds": one.cpu_seconds}
                             for one in running.runs],
              "result": dataclasses.asdict(result) if result else None}
    (folder / "calibration.json").write_text(json.dumps(record, indent=1) + "\n")


def figures(result, transients):
    return {"untrimmed_mv": result.untrimmed_mv, "trimmed_mv": result.offset_mv,
            "trimmed_abs_mv": abs(result.offset_mv), "code": result.code,
            "out_of_range": int(result.out_of_range), "measured_codes": len(result.measured),
            "transients": transients}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.calibration", description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="model includes, seed, temperature and vdd (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the .subckt correlator (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    missing = [name for name in ("header", "netlist", "dir") if not getattr(arguments, name)]
    if missing:
        parser.error(f"give --{' --'.join(missing)} or set SIGNOFF_{', SIGNOFF_'.join(name.upper() for name in missing)}")

    try:
        header = Path(arguments.header).absolute()
        netlist = Path(arguments.netlist).absolute()
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else header_vdd(header)
        result, transients = run(header, netlist, Path(arguments.dir).absolute(), vdd)
    except (OSError, ValueError, runs.RunError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result, transients).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
