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
