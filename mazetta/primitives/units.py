"""Helpers of the generators that place rows of transistor units."""

from mazetta.tech.sky130 import templates

TRACK_STEP = 2  # met2 rows in use are two routing rows apart


def centre(pin):
    return (pin.xy[0][0] + pin.xy[1][0]) // 2, (pin.xy[0][1] + pin.xy[1][1]) // 2


def track_rows(unit, unit_y, needed):
    """met2 rows that can land a via on every diffusion stripe, low to high."""
    stripe = unit.pins()["sd0"]
    low = unit_y + stripe.xy[0][1] + 160
    high = unit_y + stripe.xy[1][1] - 160
    rows = [row for row in range(0, high // templates.ROW + 1, TRACK_STEP) if low <= row * templates.ROW <= high]
    if not rows and needed == 1:
        # A stripe shorter than a via pad on the grid still takes one row: the pad then overhangs
        # the stripe's end by less than half a row, which stays clear of the gate row.
        rows = [round((low + high) / 2 / templates.ROW)]
    if len(rows) < needed:
        raise ValueError(f"finger width leaves {len(rows)} met2 tracks over the diffusion; {needed} are needed")
    return rows
