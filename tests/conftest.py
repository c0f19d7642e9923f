import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def kit():
    path = PDK_ROOT / "sky130A"
    if not path.is_dir():
        pytest.fail(f"the sky130A kit is not at {path}; these tests read its rule decks")
    return path


TABLES = ROOT / "build" / "gmid"


@pytest.fixture
def tables():
    """The gm/ID tables that `make gmid` builds; a test that needs them fails without them."""
    if not (TABLES / "done").is_file():
        pytest.fail(f"no gm/ID tables in {TABLES}; run make gmid")
    return TABLES


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck body after the tt model cards and return what it prints as name = value."""
    import re
    import subprocess

    from mazetta.gmid import models

    def run(body, process="tt", res="nom", cap="nom", temp=27):
        folder = models.prepare(tmp_path / "ngspice")
        (folder / "check.sp").write_text(f"* second simulation\n{models.header(process, res, cap)}.temp {temp}\n"
                                         f"{body}\n.end\n")
        result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode:
            pytest.fail(f"ngspice failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
        values = {}
        for line in result.stdout.splitlines():
            match = re.fullmatch(r"\s*([\w()@.\[\]]+)\s*=\s*(\S+)\s*", line)
            if match:
                values[match.group(1).lower()] = float(match.group(2))
        return values

    return run


SIGNOFF = ROOT / "build" / "signoff"


@pytest.fixture
def bench_log():
    """What a bench printed as name = value in the last signoff run of a configuration, at one corner."""
    import re

    def read(config, bench, corner):
        path = SIGNOFF / config / "spec" / bench / corner / "run.log"
        if not path.is_file():
            pytest.fail(f"no log at {path}; run signoff run signoff/{config}.toml first")
        values = {}
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    pytest.fail(f"{path}: {line!r} does not print a number")
        return values

    return read


def case_cells(folder, name):
    """The cells of a GDS case file folder/NAME.toml, with every cell it places or includes taken
    from folder/primitives.toml."""
    import tomllib

    case = tomllib.loads((folder / f"{name}.toml").read_text())
    stock = tomllib.loads((folder / "primitives.toml").read_text())["cell"]
    cells = dict(case.get("cell", {}))
    wanted = list(case.get("include", []))
    wanted += [ref["cell"] for content in cells.values() for ref in content.get("refs", [])]
    while wanted:
        cell = wanted.pop()
        if cell not in cells:
            cells[cell] = stock[cell]
            wanted += [ref["cell"] for ref in cells[cell].get("refs", [])]
    return cells
