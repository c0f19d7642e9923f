"""res_xhigh_po resistance over temperature with both of the kit's model sets.

signoff simulates with libs.tech/combined, whose body resistor ignores its temperature
coefficient in ngspice; libs.tech/ngspice applies one. The study runs the same unit with
each set and reports the change from 27 C.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from mazetta import runs

MODEL_SETS = ("combined", "ngspice")
TEMPERATURES = (-40, 27, 125)

# hand calculation from the libs.tech/ngspice model text of the 2.85 um by 5.73 um unit:
# the body (2000 ohm/sq) has tc1 and tc2, the two contact heads have none
WIDTH, LENGTH, SHEET = 2.85, 5.73, 2000.0
TC1, TC2 = -1.47e-3, 2.7e-6
HEAD = -46.62 / WIDTH**2 + 331.73 / WIDTH + 20.576
HAND_TOLERANCE_PCT = 1.5
DECK = Path(__file__).resolve().parents[2] / "benches" / "res_tempco.sp"


def parse(log):
    """Resistance by temperature from the deck's output; every temperature must be there once."""
    values = {}
    current = None
    for line in log.splitlines():
        match = re.fullmatch(r"\s*temp = (-?\d+)\s*", line)
        if match:
            current = int(match.group(1))
            continue
        match = re.fullmatch(r"\s*ohms = (\S+)\s*", line)
        if match:
            if current is None or current in values:
                raise ValueError(f"resistance printed without a new temperature: {line.strip()}")
            try:
                values[current] = float(match.group(1))
            except ValueError:
                raise ValueError(f"resistance is not a number: {line.strip()}") from None
            if not values[current] > 0:
                raise ValueError(f"resistance at {current} C is not positive: {values[current]}")
            current = None
    missing = [t for t in TEMPERATURES if t not in values]
    if missing:
        raise ValueError(f"no resistance at {', '.join(map(str, missing))} C")
    return values


def change_pct(values):
    """Change of the resistance from 27 C, in percent, at the other temperatures."""
    return {t: 100 * (values[t] / values[27] - 1) for t in TEMPERATURES if t != 27}


def hand_change_pct(celsius):
    """Expected change from 27 C of the libs.tech/ngspice unit, in percent."""
    body = LENGTH * SHEET / WIDTH
    share = body / (body + 2 * HEAD)
    delta = celsius - 27
    return 100 * share * (TC1 * delta + TC2 * delta**2)


def check_against_hand(values, tolerance=HAND_TOLERANCE_PCT):
    """The libs.tech/ngspice change at 125 C must lie within tolerance points of the hand value."""
    simulated = change_pct(values)[125]
    expected = hand_change_pct(125)
    if abs(simulated - expected) > tolerance:
        raise ValueError(f"simulated change at 125 C is {simulated:+.2f} %, the hand calculation "
                         f"gives {expected:+.2f} %, more than {tolerance} points apart")
    return simulated - expected


def run(model_set, pdk_root, folder):
    if model_set not in MODEL_SETS:
        raise ValueError(f"unknown model set {model_set!r}")
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"res_tempco_{model_set}.sp"
    deck.write_text(f"* res_xhigh_po over temperature, libs.tech/{model_set} models\n"
                    f".lib {pdk_root}/sky130A/libs.tech/{model_set}/sky130.lib.spice tt\n"
                    f".include {DECK}\n")
    run = runs.ngspice(folder, deck.name, minutes=10)
    return parse(run.log)


def report(results):
    lines = ["res_xhigh_po unit, 2.85 um by 5.73 um, tt (written by python -m mazetta.studies.res_tempco)",
             "", "| model set | R at 27 C (ohm) | change at -40 C | change at 125 C |", "|---|---|---|---|"]
    for model_set, values in results.items():
        change = change_pct(values)
        lines.append(f"| libs.tech/{model_set} | {values[27]:.0f} | {change[-40]:+.1f} % | {change[125]:+.1f} % |")
    lines += ["", f"Hand calculation for libs.tech/ngspice (body tc1 and tc2, heads without): "
              f"{hand_change_pct(-40):+.1f} % at -40 C and {hand_change_pct(125):+.1f} % at 125 C; "
              f"the simulated change at 125 C lies {check_against_hand(results['ngspice']):+.2f} points from it."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mazetta.studies.res_tempco")
    parser.add_argument("--out", default="build/studies/res_tempco")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(args.out)
    results = {model_set: run(model_set, pdk_root, folder / model_set) for model_set in MODEL_SETS}
    text = report(results)
    (folder / "report.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
