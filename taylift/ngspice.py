"""Batch ngspice runs."""

import os
import re
import shutil
import subprocess
from collections.abc import Callable
from pathlib import Path

from taylift.errors import TayliftError
from taylift.kits import Kit, spiceinit_lines

RUN_LINES = ("set num_threads=1", "set rndseed=1")
# A transient that aborts on its time step leaves the exit code at 0 and the control section running
ERROR = re.compile(r"\berror\b|is not available|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


def prepare_run(root: Path, name: str, kit: Kit) -> Path:
    """An empty run folder with the kit's .spiceinit."""
    if not re.fullmatch(r"[\w.-]+", name) or name in (".", ".."):
        raise TayliftError(f"run name '{name}' must be one plain folder name")
    folder = Path(root) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("\n".join((*spiceinit_lines(kit), *RUN_LINES)) + "\n")
    return folder


def run_deck(folder: Path, deck: str, progress: Callable[[str], None] | None = None) -> str:
    """Run one deck in its folder, pass its echo lines to progress, and return the whole output."""
    if shutil.which("ngspice") is None:
        raise TayliftError("ngspice is not on PATH")
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    log = Path(folder) / "ngspice.log"
    lines: list[str] = []

    # Stream the output, since a long run is bounded by its cycle count alone
    with subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace") as process:
        assert process.stdout is not None
        for line in process.stdout:
            lines.append(line)
            if progress is not None and line.startswith("progress:"):
                progress(line.removeprefix("progress:").strip())
    output = "".join(lines)
    log.write_text(output)

    # Fail on the exit code or on any error line, since a control section error leaves the exit code at 0
    if process.returncode != 0:
        raise TayliftError(f"ngspice exited with {process.returncode}; see {log}")
    errors = [line.strip() for line in lines if ERROR.search(line)]
    if errors:
        raise TayliftError(f"ngspice reported '{errors[0][:120]}'; see {log}")
    return output


def echoed_number(output: str, name: str) -> float:
    """The value of a 'NAME value' line that the deck echoes; the last one counts."""
    found = re.findall(rf"^{re.escape(name)}\s+(\S+)\s*$", output, re.MULTILINE)
    if not found:
        raise TayliftError(f"ngspice output has no {name} line")
    try:
        return float(found[-1])
    except ValueError:
        raise TayliftError(f"ngspice output has a garbled {name} line: '{found[-1]}'") from None
