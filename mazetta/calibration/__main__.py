"""The offset bench: calibrate one sample and print its figures as name = number."""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from mazetta.calibration import search, session, testbench
from mazetta import runs

FIGURES = ("untrimmed_mv", "trimmed_mv", "trimmed_abs_mv", "code", "out_of_range", "measured_codes")


def header_vdd(header):
    """The last .param vdd of a header, as ngspice would take it."""
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", Path(header).read_text())
    if not found:
        raise ValueError(f"{header} sets no .param vdd")
    return float(found[-1])


def run(header, netlist, folder, vdd):
    """Calibrate one sample in folder, with each code measured written to calibration.log."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise FileNotFoundError(f"no file {path}")
    folder = runs.prepare(folder)
    deck = folder / "offset.sp"
    deck.write_text(testbench.deck(header, netlist))
    # ngspice reads its start-up file from the working folder
    os.chdir(folder)
    bench = session.Session(deck, vdd, log_path=folder / "ngspice.log")
    offsets, seconds = {}, {}

    def measure(code):
        start = time.monotonic()
        offsets[code] = bench.offset_mv(code)
        seconds[code] = time.monotonic() - start
        return offsets[code]

    result = None
    try:
        result = search.calibrate(measure)
    finally:
        bench.close()
        with open(folder / "calibration.log", "w") as log:
            log.write("code  offset_mv  seconds\n")
            for code in offsets:
                log.write(f"{code:4d}  {offsets[code]:9.4f}  {seconds[code]:7.2f}\n")
            if result:
                log.write(f"final code {result.code}, offset {result.offset_mv:.4f} mV"
                          f"{', outside the trim range' if result.out_of_range else ''}\n")
            else:
                log.write("failed; see ngspice.log\n")
    return result


def figures(result):
    return {"untrimmed_mv": result.untrimmed_mv, "trimmed_mv": result.offset_mv,
            "trimmed_abs_mv": abs(result.offset_mv), "code": result.code,
            "out_of_range": int(result.out_of_range), "measured_codes": len(result.measured)}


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
        result = run(header, netlist, Path(arguments.dir).absolute(), vdd)
    except (OSError, ValueError, session.SimulationError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures(result).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
