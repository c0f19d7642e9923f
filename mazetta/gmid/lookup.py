"""Lookup in the gm/ID tables: interpolation inside the swept grid, and nothing outside it."""

import bisect
import math
import zipfile
from functools import lru_cache
from pathlib import Path

import numpy as np

from mazetta.roots import solve

from .sweep import CORNERS, FAMILIES, QUANTITIES

AXES = ("length", "vsb", "vgs", "vds")

# figures per unit width are per um of gate width
FIGURES = {
    "id_w": lambda t: t["id"] / t["width"],
    "gm_w": lambda t: t["gm"] / t["width"],
    "gds_w": lambda t: t["gds"] / t["width"],
    "gmbs_w": lambda t: t["gmbs"] / t["width"],
    "css_w": lambda t: t["css"] / t["width"],
    "cgg_w": lambda t: t["cgg"] / t["width"],
    "cdd_w": lambda t: t["cdd"] / t["width"],
    "gm_id": lambda t: t["gm"] / t["id"],
    "gm_gds": lambda t: t["gm"] / t["gds"],
    "gm_cgg": lambda t: t["gm"] / t["cgg"],
    "vstar": lambda t: 2 * t["id"] / t["gm"],
}

# interpolated on a log scale, since they grow exponentially below threshold
LOGARITHMIC = {"id_w", "gm_w"}
RISING = {"id_w"}


class OutsideGrid(ValueError):
    pass


