"""Whole pump against its sign-off values."""

import argparse
import csv
import json
import math
import re
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.kits import SignoffCorner
from taylift.measure import DRIFT_LIMIT
from taylift.model_table import MISS_LIMIT, is_miss
from taylift.ngspice import ERROR
from taylift.pump_model import design_from_sizes, read_rise_fit
from taylift.pump_prediction import PumpFigures, predict_corners, read_built_parts
from taylift.report import report
from taylift.run_log import read_log_figures, run_logs
from taylift.sizes import read_pump_sizes
from taylift.spec import limits_path, read_spec

HEADER = ["row", "where", "value", "unit", "netlist"]

# Leakage rows run at 27 C at every corner
IDLE_TEMP_C = 27.0

# The start-up bench runs N=4 only
RISE_STAGES = 4

# A start-up fit serves capacitances within 10 % of its own
FIT_SPAN = 0.1


@dataclass(frozen=True)
class Checked:
    """A compared figure: its name, stage count, table unit, scale from SI and PumpFigures attribute, with the
    specification row that values.csv holds it under and the bench and name that its deck prints it as."""

    figure: str
    stages: int
    row: str | None
    unit: str
    scale: float
    bench: str
    printed: str
    attribute: str = ""

    @property
    def source(self) -> str:
        return self.attribute or self.figure


# The decks print each figure in the table's unit
CHECKED = (
    Checked("vout", 4, "vout_n4", "V", 1.0, "n4", "vout"),
    Checked("vout", 3, None, "V", 1.0, "n3", "vout"),
    Checked("vout", 2, None, "V", 1.0, "n2", "vout"),
    Checked("vout", 1, "vout_n1", "V", 1.0, "n1", "vout"),
    Checked("efficiency", 4, "efficiency_n4", "%", 1.0, "n4", "efficiency"),
    Checked("ripple", 4, "ripple_n4", "mV", 1e3, "n4", "ripple_mv"),
    Checked("ripple", 1, "ripple_n1", "mV", 1e3, "n1", "ripple_mv"),
    Checked("rise_time", RISE_STAGES, "rise_time", "us", 1e6, "startup", "rise_us"),
    Checked("idle", 4, "leakage_n4", "nA", 1e9, "idle", "ivdd_n4_na", "idle_amps"),
    Checked("idle", 1, "leakage_n1", "nA", 1e9, "idle", "ivdd_n1_na", "idle_amps"),
)

# Settled benches by stage count, and every figure read from each bench's run log
SETTLED = {"n4": 4, "n3": 3, "n2": 2, "n1": 1}
SETTLED_FIGURES = ("vout", "ripple_mv", "drift_uv", "cycles", "vmax_v")
LOGGED = {
    "n4": SETTLED_FIGURES + ("efficiency",),
    "n3": SETTLED_FIGURES,
    "n2": SETTLED_FIGURES,
    "n1": SETTLED_FIGURES,
    "startup": ("rise_us",),
    "idle": ("ivdd_n4_na", "ivdd_n1_na"),
}


@dataclass(frozen=True)
class SignoffValue:
    """One line of signoff's values table; conditions are the where's NAME=VALUE words after the corner."""

    row: str
    corner: str
    conditions: tuple[tuple[str, str], ...]
    sample: bool
    value: float
    unit: str
    netlist: str
    line: int
    where: str


@dataclass(frozen=True)
class Comparison:
    """Model against ngspice; source is the values table's netlist column, or "run log"."""

    corner: str
    stages: int
    figure: str
    unit: str
    model: float
    ngspice: float
    source: str

    def __post_init__(self) -> None:
        if self.model == 0 or not math.isfinite(self.model):
            raise TayliftError(f"the model predicts {self.model:g} {self.unit} for {self.figure} at {self.corner} "
                               f"N={self.stages}, so there is no miss in %")

    @property
    def name(self) -> str:
        return f"{self.corner} N={self.stages} {self.figure}"

    @property
    def miss(self) -> float:
        """ngspice against the model, in % of the model; positive where ngspice is higher."""
        return 100 * (self.ngspice - self.model) / self.model

    @property
    def over(self) -> bool:
        return is_miss(self.miss)


