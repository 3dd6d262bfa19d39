# Built files for the tests

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"


def needs(path):
    """The path, or a failure that names it when make has not built it."""
    if not Path(path).exists():
        pytest.fail(f"{path} not found; run make first")
    return Path(path)
