"""ngspice runs, the figures they print, the limits and the pending list, shared by every script of ours."""

import fnmatch
import math
import os
import re
import subprocess
import threading
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
RUN_MINUTES = 30

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")

# what ngspice prints when a run or a command went wrong; one list for batch logs and the shared library
ERROR = re.compile(r"\berror\b|\bfatal\b|\baborted\b|singular matrix|timestep too small|no convergence|"
                   r"interrupted|unable to open|is not a valid|undefined parameter|too (few|many) parameters|"
                   r"no such command|could not find", re.I)
# a name, or a vector as ngspice prints it (v(a), @m1[gm])
FIGURE = re.compile(r"\s*([\w()@.\[\]#]+)\s*=\s*(\S+)\s*")


class RunError(Exception):
    """A simulation that failed, or an input or output that cannot be read."""


@dataclass
class Run:
    folder: Path
    log: str
    processor_seconds: float
    wall_seconds: float


# one run

def prepare(folder, lines=()):
    """A run folder with the start-up file that every ngspice run of ours reads, plus any lines given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + "".join(f"{line}\n" for line in lines))
    return folder


def ngspice(folder, name, deck=None, minutes=RUN_MINUTES, lines=(), environment=None, arguments=()):
    """ngspice -b [ARGUMENTS] NAME in its own folder with one thread; the log goes to NAME's stem .log.

    deck, when given, is written to folder/NAME first. A missing ngspice, a time-out or a
    non-zero exit raises RunError; the log's content is left to parse_figures.
    """
    folder = prepare(folder, lines)
    if deck is not None:
        (folder / name).write_text(deck)
    log_path = folder / (Path(name).stem + ".log")
    told = os.environ | {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "ROOT": str(ROOT)} | (environment or {})
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", *arguments, name], cwd=folder, env=told, stdout=log,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise RunError("ngspice is not installed") from None
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            # wait4 gives this child's own processor time while other runs go on beside it
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log_path.read_text(errors="replace")
    if expired.is_set():
        raise RunError(f"{folder / name}: ngspice ran past {minutes:g} minutes")
    if process.returncode:
        raise RunError(f"{folder / name}: ngspice exited with {process.returncode}:\n{text[-1500:]}")
    return Run(folder, text, usage.ru_utime + usage.ru_stime, time.monotonic() - start)


def version():
    """ngspice's name and version, as it prints them."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    found = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode or not found:
        raise RunError(f"ngspice -v gave no version: {result.stdout[-300:]}{result.stderr[-300:]}")
    return found[0]


# figures

def parse_figures(text, where="output"):
    """Every "name = number" line by name, in order; a garbled or non-finite figure or an ngspice error fails.

    A line with more words after the value (a measurement's "from= ... to= ...") is not a figure,
    and ngspice's echo of the deck's title ("Circuit: ...") is not an error whatever it says.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise RunError(f"{where}, line {number}: {match[1]} is not a number: {line.strip()}") from None
            if not math.isfinite(value):
                raise RunError(f"{where}, line {number}: {match[1]} is not finite: {line.strip()}")
            figures.setdefault(match[1].lower(), []).append(value)
        elif ERROR.search(line) and not line.startswith("Circuit:"):
            raise RunError(f"{where}, line {number}: ngspice reports {line.strip()}")
    return figures


def single(figures, name, where="output"):
    """The one value printed under a name; none or several fails."""
    values = figures.get(name.lower(), [])
    if len(values) != 1:
        raise RunError(f"{where} prints {name} {len(values)} times, not once")
    return values[0]


def read_figures(path, what="log"):
    """parse_figures of a file, which must exist."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise RunError(f"cannot read the {what} {path}: {error.strerror}") from None
    return parse_figures(text, path)


# limits

def read_limits(path):
    """Corners and [[spec]] rows of a limits file, each field that our scripts read checked.

    Corners gain res and cap ("nom" where absent) and params ({} where absent).
    """
    data = _limits_file(path)
    corners = _corners(data, path)
    rows = data.get("spec")
    if not isinstance(rows, list) or not rows:
        raise RunError(f"{path} has no [[spec]]")
    names = [corner["name"] for corner in corners]
    for row in rows:
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise RunError(f"{path}: a [[spec]] row has no name")
        figure = row.get("figure")
        if not isinstance(figure, str) or not re.fullmatch(r"\w+\.\w+", figure):
            raise RunError(f"{path}: row {name} has figure {figure!r}, not BENCH.NAME")
        bounds = [row[key] for key in ("min", "max") if key in row]
        if not bounds or not all(_number(bound) for bound in bounds):
            raise RunError(f"{path}: row {name} has no numeric min or max")
        if "corners" in row and not set(row["corners"]) <= set(names):
            raise RunError(f"{path}: row {name} names corners that the file does not have")
    row_names = [row["name"] for row in rows]
    if len(set(row_names)) != len(row_names):
        raise RunError(f"{path}: row names repeat")
    return corners, rows


def read_corners(path):
    """The corners of a limits file alone, checked as read_limits checks them."""
    return _corners(_limits_file(path), path)


def _limits_file(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise RunError(f"cannot read limits file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"cannot read limits file {path}: {error}") from None


def _corners(data, path):
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise RunError(f"{path} has no [[corner]]")
    checked = []
    for corner in corners:
        name = corner.get("name")
        if not isinstance(name, str) or not name:
            raise RunError(f"{path}: a corner has no name")
        for key in ("temp", "vdd"):
            if not _number(corner.get(key)):
                raise RunError(f"{path}: corner {name} has no number for {key}")
        if corner.get("process") not in PROCESSES:
            raise RunError(f"{path}: corner {name} has process {corner.get('process')!r}")
        res, cap = corner.get("res", "nom"), corner.get("cap", "nom")
        if res not in PASSIVES or cap not in PASSIVES:
            raise RunError(f"{path}: corner {name} has res {res!r} and cap {cap!r}")
        checked.append({**corner, "res": res, "cap": cap, "params": dict(corner.get("params", {}))})
    names = [corner["name"] for corner in checked]
    if len(set(names)) != len(names):
        raise RunError(f"{path}: corner names repeat")
    return checked


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# pending list

def read_pending(path):
    """The rows of a pending list as (key, reason); a row without a reason fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RunError(f"cannot read pending list {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2 or ":" not in words[0]:
            raise RunError(f"{path}, line {number}: not a key and its reason: {line.strip()}")
        rows.append((words[0], words[1].strip()))
    return rows


def pending_items(rows, prefix, name):
    """ITEM patterns of the rows PREFIX:NAME:ITEM whose NAME pattern covers name."""
    items = []
    for key, _ in rows:
        parts = key.split(":")
        if len(parts) == 3 and parts[0] == prefix and fnmatch.fnmatchcase(name, parts[1]):
            items.append(parts[2])
    return items


def spec_items(rows, name):
    """ROW patterns of the signoff rows NAME:spec:ROW, and * for NAME:spec, that cover the configuration name."""
    items = []
    for key, _ in rows:
        parts = key.split(":")
        if len(parts) in (2, 3) and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            items.append(parts[2] if len(parts) == 3 else "*")
    return items


def covered(item, patterns):
    return any(fnmatch.fnmatchcase(item, pattern) for pattern in patterns)