def read_values(path: Path) -> list[SignoffValue]:
    """Every line of a values table that signoff writes, each checked for its five fields and a number."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TayliftError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TayliftError(f"{path}: not a values table (not UTF-8 text)") from None
    try:
        lines = list(csv.reader(text.splitlines()))
    except csv.Error as error:
        raise TayliftError(f"{path}: not a values table ({error})") from None
    if not text.strip() or lines[0] != HEADER:
        found = f"first line {','.join(lines[0])}" if text.strip() else "an empty file"
        raise TayliftError(f"{path}: not a values table ({found}, not {','.join(HEADER)})")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise TayliftError(f"{path}:{number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text_value, unit, netlist = (field.strip() for field in fields)
        words = where.split()
        if not row or not words:
            raise TayliftError(f"{path}:{number}: the line names no row or no corner")
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise TayliftError(f"{path}:{number}: value '{text_value}' of row {row} is not a finite number")
        conditions = tuple(tuple(word.split("=", 1)) for word in words[1:] if "=" in word)
        sample = any("=" not in word for word in words[1:])
        values.append(SignoffValue(row, words[0], conditions, sample, value, unit, netlist, number, where))
    return values


def _at_point(value: SignoffValue, corner: SignoffCorner, temp: float) -> bool:
    """Whether a value was measured at this temperature and the corner's supply, with no other change or sample.

    A value without a temp or vdd condition was measured at the corner's own.
    """
    if value.sample:
        return False
    measured = {"temp": corner.temp, "vdd": corner.vdd}
    for name, text in value.conditions:
        if name not in measured:
            return False
        try:
            measured[name] = float(text)
        except ValueError:
            return False
    at_temp = math.isclose(measured["temp"], temp, abs_tol=1e-9)
    return at_temp and math.isclose(measured["vdd"], corner.vdd, abs_tol=1e-9)


def find_value(values: list[SignoffValue], path: Path, checked: Checked, corner: SignoffCorner) -> SignoffValue:
    """The one value of a checked figure at a corner, at 27 C for the idle figures."""
    temp = IDLE_TEMP_C if checked.figure == "idle" else corner.temp
    mine = [value for value in values if value.row == checked.row and value.corner == corner.name]
    matches = [value for value in mine if _at_point(value, corner, temp)]
    point = f"{corner.name}, {temp:g} C"
    if not matches:
        found = f" (has only {', '.join(value.where for value in mine)})" if mine else ""
        raise TayliftError(f"{path}: no value of {checked.row} ({checked.figure}, N={checked.stages}) at "
                           f"{point}{found}")
    if len(matches) > 1:
        lines = ", ".join(str(value.line) for value in matches)
        raise TayliftError(f"{path}: {len(matches)} values of {checked.row} at {point} (lines {lines}), not one")
    if matches[0].unit != checked.unit:
        raise TayliftError(f"{path}:{matches[0].line}: {checked.row} is in '{matches[0].unit}', not {checked.unit}")
    return matches[0]


def compare_figures(figures: dict[tuple[str, int], PumpFigures], corners: tuple[SignoffCorner, ...],
                    checks: tuple[Checked, ...], measure: Callable[[Checked, SignoffCorner], tuple[float, str]]
                    ) -> list[Comparison]:
    """Each checked figure at each corner, model against ngspice, in the table's unit."""
    comparisons = []
    for corner in corners:
        for checked in checks:
            value, source = measure(checked, corner)
            model = getattr(figures[corner.name, checked.stages], checked.source) * checked.scale
            comparisons.append(Comparison(corner.name, checked.stages, checked.figure, checked.unit, model, value,
                                          source))
    return comparisons


def values_measure(values: list[SignoffValue], path: Path) -> Callable[[Checked, SignoffCorner], tuple[float, str]]:
    def measure(checked: Checked, corner: SignoffCorner) -> tuple[float, str]:
        value = find_value(values, path, checked, corner)
        return value.value, value.netlist

    return measure


@dataclass(frozen=True)
class Settling:
    """How a settled bench ended at a corner: its cycle count, last drift per cycle and largest MOS voltage."""

    corner: str
    bench: str
    stages: int
    cycles: float
    drift_uv: float
    vmax_v: float

    @property
    def settled(self) -> bool:
        return abs(self.drift_uv) <= 1e6 * DRIFT_LIMIT


