"""Cost of a sign-off run."""

import argparse
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.jsonfile import read_object
from taylift.report import report
from taylift.sizes import read_pump_sizes
from taylift.stress import RAW_PATTERN, read_raw

SIZES = Path("design/sky130/charge_pump.json")
REPORT = "report.json"
SPEC = "spec"

# ngspice's rusage tranpoints line, and the deck lines that start a transient
TIMEPOINTS = "Transient timepoints"
TIMEPOINTS_LINE = re.compile(r"\s*Transient timepoints\s*=\s*(\d+)\s*")
TRANSIENT = re.compile(r"(?im)^\s*\.?tran\s")

# The spread that ends a spec item of several values, and the bench that a pending note may name
NUMBER = r"[-+]?(?:[\d.]+(?:e[-+]?\d+)?|inf|nan)"
SPREAD = re.compile(rf".* at .+; (\d+) values from {NUMBER} to {NUMBER}(?:, \d+ outside)?")
NOTED_BENCH = re.compile(r"\(([\w.+-]+) bench\b")

# Words printed in place of a figure that is not read or has no meaning
NOT_READ = "not read"
NO_CYCLES = "none"


@dataclass(frozen=True)
class Cost:
    """What one run took. cycles and points are None for a command bench, which prints neither."""

    bench: str
    point: str
    wall_s: float
    cycles: float | None
    points: int | None

    @property
    def name(self) -> str:
        return f"{self.bench}/{self.point}"


# Rows of several values
def spread_rows(report_path: Path) -> dict[str, tuple[int, str]]:
    """Each spec row that gave several values, with their number and the bench that report.json names, or ""."""
    data = read_object(report_path)
    if SPEC in (data.get("not_run") or []):
        raise TayliftError(f"{report_path}: the spec check was not run (--only), so no bench was run")
    check = (data.get("checks") or {}).get(SPEC)
    if not isinstance(check, dict) or not isinstance(check.get("items"), list):
        raise TayliftError(f"{report_path}: no spec check with items")

    # Take the bench from a pending note and the number from the spread, which may be on different items of a row
    counts: dict[str, int] = {}
    benches: dict[str, str] = {}
    for item in check["items"]:
        fields = [item.get(key, "") if isinstance(item, dict) else None for key in ("name", "text", "pending")]
        if not all(isinstance(field, str) for field in fields) or not fields[0]:
            raise TayliftError(f"{report_path}: garbled item of the spec check: {str(item)[:60]}")
        name, text, pending = fields
        row = name.partition("/")[0]
        if noted := NOTED_BENCH.search(pending):
            benches[row] = noted[1]
        if re.search(r"\bvalues\b", text):
            if not (spread := SPREAD.fullmatch(text)):
                raise TayliftError(f"{report_path}: spec item {name} mentions values, and its text does not end in "
                                   f"'; N values from A to B': {text[:80]}")
            counts[row] = max(counts.get(row, 0), int(spread[1]))
    return {row: (count, benches.get(row, "")) for row, count in counts.items()}


def read_toml(path: Path) -> dict[str, Any]:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise TayliftError(f"{path}: cannot read the configuration as TOML ({error})") from None


def configured_benches(report_path: Path, config: Path | None) -> dict[str, str]:
    """The bench of each [[spec]] row of the configuration and its included files, from the figure BENCH.NAME."""
    if config is None:
        name = read_object(report_path).get("name")
        if not isinstance(name, str) or not name:
            raise TayliftError(f"{report_path}: no name, so give --config")
        config = Path("signoff") / f"{name}.toml"
    data = read_toml(config)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise TayliftError(f"{config}: include must be a path or a list of paths")

    # Read the included files from the project's root, where signoff finds them
    benches = {}
    for path, part in ((config, data), *((Path(name), read_toml(Path(name))) for name in included)):
        rows = part.get("spec", [])
        if not isinstance(rows, list) or not all(isinstance(row, dict) for row in rows):
            raise TayliftError(f"{path}: [[spec]] must be an array of tables")
        benches |= {row.get("name"): str(row.get("figure", "")).rpartition(".")[0] for row in rows}
    return benches


# Runs
def run_folders(spec: Path) -> list[Path]:
    """Every run folder spec/BENCH/POINT, benches by name and the points of a bench in the order of their numbers."""
    return sorted((folder for folder in spec.glob("*/*") if folder.is_dir()),
                  key=lambda folder: (folder.parent.name, [int(part) if part.isdigit() else part
                                                           for part in re.split(r"(\d+)", folder.name)]))


