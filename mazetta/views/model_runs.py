"""Runs the correlator's benches on its Verilog-A model, set up per corner from a sign-off run.

python -m mazetta.views.model_runs --osdi build/model/correlator.osdi --signoff build/signoff/correlator
    --limits signoff/correlator.limits.toml --out build/model

At each corner the model takes the block's static_gain from the small_signal bench (LO held
switched, AC at 10 MHz), and its bandwidth, supply current, common modes, load resistance and RF
coupling corner from the same run. The tracking check then compares the conversion gain that the
large_signal bench reads on the model, with the LO switching, against the block's. The model is
fitted to an AC figure and judged on a transient one, so the check tests its switching at every
corner instead of comparing a figure with its own copy. A model fixed at tt would be up to 42
percent off (at ff_hot_rclow on the layout of 2026-12-19), and the check prints that spread. The
trim step is the mean step of the static bench's 64-code sweep at the same corner, and the
offset keeps its default, the layout's own offset at code 32 at tt less the DAC's half step.
"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from mazetta import runs

ROOT = Path(__file__).resolve().parents[2]

BENCHES = ("static", "small_signal", "large_signal")
NEEDED = {
    "static": ("idd_ma", "out_cm_v", "locm_v"),
    "small_signal": ("static_gain", "rf_bw_ghz", "rf_low_mhz"),
    "large_signal": ("conversion_gain", "p1db_mvpp"),
}
CODES = (0, 16, 32, 48, 63)
PORTS = ("RFP RFN LOP LON LOCM OUTP OUTN INTP INTN DUMP "
         "TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IBIAS VDD VSS")

# nets inside the block that the benches probe or drive; the model has no such nodes
PROBED = ("rfcm", "grp", "grn", "gp", "gn", "sp", "sn", "tail", "dacg")

# the model's coupling capacitor; the bias resistor is set from the block's low -3 dB corner
COUPLING = 4.64e-12

RUN_MINUTES = 5


class ModelRunError(runs.RunError):
    pass


# sign-off run

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ModelRunError(f"cannot read {what} {path}: {error.strerror}") from None


def corner_names(limits):
    return [corner["name"] for corner in runs.read_corners(limits)]


def read_values(path):
    """Sign-off values.csv as {row: {corner: value}}."""
    rows = {}
    text = read_text(path, "the sign-off values")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise ModelRunError(f"{path}: not a values table (header {reader.fieldnames})")
    for number, line in enumerate(reader, 2):
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ModelRunError(f"{path}, line {number}: {line['row']} is not a number") from None
        if not math.isfinite(value):
            raise ModelRunError(f"{path}, line {number}: {line['row']} is not finite")
        rows.setdefault(line["row"], {})[line["where"]] = value
    return rows


def bench_log(run, bench, corner, log="run.log"):
    return runs.read_figures(Path(run) / "spec" / bench / corner / log, f"sign-off {bench} {log} at {corner}")


def figure(figures, name, where):
    return runs.single(figures, name, where)


def corner_parameters(run, values, corner):
    """Model parameters at one corner, from the sign-off run."""
    static = bench_log(run, "static", corner)
    small = bench_log(run, "small_signal", corner)
    trim = bench_log(run, "static", corner, "post.log")
    where = f"sign-off run at {corner}"
    for row in ("rf_bandwidth", "supply_current"):
        if corner not in values.get(row, {}):
            raise ModelRunError(f"{where}: no {row} in values.csv")
    rload = (figure(static, "rload_p_ohm", where) + figure(static, "rload_n_ohm", where)) / 2
    return {
        "gain": figure(small, "static_gain", where),
        "bandwidth": values["rf_bandwidth"][corner] * 1e9,
        "idd": values["supply_current"][corner] * 1e-3,
        "out_cm": figure(static, "out_cm_v", where),
        "locm": figure(static, "locm_v", where),
        "rload": rload,
        "rf_bias": 1 / (2 * math.pi * figure(small, "rf_low_mhz", where) * 1e6 * COUPLING),
        # the mean step of the static bench's sweep, at rest as the model's trim run is
        "trim_step": (figure(trim, "trim_range_up_mv", where) + figure(trim, "trim_range_down_mv", where))
        / 63 * 1e-3,
    }


# model decks

def wrapper(parameters):
    """A subcircuit named correlator around the Verilog-A module, for the benches to place."""
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    lines = [
        "* correlator replaced by its Verilog-A model",
        f".model correlator_model correlator {values}",
        f".subckt correlator {PORTS}",
        f"nmodel {PORTS} correlator_model",
        "* inner nets of the block that the benches probe: placeholders, not modelled",
    ]
    lines += [f"r{net} {net} 0 1meg" for net in PROBED]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def bench_deck(bench_text):
    """A bench with the model in place of the block; the title line stays first.

    The kit's models are not loaded, so the switch they set for a mismatch sample, which the static
    bench reads, is set off here.
    """
    title, _, body = bench_text.partition("\n")
    return f"{title}\n.param vdd=1.8\n.param mc_mm_switch=0\n.include wrapper.spice\n{body}"


def trim_deck():
    """Output offset at the codes that the tracking check compares, LO at LOCM and RF quiet."""
    lines = ["* correlator model: differential output at trim codes",
             ".param vdd=1.8",
             ".include wrapper.spice",
             "vsup vdd 0 {vdd}",
             "ibias vdd ibias dc 20u",
             "vrfp rfp 0 dc 0",
             "vrfn rfn 0 dc 0",
             "elop lop 0 locm 0 1",
             "elon lon 0 locm 0 1",
             "vdump dump 0 dc 0"]
    lines += [f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(6)]
    lines += ["xdut rfp rfn lop lon locm outp outn intp intn dump "
              "trim5 trim4 trim3 trim2 trim1 trim0 ibias vdd 0 correlator",
              ".control"]
    for code in CODES:
        for bit in range(6):
            lines.append(f"alter vtrim{bit} dc={1.8 if code >> bit & 1 else 0}")
        lines += ["op", f"let out_code{code}_mv = (v(outp) - v(outn)) * 1e3", f"print out_code{code}_mv"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, deck, osdi):
    run = runs.ngspice(folder, f"{name}.sp", deck, minutes=RUN_MINUTES,
                       lines=("set numdgt=10", f"osdi {Path(osdi).resolve()}"))
    return runs.parse_figures(run.log, Path(folder) / f"{name}.log")


def run_corner(folder, parameters, osdi, benches=BENCHES):
    """Every bench and the trim deck on the model; returns the figures as BENCH.NAME."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wrapper.spice").write_text(wrapper(parameters))
    found = {}
    for bench in benches:
        deck = bench_deck(read_text(ROOT / "benches" / f"{bench}.sp", "the bench"))
        figures = simulate(folder, bench, deck, osdi)
        for name in NEEDED[bench]:
            found[f"{bench}.{name}"] = figure(figures, name, f"model {bench} run in {folder}")
    figures = simulate(folder, "trim", trim_deck(), osdi)
    offsets = {str(code): figure(figures, f"out_code{code}_mv", f"model trim run in {folder}")
               for code in CODES}
    return found, offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--osdi", required=True, help="the model compiled by openvaf")
    parser.add_argument("--signoff", default="build/signoff/correlator", help="the sign-off run's folder")
    parser.add_argument("--limits", default="signoff/correlator.limits.toml")
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args(argv)

    out = Path(args.out)
    try:
        if not Path(args.osdi).is_file():
            raise ModelRunError(f"no compiled model at {args.osdi}")
        values = read_values(Path(args.signoff) / "spec" / "values.csv")
        corners = {}
        for corner in corner_names(args.limits):
            parameters = corner_parameters(args.signoff, values, corner)
            figures, offsets = run_corner(out / "runs" / corner, parameters, args.osdi)
            corners[corner] = {"parameters": parameters, "figures": figures, "offsets_mv": offsets}
            print(f"{corner}: gain {parameters['gain']:.4g} V/V set, conversion_gain "
                  f"{figures['large_signal.conversion_gain']:.4g} V/V read")
    except runs.RunError as error:
        print(f"model runs: {error}", file=sys.stderr)
        return 1

    record = {"signoff": str(args.signoff), "osdi": str(args.osdi), "corners": corners}
    (out / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {out / 'figures.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
