"""The switched-state offset of one sample against a transient with the template clock running."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mazetta import runs
from mazetta.calibration import mc, search, session, testbench

CLOCK_HZ = 1.024e9
PERIOD_S = 1 / CLOCK_HZ
EDGE_S = 50e-12
MAX_STEP_S = 10e-12

# The integrator's 20 ns leak loads the outputs, so the mean still creeps after 6 ns. Over periods 16
# to 20 seed 1 reads -1.428 mV at code 32 and 0.151 mV at code 31, where runs of 120 ns and 78 ns
# end at -1.352 and 0.225 mV.
SETTLE_PERIODS = 16
MEAN_PERIODS = 4
WINDOW_S = (SETTLE_PERIODS * PERIOD_S, (SETTLE_PERIODS + MEAN_PERIODS) * PERIOD_S)

AGREEMENT_MV = 0.5
AGREEMENT_SHARE = 0.10

OUTPUT = "output_mean"
INTEGRATOR = "integrator_mean"


def picoseconds(seconds):
    return f"{seconds * 1e12:.10g}p"


def _replace(lines, old, new):
    if lines.count(old) != 1:
        raise ValueError(f"the offset bench holds {lines.count(old)} lines {old!r}, not one")
    lines[lines.index(old)] = new


def deck(header, netlist, code):
    """The offset bench with the LO clocked, the trim code set, and the transient and its means added."""
    if not 0 <= code < 1 << testbench.TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0..{(1 << testbench.TRIM_BITS) - 1}")
    described, _, body = testbench.deck(header, netlist).partition("\n\n")
    if not all(line.startswith("*") for line in described.splitlines()):
        raise ValueError("the offset bench no longer starts with its description")
    lines = body.split("\n")

    peak = testbench.LO_PEAK_V
    clock = (f"pulse({-peak:g} {peak:g} 0 {picoseconds(EDGE_S)} {picoseconds(EDGE_S)} "
             f"{picoseconds(PERIOD_S / 2 - EDGE_S)} {picoseconds(PERIOD_S)})")
    _replace(lines, f"{testbench.LO_SOURCE} lo 0 dc 0", f"{testbench.LO_SOURCE} lo 0 {clock}")
    # the operating points' tight reltol would slow the transient's step control many times over
    _replace(lines, ".option reltol=1e-5", "* the transient keeps ngspice's default reltol")

    for bit, name in zip(reversed(range(testbench.TRIM_BITS)), testbench.TRIM_SOURCES):
        _replace(lines, f"{name} trim{name[-1]} 0 dc 0", f"{name} trim{name[-1]} 0 dc {'{vdd}' if code >> bit & 1 else 0}")

    start, stop = (picoseconds(one) for one in WINDOW_S)
    _replace(lines, ".end", "\n".join((
        "* the clock from t = 0, the means over whole periods once it has settled",
        ".save v(outp) v(outn) v(intp) v(intn)",
        f".tran {picoseconds(MAX_STEP_S)} {stop} 0 {picoseconds(MAX_STEP_S)}",
        f".meas tran {OUTPUT} avg par('v(outp)-v(outn)') from={start} to={stop}",
        f".meas tran {INTEGRATOR} avg par('v(intp)-v(intn)') from={start} to={stop}",
        "",
        ".end")))

    title = (f"* correlator offset: the template clock on the LO, RF quiet, trim code {code}\n"
             f"* lo is a square of +-{peak * 1e3:g} mV at {CLOCK_HZ / 1e9:g} GHz with {EDGE_S * 1e12:g} ps edges. "
             "The bench's VCVSs\n* split it about LOCM (LOP = LOCM + lo/2, LON = LOCM - lo/2).")
    return f"{title}\n\n" + "\n".join(lines)


def mean_mv(text, name):
    """The value of one ngspice avg measurement in mV, held to the window asked for."""
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise session.SimulationError(f"ngspice printed {len(found)} lines of {name}, not one")
    try:
        value, start, stop = (float(one) for one in found[0])
    except ValueError:
        raise session.SimulationError(f"the {name} line reads {' '.join(found[0])!r}, not three numbers") from None
    if not all(math.isfinite(one) for one in (value, start, stop)):
        raise session.SimulationError(f"the {name} line reads {' '.join(found[0])!r}")
    # ngspice prints the first time point at or past each end
    if abs(start - WINDOW_S[0]) > MAX_STEP_S or abs(stop - WINDOW_S[1]) > MAX_STEP_S:
        raise session.SimulationError(f"{name} spans {start:.6g} to {stop:.6g} s, not {WINDOW_S[0]:.6g} to {WINDOW_S[1]:.6g} s")
    return value * 1e3


def readings(text):
    """The output and integrator means of one transient's printout, in mV."""
    bad = [line.strip() for line in text.splitlines() if runs.ERROR.search(line)]
    if bad:
        raise session.SimulationError(f"ngspice: {bad[0]}")
    return {"transient_mv": mean_mv(text, OUTPUT), "integrator_mv": mean_mv(text, INTEGRATOR)}


