"""Pump size search."""

import argparse
import hashlib
import json
import math
import os
import time
from collections.abc import Callable
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import Any

from taylift.devices import CornerData, KitData, read_devices
from taylift.errors import TayliftError
from taylift.jsonfile import read_object
from taylift.kits import Kit, device_model, find_kit
from taylift.pump_model import Operating, Prediction, RiseFit, design_from_sizes, predict, read_rise_fit
from taylift.report import report
from taylift.sizes import Capacitor, Clock, Driver, PumpSizes, Transistor, read_pump_sizes
from taylift.spec import SpecRow, Specification, limits_path, read_spec

SEED = 1
TRIALS = 400

# Bench conditions that the rows describe in words
STAGES = 4
FREQUENCY = 1e6
LOAD_AMPS = 1e-6
LOAD_FARADS = 100e-12
STARTUP_CORNER = "ss_cold"

# Search space. The objective leaves out the spacing between MIM units, which outweighs the edge capacitance
# that small units gain, so the unit side starts at 20 um.
MIM_UNIT_FLOOR_UM = 20.0
MIM_UNIT_STEP_UM = 0.05
MIM_COUNT_LIMIT = 8
SWITCH_WIDTH_UM = (0.5, 2.0)
SWITCH_LENGTH_LIMIT_UM = 0.5
DRIVER_WIDTH_UM = (0.5, 4.0)
DRIVER_PMOS_LENGTH_UM = 0.25
TAPER = (2.0, 8.0)
GAP_NS = (1.0, 3.0)
GAP_STEP_NS = 0.05

# Margins where the comparison has measured no miss, in % of the predicted figure
MISS_FLOORS_PERCENT = {"vout": 10.0, "efficiency": 10.0, "ripple": 25.0, "rise_time": 25.0}

# Least margins beside a measured miss, in % of the predicted figure. The misses are measured at the sizes of the
# previous search and move by a few percent with the sizes that the next one picks, so a margin of the bare miss
# would not hold at the new sizes.
MEASURED_FLOORS_PERCENT = {"vout": 1.0, "efficiency": 10.0, "ripple": 15.0, "rise_time": 7.5}

# The idle budget is 5 nA per pump against the 10 nA rows, and the model has no mismatch for the gap
IDLE_MARGIN_NA = 5.0
GAP_MISMATCH_MARGIN_NS = 0.5

# Files whose change calls for a new search
MODEL_SOURCES = ("pump_model.py", "devices.py", "sizes.py", "kits.py", "spec.py", "search.py")


@dataclass(frozen=True)
class KitRanges:
    """Devices and drawing limits of the search on one kit, widths and lengths in um."""

    nmos: str
    pmos: str
    mim: str
    min_width_um: float
    min_length_um: float
    driver_pmos_ratio: float


RANGES = {
    "sky130": KitRanges("nfet_01v8", "pfet_01v8", "cap_mim_m3_1", 0.42, 0.15, 3.0),
    "ihp-sg13g2": KitRanges("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", 0.15, 0.13, 1.0),
}


@dataclass(frozen=True)
class Candidate:
    """The search variables of one trial, in um and ns."""

    mim_unit_um: float
    mim_count: int
    nmos_w_um: float
    nmos_l_um: float
    pmos_w_um: float
    pmos_l_um: float
    driver_w_um: float
    taper: float
    gap_ns: float

    @property
    def area_um2(self) -> float:
        """Pumping MIM area of the pump: stages, two plates each, count units of unit squared."""
        return STAGES * 2 * self.mim_count * self.mim_unit_um**2


@dataclass(frozen=True)
class Figure:
    """How the model gives the figure of a row."""

    unit: str
    active: int | None
    read: Callable[[Prediction], float] | None
    miss: str | None = None
    at: dict[str, tuple[float | str, ...]] = field(default_factory=dict)
    samples: bool = False


