"""Batch ngspice sweeps that fill the gm/ID tables."""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mazetta.tech.sky130.templates import finger_pitch
from mazetta import runs
from . import models

VGS = (0.0, 1.8, 0.025)
VDS = (0.0, 1.8, 0.05)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
LENGTHS = (0.15, 0.18, 0.25, 0.3, 0.5, 1.0)
LONG_LENGTHS = LENGTHS + (2.0, 4.0, 8.0)

# process and temperature of the nine signoff corners; res and cap do not touch a transistor
CORNERS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("ss", -40),
    "ss_125": ("ss", 125),
    "ff_m40": ("ff", -40),
    "ff_125": ("ff", 125),
}

QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cdd", "css")

# op parameters summed into each stored quantity; BSIM4's cgg, cdd and css leave out the
# overlaps, and capbd and capbs hold the junctions of the geometry on the instance line
PARTS = {
    "id": ("id",),
    "gm": ("gm",),
    "gds": ("gds",),
    "cgg": ("cgg", "cgso", "cgdo", "cgbo"),
    "gmbs": ("gmbs",),
    "cdd": ("cdd", "cgdo", "capbd"),
    "css": ("css", "cgso", "capbs"),
}


@dataclass(frozen=True)
class Family:
    name: str
    device: str
    width: float
    lengths: tuple


FAMILIES = {
    "nfet_01v8_w4": Family("nfet_01v8_w4", "nfet_01v8", 4.0, LENGTHS),
    "nfet_01v8_w1": Family("nfet_01v8_w1", "nfet_01v8", 1.0, LONG_LENGTHS),
    # the DAC's sinks, drawn as pairs of 0.5 um fingers, whose threshold the narrow width raises
    "nfet_01v8_w0p5": Family("nfet_01v8_w0p5", "nfet_01v8", 0.5, LONG_LENGTHS),
    "pfet_01v8_w4": Family("pfet_01v8_w4", "pfet_01v8", 4.0, LENGTHS),
}


def axis(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def geometry(width, length):
    """Drain and source of one finger in a row whose neighbours share its diffusions."""
    gap = finger_pitch(round(length * 1000)) / 1000 - length
    return {"ad": width * gap / 2, "as": width * gap / 2, "pd": gap, "ps": gap}


def probe(device, index):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def deck(family, process, temp, root=None):
    """One session: every length of the family side by side, VGS and VDS swept, VSB stepped."""
    sign = 1 if family.device.startswith("n") else -1
    lines = [f"* gm/ID sweep of {family.device}, W = {family.width} um, {process} at {temp} C",
             models.header(process, root=root).rstrip(),
             f".temp {temp}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, length in enumerate(family.lengths):
        shape = " ".join(f"{key}={value:.6g}" for key, value in geometry(family.width, length).items())
        lines.append(f"xm{index} d g 0 b sky130_fd_pr__{family.device} w={family.width} l={length} nf=1 {shape}")
    vectors = ["v(g)", "v(d)", "v(b)"] + [f"{probe(family.device, index)}[{part}]"
                                          for index in range(len(family.lengths))
                                          for quantity in QUANTITIES for part in PARTS[quantity]]
    start, stop, step = VGS
    dstart, dstop, dstep = VDS
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(vectors)]
    def volts(value):
        return f"{sign * value + 0.0:g}"

    for index, vsb in enumerate(VSB):
        lines += [f"alter vb dc = {volts(-vsb)}",
                  f"dc vg {volts(start)} {volts(stop)} {volts(step)} vd {volts(dstart)} {volts(dstop)} {volts(dstep)}",
                  f"wrdata vsb{index}.txt " + " ".join(vectors)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, family, vsb):
    """Arrays (length, VGS, VDS) of each quantity from one wrdata file.

    BSIM4 gives a pfet's drain current, gm and gds as positive numbers too, so the tables
    of both devices read alike.
    """
    sign = 1 if family.device.startswith("n") else -1
    rows = text.strip().splitlines()
    if len(rows) < 2:
        raise ValueError("sweep output is empty")
    names = rows[0].split()
    try:
        data = np.array([[float(word) for word in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"sweep output has a line that is not numbers: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError("sweep output rows do not match its header")
    vgs, vds = axis(*VGS), axis(*VDS)
    if data.shape[0] != len(vgs) * len(vds):
        raise ValueError(f"sweep output has {data.shape[0]} rows, expected {len(vgs) * len(vds)}")
    column = {name.lower(): data[:, i] for i, name in enumerate(names)}

    def get(name):
        if name.lower() not in column:
            raise ValueError(f"sweep output has no column {name}")
        return column[name.lower()]

    # the first source of a dc line is swept innermost
    shape = (len(vds), len(vgs))
    if not (np.allclose(sign * get("v(g)").reshape(shape), vgs[None, :], atol=1e-6)
            and np.allclose(sign * get("v(d)").reshape(shape), vds[:, None], atol=1e-6)
            and np.allclose(sign * get("v(b)"), -vsb, atol=1e-6)):
        raise ValueError("sweep output is not on the expected VGS, VDS and VSB grid")
    result = {}
    for quantity in QUANTITIES:
        stack = []
        for index in range(len(family.lengths)):
            total = sum(get(f"{probe(family.device, index)}[{part}]") for part in PARTS[quantity])
            stack.append(total.reshape(shape).T)
        result[quantity] = np.array(stack)
    if not all(np.isfinite(values).all() for values in result.values()):
        raise ValueError("sweep output holds a value that is not finite")
    return result


def figures(arrays, width):
    """The figures of a gm/ID design, for readers of the stored table; NaN where no current flows."""
    with np.errstate(divide="ignore", invalid="ignore"):
        flowing = arrays["id"] > 0
        return {
            "id_w": arrays["id"] / width,
            "gm_id": np.where(flowing, arrays["gm"] / arrays["id"], np.nan),
            "gm_gds": arrays["gm"] / arrays["gds"],
            "gm_cgg": arrays["gm"] / arrays["cgg"],
            "vstar": np.where(flowing, 2 * arrays["id"] / arrays["gm"], np.nan),
        }


def run(family, corner, out, root=None):
    """Sweep one family at one corner in its own folder and store the table."""
    process, temp = CORNERS[corner]
    folder = Path(out) / "runs" / f"{family.name}_{corner}"
    runs.ngspice(folder, "sweep.sp", deck(family, process, temp, root))
    parts = [parse((folder / f"vsb{index}.txt").read_text(), family, vsb) for index, vsb in enumerate(VSB)]
    arrays = {quantity: np.stack([part[quantity] for part in parts], axis=1) for quantity in QUANTITIES}
    path = Path(out) / f"{family.name}_{corner}.npz"
    np.savez(path, device=family.device, width=family.width, process=process, temp=temp, simulator=runs.version(),
             length=np.array(family.lengths), vsb=np.array(VSB), vgs=axis(*VGS), vds=axis(*VDS),
             **arrays, **figures(arrays, family.width))
    return path


def build(out, families=None, corners=None, jobs=None):
    """Every table, one ngspice run per family and corner, at most `jobs` at a time."""
    families = [FAMILIES[name] for name in (families or FAMILIES)]
    corners = list(corners or CORNERS)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise ValueError(f"unknown corner {', '.join(unknown)}; known: {', '.join(CORNERS)}")
    Path(out).mkdir(parents=True, exist_ok=True)
    work = [(family, corner) for family in families for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        return list(pool.map(lambda item: run(item[0], item[1], out), work))
