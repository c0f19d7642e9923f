"""The mean output with the template clock running: the short transient of the loop and the long reference."""

import argparse
import dataclasses
import json
import math
import struct
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mazetta import runs
from mazetta.calibration import mc, search, session, testbench

# Windows open in the middle of the LO's low half, where every node is flat, so that where the
# time points fall near a window's ends costs nothing.
WINDOW_PHASE = 0.75

# The first transient of a sample guesses the leak from the outputs at rest.
LEAK_GUESS = 0.2
START_TOLERANCE_MV = 2.0

AGREEMENT_MV = 0.3


@dataclasses.dataclass(frozen=True)
class Form:
    settle_periods: int
    mean_periods: int
    max_step_s: float
    timeout_s: float

    def window(self):
        start = (self.settle_periods + WINDOW_PHASE) * testbench.PERIOD_S
        return start, start + self.mean_periods * testbench.PERIOD_S


SHORT = Form(settle_periods=0, mean_periods=1, max_step_s=20e-12, timeout_s=600)
# From its own operating point (the LO held low) the integrator starts tens of mV off and
# settles with 20 ns, so the reference runs about 130 ns before its window.
REFERENCE = Form(settle_periods=134, mean_periods=16, max_step_s=10e-12, timeout_s=7200)


def _replace(lines, old, new):
    if lines.count(old) != 1:
        raise ValueError(f"the offset bench holds {lines.count(old)} lines {old!r}, not one")
    lines[lines.index(old)] = new


def deck(header, netlist, code, form=REFERENCE, start=None):
    """The offset bench as one batch transient at a trim code, from start levels (V) when given."""
    if not 0 <= code < 1 << testbench.TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0..{(1 << testbench.TRIM_BITS) - 1}")
    described, _, body = testbench.deck(header, netlist).partition("\n\n")
    if not all(line.startswith("*") for line in described.splitlines()):
        raise ValueError("the offset bench no longer starts with its description")
    lines = body.split("\n")

    _replace(lines, f".option reltol={testbench.OP_RELTOL:g}", f".option reltol={testbench.TRANSIENT_RELTOL:g}")
    for bit, name in zip(reversed(range(testbench.TRIM_BITS)), testbench.TRIM_SOURCES):
        _replace(lines, f"{name} trim{name[-1]} 0 dc 0", f"{name} trim{name[-1]} 0 dc {'{vdd}' if code >> bit & 1 else 0}")
    hold = f"{testbench.HOLD_SOURCE} hold 0 dc 0 {testbench.HOLD_PULSE}"
    if start is None:
        _replace(lines, hold, f"{testbench.HOLD_SOURCE} hold 0 dc 0")
    else:
        if set(start) != set(testbench.START_NODES) or not all(math.isfinite(value) for value in start.values()):
            raise ValueError(f"start levels {start} do not give one finite value for each of {testbench.START_NODES}")
        for node in testbench.START_NODES:
            _replace(lines, f"vstart_{node} start_{node} 0 dc 0", f"vstart_{node} start_{node} 0 dc {start[node]:.9g}")

    step = testbench.picoseconds(form.max_step_s)
    _replace(lines, ".end", "\n".join((
        f".save {' '.join(f'v({node})' for node in testbench.START_NODES)}",
        f".tran {step} {testbench.picoseconds(form.window()[1])} 0 {step}", "", ".end")))
    started = "from the start levels" if start else "from its own operating point"
    title = f"* correlator offset: the template clock on the LO, RF quiet, trim code {code}, {started}"
    return f"{title}\n\n" + "\n".join(lines)


def simulate(folder, text, name, timeout_s):
    """Run one deck through ngspice in batch in its own folder; its printout and processor seconds.

    The waveforms go to NAME.raw beside the deck.
    """
    (Path(folder) / f"{name}.raw").unlink(missing_ok=True)
    run = runs.ngspice(folder, f"{name}.sp", text, minutes=timeout_s / 60, arguments=("-r", f"{name}.raw"))
    runs.parse_figures(run.log, Path(folder) / f"{name}.log")
    return run.log, run.processor_seconds


