"""Trim code search: successive approximation on the switched-state mean, then a walk on the running mean."""

import dataclasses
import math

BITS = 6
TOP_CODE = (1 << BITS) - 1
MID_CODE = 1 << (BITS - 1)

# sign of d(offset)/d(code): a higher code moves more DAC current out of OUTP, so
# V(OUTP) - V(OUTN) falls as the code rises
SLOPE_SIGN = -1


@dataclasses.dataclass
class Calibration:
    code: int
    offset_mv: float
    untrimmed_mv: float
    out_of_range: bool
    measured: list
    approximated: int
    start: int
    running: dict


class Readings:
    """One reading per code, each taken once and held to a finite number."""

    def __init__(self, measure, name):
        self.measure = measure
        self.name = name
        self.values = {}

    def __call__(self, code):
        if code not in self.values:
            value = float(self.measure(code))
            if not math.isfinite(value):
                raise ValueError(f"the {self.name} at code {code} is {value}")
            self.values[code] = value
        return self.values[code]


def asks_higher(value):
    return value * SLOPE_SIGN < 0


def approximate(offset):
    """The code that a comparator on offset(code) would reach, and whether the offset lies past the range.

    Each bit from the MSB down is kept when the offset at the trial code still asks for a
    higher code. The code found and its neighbours are then compared by |offset|, the lower
    code winning a tie.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if asks_higher(offset(trial)):
            code = trial

    # The search reaches the top code only when the top code itself asked for more.
    out_of_range = code == TOP_CODE or code == 0 and offset(0) * SLOPE_SIGN > 0

    if not out_of_range:
        neighbours = [one for one in (code - 1, code, code + 1) if 0 <= one <= TOP_CODE]
        code = min(neighbours, key=lambda one: (abs(offset(one)), one))
    return code, out_of_range


def slope(values):
    """mV per code between the lowest and the highest code read, or None with fewer than two."""
    codes = sorted(values)
    if len(codes) < 2:
        return None
    return (values[codes[-1]] - values[codes[0]]) / (codes[-1] - codes[0])


def walk(offset, start, step_mv=None):
    """The code of least |offset| among the two that bracket its sign change, found outward from start.

    The first stride goes to the far side of the crossing that step_mv (mV per code, in the
    direction of SLOPE_SIGN) predicts, and the walk then moves one code at a time: back
    towards start while the sign stays changed, or on outwards until it changes. Without a
    usable step every stride is one code. When the end code still asks to go further, the walk
    ends there, flagged.
    Returns (code, out_of_range).
    """
    first = offset(start)
    if first == 0:
        return start, False
    direction = 1 if asks_higher(first) else -1

    def changed(code):
        value = offset(code)
        return value == 0 or asks_higher(value) != asks_higher(first)

    def end(code):
        return code == (TOP_CODE if direction > 0 else 0)

    if end(start):
        return start, True
    stride = 1
    if step_mv and step_mv * SLOPE_SIGN > 0:
        stride = max(1, math.ceil(abs(first / step_mv)))
    far = min(max(start + direction * stride, 0), TOP_CODE)

    if changed(far):
        while far - direction != start and changed(far - direction):
            far -= direction
    else:
        while not changed(far):
            if end(far):
                return far, True
            far += direction
    near = far - direction
    return min((near, far), key=lambda one: (abs(offset(one)), one)), False


def predict(start, switched_mv, leak_mv, step_mv):
    """The code where switched_mv + leak_mv, moving by step_mv a code from start, comes nearest zero."""
    if not step_mv or step_mv * SLOPE_SIGN <= 0:
        return start
    return min(max(round(start - (switched_mv + leak_mv) / step_mv), 0), TOP_CODE)


def calibrate(switched, running):
    """The trim code for switched(code) and running(code), both offsets in mV.

    A successive approximation on the cheap switched-state mean comes first. The running mean
    at the mid code is the untrimmed offset, and its difference from the switched-state mean
    there (the leak) moves the approximation's code to where the walk on the running mean
    starts. The switched-state step sets the walk's first stride.
    """
    switched = Readings(switched, "switched-state mean")
    running = Readings(running, "running mean")
    approximated, _ = approximate(switched)
    untrimmed = running(MID_CODE)
    step = slope(switched.values)
    start = predict(approximated, switched(approximated), untrimmed - switched(MID_CODE), step)
    code, out_of_range = walk(running, start, step)
    return Calibration(code, running(code), untrimmed, out_of_range, list(switched.values), approximated, start,
                       dict(running.values))
