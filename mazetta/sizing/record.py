"""Reads the committed sizing record back into a design, for the blocks and the benches."""

import tomllib
from pathlib import Path

from .design import Design
from .devices import Mos
from .resistor import Array, Unit

RECORD = Path(__file__).with_name("record.toml")
DEVICES = ("rf", "quad", "tail", "tail_reference", "dac_unit", "dac_switch", "replica_rf", "replica_lo",
           "dump_n", "dump_p")
RESISTORS = ("load", "tail_resistor", "dac_resistor", "replica_rf_top", "replica_rf_bottom", "replica_lo_top",
             "replica_lo_bottom", "gate_resistor", "integrator_resistor", "rf_bias_resistor")
CAPACITORS = ("integrator_cap", "coupling_cap")


def read(path=RECORD):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FileNotFoundError(f"no sizing record at {path}; run make resize") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"sizing record {path} is not valid TOML: {error}") from None


def _entry(data, group, name, path):
    try:
        return data[group][name]
    except KeyError:
        raise ValueError(f"sizing record {path} has no [{group}.{name}]") from None


def _field(entry, key, kind, where):
    if key not in entry or not isinstance(entry[key], kind) or isinstance(entry[key], bool):
        raise ValueError(f"{where}: {key} is missing or not a {kind.__name__ if isinstance(kind, type) else 'number'}")
    return entry[key]


def load(path=RECORD):
    """The design that a sizing record describes."""
    data = read(path)
    number = (int, float)
    values = {}
    for name in DEVICES:
        entry = _entry(data, "device", name, path)
        where = f"[device.{name}]"
        kind = _field(entry, "kind", str, where)
        if kind not in ("nfet_01v8", "pfet_01v8"):
            raise ValueError(f"{where}: unknown kind {kind!r}")
        values[name] = Mos(name, float(_field(entry, "finger_width", number, where)),
                           float(_field(entry, "length", number, where)), _field(entry, "fingers", int, where),
                           kind.split("_")[0])
    for name in RESISTORS:
        if name not in data.get("resistor", {}):
            if name == "tail_resistor":
                values[name] = None
                continue
        entry = _entry(data, "resistor", name, path)
        where = f"[resistor.{name}]"
        unit = Unit(float(_field(entry, "unit_width", number, where)), float(_field(entry, "unit_length", number, where)))
        values[name] = Array(unit, _field(entry, "series", int, where), _field(entry, "parallel", int, where))
    for name in CAPACITORS:
        entry = _entry(data, "capacitor", name, path)
        where = f"[capacitor.{name}]"
        values[name] = (float(_field(entry, "width", number, where)), float(_field(entry, "length", number, where)))
    choice = data.get("choice", {})
    values["dac_reference_units"] = _field(choice, "dac_reference_units", int, "[choice]")
    values["ibias"] = float(_field(choice, "ibias_ua", number, "[choice]")) * 1e-6
    return Design(**values)