def read_raw(path):
    """The one real transient plot of an ngspice binary raw file, by vector name (v(x) as x)."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise session.SimulationError(f"no waveforms: {error}") from None
    marker = b"Binary:\n"
    if marker not in data:
        raise session.SimulationError(f"{path} holds no binary plot")
    head, _, body = data.partition(marker)
    fields, names = {}, []
    lines = head.decode(errors="replace").splitlines()
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key == "Variables":
            names = [row.split()[1] for row in lines[index + 1:] if len(row.split()) >= 3]
            break
        fields[key] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise session.SimulationError(f"{path} does not say how many variables and points it holds") from None
    if fields.get("Plotname") != "Transient Analysis" or fields.get("Flags") != "real":
        raise session.SimulationError(f"{path} holds {fields.get('Plotname')!r} ({fields.get('Flags')}), not one real transient")
    if len(names) != count or not names or names[0] != "time":
        raise session.SimulationError(f"{path} names {names}, not time and {count - 1} vectors")
    if len(body) != 8 * count * points:
        raise session.SimulationError(f"{path} holds {len(body)} bytes of data, not {points} points of {count} values")
    values = struct.unpack(f"<{count * points}d", body)
    if not all(math.isfinite(value) for value in values):
        raise session.SimulationError(f"{path} holds values that are not finite")
    return {name[2:-1] if name.startswith("v(") else name: list(values[index::count]) for index, name in enumerate(names)}


def window_mean(time, values, start, stop):
    """The mean over start to stop of the piecewise-linear waveform, by the trapezoid rule."""
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise session.SimulationError("the waveform's time points are out of order")
    if not time[0] <= start < stop <= time[-1]:
        raise session.SimulationError(f"the waveform spans {time[0]:.6g} to {time[-1]:.6g} s, not {start:.6g} to {stop:.6g} s")

    def at(moment):
        index = next(index for index in range(1, len(time)) if time[index] >= moment)
        share = (moment - time[index - 1]) / (time[index] - time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    points = [(start, at(start))] + [(moment, value) for moment, value in zip(time, values) if start < moment < stop]
    points.append((stop, at(stop)))
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def window_means(table, form):
    """Each start node's mean (V) over the form's window."""
    start, stop = form.window()
    missing = [name for name in ("time", *testbench.START_NODES) if name not in table]
    if missing:
        raise session.SimulationError(f"the transient saved no {', '.join(missing)}")
    return {node: window_mean(table["time"], table[node], start, stop) for node in testbench.START_NODES}


@dataclasses.dataclass
class Transient:
    code: int
    levels: dict
    start: dict
    cpu_seconds: float

    @property
    def output_mv(self):
        return (self.levels["outp"] - self.levels["outn"]) * 1e3

    @property
    def integrator_mv(self):
        return (self.levels["intp"] - self.levels["intn"]) * 1e3

    @property
    def started_mv(self):
        return (self.start["outp"] - self.start["outn"]) * 1e3 if self.start else math.nan


def transient(folder, header, netlist, code, form=REFERENCE, start=None):
    """One batch transient at a code in its own folder: its window means and processor time."""
    _, seconds = simulate(folder, deck(header, netlist, code, form, start), "transient", form.timeout_s)
    return Transient(code, window_means(read_raw(Path(folder) / "transient.raw"), form), start, seconds)


def starting(switched, shift):
    """Start levels with both outputs and both integrator nodes at switched + shift (V, OUTP then OUTN)."""
    outp, outn = (level + moved for level, moved in zip(switched, shift))
    return {"outp": outp, "outn": outn, "intp": outp, "intn": outn}


class Running:
    """The running mean of one sample by code, for the calibration loop.

    levels(code, split) gives V(OUTP) and V(OUTN) at an operating point with the LO held at a
    differential split, and simulate(code, start, form) the waveforms and processor seconds of a
    short transient from start levels. Each transient starts from the switched-state levels plus
    the leak of the last transient, or a guess from the levels at rest before the first. One that
    ends more than START_TOLERANCE_MV away from where it started runs again from its own means.
    """

    def __init__(self, levels, simulate, form=SHORT):
        self.levels, self.simulate, self.form = levels, simulate, form
        self.leak = None
        self.runs = []

    def __call__(self, code):
        high, low = (self.levels(code, split) for split in (testbench.LO_PEAK_V, -testbench.LO_PEAK_V))
        switched = [(one + other) / 2 for one, other in zip(high, low)]
        leak = self.leak
        if leak is None:
            rest = self.levels(code, 0)
            leak = [LEAK_GUESS * (at_rest - mean) for at_rest, mean in zip(rest, switched)]
        start = starting(switched, leak)
        for _ in range(2):
            table, seconds = self.simulate(code, start, self.form)
            run = Transient(code, window_means(table, self.form), start, seconds)
            self.runs.append(run)
            if abs(run.output_mv - run.started_mv) <= START_TOLERANCE_MV:
                break
            start = starting((run.levels["outp"], run.levels["outn"]), (0, 0))
        self.leak = [run.levels["outp"] - switched[0], run.levels["outn"] - switched[1]]
        return run.output_mv


def compare(short_mv, reference_mv):
    """Agreement of the short form with the reference within AGREEMENT_MV."""
    if not (math.isfinite(short_mv) and math.isfinite(reference_mv)):
        raise ValueError(f"cannot compare {short_mv} with {reference_mv} mV")
    difference = short_mv - reference_mv
    return {"difference_mv": difference, "agree": abs(difference) <= AGREEMENT_MV}


STATES = ("untrimmed", "trimmed")


def check(seed, corner, netlist, out, states=STATES):
    """Calibrate a sample with the offset bench, then run the reference transient at code 32 (untrimmed) and
    at the code kept (trimmed), or at the one of them that states names."""
    netlist, out = Path(netlist).absolute(), Path(out).absolute()
    if not netlist.is_file():
        raise FileNotFoundError(f"no netlist {netlist}")
    record = mc.run_sample(seed, netlist, out, corner)
    if "error" in record:
        raise session.SimulationError(f"the offset bench failed on seed {seed} at {corner}: {record['error']}")
    folder = out / f"sample_{seed}"
    transients = json.loads((folder / "calibration.json").read_text())["transients"]
    states = [one for one in (("untrimmed", search.MID_CODE, record["untrimmed_mv"]),
                              ("trimmed", record["code"], record["trimmed_mv"])) if one[0] in states]
    codes = sorted({code for _, code, _ in states})

    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        references = dict(zip(codes, pool.map(
            lambda code: transient(out / f"reference_{code}", folder / "header.spice", netlist, code), codes)))

    rows = []
    for state, code, short_mv in states:
        short = [run for run in transients if run["code"] == code]
        reference = references[code]
        rows.append({"state": state, "code": code, "short_mv": short_mv, "reference_mv": reference.output_mv,
                     "reference_integrator_mv": reference.integrator_mv,
                     "short_cpu_seconds": round(sum(run["cpu_seconds"] for run in short), 2),
                     "short_transients": len(short), "reference_cpu_seconds": round(reference.cpu_seconds, 2),
                     **compare(short_mv, reference.output_mv)})
    return {"seed": seed, "corner": corner, "netlist": str(netlist), "clock_hz": testbench.CLOCK_HZ,
            "lo_peak_mv": testbench.LO_PEAK_V * 1e3, "edge_s": testbench.EDGE_S,
            "short": dataclasses.asdict(SHORT), "reference": dataclasses.asdict(REFERENCE),
            "calibration_cpu_seconds": record["cpu_seconds"], "transients": record["transients"],
            "out_of_range": bool(record["out_of_range"]), "codes": rows, "agree": all(row["agree"] for row in rows)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.calibration.template", description=__doc__,
                                     epilog="Exit status 0 when both codes agree, 2 when one does not, 1 when a run fails.")
    parser.add_argument("--netlist", required=True, help="the extracted .subckt correlator")
    parser.add_argument("--seed", type=int, required=True, help="mismatch sample, as the offset bench over samples numbers it")
    parser.add_argument("--corner", default=mc.TYPICAL, help="a corner of the limits file (default tt)")
    parser.add_argument("--out", required=True, help="folder of the calibration and transient run folders")
    parser.add_argument("--report", required=True, help="JSON report")
    parser.add_argument("--state", action="append", choices=STATES, help="the state to run the reference at (default both)")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.seed, arguments.corner, arguments.netlist, arguments.out, arguments.state or STATES)
    except (OSError, ValueError, runs.RunError) as error:
        print(f"template check failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.report).write_text(json.dumps(report, indent=1) + "\n")
    for row in report["codes"]:
        print(f"{row['state']} code {row['code']}: short {row['short_mv']:.4f} mV ({row['short_cpu_seconds']:.2f} s), "
              f"reference {row['reference_mv']:.4f} mV ({row['reference_cpu_seconds']:.1f} s), "
              f"difference {row['difference_mv']:+.4f} mV, {'agree' if row['agree'] else 'disagree'}")
    return 0 if report["agree"] else 2


if __name__ == "__main__":
    sys.exit(main())
