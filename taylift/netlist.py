"""Stage netlist."""

import os
from pathlib import Path

from taylift.render import render
from taylift.sizes import StageSizes, read_sizes

TEMPLATE = "pump_stage.spice.j2"


def shown_path(path: Path) -> str:
    """The path as the header shows it, relative to the working folder where it lies below it."""
    absolute = Path(path).resolve()
    try:
        return absolute.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def render_stage(sizes: StageSizes) -> str:
    transistors = [
        ("XMN1", "a", "b", "in", sizes.nmos),
        ("XMN2", "b", "a", "in", sizes.nmos),
        ("XMP1", "a", "b", "out", sizes.pmos),
        ("XMP2", "b", "a", "out", sizes.pmos),
    ]
    return render(TEMPLATE, source=shown_path(sizes.path), cell=sizes.cell, transistors=transistors, mim=sizes.mim)


def write_stage(sizes_path: Path, output: Path) -> Path:
    text = render_stage(read_sizes(sizes_path))

    # Write beside the target and rename, so that a failed run leaves no half file
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return output
