"""Compare the correlation bench's curve with numpy's correlation of the same samples.

The post script of the correlation bench: it reads run.log and run.sp from the run folder
($SIGNOFF_DIR, or the folder given) and prints its figures as name = number.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import correlation_pulse  # noqa: E402
import post_entry  # noqa: E402

GRID_PS = 50.0
SWEEP_PS = 1500.0
# a missing or extra sign change counts as the whole sweep
WHOLE_SWEEP_PS = 2 * SWEEP_PS

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CorrelationError(ValueError):
    pass


# reading the run

def parse_log(text):
    """The rest run, the timing and the sweep from a run.log: (rest_mv, timing, delays_ps, int_mv)."""
    rest, timing, points = [], [], {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("rest_run", "timing", "sweep_point"):
            continue
        expected = {"rest_run": 2, "timing": 4, "sweep_point": 3}[words[0]]
        if len(words) != expected or not all(re.fullmatch(NUMBER, word) for word in words[1:]):
            raise CorrelationError(f"garbled line: {line.strip()!r}")
        values = [float(word) for word in words[1:]]
        if not all(map(math.isfinite, values)):
            raise CorrelationError(f"not a finite number: {line.strip()!r}")
        if words[0] == "rest_run":
            rest.append(values[0])
        elif words[0] == "timing":
            timing.append(tuple(values))
        else:
            delay, value = values
            if delay in points:
                raise CorrelationError(f"delay {delay:g} ps is printed twice")
            points[delay] = value
    if len(rest) != 1:
        raise CorrelationError("no rest run" if not rest else "more than one rest run")
    if len(timing) != 1:
        raise CorrelationError("no timing line" if not timing else "more than one timing line")
    expected = np.arange(-SWEEP_PS, SWEEP_PS + GRID_PS / 2, GRID_PS)
    delays = np.array(sorted(points))
    if delays.shape != expected.shape or not np.allclose(delays, expected, rtol=0, atol=1e-6):
        missing = ", ".join(f"{delay:g}" for delay in sorted(set(expected) - set(points))[:5])
        raise CorrelationError(f"the sweep does not hold every {GRID_PS:g} ps step from {-SWEEP_PS:g} "
                               f"to {SWEEP_PS:g} ps" + (f"; missing {missing}" if missing else ""))
    return rest[0], timing[0], delays, np.array([points[delay] for delay in delays])


# numpy reference

def pwl_value(sample_times, values, at):
    """What an ngspice PWL source gives at the times at: linear, and its end values held outside."""
    return np.interp(at, sample_times, values, left=values[0], right=values[-1])


def reference(delays_ps, samples, timing):
    """Integral over the window of the pulse delayed by each delay times the template, normalised to 1 V.

    Both sources are piecewise linear, so the integral is exact on the union of their knots.
    timing holds the template's start and the window's start and end, in seconds. This is an
    ideal integral. The block's 20 ns integrator leaks, which alone reads +2.4 ps of peak, 1.6 ps
    of sign change and 2.5 percent of shape against it, and we count that against the block.
    """
    template_start, window_start, window_end = timing
    if not window_start < window_end:
        raise CorrelationError(f"the window runs from {window_start:g} to {window_end:g} s")
    pulse_times, pulse_values = samples["bpulse"]
    template_times, template_values = samples["btemplate"]
    template_values = template_values / np.abs(template_values).max()
    curve = []
    for delay in np.asarray(delays_ps) * 1e-12:
        knots = np.concatenate([pulse_times + template_start + delay, template_times + template_start,
                                [window_start, window_end]])
        knots = np.unique(knots[(knots >= window_start) & (knots <= window_end)])
        pulse = pwl_value(pulse_times + template_start + delay, pulse_values, knots)
        template = pwl_value(template_times + template_start, template_values, knots)
        width = np.diff(knots)
        products = (pulse[:-1] * template[:-1] + pulse[1:] * template[1:]) / 3 \
            + (pulse[:-1] * template[1:] + pulse[1:] * template[:-1]) / 6
        curve.append(np.sum(width * products))
    return np.array(curve)


# figures

def peak_ps(delays_ps, curve):
    """Delay of the greatest point, refined by a parabola through it and its two neighbours."""
    index = int(np.argmax(curve))
    if index in (0, len(curve) - 1):
        return float(delays_ps[index])
    before, top, after = curve[index - 1:index + 2]
    bend = before - 2 * top + after
    step = delays_ps[index + 1] - delays_ps[index]
    return float(delays_ps[index] + 0.5 * (before - after) / bend * step)


def sign_changes_ps(delays_ps, curve):
    """Delays where the curve changes sign, by linear interpolation; a point at exactly 0 between two signs counts once."""
    found = []
    signs = np.sign(curve)
    nonzero = np.flatnonzero(signs)
    for left, right in zip(nonzero[:-1], nonzero[1:]):
        if signs[left] == signs[right]:
            continue
        if right == left + 1:
            fraction = curve[left] / (curve[left] - curve[right])
            found.append(float(delays_ps[left] + fraction * (delays_ps[right] - delays_ps[left])))
        else:
            found.append(float(delays_ps[(left + right) // 2]))
    return found


def crossing_error_ps(reference_changes, simulated_changes):
    if len(reference_changes) != len(simulated_changes):
        return WHOLE_SWEEP_PS
    if not reference_changes:
        return 0.0
    simulated = np.array(simulated_changes)
    return float(max(np.min(np.abs(simulated - change)) for change in reference_changes))


def orient(curve, reference_curve):
    """The block may invert, so the sign of the overlap with numpy's curve gives its polarity."""
    overlap = float(np.dot(curve, reference_curve))
    if overlap == 0 or not np.any(curve):
        raise CorrelationError("the simulated curve has no part of the numpy curve")
    return 1.0 if overlap > 0 else -1.0


