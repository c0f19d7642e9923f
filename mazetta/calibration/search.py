"""Successive approximation of the trim code on the sign of the offset, as a comparator would make it."""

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


def calibrate(measure):
    """The trim code for measure(code) -> offset in mV.

    Each bit from the MSB down is kept when the offset at the trial code still asks for a
    higher code. The code found and its neighbours are then compared by |offset|, the lower
    code winning a tie. An offset beyond the range ends at the top or bottom code, flagged.
    Every code is measured once.
    """
    offsets = {}

    def offset(code):
        if code not in offsets:
            value = float(measure(code))
            if not math.isfinite(value):
                raise ValueError(f"the offset at code {code} is {value}")
            offsets[code] = value
        return offsets[code]

    def asks_higher(value):
        return value * SLOPE_SIGN < 0

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if asks_higher(offset(trial)):
            code = trial
    untrimmed = offset(MID_CODE)

    # The search reaches the top code only when the top code itself asked for more.
    out_of_range = code == TOP_CODE or code == 0 and offset(0) * SLOPE_SIGN > 0

    if not out_of_range:
        neighbours = [one for one in (code - 1, code, code + 1) if 0 <= one <= TOP_CODE]
        code = min(neighbours, key=lambda one: (abs(offset(one)), one))
    return Calibration(code, offsets[code], untrimmed, out_of_range, list(offsets))
