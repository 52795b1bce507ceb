"""Shared test set-up: the project root and tests/cases on sys.path, and paths."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
for p in (str(ROOT), str(CASES)):
    if p not in sys.path:
        sys.path.insert(0, p)


@pytest.fixture
def cases():
    return CASES
