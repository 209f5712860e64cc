"""Shared test setup."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Put the project root first so that the tests import this checkout of bunvic.
sys.path.insert(0, str(ROOT))


@pytest.fixture
def cases() -> Path:
    return CASES
