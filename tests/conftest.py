import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def tables(tmp_path):
    """Copies of the three input tables that a test may change."""
    for folder, name in (("rules", "sg13g2.yaml"), ("sizing", "cells.yaml"), ("templates", "slice.yaml")):
        shutil.copy(ROOT / folder / name, tmp_path / name)
    return tmp_path