GAP_FIGURE = "phases.gap_ns"
FIGURES = {
    "n4.vout": Figure("V", 4, lambda prediction: prediction.vout, "vout"),
    "n1.vout": Figure("V", 1, lambda prediction: prediction.vout, "vout"),
    "n4.efficiency": Figure("%", 4, lambda prediction: prediction.efficiency, "efficiency"),
    "startup.rise_us": Figure("us", 4, lambda prediction: 1e6 * prediction.rise_time, "rise_time"),
    "n4.ripple_mv": Figure("mV", 4, lambda prediction: 1e3 * prediction.ripple, "ripple"),
    "n1.ripple_mv": Figure("mV", 1, lambda prediction: 1e3 * prediction.ripple, "ripple"),
    "idle.ivdd_n4_na": Figure("nA", 4, lambda prediction: 1e9 * prediction.idle_amps, at={"temp": (27.0,)}),
    "idle.ivdd_n1_na": Figure("nA", 1, lambda prediction: 1e9 * prediction.idle_amps, at={"temp": (27.0,)}),
    GAP_FIGURE: Figure("ns", None, None, samples=True),
}
AREA_FIGURE = "charge_pump.area_um2"


@dataclass(frozen=True)
class Margin:
    """Margin of a row: percent of the predicted figure, or absolute in the row's unit."""

    value: float
    percent: bool
    source: str

    def amount(self, figure: float) -> float:
        return self.value / 100 * abs(figure) if self.percent else self.value

    def text(self, unit: str) -> str:
        return f"{self.value:g} %" if self.percent else f"{self.value:g} {unit}"


@dataclass(frozen=True)
class Check:
    """One bound of one row at its worst corner."""

    row: SpecRow
    side: str
    limit: float
    worst: float
    corner: str
    margin: float
    slack: float
    relative: float

    @property
    def holds(self) -> bool:
        return self.slack >= 0


@dataclass(frozen=True)
class Setup:
    """Everything a trial needs besides its variables."""

    spec: Specification
    kit: Kit
    ranges: KitRanges
    devices: KitData
    corners: tuple[CornerData, ...]
    fits: dict[str, RiseFit]
    margins: dict[str, Margin]
    operating: dict[str, Operating]


def worst_corner(values: dict[str, float], side: str) -> tuple[str, float]:
    """The corner with the least value for a min bound, the greatest for a max bound; the first one on a tie."""
    if not values:
        raise TayliftError("no corner to pick the worst from")
    pick = min if side == "min" else max
    corner = pick(values, key=lambda name: values[name])
    return corner, values[corner]


def check_bound(row: SpecRow, side: str, limit: float, values: dict[str, float], margin: Margin) -> Check:
    """A bound held at its worst corner, with the margin taken off the slack."""
    corner, worst = worst_corner(values, side)
    amount = margin.amount(worst)
    slack = (worst - limit if side == "min" else limit - worst) - amount

    # Scale a zero limit by the figure itself, so that a figure that is never negative never binds on it
    scale = abs(limit) or abs(worst) or 1.0
    return Check(row, side, limit, worst, corner, amount, slack, slack / scale)


def read_margins(path: Path, spec: Specification) -> tuple[dict[str, Margin], bool]:
    """The margin of each row, from the comparison's measured misses where they exist, and whether they did."""
    measured = _read_misses(path) if path.is_file() else None
    margins = {}
    for row in spec.rows:
        figure = FIGURES.get(row.figure)
        if figure is None:
            continue
        if figure.unit == "nA":
            margins[row.name] = Margin(IDLE_MARGIN_NA, False, "idle budget")
        elif figure.samples:
            margins[row.name] = Margin(GAP_MISMATCH_MARGIN_NS, False, "stated mismatch margin")
        elif measured is not None:
            if figure.miss not in measured:
                raise TayliftError(f"{path}: no miss for figure {figure.miss} (row {row.name})")
            floor = MEASURED_FLOORS_PERCENT[figure.miss]
            if measured[figure.miss] >= floor:
                margins[row.name] = Margin(measured[figure.miss], True, "measured")
            else:
                margins[row.name] = Margin(floor, True, f"floor over the measured {measured[figure.miss]:.3g} %")
        else:
            margins[row.name] = Margin(MISS_FLOORS_PERCENT[figure.miss], True, "floor, not measured")
    return margins, measured is not None


