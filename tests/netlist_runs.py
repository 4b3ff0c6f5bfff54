"""Netlist command runs for the tests."""

import shlex
import sys
from pathlib import Path

from taylift.cli import main

CASES = Path(__file__).resolve().parent / "cases"


def stand_in(folder: Path, *arguments: object) -> Path:
    """An executable that takes the place of the Hdl21 venv's python."""
    words = (sys.executable, CASES / "netlist_stand_in.py", *arguments)
    script = folder / "python"
    script.write_text(f"#!/bin/sh\nexec {' '.join(shlex.quote(str(word)) for word in words)}\n")
    script.chmod(0o755)
    return script


def run_netlist(arguments: list[str], capsys) -> tuple[int, list[str], str]:
    status = main(["netlist", *arguments])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out.splitlines(), captured.err