def compare(switched_mv, transient_mv):
    """Agreement within 0.5 mV or 10 percent of the switched-state mean, whichever is larger."""
    if not (math.isfinite(switched_mv) and math.isfinite(transient_mv)):
        raise ValueError(f"cannot compare {switched_mv} with {transient_mv} mV")
    tolerance = max(AGREEMENT_MV, AGREEMENT_SHARE * abs(switched_mv))
    difference = transient_mv - switched_mv
    return {"difference_mv": difference, "tolerance_mv": tolerance, "agree": abs(difference) <= tolerance}


def transient(folder, header, netlist, code):
    """One ngspice run in its own folder, with its processor and wall time."""
    run = runs.ngspice(folder, "transient.sp", deck(header, netlist, code))
    return readings(run.log) | {"cpu_seconds": round(run.processor_seconds, 2), "wall_seconds": round(run.wall_seconds, 2)}


def check(seed, netlist, out):
    """Calibrate the sample as the offset bench does, then run the transient at code 32 and at the code found."""
    netlist, out = Path(netlist).absolute(), Path(out).absolute()
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    record = mc.run_sample(seed, netlist, out)
    if "error" in record:
        raise session.SimulationError(f"the offset bench failed on seed {seed}: {record['error']}")
    header = out / f"sample_{seed}" / "header.spice"
    states = (("untrimmed", search.MID_CODE, record["untrimmed_mv"]), ("trimmed", record["code"], record["trimmed_mv"]))
    codes = sorted({code for _, code, _ in states})

    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        runs = dict(zip(codes, pool.map(lambda code: transient(out / f"code_{code}", header, netlist, code), codes)))

    rows = [{"state": state, "code": code, "switched_mv": switched, **runs[code], **compare(switched, runs[code]["transient_mv"])}
            for state, code, switched in states]
    return {"seed": seed, "netlist": str(netlist), "corner": "tt", "clock_hz": CLOCK_HZ,
            "lo_peak_mv": testbench.LO_PEAK_V * 1e3, "edge_s": EDGE_S, "max_step_s": MAX_STEP_S, "window_s": list(WINDOW_S),
            "calibration_seconds": record["seconds"], "out_of_range": bool(record["out_of_range"]),
            "codes": rows, "agree": all(row["agree"] for row in rows)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.calibration.template", description=__doc__,
                                     epilog="Exit status 0 when both codes agree, 2 when one does not, 1 when a run fails.")
    parser.add_argument("--netlist", required=True, help="the extracted .subckt correlator")
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample, as the offset bench over samples numbers it")
    parser.add_argument("--out", required=True, help="folder of the calibration and transient run folders")
    parser.add_argument("--report", required=True, help="JSON report")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.seed, arguments.netlist, arguments.out)
    except (OSError, ValueError, runs.RunError) as error:
        print(f"template check failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).write_text(json.dumps(report, indent=1) + "\n")
    for row in report["codes"]:
        print(f"{row['state']} code {row['code']}: switched {row['switched_mv']:.4f} mV, transient {row['transient_mv']:.4f} mV, "
              f"difference {row['difference_mv']:+.4f} mV of {row['tolerance_mv']:.4f}, "
              f"{'agree' if row['agree'] else 'disagree'} ({row['cpu_seconds']:.1f} s of processor)")
    return 0 if report["agree"] else 2


if __name__ == "__main__":
    sys.exit(main())
