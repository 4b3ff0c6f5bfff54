"""Shared test fixtures."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def cases() -> Path:
    return ROOT / "tests" / "cases"


@pytest.fixture
def design() -> Path:
    return ROOT / "design" / "sky130"
