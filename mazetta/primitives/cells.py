"""Reads the cell list and builds each cell's GDS and schematic netlist."""

import tomllib
from pathlib import Path

from mazetta import tech
from . import capacitors, inverter, mirror, pair, resistors, rings
from . import tgate

DEFAULT_CELLS = Path(__file__).with_name("cells.toml")


# generator name -> module with parse(name, entry), layout(params) and netlist(params)
GENERATORS = {
    "abba_pair": pair,
    "res_array": resistors,
    "mirror": mirror,
    "inverter": inverter,
    "cap_array": capacitors,
    "ringed": rings,
    "tgate": tgate,
}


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
        module = GENERATORS[generator]
        parsed = module.parse(name, entry, dict(result)) if generator == "ringed" else module.parse(name, entry)
        result[name] = (generator, parsed)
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
        module = GENERATORS[generator]
        write_gds(module.layout(params), out / "gds" / f"{name}.gds")
        (out / "spice" / f"{name}.spice").write_text(module.netlist(params))
        written.append(name)
    return written
