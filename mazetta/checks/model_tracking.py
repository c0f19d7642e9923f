"""Tracking check: the Verilog-A model against the signed-off correlator at every corner.

python -m mazetta.checks.model_tracking --signoff build/signoff/correlator --model build/model/figures.json
    [--limits signoff/correlator.limits.toml]

The conversion gain must agree within 10 percent. For the trim, V(code) - V(32) must agree within
10 percent at codes 0, 16, 48 and 63, and V(32) within 0.5 mV. The block's output at a code is read
from the static bench's log at each corner as out_code<N>_mv; an item with no figure on either side
is not measured and fails. A failing item whose key model_tracking:NAME:ITEM (patterns allowed)
stands in the pending list is printed and leaves the check open, as sign-off does with its rows.
"""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from mazetta import runs
from mazetta.views.model_runs import corner_names, read_text, read_values

GAIN_TOLERANCE = 0.10
STEP_TOLERANCE = 0.10
MID_TOLERANCE_MV = 0.5
MID_CODE = 32
TRIM_CODES = (0, 16, 48, 63)


class TrackingError(runs.RunError):
    pass


@dataclass
class Item:
    name: str
    corner: str
    passed: bool
    text: str
    error: float = 0.0      # relative, or in mV for the mid code

    def line(self):
        return f"{'PASS' if self.passed else 'FAIL'} {self.name} at {self.corner}: {self.text}"


# inputs