def wall_seconds(folder: Path, start: str, logs: list[str]) -> float:
    """Seconds from the command file written at the start to the last log written."""
    for name in logs:
        if not (folder / name).is_file():
            raise TayliftError(f"{folder}: no {name}, so the run is unfinished")
    began = (folder / start).stat().st_mtime
    ended = max((folder / log).stat().st_mtime for log in logs)
    if ended < began:
        raise TayliftError(f"{folder}: the logs are older than {start}, so the run's wall time cannot be read")
    return ended - began


def time_points(log: Path) -> int | None:
    """The sum of the log's transient time point lines, or None where it holds none."""
    found = None
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if TIMEPOINTS not in line:
            continue
        match = TIMEPOINTS_LINE.fullmatch(line)
        if match is None:
            raise TayliftError(f"{log}, line {number}: garbled time point line '{line.strip()[:60]}'")
        found = (found or 0) + int(match[1])
    return found


def simulated_seconds(folder: Path) -> tuple[float, bool]:
    """The summed last time of every transient plot in the run's raw files, and whether any plot has time."""
    total, transient = 0.0, False
    for raw in sorted(folder.glob(RAW_PATTERN)):
        for plot in read_raw(raw):
            if plot.time is None:
                continue
            last = float(plot.samples[-1, plot.time])
            if not math.isfinite(last) or last < 0:
                raise TayliftError(f"{raw}: plot '{plot.name}' ends at time {last}")
            total += last
            transient = True
    return total, transient


def run_cost(folder: Path, period_s: float) -> Cost:
    """The cost of one run folder, a command bench's where it holds command.log.cmd and a deck bench's otherwise."""
    if (folder / "command.log.cmd").is_file():
        return Cost(folder.parent.name, folder.name, wall_seconds(folder, "command.log.cmd", ["command.log"]), None,
                    None)
    if not (folder / "run.log.cmd").is_file():
        raise TayliftError(f"{folder}: neither run.log.cmd nor command.log.cmd, so the run is missing or unfinished")
    wall = wall_seconds(folder, "run.log.cmd", ["run.log", *(["post.log"] * (folder / "post.log.cmd").is_file())])

    # Take the cycles from the raw files and the time points from ngspice's log
    seconds, in_raw = simulated_seconds(folder)
    deck = folder / "run.sp"
    in_deck = deck.is_file() and bool(TRANSIENT.search(deck.read_text(errors="replace")))
    points = time_points(folder / "run.log")
    if (in_raw or in_deck) and points is None:
        raise TayliftError(f"{folder / 'run.log'}: no '{TIMEPOINTS} = N' line, though the run ran a transient "
                           f"(the deck needs 'rusage tranpoints' after each transient)")
    if in_deck and not in_raw:
        raise TayliftError(f"{folder}: the deck runs a transient, and no {RAW_PATTERN} holds a time vector, so its "
                           f"cycles cannot be read")
    return Cost(folder.parent.name, folder.name, wall, seconds / period_s, points or 0)


def read_costs(folder: Path, sizes: Path, config: Path | None) -> list[Cost]:
    """The cost of every run of a signoff run folder."""
    folder = Path(folder)
    report_path, spec = folder / REPORT, folder / SPEC
    if not report_path.is_file() or not spec.is_dir():
        raise TayliftError(f"{folder}: not a signoff run folder (needs {REPORT} and {SPEC}/)")
    period_s = 1 / read_pump_sizes(sizes).clock.frequency_hz

    # Count each bench's run folders against the values of its rows, since a run that never started leaves none
    rows = spread_rows(report_path)
    configured = configured_benches(report_path, config) if any(not bench for _, bench in rows.values()) else {}
    for row, (count, bench) in rows.items():
        bench = bench or configured.get(row, "")
        if not bench:
            raise TayliftError(f"{report_path}: row {row} gave {count} values, and neither {REPORT} nor the "
                               f"configuration names its bench")
        found = sum(path.is_dir() for path in (spec / bench).glob("*"))
        if found < count:
            raise TayliftError(f"{spec / bench}: {found} run folders, where row {row} gave {count} values in "
                               f"{REPORT}, so a run folder is missing")

    runs = run_folders(spec)
    if not runs:
        raise TayliftError(f"{spec}: no run folders")
    return [run_cost(run, period_s) for run in runs]


# Tables
def costliest(costs: list[Cost]) -> Cost:
    """The run of the longest wall time, the first on a tie."""
    return max(costs, key=lambda cost: cost.wall_s)


