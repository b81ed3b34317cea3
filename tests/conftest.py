# Test set-up
from pathlib import Path

import fivmin

ROOT = Path(__file__).resolve().parent.parent


def pytest_configure(config):
    # A planted fault patches a copy of the tree, so the package must come from this tree
    package = Path(fivmin.__file__).resolve().parent
    if package != ROOT / "fivmin":
        raise RuntimeError(f"fivmin imported from {package}, not from the tree under test {ROOT}")
