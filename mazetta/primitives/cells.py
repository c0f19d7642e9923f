"""Reads the cell list and builds each cell's GDS and schematic netlist."""

import tomllib
from pathlib import Path

from mazetta import tech
from . import pair

DEFAULT_CELLS = Path(__file__).with_name("cells.toml")


def _nm(cell, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"cell {cell}: {key} must be a number in um, got {value!r}")
    length = round(value * 1000)
    if abs(length - value * 1000) > 1e-6 or length % 5:
        raise ValueError(f"cell {cell}: {key} = {value} um is off the 5 nm grid")
    return int(length)


def _abba_pair(name, entry):
    known = {"generator", "finger_width", "length", "fingers", "dummies"}
    unknown = set(entry) - known
    if unknown:
        raise ValueError(f"cell {name}: unknown keys {', '.join(sorted(unknown))}")
    for key in ("finger_width", "length", "fingers"):
        if key not in entry:
            raise ValueError(f"cell {name}: {key} is missing")
    return pair.PairParams(
        name=name,
        width=_nm(name, "finger_width", entry["finger_width"]),
        length=_nm(name, "length", entry["length"]),
        fingers=entry["fingers"],
        dummies=entry.get("dummies", 1),
    )


GENERATORS = {"abba_pair": (_abba_pair, pair.layout, pair.netlist)}


def load(path=DEFAULT_CELLS):
    """The cells of a cell list, as (generator, parameters) by name."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"cell list {path} does not exist") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"cell list {path} is not valid TOML: {error}") from None
    tech.load(data.get("kit", ""))
    cells = data.get("cell")
    if not isinstance(cells, dict) or not cells:
        raise ValueError(f"cell list {path} names no [cell.NAME] table")
    result = {}
    for name, entry in cells.items():
        if not isinstance(entry, dict):
            raise ValueError(f"cell {name}: expected a table")
        generator = entry.get("generator")
        if generator not in GENERATORS:
            raise ValueError(f"cell {name}: unknown generator {generator!r}")
        result[name] = (generator, GENERATORS[generator][0](name, entry))
    return result


def build(out, path=DEFAULT_CELLS, only=None):
    """Write gds/CELL.gds and spice/CELL.spice under out for every cell (or those in only)."""
    from mazetta.tech.sky130.export import write_gds

    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    cells = load(path)
    if only:
        missing = set(only) - set(cells)
        if missing:
            raise ValueError(f"no cell named {', '.join(sorted(missing))} in {path}")
    written = []
    for name, (generator, params) in cells.items():
        if only and name not in only:
            continue
        _, layout, netlist = GENERATORS[generator]
        write_gds(layout(params), out / "gds" / f"{name}.gds")
        (out / "spice" / f"{name}.spice").write_text(netlist(params))
        written.append(name)
    return written
