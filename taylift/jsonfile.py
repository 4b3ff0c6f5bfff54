"""JSON inputs."""

import json
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError


def read_object(path: Path) -> dict[str, Any]:
    """A JSON file that must hold one object, with a one-line error naming the file otherwise."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise TayliftError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TayliftError(f"{path}: not JSON (not UTF-8 text)") from None
    except json.JSONDecodeError as error:
        raise TayliftError(f"{path}: not JSON ({error.msg} at line {error.lineno}, column {error.colno})") from None
    if not isinstance(data, dict):
        raise TayliftError(f"{path}: not a JSON object")
    return data