def _read_misses(path: Path) -> dict[str, float]:
    """Largest absolute miss in % of the prediction per figure, as the comparison records it."""
    figures = read_object(path).get("figures")
    if not isinstance(figures, dict) or not figures:
        raise TayliftError(f"{path}: missing key figures")
    misses = {}
    for name, entry in figures.items():
        value = entry.get("largest_miss_pct") if isinstance(entry, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise TayliftError(f"{path}: key figures.{name}.largest_miss_pct must be a number of 0 or more")
        misses[name] = float(value)
    return misses


def inverter_count(width_um: float, taper: float, min_width_um: float) -> int:
    """Inverters from the smallest one at or above the kit's least width up to the last one."""
    steps = math.floor(math.log(width_um / min_width_um) / math.log(taper) + 1e-9)
    return 1 + max(steps, 0)


def pump_sizes(candidate: Candidate, kit: Kit, ranges: KitRanges, path: Path, source: str,
               edge_ns: float = 1.0) -> PumpSizes:
    def transistor(device: str, width: float, length: float) -> Transistor:
        return Transistor(device, device_model(kit, device), width, length, 1)

    driver_pmos = round(ranges.driver_pmos_ratio * candidate.driver_w_um, 4)
    return PumpSizes(
        path=path,
        cell="charge_pump",
        kit=kit,
        source=source,
        stages=STAGES,
        nmos=transistor(ranges.nmos, candidate.nmos_w_um, candidate.nmos_l_um),
        pmos=transistor(ranges.pmos, candidate.pmos_w_um, candidate.pmos_l_um),
        mim=Capacitor(ranges.mim, device_model(kit, ranges.mim), candidate.mim_unit_um, candidate.mim_count),
        driver=Driver(
            nmos=transistor(ranges.nmos, candidate.driver_w_um, ranges.min_length_um),
            pmos=transistor(ranges.pmos, driver_pmos, DRIVER_PMOS_LENGTH_UM),
            taper=candidate.taper,
            inverters=inverter_count(candidate.driver_w_um, candidate.taper, ranges.min_width_um),
        ),
        clock=Clock(FREQUENCY, candidate.gap_ns, edge_ns),
    )


def load_setup(spec: Specification, devices: KitData, fits: dict[str, RiseFit], margins: dict[str, Margin]) -> Setup:
    kit = spec.kit
    if devices.kit != kit.name:
        raise TayliftError(f"{devices.path} is for kit {devices.kit}, not {kit.name}")
    if kit.name not in RANGES:
        raise TayliftError(f"the search has no ranges for kit {kit.name}")
    ranges = RANGES[kit.name]
    corners = tuple(devices.corner(corner.name) for corner in spec.corners)

    # Refuse a row that the model cannot give, unless it is a stretch row
    for row in spec.rows:
        if row.stretch and (row.figure == AREA_FIGURE or row.figure not in FIGURES):
            continue
        figure = FIGURES.get(row.figure)
        if figure is None:
            raise TayliftError(f"{spec.path}: the model cannot predict row {row.name} (figure {row.figure})")
        if row.unit != figure.unit:
            raise TayliftError(f"{spec.path}: row {row.name} is in {row.unit}, the model gives {row.figure} in "
                               f"{figure.unit}")
        if row.at != figure.at:
            raise TayliftError(f"{spec.path}: row {row.name} asks for at = {row.at}, the model gives {row.figure} "
                               f"at {figure.at or 'the corner alone'}")
        if row.samples and not figure.samples:
            raise TayliftError(f"{spec.path}: row {row.name} asks for {row.samples} mismatch samples, and the model "
                               f"has no mismatch for {row.figure}")

    # Check that the device data covers every length the search may choose
    for corner in corners:
        for name, data in (("nmos", corner.nmos), ("pmos", corner.pmos)):
            low, high = data.lengths_um[0], data.lengths_um[-1]
            needed = (ranges.min_length_um, max(SWITCH_LENGTH_LIMIT_UM, DRIVER_PMOS_LENGTH_UM))
            if low > needed[0] * (1 + 1e-9) or high < needed[1] * (1 - 1e-9):
                raise TayliftError(f"{devices.path}: corner {corner.name} {name} covers L {low:g} to {high:g} um, "
                                   f"the search needs {needed[0]:g} to {needed[1]:g} um")
    operating = {corner.name: Operating(vdd=corner.vdd, frequency=FREQUENCY, load_amps=LOAD_AMPS,
                                        load_farads=LOAD_FARADS) for corner in spec.corners}
    return Setup(spec, kit, ranges, devices, corners, fits, margins, operating)


def evaluate(setup: Setup, sizes: PumpSizes) -> tuple[list[Check], dict[str, dict[int, Prediction]]]:
    """Every bound of every row at its worst corner, and the predictions it came from."""
    predictions: dict[str, dict[int, Prediction]] = {}
    for corner in setup.corners:
        design = design_from_sizes(sizes, corner)
        fit = setup.fits.get(corner.name, RiseFit())
        operating = setup.operating[corner.name]
        predictions[corner.name] = {active: predict(design, operating, corner, fit, active) for active in (STAGES, 1)}

    checks = []
    for row in setup.spec.rows:
        if row.figure not in FIGURES and row.figure != AREA_FIGURE:
            continue
        if row.figure == AREA_FIGURE:
            values = {corner.name: mim_area(sizes) for corner in setup.corners}
            margin = Margin(0.0, False, "none, stretch row")
        else:
            figure = FIGURES[row.figure]
            if figure.read is None:
                values = {corner.name: sizes.clock.gap_ns for corner in setup.corners}
            else:
                values = {name: figure.read(by_active[figure.active]) for name, by_active in predictions.items()}
            margin = setup.margins[row.name]
        for side, limit in row.bounds():
            checks.append(check_bound(row, side, limit, values, margin))
    return checks, predictions


def final_sizes(setup: Setup, candidate: Candidate, path: Path, source: str) -> tuple[PumpSizes, list[Check]]:
    """The candidate's sizes with the plate edge of its driver at the first corner, and its checks."""
    sizes = pump_sizes(candidate, setup.kit, setup.ranges, path, source)
    checks, predictions = evaluate(setup, sizes)

    # Store the driver's edge, since the benches with ideal plate clocks take it from the file
    edge_ns = round(max(predictions[setup.corners[0].name][STAGES].edge_s * 1e9, 0.001), 3)
    return pump_sizes(candidate, setup.kit, setup.ranges, path, source, edge_ns), checks


def mim_area(sizes: PumpSizes) -> float:
    return sizes.stages * 2 * sizes.mim.count * sizes.mim.unit_um**2


def binding(checks: list[Check]) -> Check:
    """The bound with the least relative slack that limits the area, stretch rows and the gap row aside.

    The gap row is left out, because the gap is set afterwards to the least that meets it, so it always binds.
    """
    return min((check for check in checks if not check.row.stretch and check.row.figure != GAP_FIGURE),
               key=lambda check: check.relative)


def check_lines(checks: list[Check]) -> list[str]:
    lines = [f"{'row':<15} {'bound':>14} {'worst':>11} {'corner':<8} {'margin':>11} {'slack':>11}"]
    for check in checks:
        unit = check.row.unit
        note = "  stretch, estimate from the pumping MIM area" if check.row.stretch else ""
        status = "" if check.holds else "  MISS"
        lines.append(f"{check.row.name:<15} {check.side + ' ' + format(check.limit, 'g'):>10} {unit:<3} "
                     f"{check.worst:>11.4g} {check.corner:<8} {check.margin:>11.4g} {check.slack:>11.4g}"
                     f"{status}{note}")
    return lines


def inputs_digest(paths: dict[str, Path], settings: dict[str, Any]) -> str:
    """A hash of every input file, the settings and the model's sources; absent files count as absent."""
    digest = hashlib.sha256()
    entries: dict[str, Any] = {"settings": settings}
    for name, path in sorted(paths.items()):
        entries[name] = hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None
    package = Path(__file__).resolve().parent
    for name in MODEL_SOURCES:
        entries[f"source {name}"] = hashlib.sha256((package / name).read_bytes()).hexdigest()
    digest.update(json.dumps(entries, sort_keys=True).encode())
    return digest.hexdigest()


@dataclass(frozen=True)
class SearchResult:
    """The chosen trial, with the count and time of the model calls behind it."""

    candidate: Candidate
    trial: int
    feasible: bool
    model_calls: int
    model_seconds: float


def run_search(setup: Setup, seed: int, trials: int, progress: Callable[[str], None]) -> SearchResult:
    """The least area among the feasible trials, or the trial that misses the rows least."""
    # Import Optuna here, since it takes about 0.4 s to load and every other command would pay for it
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    ranges, kit = setup.ranges, setup.kit
    if kit.mim_unit_limit_um is None:
        raise TayliftError(f"kit {kit.name} states no MIM unit limit")
    calls, model_seconds = 0, 0.0

    def suggest(trial: Any) -> Candidate:
        def value(name: str, low: float, high: float, step: float) -> float:
            return round(trial.suggest_float(name, low, high, step=step), 4)

        unit_limit = MIM_UNIT_FLOOR_UM + math.floor((kit.mim_unit_limit_um - MIM_UNIT_FLOOR_UM) / MIM_UNIT_STEP_UM
                                                    + 1e-9) * MIM_UNIT_STEP_UM
        return Candidate(
            mim_unit_um=value("mim_unit_um", MIM_UNIT_FLOOR_UM, round(unit_limit, 4), MIM_UNIT_STEP_UM),
            mim_count=trial.suggest_int("mim_count", 1, MIM_COUNT_LIMIT),
            nmos_w_um=value("nmos_w_um", *SWITCH_WIDTH_UM, 0.05),
            nmos_l_um=value("nmos_l_um", ranges.min_length_um, SWITCH_LENGTH_LIMIT_UM, 0.01),
            pmos_w_um=value("pmos_w_um", *SWITCH_WIDTH_UM, 0.05),
            pmos_l_um=value("pmos_l_um", ranges.min_length_um, SWITCH_LENGTH_LIMIT_UM, 0.01),
            driver_w_um=value("driver_w_um", *DRIVER_WIDTH_UM, 0.05),
            taper=value("taper", *TAPER, 0.5),
            gap_ns=value("gap_ns", *GAP_NS, GAP_STEP_NS),
        )

    def objective(trial: Any) -> float:
        nonlocal calls, model_seconds
        candidate = suggest(trial)
        started = time.perf_counter()
        checks, predictions = evaluate(setup, pump_sizes(candidate, kit, ranges, Path("trial"), "trial"))
        model_seconds += time.perf_counter() - started
        calls += sum(len(by_active) for by_active in predictions.values())
        for check in checks:
            if not check.row.stretch:
                trial.set_constraint(f"{check.row.name} {check.side}", -check.relative)
        return candidate.area_um2

    def violation(trial: Any) -> float:
        return sum(max(0.0, value) for value in trial.constraints.values())

    # Report the best feasible area every tenth of the run
    def callback(study: Any, trial: Any) -> None:
        done = trial.number + 1
        if done % max(1, trials // 10) and done != trials:
            return
        feasible = [entry for entry in study.trials if violation(entry) == 0]
        if feasible:
            best = min(feasible, key=lambda entry: (entry.value, entry.number))
            progress(f"trial {done}/{trials}: least feasible area {best.value:.0f} um2 (trial {best.number})")
        else:
            progress(f"trial {done}/{trials}: no feasible trial yet")

    # Optuna 5 takes each trial's constraints from Trial.set_constraint, which replaces constraints_func
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(direction="minimize", sampler=sampler)
    study.optimize(objective, n_trials=trials, callbacks=[callback])

    # Take the least area among the feasible trials, else the least violation
    feasible = [trial for trial in study.trials if violation(trial) == 0]
    if feasible:
        best = min(feasible, key=lambda trial: (trial.value, trial.number))
    else:
        best = min(study.trials, key=lambda trial: (violation(trial), trial.number))
    parameters = best.params
    candidate = Candidate(**{name: round(value, 4) if isinstance(value, float) else value
                             for name, value in parameters.items()})
    if feasible:
        candidate = least_gap(setup, candidate)
    return SearchResult(candidate, best.number, bool(feasible), calls, model_seconds)


def least_gap(setup: Setup, candidate: Candidate) -> Candidate:
    """The candidate with the least gap on the search's grid that still meets every row.

    The area does not depend on the gap, so the search leaves it anywhere in its range, while every ns of gap costs
    efficiency through the reverse charge.
    """
    steps = round((candidate.gap_ns - GAP_NS[0]) / GAP_STEP_NS)
    for step in range(steps + 1):
        trial = replace(candidate, gap_ns=round(GAP_NS[0] + step * GAP_STEP_NS, 4))
        checks, _ = evaluate(setup, pump_sizes(trial, setup.kit, setup.ranges, Path("trial"), "trial"))
        if all(check.holds for check in checks if not check.row.stretch):
            return trial
    return candidate


def startup_runner() -> Callable[..., float]:
    """The comparison's start-up bench; the sizes are never written without it unless --no-startup is given."""
    try:
        from taylift.rise_fit import run_startup
    except ImportError:
        raise TayliftError("the start-up bench is missing (no taylift.rise_fit.run_startup), so the final "
                           "candidate cannot be simulated; give --no-startup to write unverified sizes") from None
    return run_startup


def json_text(value: Any, indent: int = 0) -> str:
    """JSON with each object of plain values on one line."""
    pad = "  " * (indent + 1)
    if isinstance(value, dict) and any(isinstance(item, (dict, list)) for item in value.values()):
        items = [f"{pad}{json.dumps(key)}: {json_text(item, indent + 1)}" for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + "  " * indent + "}"
    if isinstance(value, list) and any(isinstance(item, (dict, list)) for item in value):
        items = [f"{pad}{json_text(item, indent + 1)}" for item in value]
        return "[\n" + ",\n".join(items) + "\n" + "  " * indent + "]"
    return json.dumps(value)


def short(value: float) -> float:
    return float(f"{value:.6g}")


def sizes_object(sizes: PumpSizes) -> dict[str, Any]:
    def transistor(device: Transistor) -> dict[str, Any]:
        return {"device": device.device, "w_um": device.width_um, "l_um": device.length_um,
                "fingers": device.fingers}

    return {
        "cell": sizes.cell,
        "kit": sizes.kit.name,
        "source": sizes.source,
        "stages": sizes.stages,
        "nmos": transistor(sizes.nmos),
        "pmos": transistor(sizes.pmos),
        "mim": {"device": sizes.mim.device, "unit_um": sizes.mim.unit_um, "count": sizes.mim.count},
        "driver": {"nmos": transistor(sizes.driver.nmos), "pmos": transistor(sizes.driver.pmos),
                   "taper": sizes.driver.taper, "inverters": sizes.driver.inverters},
        "clock": {"frequency_hz": sizes.clock.frequency_hz, "gap_ns": sizes.clock.gap_ns,
                  "edge_ns": sizes.clock.edge_ns},
    }


def kept_groups(path: Path, searched: dict[str, Any]) -> dict[str, Any]:
    """The groups of the present sizes file that the search does not choose (logic, bypass, discharge and the like)."""
    if not path.is_file():
        return {}
    present = read_object(path)
    return {key: value for key, value in present.items() if key not in searched and key != "search"}


def search_object(checks: list[Check], margins: dict[str, Margin], area: float, trial: int, settings: dict[str, Any],
                  digest: str, notes: list[str], startup: dict[str, Any] | str) -> dict[str, Any]:
    rows = []
    for check in checks:
        margin = margins.get(check.row.name)
        rows.append({
            "row": check.row.name, "bound": check.side, "limit": check.limit, "unit": check.row.unit,
            "worst": short(check.worst), "corner": check.corner, "margin": short(check.margin),
            "margin_rule": margin.text(check.row.unit) + f", {margin.source}" if margin else "none, stretch row",
            "slack": short(check.slack), "relative_slack": short(check.relative),
            "stretch": check.row.stretch,
        })
    bind = binding(checks)
    return {
        "objective": "pumping MIM area, 4 stages x 2 plates x count x unit^2",
        "area_um2": short(area),
        "trial": trial,
        "settings": settings,
        "inputs_sha256": digest,
        "binding": f"{bind.row.name} {bind.side}",
        "rows": rows,
        "notes": notes,
        "startup": startup,
    }


def stage_object(sizes: PumpSizes, source: str) -> dict[str, Any]:
    whole = sizes_object(sizes)
    return {"cell": "pump_stage", "kit": sizes.kit.name, "source": source,
            "nmos": whole["nmos"], "pmos": whole["pmos"], "mim": whole["mim"]}


def write_text(path: Path, text: str) -> None:
    """Write beside the target and rename, so that a failed run leaves no half file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


@dataclass(frozen=True)
class Inputs:
    kit: Kit
    limits: Path
    devices: Path
    rise_fit: Path
    model_miss: Path
    design: Path

    @property
    def sizes(self) -> Path:
        return self.design / "charge_pump.json"

    @property
    def stage(self) -> Path:
        return self.design / "pump_stage.json"

    def files(self) -> dict[str, Path]:
        return {"limits": self.limits, "devices": self.devices, "rise_fit": self.rise_fit,
                "model_miss": self.model_miss}


def inputs_from(arguments: argparse.Namespace) -> Inputs:
    kit = find_kit(arguments.kit)
    design = arguments.design_dir or Path("design") / kit.design_folder
    return Inputs(
        kit=kit,
        limits=arguments.limits or limits_path(kit),
        devices=arguments.devices or design / "devices.json",
        rise_fit=arguments.rise_fit or design / "rise_fit.json",
        model_miss=arguments.model_miss or design / "model_miss.json",
        design=design,
    )


def prepare(inputs: Inputs, say: Callable[[str], None]) -> tuple[Setup, bool, bool]:
    """The search's setup from the input files; whether the rise term is fitted and the margins measured."""
    spec = read_spec(inputs.limits)
    if spec.kit != inputs.kit:
        raise TayliftError(f"{inputs.limits} is for kit {spec.kit.name}, not {inputs.kit.name}")
    devices = read_devices(inputs.devices)
    fitted = inputs.rise_fit.is_file()
    fits = read_rise_fit(inputs.rise_fit) if fitted else {}
    if fitted:
        missing = [corner.name for corner in spec.corners if corner.name not in fits]
        if missing:
            raise TayliftError(f"{inputs.rise_fit}: no fit for corner {missing[0]}")
    else:
        say(f"no {inputs.rise_fit}: the rise term is unfitted, rise time is the output resistance alone")
    margins, measured = read_margins(inputs.model_miss, spec)
    if not measured:
        say(f"no {inputs.model_miss}: the margins are not measured yet, the search uses the stated floors "
            + ", ".join(f"{name} {value:g} %" for name, value in MISS_FLOORS_PERCENT.items()))
    return load_setup(spec, devices, fits, margins), fitted, measured


def size_command(arguments: argparse.Namespace) -> int:
    inputs = inputs_from(arguments)
    if arguments.trials < 1:
        raise TayliftError(f"--trials must be 1 or more, not {arguments.trials}")

    def say(line: str) -> None:
        report(f"size: {line}")

    # Skip the search when the committed sizes came from the same inputs
    settings = {"seed": arguments.seed, "trials": arguments.trials, "startup": not arguments.no_startup,
                "kit": inputs.kit.name}
    digest = inputs_digest(inputs.files(), settings)
    if arguments.if_changed and inputs.sizes.is_file() and inputs.stage.is_file():
        try:
            recorded = json.loads(inputs.sizes.read_text()).get("search", {}).get("inputs_sha256")
        except (json.JSONDecodeError, AttributeError):
            recorded = None
        if recorded == digest:
            say(f"{inputs.sizes} is up to date with its inputs, no search run")
            return 0
        say(f"{inputs.sizes} was made from other inputs, searching again")

    setup, fitted, measured = prepare(inputs, say)
    say(f"{inputs.kit.name}: {len(setup.spec.rows)} rows of {inputs.limits} at corners "
        + ", ".join(corner.name for corner in setup.spec.corners) + f", devices {inputs.devices}")
    for row in setup.spec.rows:
        if row.figure not in FIGURES and row.figure != AREA_FIGURE:
            say(f"stretch row {row.name} ({row.figure}) is not predicted by the model")
    say(f"TPE search, seed {arguments.seed}, {arguments.trials} trials")
    started = time.monotonic()
    result = run_search(setup, arguments.seed, arguments.trials, say)
    candidate, trial = result.candidate, result.trial
    say(f"search took {time.monotonic() - started:.1f} s, {result.model_calls} model evaluations")

    # Build the candidate's sizes and check every row once more
    source = f"taylift size {inputs.kit.design_folder}, seed {arguments.seed}, {arguments.trials} trials"
    for option in ("limits", "devices", "rise_fit", "model_miss", "design_dir"):
        value = getattr(arguments, option)
        if value is not None:
            source += f", --{option.replace('_', '-')} {value}"
    sizes, checks = final_sizes(setup, candidate, inputs.sizes, source)
    for line in check_lines(checks):
        say(line)
    if not result.feasible:
        misses = [f"{check.row.name} {check.side} {check.limit:g} {check.row.unit} (worst {check.worst:.4g} at "
                  f"{check.corner}, margin {check.margin:.4g})" for check in checks
                  if not check.holds and not check.row.stretch]
        raise TayliftError(f"no trial of {arguments.trials} meets every row; best trial {trial} misses "
                           + "; ".join(misses))
    bind = binding(checks)
    say(f"trial {trial}: pumping MIM area {candidate.area_um2:.0f} um2, binding row {bind.row.name} "
        f"{bind.side} (relative slack {bind.relative:.3g})")

    notes = [f"plate edge {sizes.clock.edge_ns:g} ns is the driver's at {setup.corners[0].name}"]
    notes.append("rise term fitted" if fitted else "rise term unfitted: no rise_fit.json")
    notes.append("margins measured" if measured else "margins not measured: stated floors")
    notes.append("area row: estimate from the pumping MIM area alone")

    # Simulate start-up at ss_cold on the final candidate before anything is written
    startup: dict[str, Any] | str = "not run (--no-startup)"
    if arguments.no_startup:
        say("start-up bench not run (--no-startup): the rise time is the model's alone")
    else:
        startup = run_startup_check(setup, sizes, inputs.design, arguments.run_dir, say)

    data = sizes_object(sizes)
    data.update(kept_groups(inputs.sizes, data))
    data["search"] = search_object(checks, setup.margins, candidate.area_um2, trial, settings, digest, notes, startup)
    write_text(inputs.sizes, json_text(data) + "\n")
    read_pump_sizes(inputs.sizes)
    stage_source = f"{inputs.sizes.as_posix()}, written by {source.split(',')[0]}"
    write_text(inputs.stage, json_text(stage_object(sizes, stage_source)) + "\n")
    say(f"wrote {inputs.sizes} and {inputs.stage}")
    return 0


def run_startup_check(setup: Setup, sizes: PumpSizes, design: Path, run_root: Path, say: Callable[[str], None]
                      ) -> dict[str, Any]:
    """t90 of the candidate at ss_cold from the start-up bench against the model's, with the same plate clocks."""
    runner = startup_runner()
    rows = [row for row in setup.spec.rows if row.figure == "startup.rise_us"]
    if not rows or rows[0].maximum is None:
        raise TayliftError(f"{setup.spec.path} has no rise time row with a max")
    limit = rows[0].maximum
    if Path(design).name != setup.kit.design_folder:
        raise TayliftError(f"the start-up bench reads its inputs from DESIGN/{setup.kit.design_folder}, "
                           f"not from {design}")

    # Predict with ideal plate clocks at the file's gap and edge, as the bench drives the plates
    corner = setup.devices.corner(setup.spec.corner(STARTUP_CORNER).name)
    design_model = design_from_sizes(sizes, corner, ideal_clocks=True)
    prediction = predict(design_model, setup.operating[STARTUP_CORNER], corner,
                         setup.fits.get(STARTUP_CORNER, RiseFit()), STAGES)
    predicted = 1e6 * prediction.rise_time

    # Hand the bench the candidate as a sizes file of its own
    folder = Path(run_root) / f"size_{setup.kit.design_folder}"
    folder.mkdir(parents=True, exist_ok=True)
    candidate_path = folder / "charge_pump.json"
    write_text(candidate_path, json_text(sizes_object(sizes)) + "\n")
    say(f"start-up bench at {STARTUP_CORNER} on {candidate_path}")
    simulated = 1e6 * runner(candidate_path, STARTUP_CORNER, Path(run_root), say, design_root=Path(design).parent)
    say(f"t90 at {STARTUP_CORNER}: simulated {simulated:.2f} us, predicted {predicted:.2f} us, "
        f"miss {100 * (simulated - predicted) / predicted:+.1f} % of the prediction")
    if simulated > limit:
        raise TayliftError(f"simulated t90 {simulated:.2f} us at {STARTUP_CORNER} is over the {limit:g} us limit; "
                           f"sizes not written")
    return {"corner": STARTUP_CORNER, "simulated_us": round(simulated, 3), "predicted_us": round(predicted, 3)}


def add_input_options(command: argparse.ArgumentParser) -> None:
    command.add_argument("kit", help="kit (sky130 or sg13g2)")
    command.add_argument("--limits", type=Path, help="limits file (default signoff/pump_KIT.limits.toml)")
    command.add_argument("--design-dir", type=Path, help="folder of the sizes and inputs (default design/KIT)")
    command.add_argument("--devices", type=Path, help="device data (default DESIGN_DIR/devices.json)")
    command.add_argument("--rise-fit", type=Path, help="start-up fit (default DESIGN_DIR/rise_fit.json)")
    command.add_argument("--model-miss", type=Path, help="measured misses (default DESIGN_DIR/model_miss.json)")
    command.add_argument("--seed", type=int, default=SEED, help=f"sampler seed (default {SEED})")
    command.add_argument("--trials", type=int, default=TRIALS, help=f"trial count (default {TRIALS})")
    command.add_argument("--run-dir", type=Path, default=Path("build/runs"), help="root of the run folders")


def register(commands: argparse._SubParsersAction) -> None:
    size = commands.add_parser("size", help="search the pump sizes against the limits file")
    add_input_options(size)
    size.add_argument("--if-changed", action="store_true", help="search only when an input changed")
    size.add_argument("--no-startup", action="store_true", help="write the sizes without the start-up bench")
    size.set_defaults(handler=size_command)
