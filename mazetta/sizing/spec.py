"""Corners and limits of the correlator, read from its locked specification."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "correlator.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str
    cap: str
    vdd: float

    @property
    def table(self):
        """Name of the gm/ID table corner with this process and temperature."""
        return f"{self.process}_{'m' if self.temp < 0 else ''}{abs(round(self.temp))}"


@dataclass(frozen=True)
class Spec:
    corners: tuple
    rows: dict

    def limit(self, row, bound):
        value = self.rows[row].get(bound)
        if value is None:
            raise KeyError(f"row {row} has no {bound}")
        return float(value)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"no corner {name}")


def _passive(corner):
    """signoff calls the typical passive corner typ; the model files call it nom."""
    return "nom" if corner == "typ" else corner


def load(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"no specification at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}") from None
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]),
                                  _passive(entry.get("res", "nom")), _passive(entry.get("cap", "nom")),
                                  float(entry["vdd"])))
        except KeyError as error:
            raise ValueError(f"{path}: a corner lacks {error}") from None
    if not corners:
        raise ValueError(f"{path} lists no corners")
    rows = {}
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise ValueError(f"{path}: a spec row lacks its name or figure")
        rows[entry["name"]] = entry
    if not rows:
        raise ValueError(f"{path} lists no spec rows")
    return Spec(tuple(corners), rows)
