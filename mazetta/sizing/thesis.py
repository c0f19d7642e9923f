"""The thesis's operating point, recomputed."""

import math

GAIN = 3.0
RLOAD = 1000.0
GM_ID = 10.0


def operating_point(gain=GAIN, rload=RLOAD, gm_id=GM_ID):
    """Transconductance and drain current of one RF device for a switched conversion gain.

    With the LO switched the gain is (2/pi) gm Rload, so gm = pi A / (2 Rload).
    """
    if gain <= 0 or rload <= 0 or gm_id <= 0:
        raise ValueError("gain, load and gm/ID must be positive")
    gm = math.pi * gain / (2 * rload)
    return gm, gm / gm_id


def width(table, current, gm_id=GM_ID, length=0.15, vds=0.35, vsb=0.25):
    """Width in um that carries a current at a gm/ID, from a gm/ID table."""
    vgs = table.vgs("gm_id", gm_id, length, vds, vsb)
    return current / table.lookup("id_w", length, vgs, vds, vsb)
