"""A bracketed root finder for the monotonic functions of the tables and the sizing."""


def solve(function, low, high, steps=60, tolerance=1e-9):
    """Root of a function that changes sign between low and high.

    Regula falsi with the Illinois change keeps the bracket and needs far fewer evaluations
    than halving, which matters when each one is a table lookup or a whole sizing; `steps`
    bounds the count.
    """
    at_low, at_high = function(low), function(high)
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    if (at_low > 0) == (at_high > 0):
        raise ValueError(f"no root between {low:g} and {high:g} ({at_low:g}, {at_high:g})")
    side = 0
    middle = low
    for _ in range(steps):
        middle = (low * at_high - high * at_low) / (at_high - at_low)
        value = function(middle)
        if value == 0:
            return middle
        if (value > 0) == (at_low > 0):
            low, at_low = middle, value
            if side == 1:
                at_high /= 2
            side = 1
        else:
            high, at_high = middle, value
            if side == -1:
                at_low /= 2
            side = -1
        if abs(high - low) < tolerance:
            break
    return middle
