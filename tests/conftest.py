import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="module")
def generator():
    """benches/make_benches.py, loaded as a module."""
    spec = importlib.util.spec_from_file_location("make_benches", ROOT / "benches" / "make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