def read_report(path):
    """The sign-off report must be whole and must have simulated the specification."""
    text = read_text(path, "the sign-off report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise TrackingError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise TrackingError(f"{path}: not a sign-off report")
    if "spec" in report.get("not_run", []) or "spec" not in report["checks"]:
        raise TrackingError(f"{path}: the run did not simulate the specification (verdict {report['verdict']})")
    return report


def block_figures(run, corners):
    """Conversion gain and trim outputs of the block, as {"gain": {corner: V/V}, "codes": {corner: {code: mV}}}."""
    run = Path(run)
    values = read_values(run / "spec" / "values.csv")
    gain = values.get("gain", {})
    codes = {}
    for corner in corners:
        folder = run / "spec" / "static" / corner
        figures = runs.read_figures(folder / "run.log", "sign-off static log")
        # the trim outputs come from the bench's post script, where it has one
        if (folder / "post.log").is_file():
            figures.update(runs.read_figures(folder / "post.log", "static post log"))
        found = {code: runs.single(figures, f"out_code{code}_mv", folder) for code in (MID_CODE,) + TRIM_CODES
                 if f"out_code{code}_mv" in figures}
        if found:
            codes[corner] = found
    return {"gain": gain, "codes": codes}


def model_figures(path):
    """The record that mazetta.views.model_runs writes, in the same shape as block_figures."""
    text = read_text(path, "the model's figures")
    try:
        record = json.loads(text)
        corners = record["corners"]
        gain = {corner: float(entry["figures"]["large_signal.conversion_gain"])
                for corner, entry in corners.items()}
        codes = {corner: {int(code): float(value) for code, value in entry["offsets_mv"].items()}
                 for corner, entry in corners.items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise TrackingError(f"{path}: not a model figures record ({error!r})") from None
    return {"gain": gain, "codes": codes}


# comparison

def relative(model, block):
    return model / block - 1 if block else float("inf")


def compare(block, model, corners):
    """Every item at every corner; one that is not measured on either side fails."""
    items = []
    for corner in corners:
        block_gain = block["gain"].get(corner)
        model_gain = model["gain"].get(corner)
        if block_gain is None or model_gain is None:
            side = "block" if block_gain is None else "model"
            items.append(Item("gain", corner, False, f"not measured on the {side}"))
        else:
            error = relative(model_gain, block_gain)
            items.append(Item("gain", corner, abs(error) <= GAIN_TOLERANCE,
                              f"model {model_gain:.4g} V/V, block {block_gain:.4g} V/V, "
                              f"{100 * error:+.1f} % (within {100 * GAIN_TOLERANCE:.0f} %)", error))

        block_codes = block["codes"].get(corner, {})
        model_codes = model["codes"].get(corner, {})
        for code in TRIM_CODES:
            name = f"trim_code{code}"
            missing = [side for side, codes in (("block", block_codes), ("model", model_codes))
                       if code not in codes or MID_CODE not in codes]
            if missing:
                items.append(Item(name, corner, False, f"not measured on the {' and '.join(missing)}"))
                continue
            block_shift = block_codes[code] - block_codes[MID_CODE]
            model_shift = model_codes[code] - model_codes[MID_CODE]
            error = relative(model_shift, block_shift)
            items.append(Item(name, corner, abs(error) <= STEP_TOLERANCE,
                              f"V({code}) - V(32): model {model_shift:.4g} mV, block {block_shift:.4g} mV, "
                              f"{100 * error:+.1f} % (within {100 * STEP_TOLERANCE:.0f} %)", error))

        missing = [side for side, codes in (("block", block_codes), ("model", model_codes))
                   if MID_CODE not in codes]
        if missing:
            items.append(Item("trim_code32", corner, False, f"not measured on the {' and '.join(missing)}"))
        else:
            error = model_codes[MID_CODE] - block_codes[MID_CODE]
            items.append(Item("trim_code32", corner, abs(error) <= MID_TOLERANCE_MV,
                              f"V(32): model {model_codes[MID_CODE]:.4g} mV, block {block_codes[MID_CODE]:.4g} mV, "
                              f"{error:+.3f} mV (within {MID_TOLERANCE_MV} mV)", error))
    return items


def worst(items, name):
    """The measured item of a name with the largest error, or None."""
    measured = [item for item in items if item.name == name and "not measured" not in item.text]
    return max(measured, key=lambda item: abs(item.error), default=None)


def spread(block, corners, reference="tt"):
    """How far each corner's block gain lies from the tt figure, as a fixed tt model would see it."""
    base = block["gain"].get(reference)
    if base is None:
        return {}
    return {corner: relative(base, block["gain"][corner]) for corner in corners if corner in block["gain"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", default="build/signoff/correlator", help="the sign-off run's folder")
    parser.add_argument("--model", default="build/model/figures.json", help="written by mazetta.views.model_runs")
    parser.add_argument("--limits", default="signoff/correlator.limits.toml")
    parser.add_argument("--pending", help="the pending list, signoff/pending in CI")
    parser.add_argument("--name", default="correlator", help="NAME of the model_tracking:NAME:ITEM pending keys")
    args = parser.parse_args(argv)

    try:
        pending = runs.pending_items(runs.read_pending(args.pending), "model_tracking", args.name) if args.pending else []
        corners = corner_names(args.limits)
        report = read_report(Path(args.signoff) / "report.json")
        block = block_figures(args.signoff, corners)
        model = model_figures(args.model)
    except runs.RunError as error:
        print(f"FAIL model tracking: {error}")
        return 1

    items = compare(block, model, corners)
    for item in items:
        open_row = not item.passed and runs.covered(item.name, pending)
        print(item.line() + (" (pending)" if open_row else ""))

    print()
    print(f"sign-off run: {args.signoff} (verdict {report['verdict']}); model: {args.model}")
    for name in ("gain", "trim_code0", "trim_code16", "trim_code48", "trim_code63", "trim_code32"):
        item = worst(items, name)
        if item:
            print(f"worst {name}: {item.text} at {item.corner}")
    far = spread(block, corners)
    if far:
        corner = max(far, key=lambda key: abs(far[key]))
        print(f"a model fixed at tt would be {100 * far[corner]:+.1f} % off at {corner}")

    failed = [item for item in items if not item.passed]
    unlisted = [item for item in failed if not runs.covered(item.name, pending)]
    stale = [pattern for pattern in pending if not any(runs.covered(item.name, [pattern]) for item in failed)]
    for pattern in stale:
        print(f"FAIL pending row model_tracking:{args.name}:{pattern}: nothing under it fails; remove it")
    verdict = "FAIL" if unlisted or stale else "OPEN" if failed else "PASS"
    print(f"MODEL TRACKING {verdict}: {len(items) - len(failed)} of {len(items)} items pass, "
          f"{len(failed) - len(unlisted)} failing items pending")
    return 1 if verdict == "FAIL" else 0


if __name__ == "__main__":
    sys.exit(main())