class Table:
    """One device family at one corner, read from a file that mazetta.gmid wrote."""

    def __init__(self, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as data:
                raw = {key: data[key] for key in data.files}
        except FileNotFoundError:
            raise FileNotFoundError(f"no gm/ID table at {path}; run python -m mazetta.gmid") from None
        except (OSError, ValueError, zipfile.BadZipFile) as error:
            raise ValueError(f"{path} is not a gm/ID table: {error}") from None
        missing = [key for key in AXES + QUANTITIES + ("device", "width", "process", "temp", "simulator") if key not in raw]
        if missing:
            raise ValueError(f"{path} lacks {', '.join(missing)}")
        self.path = path
        self.device = str(raw["device"])
        self.width = float(raw["width"])
        self.process = str(raw["process"])
        self.temp = float(raw["temp"])
        self.simulator = str(raw["simulator"])
        self.axes = [np.asarray(raw[name], dtype=float) for name in AXES]
        shape = tuple(len(values) for values in self.axes)
        for name, values in zip(AXES, self.axes):
            if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise ValueError(f"{path}: axis {name} is not a rising list")
        table = {"width": self.width}
        for quantity in QUANTITIES:
            if raw[quantity].shape != shape:
                raise ValueError(f"{path}: {quantity} has shape {raw[quantity].shape}, expected {shape}")
            if not np.isfinite(raw[quantity]).all():
                raise ValueError(f"{path}: {quantity} holds values that are not finite")
            table[quantity] = raw[quantity].astype(float)
        with np.errstate(divide="ignore", invalid="ignore"):
            self.figures = {}
            for name, rule in FIGURES.items():
                values = rule(table)
                if name in LOGARITHMIC:
                    values = np.where(values > 0, np.log(np.where(values > 0, values, 1)), np.nan)
                self.figures[name] = np.where(np.isfinite(values), values, np.nan)
        self.flat = {name: values.ravel() for name, values in self.figures.items()}
        self.lists = [values.tolist() for values in self.axes]
        self.strides = [int(np.prod(shape[axis + 1:])) for axis in range(len(shape))]

    def __repr__(self):
        return f"Table({self.device}, W = {self.width} um, {self.process} at {self.temp:g} C)"

    def _weights(self, length, vgs, vds, vsb):
        """Flat indices and weights of the sixteen grid neighbours of a point."""
        bases, fractions = [], []
        for name, values, x, stride in zip(AXES, self.lists, (length, vsb, vgs, vds), self.strides):
            if not (values[0] - 1e-9 <= x <= values[-1] + 1e-9):
                raise OutsideGrid(f"{name} = {x:g} lies outside the table's {values[0]:g} to {values[-1]:g}")
            upper = min(max(bisect.bisect_left(values, x), 1), len(values) - 1)
            bases.append((upper - 1) * stride)
            fractions.append((x - values[upper - 1]) / (values[upper] - values[upper - 1]))
        (a, b, c, d), (fa, fb, fc, fd) = bases, fractions
        sa, sb, sc, sd = self.strides
        weights = []
        for oa, wa in ((a, 1 - fa), (a + sa, fa)):
            for ob, wb in ((oa + b, wa * (1 - fb)), (oa + b + sb, wa * fb)):
                for oc, wc in ((ob + c, wb * (1 - fc)), (ob + c + sc, wb * fc)):
                    if wc:
                        if 1 - fd:
                            weights.append((oc + d, wc * (1 - fd)))
                        if fd:
                            weights.append((oc + d + sd, wc * fd))
        return weights

    def _values(self, figures, length, vgs, vds, vsb):
        weights = self._weights(length, vgs, vds, vsb)
        result = {}
        for figure in figures:
            flat = self.flat[figure]
            total = sum(weight * flat.item(offset) for offset, weight in weights)
            if not math.isfinite(total):
                raise OutsideGrid(f"{figure} is not defined at L = {length:g}, VGS = {vgs:g}, VDS = {vds:g}, "
                                  f"VSB = {vsb:g} (no current flows there)")
            result[figure] = math.exp(total) if figure in LOGARITHMIC else total
        return result

    def lookup(self, figure, length, vgs, vds, vsb=0.0):
        """A figure at one bias point, by linear interpolation between the grid's neighbours."""
        if figure not in self.figures:
            raise KeyError(f"unknown figure {figure!r}; known: {', '.join(FIGURES)}")
        return self._values((figure,), length, vgs, vds, vsb)[figure]

    def point(self, length, vgs, vds, vsb=0.0):
        """Every figure at one bias point."""
        return self._values(self.figures, length, vgs, vds, vsb)

    def vgs(self, figure, value, length, vds, vsb=0.0):
        """The VGS at which a figure takes a value.

        Drain current rises with VGS over the whole grid, so it is solved over all of it. gm/ID
        and the others are not monotonic deep below threshold, so they are searched down
        from the top of the grid and the crossing nearest strong inversion is returned.
        """
        grid = self.lists[2]
        if figure in RISING:
            low, high = grid[0], grid[-1]
            bottom = self.lookup(figure, length, low, vds, vsb) - value
            top = self.lookup(figure, length, high, vds, vsb) - value
            if bottom > 0 or top < 0:
                raise OutsideGrid(f"{figure} = {value:g} is not reached between VGS = {low:g} and {high:g} V "
                                  f"at L = {length:g}, VDS = {vds:g}, VSB = {vsb:g}")
            return self._root(figure, value, length, vds, vsb, low, high)
        for upper, lower in zip(grid[::-1], grid[-2::-1]):
            high = self.lookup(figure, length, upper, vds, vsb) - value
            low = self.lookup(figure, length, lower, vds, vsb) - value
            if high == 0:
                return float(upper)
            if (high > 0) != (low > 0):
                return self._root(figure, value, length, vds, vsb, lower, upper)
        raise OutsideGrid(f"{figure} = {value:g} is not reached between VGS = {grid[0]:g} and {grid[-1]:g} V "
                          f"at L = {length:g}, VDS = {vds:g}, VSB = {vsb:g}")

    def _root(self, figure, value, length, vds, vsb, lower, upper):
        return solve(lambda vgs: self.lookup(figure, length, vgs, vds, vsb) - value, lower, upper)



def path(folder, family, corner):
    if family not in FAMILIES:
        raise ValueError(f"unknown table family {family!r}; known: {', '.join(FAMILIES)}")
    if corner not in CORNERS:
        raise ValueError(f"unknown table corner {corner!r}; known: {', '.join(CORNERS)}")
    return Path(folder) / f"{family}_{corner}.npz"


@lru_cache(maxsize=None)
def load(folder, family, corner):
    return Table(path(folder, family, corner))