def scale_onto(curve, reference_curve):
    """Least-squares factor that takes a curve onto numpy's."""
    return float(np.dot(curve, reference_curve) / np.dot(curve, curve))


def figures(delays_ps, int_mv, rest_mv, reference_curve):
    """Figures of a sweep against the numpy curve. The rest run is taken off every point first."""
    delays_ps = np.asarray(delays_ps, dtype=float)
    curve = np.asarray(int_mv, dtype=float) - rest_mv
    reference_curve = np.asarray(reference_curve, dtype=float)
    if not np.all(np.isfinite(curve)):
        raise CorrelationError("the sweep holds a value that is not finite")
    polarity = orient(curve, reference_curve)
    oriented = polarity * curve

    simulated_peak = peak_ps(delays_ps, oriented)
    reference_peak = peak_ps(delays_ps, reference_curve)
    simulated_changes = sign_changes_ps(delays_ps, curve)
    reference_changes = sign_changes_ps(delays_ps, reference_curve)
    residual = scale_onto(oriented, reference_curve) * oriented - reference_curve
    shape = 100 * math.sqrt(np.mean(residual**2)) / np.abs(reference_curve).max()

    return {
        "peak_delay_abs_ps": abs(simulated_peak - reference_peak),
        "crossing_error_ps": crossing_error_ps(reference_changes, simulated_changes),
        "shape_error_pct": shape,
        "baseline_mv": rest_mv,
        "peak_delay_ps": simulated_peak - reference_peak,
        "numpy_peak_ps": reference_peak,
        "peak_int_mv": float(np.max(oriented)),
        "polarity": polarity,
        "sign_changes": len(simulated_changes),
        "numpy_sign_changes": len(reference_changes),
    }


def read_run(folder, samples_path=None):
    """(delays_ps, int_mv, rest_mv, numpy curve) of one run folder, with the samples from its run.sp unless others are named."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise CorrelationError(f"no run.log in {folder}")
    samples = correlation_pulse.read_include(samples_path or folder / "run.sp")
    rest, timing, delays, int_mv = parse_log(log.read_text(errors="replace"))
    return delays, int_mv, rest, reference(delays, samples, timing)


def main(argv=None):
    parser = post_entry.parser(__doc__.split("\n")[0])
    parser.add_argument("--samples", type=Path, help="PWL file of the run; default run.sp in the folder")
    args = parser.parse_args(argv)
    return post_entry.run("correlation_post", args.folder, lambda folder: figures(*read_run(folder, args.samples)))


if __name__ == "__main__":
    sys.exit(main())