def run_row(cost: Cost) -> list[str]:
    wall = f"{cost.wall_s:.1f}"
    if cost.cycles is None or cost.points is None:
        return [cost.bench, cost.point, wall, NOT_READ, NOT_READ, NOT_READ, NOT_READ,
                "command bench, cycles and time points are not read"]
    if cost.cycles == 0:
        return [cost.bench, cost.point, wall, "0", str(cost.points), NO_CYCLES, NO_CYCLES, "no transient"]
    return [cost.bench, cost.point, wall, f"{cost.cycles:.1f}", str(cost.points), f"{cost.points / cost.cycles:.1f}",
            f"{cost.wall_s / cost.cycles:.3f}", ""]


def table(heading: list[str], rows: list[list[str]], rst: bool) -> list[str]:
    """Aligned columns, numbers to the right, as plain text or as a reStructuredText simple table."""
    widths = [max(len(line[column]) for line in [heading, *rows]) for column in range(len(heading))]
    numeric = [all(re.fullmatch(r"[-+.\d]+", line[column]) or line[column] in (NOT_READ, NO_CYCLES) for line in rows)
               for column in range(len(heading))]

    def line(cells: list[str]) -> str:
        return "  ".join(cell.rjust(width) if right else cell.ljust(width)
                         for cell, width, right in zip(cells, widths, numeric)).rstrip()

    if not rst:
        return [line(heading), *map(line, rows)]
    border = "  ".join("=" * width for width in widths)
    return [border, line(heading), border, *map(line, rows), border]


def cost_lines(costs: list[Cost], rst: bool = False) -> list[str]:
    heading = ["bench", "point", "wall s", "cycles", "time points", "points/cycle", "s/cycle", "note"]
    lines = table(heading, [run_row(cost) for cost in costs], rst)

    # Sum each bench, one core a run
    walls: dict[str, list[float]] = {}
    for cost in costs:
        walls.setdefault(cost.bench, []).append(cost.wall_s)
    totals = [(bench, len(runs), sum(runs)) for bench, runs in walls.items()]
    rows = [[bench, str(runs), f"{wall:.1f}", f"{wall / 60:.2f}"] for bench, runs, wall in totals]
    whole = sum(cost.wall_s for cost in costs)
    rows.append(["total", str(len(costs)), f"{whole:.1f}", f"{whole / 60:.2f}"])
    lines += ["", *table(["bench", "runs", "wall s", "CPU-minutes"], rows, rst), ""]

    # Name the costliest run and bench
    run = costliest(costs)
    bench, runs, wall = max(totals, key=lambda total: total[2])
    if rst:
        return lines + [f"The costliest run is ``{run.name}`` ({run.wall_s:.1f} s).", "",
                        f"The costliest bench is ``{bench}`` ({runs} runs, {wall:.1f} s)."]
    return lines + [f"costliest run: {run.name}, {run.wall_s:.1f} s",
                    f"costliest bench: {bench}, {runs} runs, {wall:.1f} s"]


def costs_command(arguments: argparse.Namespace) -> int:
    costs = read_costs(arguments.folder, arguments.sizes, arguments.config)
    for line in cost_lines(costs, arguments.rst):
        report(line)
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    costs = commands.add_parser(
        "costs", help="wall time, clock cycles and ngspice time points of each run of a signoff run folder",
        description="Reads build/signoff/NAME after signoff run. The runs are the folders spec/BENCH/POINT, and a "
                    "bench needs at least as many as any row of report.json's spec check gave values. A run's wall "
                    "time runs from its .cmd file to its last log. Its time points are the sum of the 'Transient "
                    "timepoints' lines that 'rusage tranpoints' prints, which is right where the deck resets after "
                    "each such line. A missing run folder or log fails, as do a deck run with a transient and no such "
                    "line, a garbled line and a raw file that the overstress reader refuses. A command bench prints "
                    "neither cycles nor time points, so its row says 'not read'. CPU-minutes take one core a run.")
    costs.add_argument("folder", type=Path, help="signoff run folder with report.json and spec/")
    costs.add_argument("--sizes", type=Path, default=SIZES, help=f"sizes file with the clock (default {SIZES})")
    costs.add_argument("--config", type=Path, help="signoff configuration, read for the benches of rows that "
                                                   "report.json names none for (default signoff/NAME.toml)")
    costs.add_argument("--rst", action="store_true", help="print reStructuredText tables for doc/sign-off.rst")
    costs.set_defaults(handler=costs_command)
