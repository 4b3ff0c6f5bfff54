"""Shared test fixtures."""

from collections.abc import Callable
from pathlib import Path

import pytest

from taylift.errors import TayliftError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def cases() -> Path:
    return ROOT / "tests" / "cases"


@pytest.fixture
def design() -> Path:
    return ROOT / "design" / "sky130"


@pytest.fixture
def fails_in_one_line() -> Callable[[Callable[[Path], object], Path, list[str]], None]:
    """Check that a reader refuses a file with one line that names the file and holds the given words."""

    def check(reader: Callable[[Path], object], path: Path, words: list[str]) -> None:
        with pytest.raises(TayliftError) as caught:
            reader(path)
        message = str(caught.value)
        print(f"{path.name}: {message}")
        assert "\n" not in message
        assert message.startswith(str(path))
        for word in words:
            assert word in message

    return check
