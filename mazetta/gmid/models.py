"""Model cards of the kit's combined set for ngspice, one process and passive corner at a time."""

import os
import re
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE = ("nom", "low", "high")
LIBRARY = Path("sky130A/libs.tech/combined/sky130.lib.spice")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def library(root=None):
    path = (root or pdk_root()) / LIBRARY
    if not path.is_file():
        raise FileNotFoundError(f"no combined model library at {path}")
    return path


def _cards(path, section):
    match = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise ValueError(f"{path} has no section {section}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _cards(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, res="nom", cap="nom", mismatch=False, root=None):
    """The section's cards with each include written out in full.

    ngspice loads these in well under a second, against several seconds for a .lib line
    that makes it parse the whole library file. The kit pairs its res and cap corners only
    with typical transistors, so a passive corner is swapped in by file name.
    """
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}; known: {', '.join(PROCESSES)}")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVE:
            raise ValueError(f"unknown {name} corner {value!r}; known: {', '.join(PASSIVE)}")
    lines = list(_cards(library(root), process + ("_mm" if mismatch else "")))
    text = "\n".join(lines)
    if res != "nom" or cap != "nom":
        if "parameters_res_nom" not in text:
            raise ValueError(f"section {process} names no passive corner to replace")
        text = text.replace("parameters_res_nom", f"parameters_res_{res}")
        text = text.replace("parameters_cap_nom", f"parameters_cap_{cap}")
        typical = {"nom": "typical", "low": "low", "high": "high"}
        text = text.replace("res_typical__cap_typical", f"res_{typical[res]}__cap_{typical[cap]}")
    for line in text.splitlines():
        if line.startswith(".include ") and not Path(line.split(None, 1)[1]).is_file():
            raise FileNotFoundError(f"the kit has no {line.split(None, 1)[1]} (res {res}, cap {cap})")
    return text + "\n"

