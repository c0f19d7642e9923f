import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def pytest_collection_modifyitems(items):
    """Slow tests first, so that the parallel workers do not end on one of them."""
    items.sort(key=lambda item: item.get_closest_marker("slow") is None)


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
    """Run a deck body after the tt model cards and return each figure it prints once, by name.

    A name printed more than once is left out, so a test that reads it fails.
    """
    from mazetta import runs
    from mazetta.gmid import models

    def run(body, process="tt", res="nom", cap="nom", temp=27):
        deck = f"* second simulation\n{models.header(process, res, cap)}.temp {temp}\n{body}\n.end\n"
        log = runs.ngspice(tmp_path / "ngspice", "check.sp", deck).log
        figures = runs.parse_figures(log, "check.log")
        return {name: values[0] for name, values in figures.items() if len(values) == 1}

    return run


SIGNOFF = ROOT / "build" / "signoff"


@pytest.fixture
def bench_log():
    """What a bench printed under each name in the last signoff run of a configuration, at one corner;
    a name printed more than once is left out, as in the ngspice fixture."""
    from mazetta import runs

    def read(config, bench, corner):
        path = SIGNOFF / config / "spec" / bench / corner / "run.log"
        if not path.is_file():
            pytest.fail(f"no log at {path}; run signoff run signoff/{config}.toml first")
        figures = runs.read_figures(path)
        return {name: values[0] for name, values in figures.items() if len(values) == 1}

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


@pytest.fixture
def osdi(tmp_path):
    """The hand-over Verilog-A model, compiled by OpenVAF."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not installed")
    path = tmp_path / "correlator.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "models" / "correlator.va"), "-o", str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path