def read_log(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """The named figures of one run, each printed exactly once as a finite number, in its run log or in the log of
    the post script beside it (post.log, where taylift stress prints vmax_v)."""

    # Refuse a run with an ngspice error, which signoff voids
    for where, lines in run_logs(path):
        for number, line in enumerate(lines, start=1):
            if ERROR.search(line):
                raise TayliftError(f"{where}:{number}: ngspice reported '{line.strip()[:120]}'")

    figures = read_log_figures(path, names)
    if figures.unprinted:
        name, said = next(iter(figures.unprinted.items()))
        raise TayliftError(f"{path}: {name} is not printed{f' (the log says: {said})' if said else ''}")
    return figures.values


def bench_folders(folders: list[Path], bench: str) -> list[Path]:
    """The folders of a bench's runs, in every spec folder that holds it."""
    holding = [folder / bench for folder in folders if (folder / bench).is_dir()]
    if not holding:
        raise TayliftError(f"no runs of bench {bench} under {', '.join(str(folder) for folder in folders)}")
    return holding


def corner_log(folder: Path, bench: str, corner: SignoffCorner) -> Path:
    """The run log of a bench at a corner, at 27 C for the idle bench, in the folder that signoff names after the
    corner and its changed conditions (tt_temp_27)."""
    if bench != "idle":
        return folder / corner.name / "run.log"
    pattern = re.compile(rf"{re.escape(corner.name)}_temp_([-+]?\d+(?:\.\d*)?)")
    found = [entry for entry in sorted(folder.iterdir())
             if (match := pattern.fullmatch(entry.name)) and float(match[1]) == IDLE_TEMP_C]
    if not found:
        raise TayliftError(f"{folder}: no run of {corner.name} at {IDLE_TEMP_C:g} C (no folder "
                           f"{corner.name}_temp_{IDLE_TEMP_C:g})")
    if len(found) > 1:
        raise TayliftError(f"{folder}: {len(found)} runs of {corner.name} at {IDLE_TEMP_C:g} C "
                           f"({', '.join(entry.name for entry in found)}), not one")
    return found[0] / "run.log"


def chosen_benches(stages: str | None) -> tuple[str, ...]:
    """The benches read for the settled stage counts given as "4,1" (None for every count), with startup and idle."""
    if stages is None:
        return tuple(LOGGED)
    try:
        counts = {int(word) for word in stages.split(",")}
    except ValueError:
        raise TayliftError(f"--stages {stages}: not stage counts with commas between them") from None
    unknown = sorted(counts - set(SETTLED.values()))
    if unknown:
        raise TayliftError(f"--stages {stages}: no settled bench for {unknown[0]} stages (has "
                           f"{', '.join(str(count) for count in SETTLED.values())})")
    return tuple(bench for bench in LOGGED if bench not in SETTLED or SETTLED[bench] in counts)


def read_runs(folders: list[Path], corners: tuple[SignoffCorner, ...], benches: tuple[str, ...] = tuple(LOGGED)
              ) -> dict[tuple[str, str], dict[str, float]]:
    """Every logged figure of each bench at each corner, keyed by bench and corner name."""
    runs = {}
    for bench in benches:
        names = LOGGED[bench]
        holding = bench_folders(folders, bench)
        for corner in corners:
            # A bench may run in more than one folder (sign-off and characterisation), each corner in one of them
            found = []
            for folder in holding:
                try:
                    log = corner_log(folder, bench, corner)
                except TayliftError:
                    continue
                if log.parent.is_dir():
                    found.append(log)
            if len(found) > 1:
                raise TayliftError(f"runs of bench {bench} at {corner.name} under both {found[0].parent} and "
                                   f"{found[1].parent}")
            log = found[0] if found else corner_log(holding[0], bench, corner)
            runs[bench, corner.name] = read_log(log, names)
    return runs


def runs_measure(runs: dict[tuple[str, str], dict[str, float]]
                 ) -> Callable[[Checked, SignoffCorner], tuple[float, str]]:
    def measure(checked: Checked, corner: SignoffCorner) -> tuple[float, str]:
        return runs[checked.bench, corner.name][checked.printed], "run log"

    return measure


def settling(runs: dict[tuple[str, str], dict[str, float]], corners: tuple[SignoffCorner, ...]) -> list[Settling]:
    return [Settling(corner.name, bench, stages, *(runs[bench, corner.name][name]
                                                   for name in ("cycles", "drift_uv", "vmax_v")))
            for corner in corners for bench, stages in SETTLED.items() if (bench, corner.name) in runs]


def largest_vmax(items: list[Settling]) -> dict[str, Settling]:
    """For each corner, the settled bench with the largest vmax_v; the first of equal ones."""
    largest: dict[str, Settling] = {}
    for item in items:
        held = largest.get(item.corner)
        if held is None or item.vmax_v > held.vmax_v:
            largest[item.corner] = item
    return largest


def settling_lines(items: list[Settling]) -> list[str]:
    lines = [f"{'corner':<10} {'N':>2} {'cycles':>6} {'drift uV':>10} {'vmax V':>8}  mark"]
    for item in items:
        lines.append(f"{item.corner:<10} {item.stages:>2} {item.cycles:>6.0f} {item.drift_uv:>+10.2f} "
                     f"{item.vmax_v:>8.4f}  {'' if item.settled else 'UNSETTLED'}".rstrip())
    for corner, item in largest_vmax(items).items():
        lines.append(f"largest vmax_v at {corner}: {item.vmax_v:.4f} V in {item.bench}")
    return lines


def largest_misses(comparisons: list[Comparison]) -> dict[str, Comparison]:
    """For each figure, the comparison with the largest absolute miss; the first of equal ones."""
    largest: dict[str, Comparison] = {}
    for comparison in comparisons:
        held = largest.get(comparison.figure)
        if held is None or abs(comparison.miss) > abs(held.miss):
            largest[comparison.figure] = comparison
    return largest


def table_lines(comparisons: list[Comparison]) -> list[str]:
    lines = [f"{'corner':<10} {'N':>2} {'figure':<11} {'unit':<4} {'model':>10} {'ngspice':>10} {'miss %':>9}  "
             f"{'source':<10} mark"]
    for item in comparisons:
        lines.append(f"{item.corner:<10} {item.stages:>2} {item.figure:<11} {item.unit:<4} {item.model:>#10.4g} "
                     f"{item.ngspice:>#10.4g} {item.miss:>+9.2f}  {item.source:<10} {'MISS' if item.over else ''}"
                     .rstrip())
    return lines


def miss_lines(comparisons: list[Comparison]) -> list[str]:
    """Every miss over the limit, then the largest miss of each figure."""
    over = [item for item in comparisons if item.over]
    lines = [f"misses over {MISS_LIMIT:g} %: {len(over) if over else 'none'}"]
    lines += [f"  {item.name}: model {item.model:#.4g} {item.unit}, ngspice {item.ngspice:#.4g} {item.unit}, "
              f"{item.miss:+.2f} %" for item in over]
    for figure, item in largest_misses(comparisons).items():
        lines.append(f"largest {figure} miss: {item.miss:+.2f} % at {item.corner} N={item.stages}")
    return lines


def fit_note(path: Path, capacitance: float) -> str | None:
    """A note where the start-up fit was made at another stage capacitance than the sizes file's."""
    fitted_at = json.loads(Path(path).read_text()).get("capacitance_pf")
    picofarads = 1e12 * capacitance
    if isinstance(fitted_at, bool) or not isinstance(fitted_at, (int, float)) \
            or abs(fitted_at - picofarads) > FIT_SPAN * picofarads:
        return f"{path} was fitted at {fitted_at} pF per stage, not at the {picofarads:.4f} pF of the sizes file"
    return None


def prediction_lines(figures: dict[tuple[str, int], PumpFigures]) -> list[str]:
    """The model's figures of the pump as built, one line per corner and stage count."""
    lines = [f"{'corner':<10} {'N':>2} {'vout V':>8} {'eff %':>7} {'ripple mV':>10} {'rise us':>8} {'idle nA':>8} "
             f"{'bypass Ohm':>11} {'logic uA':>9}"]
    for (corner, stages), item in figures.items():
        rise = f"{item.rise_time * 1e6:.1f}" if stages == RISE_STAGES else ""
        lines.append(f"{corner:<10} {stages:>2} {item.vout:>8.4f} {item.efficiency:>7.2f} {item.ripple * 1e3:>10.3f} "
                     f"{rise:>8} {item.idle_amps * 1e9:>8.4f} {item.bypass_ohms:>11.0f} {item.logic_amps * 1e6:>9.4f}")
    return lines


def load_figures(arguments: argparse.Namespace, command: str
                 ) -> tuple[dict[tuple[str, int], PumpFigures], tuple[SignoffCorner, ...]]:
    """Predict every corner and stage count of the sizes file, and report the inputs and their notes."""
    sizes = read_pump_sizes(arguments.sizes)
    folder = Path(arguments.sizes).parent
    devices = read_devices(arguments.devices or folder / "devices.json")
    fit_path = arguments.fit or folder / "rise_fit.json"
    fits = read_rise_fit(fit_path)
    limits = arguments.limits or limits_path(sizes.kit)
    corners = read_spec(limits).corners
    figures = predict_corners(sizes, devices, fits, corners)

    report(f"{command}: {sizes.path} ({sizes.source}), devices {devices.path}, fit {fit_path}, corners of {limits}")
    notes = list(read_built_parts(sizes).notes)
    note = fit_note(fit_path, design_from_sizes(sizes, None).capacitance)
    for line in notes + ([note] if note else []):
        report(f"{command}: note: {line}")
    return figures, corners


def predict_pump_command(arguments: argparse.Namespace) -> int:
    figures, _ = load_figures(arguments, "predict-pump")
    report("")
    report("efficiency counts every current from VDD; idle is at 27 C")
    for line in prediction_lines(figures):
        report(line)
    return 0


def compare_pump_command(arguments: argparse.Namespace) -> int:
    figures, corners = load_figures(arguments, "compare-pump")
    if arguments.runs:
        benches = chosen_benches(arguments.stages)
        runs = read_runs(arguments.runs, corners, benches)
        checks = tuple(checked for checked in CHECKED if checked.bench in benches)
        comparisons = compare_figures(figures, corners, checks, runs_measure(runs))
        report(f"compare-pump: ngspice figures from the run logs of {', '.join(benches)} under "
               f"{', '.join(str(folder) for folder in arguments.runs)}")
    else:
        values = read_values(arguments.values)
        checks = tuple(checked for checked in CHECKED if checked.row is not None)
        comparisons = compare_figures(figures, corners, checks, values_measure(values, arguments.values))
        report(f"compare-pump: ngspice values from {arguments.values}, which has no row for vout at N=3 and N=2 "
               f"(--runs compares them)")

    report("")
    report("miss = (ngspice - model) / model; efficiency counts every current from VDD; idle is at 27 C")
    for line in table_lines(comparisons):
        report(line)
    if arguments.runs:
        report("")
        report(f"settled benches: UNSETTLED where the last drift is over {1e6 * DRIFT_LIMIT:g} uV per cycle; "
               f"vmax is the largest voltage across any two MOS terminals")
        for line in settling_lines(settling(runs, corners)):
            report(line)
    report("")
    for line in miss_lines(comparisons):
        report(line)
    return 0


def _inputs(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("sizes", type=Path, help="pump sizes JSON (design/KIT/charge_pump.json)")
    parser.add_argument("--devices", type=Path, help="device data (default: devices.json beside the sizes)")
    parser.add_argument("--fit", type=Path, help="start-up fit (default: rise_fit.json beside the sizes)")
    parser.add_argument("--limits", type=Path, help="limits file with the corners (default: the kit's pump limits)")


def register(commands: argparse._SubParsersAction) -> None:
    compare = commands.add_parser("compare-pump", help="compare the whole pump's model with its sign-off figures")
    _inputs(compare)
    source = compare.add_mutually_exclusive_group(required=True)
    source.add_argument("--runs", type=Path, nargs="+", metavar="FOLDER",
                        help="signoff's spec folders with BENCH/CORNER/run.log of n4, n3, n2, n1, startup and idle "
                             "(build/signoff/NAME/spec after signoff run, or every build/signoff/NAME.sim.BENCH/spec "
                             "after signoff sim); gives every figure, vout at N=3 and N=2 and vmax_v included")
    compare.add_argument("--stages", help="settled stage counts whose benches --runs reads, with commas between "
                                          "them (default 4,3,2,1; CI runs n4 and n1 alone)")
    source.add_argument("--values", type=Path,
                        help="values table that signoff wrote (spec/values.csv); holds the specification's rows "
                             "only, so vout at N=3 and N=2 is not compared")
    compare.set_defaults(handler=compare_pump_command)

    predict = commands.add_parser("predict-pump", help="print the model's figures of the whole pump as built")
    _inputs(predict)
    predict.set_defaults(handler=predict_pump_command)
