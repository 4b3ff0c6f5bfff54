"""SKY130 pump characterisation."""

import argparse
import hashlib
import json
import math
import re
import shutil
import subprocess
import textwrap
import threading
import time
import tomllib
from collections.abc import Callable
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path
from typing import Any

from taylift.bench_decks import mode_runs
from taylift.devices import CornerData, read_devices
from taylift.errors import TayliftError
from taylift.jsonfile import read_object
from taylift.kits import SignoffCorner
from taylift.ngspice import ERROR
from taylift.pool import JobPool
from taylift.pump_model import Operating, RiseFit, design_from_sizes, predict, read_rise_fit
from taylift.pump_prediction import BuiltParts, PumpFigures, bypass_ohms, logic_figures, read_built_parts
from taylift.report import report
from taylift.run_log import read_log_figures
from taylift.sizes import PumpSizes, read_pump_sizes
from taylift.spec import Specification, read_spec

CONFIG = Path("characterise/pump_sky130.toml")
SIGNOFF_CONFIG = Path("signoff/pump_sky130.toml")
LIMITS = Path("signoff/pump_sky130.limits.toml")
SIZES = Path("design/sky130/charge_pump.json")
RUN_ROOT = Path("build/characterise/runs")
WORK_ROOT = Path("build/characterise/signoff")
TABLE = Path("doc/charge_pump_characterisation.rst")
RECORD = "run.json"
KEPT = ("run.log", "post.log", "run.sp", "cells.spice")
NETLIST = "cells.spice"

# Benches of the sign-off configuration that run the whole pump, longest first
PUMP_BENCHES = ("startup", "n4", "n3", "n2", "n1", "mode", "phases", "idle", "held")

# Groups of the plan: the two corners that sign-off leaves out, the crossings and the load sweep
EXTRA_CORNERS = ("ss_hot", "ff_cold")
CROSSINGS = ("ss_cold_1v08", "ff_hot_1v08", "ss_cold_highcap", "ff_hot_lowcap")
CROSSING_BENCHES = ("n1", "idle")
LOAD_CORNER = "tt"
LOADS = (("100n", 0.1e-6), ("300n", 0.3e-6), ("1u", 1e-6), ("3u", 3e-6), ("10u", 10e-6))
LOAD_BENCHES = ("n4", "n1")
GROUPS = {"corners": "Corners outside sign-off", "crossings": "Crossings", "load": "Load sweep at tt",
          "settled": "Mode changes to a settled output at tt", "stages": "Three and two stages at the sign-off corners",
          "tolerance": "Tolerance study", "reference": "Efficiency reading against a tight tolerance",
          "stale": "A stale stored state"}

# Tolerance study: every sign-off pump bench at the sign-off corners at reltol 1e-3 and 1e-4, as benches
# BENCH_tol_1m and BENCH_tol_100u, the n4 bench at 1e-6 at tt as the efficiency reading's reference, and n4 at
# ss_cold from the state stored for tt beside the sign-off n4
TOLERANCE_BENCHES = ("startup", "mode", "n4", "n1", "phases", "idle")
TOLERANCES = (("1m", 1e-3), ("100u", 1e-4))
REFERENCE_TOLERANCE = "1u"
STALE_BENCH = "n4_stale"
STALE_CORNER = "ss_cold"

# The settled benches that CI leaves out for time, run here at the sign-off corners too
UNSIGNED_BENCHES = ("n3", "n2")
SIGNOFF_CORNERS = ("tt", "ss_cold", "ff_hot")

# The mode bench with a window long enough for the output to settle after each change, at tt, with the runs whose
# changes end at different counts. Its deck is written by taylift benches --only mode --mode-window --mode-runs with
# this window and these runs into the folder that the configuration names.
SETTLED_BENCH = "mode_settled"
SETTLED_WINDOW = 300e-6
SETTLED_RUNS = ("down1_early", "down3_early")

# The leakage rows run at 27 C; the idle bench also runs at each extra corner's own temperature
IDLE_TEMP_C = 27.0

# Figures that the table shows for each bench, with their units as the decks print them. The overstress check that
# runs after each deck prints vmax_v and vmax_mim_v into post.log.
STRESS = (("vmax_v", "V"), ("vmax_mim_v", "V"))
SETTLED = (("vout", "V"), ("ripple_mv", "mV"), ("drift_uv", "uV"), ("cycles", ""), *STRESS)
MODE_OUTPUTS = tuple((f"{run.name}_c{index}_vout", "V") for run in mode_runs() for index, _ in
                     enumerate(run.changes, start=1))
FIGURES = {
    "n4": SETTLED[:1] + (("efficiency", "%"), ("efficiency_integral", "%")) + SETTLED[1:],
    "n3": SETTLED,
    "n2": SETTLED,
    "n1": SETTLED,
    "startup": (("rise_us", "us"), *STRESS),
    "idle": (("ivdd_n4_na", "nA"), ("ivdd_n1_na", "nA")),
    "mode": (("errors", ""), ("discharge_us", "us"), ("discharge_200p_us", "us"), *MODE_OUTPUTS, *STRESS),
    "phases": (("gap_ns", "ns"), ("gap_ab_ns", "ns"), ("gap_ba_ns", "ns"), *STRESS),
    "held": (("stuck", ""), ("tap_unloaded_mv", "mV"), ("tap_loaded_mv", "mV"), ("ivdd_unloaded_ua", "uA"), *STRESS),
    SETTLED_BENCH: (("errors", ""), *((f"{run.name}_c{index}_{figure}", unit)
                                     for run in mode_runs(SETTLED_WINDOW) if run.name in SETTLED_RUNS
                                     for index, _ in enumerate(run.changes, start=1)
                                     for figure, unit in (("vout", "V"), ("drift_uv", "uV"))), *STRESS),
}

# Figures of the load table past output and efficiency
LOAD_EXTRAS = (("ripple_mv", "mV"), ("drift_uv", "uV"), ("vmax_v", "V"), ("vmax_mim_v", "V"))

# Largest difference between reltol 1e-3 and 1e-4 at which a bench may run at 1e-3, in the unit of the figure or as
# a share of the 1e-4 value. A figure without an entry is shown without a judgement.
ABSOLUTE, RELATIVE = "absolute", "relative"
TOLERANCE_LIMITS = {"vout": (ABSOLUTE, 1e-3), "ripple_mv": (RELATIVE, 0.02), "rise_us": (RELATIVE, 0.02),
                    "efficiency": (ABSOLUTE, 0.5), "vmax_v": (ABSOLUTE, 0.01), "gap_ns": (ABSOLUTE, 0.02),
                    "gap_ab_ns": (ABSOLUTE, 0.02), "gap_ba_ns": (ABSOLUTE, 0.02), "errors": (ABSOLUTE, 0.0),
                    "discharge_us": (RELATIVE, 0.02), "discharge_200p_us": (RELATIVE, 0.02),
                    **{name: (ABSOLUTE, 1e-3) for name, _ in MODE_OUTPUTS}}

# Page width and decimals of each unit
PAGE_WIDTH = 78
DIGITS = {"V": 4, "mV": 3, "uV": 1, "": 0, "%": 2, "us": 1, "ns": 3, "uA": 2}

# signoff's summary of a run that printed figures, or that printed none without failing
SUMMARY_VALUES = re.compile(r"[A-Za-z_]\w*=[^,]*(, [A-Za-z_]\w*=[^,]*)*( and \d+ more)?")
NOTHING_PRINTED = "no line 'name = number' was printed"


# Plan
@dataclass(frozen=True)
class Case:
    """One signoff sim run: a bench at a corner, with a temperature given by --at where temp is set."""

    group: str
    bench: str
    corner: str
    temp: float | None = None
    load_amps: float | None = None

    @property
    def name(self) -> str:
        return self.corner if self.temp is None else f"{self.corner}_temp_{self.temp:g}"

    @property
    def folder(self) -> str:
        return f"{self.bench}/{self.name}"

    @property
    def base_bench(self) -> str:
        return re.split(r"_load_|_tol_|_stale$", self.bench, maxsplit=1)[0]


def read_toml(path: Path) -> dict[str, Any]:
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise TayliftError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TayliftError(f"{path}: not TOML ({error})") from None


def config_benches(path: Path) -> list[str]:
    """Bench names of a signoff configuration, in file order."""
    benches = read_toml(path).get("bench", [])
    if not isinstance(benches, list) or not all(isinstance(bench, dict) and isinstance(bench.get("name"), str)
                                                for bench in benches):
        raise TayliftError(f"{path}: every [[bench]] needs a name")
    return [bench["name"] for bench in benches]


def load_bench(stages: str, load: str) -> str:
    return f"{stages}_load_{load}"


def tolerance_bench(bench: str, tolerance: str) -> str:
    return f"{bench}_tol_{tolerance}"


def planned_cases(benches: list[str], corners: dict[str, SignoffCorner]) -> list[Case]:
    """Every case of the plan, longest bench first within each group."""
    pump = [bench for bench in PUMP_BENCHES if bench in benches]
    cases = []

    # Add the two corners that sign-off leaves out, idle at 27 C and at the corner's own temperature
    for bench in pump:
        for corner in EXTRA_CORNERS:
            if bench == "idle":
                cases.append(Case("corners", bench, corner, IDLE_TEMP_C))
                cases.append(Case("corners", bench, corner, corners[corner].temp))
            else:
                cases.append(Case("corners", bench, corner))

    # Add the crossings on the shortest benches, and the load sweep
    for bench in CROSSING_BENCHES:
        for corner in CROSSINGS:
            cases.append(Case("crossings", bench, corner, IDLE_TEMP_C if bench == "idle" else None))
    for stages in LOAD_BENCHES:
        for load, amps in LOADS:
            cases.append(Case("load", load_bench(stages, load), LOAD_CORNER, load_amps=amps))

    # Add the mode changes run until the output settles, and N=3 and N=2 at the sign-off corners, which CI leaves out
    cases.append(Case("settled", SETTLED_BENCH, LOAD_CORNER))
    for bench in UNSIGNED_BENCHES:
        if bench in pump:
            cases += [Case("stages", bench, corner) for corner in SIGNOFF_CORNERS]

    # Add the tolerance study, its reference and the stale state
    for bench in TOLERANCE_BENCHES:
        for corner in SIGNOFF_CORNERS:
            for tolerance, _ in TOLERANCES:
                temp = IDLE_TEMP_C if bench == "idle" else None
                cases.append(Case("tolerance", tolerance_bench(bench, tolerance), corner, temp))
    cases.append(Case("reference", tolerance_bench("n4", REFERENCE_TOLERANCE), LOAD_CORNER))
    cases += [Case("stale", STALE_BENCH, STALE_CORNER), Case("stale", "n4", STALE_CORNER)]
    return cases


def plan(config: Path, signoff_config: Path, limits: Path) -> list[Case]:
    """The plan, with every corner and bench it names checked against the configurations."""
    spec = read_spec(limits)
    corners = {corner.name: corner for corner in read_spec_corners(config, spec)}
    missing = [name for name in (*EXTRA_CORNERS, *CROSSINGS, LOAD_CORNER) if name not in corners]
    if missing:
        raise TayliftError(f"{config}: no corner {missing[0]} (has {', '.join(corners)})")
    cases = planned_cases(config_benches(signoff_config) + config_benches(config), corners)
    known = set(config_benches(config)) | set(config_benches(signoff_config))
    absent = [case.bench for case in cases if case.bench not in known]
    if absent:
        raise TayliftError(f"{config}: no bench {absent[0]}")
    return cases


def read_spec_corners(config: Path, spec: Specification) -> list[SignoffCorner]:
    """The limits file's corners and those that the characterisation configuration adds."""
    added = []
    for table in read_toml(config).get("corner", []):
        try:
            added.append(SignoffCorner(name=table["name"], process=table["process"], vdd=float(table["vdd"]),
                                       temp=float(table["temp"]), res=table.get("res"), cap=table.get("cap")))
        except (KeyError, TypeError, ValueError) as error:
            raise TayliftError(f"{config}: corner {table.get('name', '?')} is incomplete ({error})") from None
    return [*spec.corners, *added]


def select(cases: list[Case], only: str | None, names: str | None) -> list[Case]:
    """The cases of the named benches and case folders, each list given with commas."""
    for words, key, known in ((only, "--only", [case.bench for case in cases]),
                              (names, "--cases", [case.name for case in cases])):
        if words is None:
            continue
        wanted = [word.strip() for word in words.split(",") if word.strip()]
        unknown = [word for word in wanted if word not in known]
        if not wanted or unknown:
            raise TayliftError(f"{key} {words}: {unknown[0] if unknown else 'empty'} is not in the plan (has "
                               f"{', '.join(dict.fromkeys(known))})")
        cases = [case for case in cases if (case.bench if key == "--only" else case.name) in wanted]
    if not cases:
        raise TayliftError("--only and --cases together leave no case")
    return cases


# Runs
def commit_state() -> dict[str, Any]:
    """HEAD and the changed paths of the work tree, read without taking the index lock."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain"], capture_output=True,
                                 text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise TayliftError(f"cannot read the commit ({error})") from None
    return {"commit": head, "dirty": bool(changed), "changed": [line[3:] for line in changed]}


def now() -> str:
    return datetime.now(timezone.utc).isoformat(timespec="seconds")


def case_command(case: Case, config: Path, work: Path) -> list[str]:
    """The signoff sim command of a case. --samples 0 runs a bench with mismatch rows (phases) once without
    mismatch, so that every case is one run."""
    command = ["signoff", "sim", str(config), case.bench, "--schematic", "--corner", case.corner, "--samples", "0",
               "-j", "1", "--out", str(work)]
    if case.temp is not None:
        command += ["--at", f"temp={case.temp:g}"]
    return command


def run_folder(work: Path, case: Case) -> Path:
    """The one run folder that signoff made for the case."""
    bench = work / "spec" / case.bench
    found = sorted(entry for entry in bench.iterdir() if entry.is_dir()) if bench.is_dir() else []
    if len(found) != 1:
        raise TayliftError(f"{bench}: {len(found)} run folders, not one")
    return found[0]


def last_line(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1][:200] if lines else "no output"


def run_fault(output: str, bench: str) -> str | None:
    """Why signoff's summary of a bench's run holds no figures, or None where it lists them.

    The summary is "BENCH POINT: name=value, ..." for a run with figures and "BENCH POINT: reason" for a failed one.
    """
    summaries = [line.split(": ", 1)[1].strip() for line in output.splitlines()
                 if line.startswith(f"{bench} ") and ": " in line]
    if not summaries:
        return f"signoff printed no summary of {bench}: {last_line(output)}"
    for text in summaries:
        if text != NOTHING_PRINTED and not SUMMARY_VALUES.fullmatch(text):
            return text[:300]
    return None


def run_case(case: Case, config: Path, root: Path, work_root: Path, say: Callable[[str], None]) -> dict[str, Any]:
    """Run one case through signoff sim and keep its log, deck and record in root/BENCH/CASE."""
    folder = root / case.folder
    work = work_root / case.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = case_command(case, config, work)
    record: dict[str, Any] = {"bench": case.bench, "corner": case.corner, "group": case.group, "temp": case.temp,
                              "load_amps": case.load_amps, "command": " ".join(command), **commit_state(),
                              "start": now(), "status": "running"}
    (folder / RECORD).write_text(json.dumps(record, indent=2) + "\n")
    say(f"started: {record['command']}")

    # Run, keeping signoff's own output beside the log
    started = time.monotonic()
    try:
        finished = subprocess.run(command, capture_output=True, text=True, errors="replace",
                                  stdin=subprocess.DEVNULL)
        output, code = finished.stdout + finished.stderr, finished.returncode
    except OSError as error:
        output, code = f"cannot start signoff ({error.strerror})", -1
    (folder / "signoff.txt").write_text(output)
    record |= {"end": now(), "seconds": round(time.monotonic() - started, 1)}

    # Copy the log and deck. signoff exits with 1 for a row past its limit as well as for a run that failed, so the
    # case fails on its exit status only where signoff's summary of the run holds no figures.
    reason = None
    try:
        source = run_folder(work, case)
        for name in KEPT:
            if (source / name).is_file():
                shutil.copy2(source / name, folder / name)
    except TayliftError as error:
        reason = str(error)
    if code not in (0, 1):
        reason = f"signoff exited with {code}: {last_line(output)}"
    elif code == 1 and (fault := run_fault(output, case.bench)):
        reason = fault
    elif reason is None and not (folder / "run.log").is_file():
        reason = f"no run.log in {work}"
    record |= {"status": "failed" if reason else "done", "reason": reason}
    (folder / RECORD).write_text(json.dumps(record, indent=2) + "\n")
    return record


def failed_record(case: Case, root: Path, reason: str) -> dict[str, Any]:
    """The record of a case that stopped before signoff could be judged, kept over whatever it had written."""
    folder = root / case.folder
    record = {"bench": case.bench, "corner": case.corner, "group": case.group, "temp": case.temp,
              "load_amps": case.load_amps, "commit": "", "dirty": False, "status": "failed", "reason": reason,
              "seconds": 0.0}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / RECORD).write_text(json.dumps(record, indent=2) + "\n")
    return record


def run_cases(cases: list[Case], config: Path, root: Path, work_root: Path, jobs: int) -> list[dict[str, Any]]:
    """Every case, jobs at a time, each in its own signoff folder."""
    lock = threading.Lock()

    def teller(case: Case) -> Callable[[str], None]:
        def say(text: str) -> None:
            with lock:
                report(f"{case.folder}: {text}")
        return say

    # Keep a record of a case whose run raised too, with the error as its reason
    records = []
    with JobPool[Case](jobs, caught=(TayliftError, OSError)) as pool:
        for case in cases:
            pool.add(case, run_case, case, config, root, work_root, teller(case))
        for case, record, error in pool.finished():
            if error is not None:
                record = failed_record(case, root, str(error))
            records.append(record)
            state = record["status"] if record["status"] == "done" else f"failed: {record['reason']}"
            teller(case)(f"{state} in {record['seconds'] / 60:.1f} min")
    return records


# Run logs
def unprinted_note(said: str) -> str:
    """What the deck said instead of the figure, or "not printed"."""
    if not said:
        return "not printed"
    return f"not printed: {said.split('not printed:', 1)[1].strip()}"


def ngspice_error(path: Path) -> str | None:
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        if ERROR.search(line):
            return f"ngspice error at line {number}: {line.strip()[:120]}"
    return None


def netlist_digest(path: Path) -> str:
    """The first digits of the SHA-256 of a netlist without its comment lines, which name the bench; "" if absent."""
    if not path.is_file():
        return ""
    kept = [line for line in path.read_text(errors="replace").splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()[:8]


@dataclass(frozen=True)
class Outcome:
    """What one case's folder holds: the figures, or the reason there are none, and the run's commit and time."""

    case: Case
    values: dict[str, float]
    notes: dict[str, str]
    problem: str | None
    commit: str
    minutes: float | None
    netlist: str = ""

    @property
    def source(self) -> str:
        """The commit, and the netlist's digest where the run kept it."""
        return f"{self.commit}, netlist {self.netlist}" if self.netlist else self.commit


def read_outcome(case: Case, root: Path) -> Outcome:
    """The case's figures from root/BENCH/CASE, with a note for each missing figure and a problem for a missing run."""
    folder = root / case.folder
    if not folder.is_dir():
        return Outcome(case, {}, {}, "no run", "", None)
    record = read_object(folder / RECORD)
    for key in ("status", "commit", "dirty"):
        if key not in record:
            raise TayliftError(f"{folder / RECORD}: missing key {key}")
    commit = f"{str(record['commit'])[:10]}{', dirty' if record['dirty'] else ''}"
    seconds = record.get("seconds")
    minutes = seconds / 60 if isinstance(seconds, (int, float)) and not isinstance(seconds, bool) else None
    if record["status"] == "running":
        return Outcome(case, {}, {}, f"unfinished (started {record.get('start', 'at an unknown time')})", commit, None)
    if record["status"] == "failed":
        return Outcome(case, {}, {}, f"failed: {record.get('reason') or 'no reason recorded'}", commit, minutes)
    if record["status"] != "done":
        raise TayliftError(f"{folder / RECORD}: status '{record['status']}' is not done, failed or running")

    digest = netlist_digest(folder / NETLIST)
    log = folder / "run.log"
    if not log.is_file():
        return Outcome(case, {}, {}, "no run.log", commit, minutes, digest)
    error = ngspice_error(log)
    if error:
        return Outcome(case, {}, {}, error, commit, minutes, digest)

    # Read the deck's figures and the overstress check's, each printed once over both logs
    figures = read_log_figures(log, tuple(name for name, _ in FIGURES.get(case.base_bench, ())))
    notes = {name: unprinted_note(said) for name, said in figures.unprinted.items()}
    return Outcome(case, figures.values, notes, None, commit, minutes, digest)


# Limits
def limit_marks(spec: Specification, bench: str, name: str, value: float) -> list[str]:
    """Each row of the limits whose bound the figure misses."""
    marks = []
    for row in spec.rows:
        if row.figure != f"{bench}.{name}":
            continue
        for side, bound in row.bounds():
            if (side == "min" and value < bound) or (side == "max" and value > bound):
                marks.append(f"past {row.name} ({side} {bound:g} {row.unit})")
    return marks


def shown(value: float, unit: str) -> str:
    """The value with the unit's decimals, or four significant digits for currents, which span decades."""
    if unit == "nA":
        return f"{value:.4g}"
    return f"{value:.{DIGITS.get(unit, 4)}f}"


# Model at a load
def predict_at_load(sizes: PumpSizes, parts: BuiltParts, corner: SignoffCorner, data: CornerData, fit: RiseFit | None,
                    stages: int, load_amps: float) -> PumpFigures:
    """predict_pump with the load current set, the load capacitor and everything else as in sign-off."""
    design = design_from_sizes(sizes, data)
    bypass = bypass_ohms(parts.bypass, data, sizes.stages - stages)
    operating = Operating(vdd=corner.vdd, frequency=sizes.clock.frequency_hz, load_amps=load_amps,
                          bypass_ohms=bypass)
    prediction = predict(design, operating, data, fit, active=stages)
    switching, leakage = logic_figures(parts.logic, data, operating.vdd, operating.frequency)
    return PumpFigures(corner.name, stages, prediction, bypass, switching, leakage, operating.load_amps)


def load_models(cases: list[Case], corner: SignoffCorner, sizes_path: Path) -> dict[str, PumpFigures]:
    """The model at each load case, keyed by bench."""
    sizes = read_pump_sizes(sizes_path)
    devices = read_devices(Path(sizes_path).with_name("devices.json"))
    fits = read_rise_fit(Path(sizes_path).with_name("rise_fit.json"))
    parts = read_built_parts(sizes)
    data = devices.corner(corner.name)
    return {case.bench: predict_at_load(sizes, parts, corner, data, fits.get(corner.name), int(case.base_bench[1:]),
                                        case.load_amps)
            for case in cases if case.load_amps is not None}


@dataclass(frozen=True)
class Miss:
    """Simulated against the model, in % of the model; positive where the simulation is higher."""

    run: str
    figure: str
    model: float
    simulated: float

    @property
    def percent(self) -> float:
        if self.model == 0 or not math.isfinite(self.model):
            raise TayliftError(f"{self.run}: the model gives {self.model:g} for {self.figure}, so there is no miss")
        return 100 * (self.simulated - self.model) / self.model


def worst_miss(misses: list[Miss]) -> Miss | None:
    """The miss of largest size; the first of equal ones."""
    worst = None
    for miss in misses:
        if worst is None or abs(miss.percent) > abs(worst.percent):
            worst = miss
    return worst


# Table
def paragraph(text: str) -> list[str]:
    return [*textwrap.wrap(text, PAGE_WIDTH, break_on_hyphens=False), ""]


def rst_table(heading: list[str], rows: list[list[str]], widths: list[int]) -> list[str]:
    if any(len(row) != len(heading) for row in rows) or len(widths) != len(heading):
        raise TayliftError(f"a table of {len(heading)} columns got a row or widths of another length")
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [heading, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines + [""]


def figure_rows(outcomes: list[Outcome], spec: Specification) -> tuple[list[list[str]], int]:
    """One row per figure of each run, or one row saying why a run has none, and the count of marked figures."""
    rows, marked = [], 0
    for outcome in outcomes:
        run = f"``{outcome.case.folder}``"
        if outcome.problem:
            rows.append([run, "", outcome.problem, "", "", outcome.source])
            continue
        for name, unit in FIGURES.get(outcome.case.base_bench, ()):
            if name in outcome.notes:
                rows.append([run, f"``{name}``", outcome.notes[name], unit, "", outcome.source])
                continue
            value = outcome.values[name]
            marks = limit_marks(spec, outcome.case.base_bench, name, value)
            marked += bool(marks)
            rows.append([run, f"``{name}``", shown(value, unit), unit, "; ".join(marks), outcome.source])
    return rows, marked


def load_rows(outcomes: list[Outcome], models: dict[str, PumpFigures], spec: Specification
              ) -> tuple[list[list[str]], list[Miss], int]:
    """One row per load run with the simulated and model output and efficiency and the miss, every miss, and the
    count of figures past a limit."""
    rows, misses, marked = [], [], 0
    for outcome in outcomes:
        case = outcome.case
        model = models[case.bench]
        run, load = f"``{case.folder}``", f"{1e6 * case.load_amps:g}"
        predicted = {"vout": (model.vout, "V"), "efficiency": (model.efficiency, "%")}
        if outcome.problem:
            rows.append([run, load, outcome.problem, shown(model.vout, "V"), "", "", shown(model.efficiency, "%"),
                         *[""] * len(LOAD_EXTRAS), "", "", outcome.source])
            continue

        # Put each simulated figure beside the model, or say why there is none
        cells = []
        for name, (value, unit) in predicted.items():
            if name in outcome.values:
                miss = Miss(case.folder, name, value, outcome.values[name])
                misses.append(miss)
                cells += [shown(miss.simulated, unit), shown(value, unit), f"{miss.percent:+.2f}"]
            else:
                cells += [outcome.notes.get(name, "not measured by this bench"), shown(value, unit), ""]
        cells += [shown(outcome.values[name], unit) if name in outcome.values else outcome.notes.get(name, "")
                  for name, unit in LOAD_EXTRAS]

        # Mark every figure past a row
        marks = []
        for name, _ in FIGURES[case.base_bench]:
            if name in outcome.values:
                found = limit_marks(spec, case.base_bench, name, outcome.values[name])
                marked += bool(found)
                marks += found
        rows.append([run, load, *cells, "; ".join(marks), outcome.source])
    return rows, misses, marked


@dataclass(frozen=True)
class Difference:
    """One figure of one bench and corner at reltol 1e-3 against 1e-4, with the limit of the tolerance study."""

    bench: str
    corner: str
    figure: str
    unit: str
    loose: float | None
    tight: float | None

    @property
    def difference(self) -> float | None:
        return None if self.loose is None or self.tight is None else self.loose - self.tight

    @property
    def within(self) -> bool | None:
        """Whether the difference keeps the limit, None where the figure has no limit, False where one run lacks it."""
        if self.figure not in TOLERANCE_LIMITS:
            return None
        if self.difference is None:
            return False
        kind, limit = TOLERANCE_LIMITS[self.figure]
        if kind == RELATIVE:
            return self.tight != 0 and abs(self.difference) <= limit * abs(self.tight)
        return abs(self.difference) <= limit


def limit_text(figure: str, unit: str) -> str:
    if figure not in TOLERANCE_LIMITS:
        return "none"
    kind, limit = TOLERANCE_LIMITS[figure]
    if kind == RELATIVE:
        return f"{100 * limit:g} %"
    return "none moves" if limit == 0 else f"{limit:g} {unit}".strip()


def tolerance_differences(outcomes: list[Outcome]) -> list[Difference]:
    """Each figure of each bench and corner of the tolerance study, 1e-3 beside 1e-4."""
    found = {(outcome.case.base_bench, outcome.case.corner, outcome.case.bench.rsplit("_tol_", 1)[1]): outcome
             for outcome in outcomes}
    differences = []
    for bench in TOLERANCE_BENCHES:
        for corner in SIGNOFF_CORNERS:
            pair = [found.get((bench, corner, tolerance)) for tolerance, _ in TOLERANCES]
            for name, unit in FIGURES[bench]:
                loose, tight = (outcome.values.get(name) if outcome else None for outcome in pair)
                differences.append(Difference(bench, corner, name, unit, loose, tight))
    return differences


def tolerance_verdicts(differences: list[Difference]) -> dict[str, tuple[bool | None, str]]:
    """Whether each bench may run at 1e-3, with the first figure that forbids it in table order; None where no
    figure of the bench has a limit, so the study does not judge it."""
    verdicts = {}
    for bench in TOLERANCE_BENCHES:
        judged = [item for item in differences if item.bench == bench and item.within is not None]
        failing = [item for item in judged if not item.within]
        if not judged:
            verdicts[bench] = (None, "no figure with a limit")
        elif failing:
            first = failing[0]
            change = ("is missing from a run" if first.difference is None else
                      f"moves {first.difference:+.4g} {first.unit}".rstrip())
            count = "1 figure" if len(failing) == 1 else f"{len(failing)} figures"
            verdicts[bench] = (False, f"{first.figure} at {first.corner} {change} (limit "
                                      f"{limit_text(first.figure, first.unit)}), {count} past")
        else:
            verdicts[bench] = (True, f"{len(judged)} figures within their limits")
    return verdicts


def tolerance_rows(differences: list[Difference]) -> list[list[str]]:
    rows = []
    for item in differences:
        cells = [shown(value, item.unit) if value is not None else "not printed" for value in (item.loose, item.tight)]
        change = "" if item.difference is None else f"{item.difference:+.4g}"
        verdict = {None: "", True: "within", False: "past"}[item.within]
        rows.append([f"``{item.bench}``", item.corner, f"``{item.figure}``", item.unit, *cells, change,
                     limit_text(item.figure, item.unit), verdict])
    return rows


def reference_rows(runs: dict[str, Outcome]) -> tuple[list[list[str]], str]:
    """The two efficiency readings at each reltol against the counted reading at the reference, and which reading is
    closer at the tolerances that the benches use."""
    base = runs.get(REFERENCE_TOLERANCE)
    truth = base.values.get("efficiency") if base else None
    rows, misses = [], {}
    for tolerance, value in (*TOLERANCES, (REFERENCE_TOLERANCE, 1e-6)):
        outcome = runs.get(tolerance)
        cells = [f"{value:g}", f"``{outcome.case.folder}``" if outcome else "no run"]
        for name in ("efficiency", "efficiency_integral"):
            figure = outcome.values.get(name) if outcome else None
            miss = None if figure is None or truth is None else figure - truth
            if tolerance != REFERENCE_TOLERANCE and miss is not None:
                misses.setdefault(name, []).append(abs(miss))
            cells += ["not printed" if figure is None else f"{figure:.3f}", "" if miss is None else f"{miss:+.3f}"]
        rows.append(cells)
    if truth is None or len(misses.get("efficiency", [])) != len(TOLERANCES) or \
            len(misses.get("efficiency_integral", [])) != len(TOLERANCES):
        return rows, "The comparison is incomplete: a run or a reading is missing."
    counted, integral = max(misses["efficiency"]), max(misses["efficiency_integral"])
    if counted == integral:
        verdict = "so both readings are equally close"
    else:
        verdict = f"so the {'counted' if counted < integral else 'integral'} reading is the closer"
    return rows, (f"At reltol 1e-3 and 1e-4 the counted reading misses the reference by at most {counted:.3f} points "
                  f"and the integral by at most {integral:.3f} points, {verdict}.")


def netlist_note(outcomes: list[Outcome]) -> str:
    """A sentence that names the netlists where the runs were made on more than one."""
    digests = sorted({outcome.netlist for outcome in outcomes if outcome.netlist})
    if len(digests) < 2:
        return ""
    return (f" Note that the runs simulated {len(digests)} different netlists ({', '.join(digests)}), so figures of "
            "different rows can come from different circuits.")


def document(cases: list[Case], root: Path, spec: Specification, models: dict[str, PumpFigures],
             source: str) -> tuple[str, list[str]]:
    """The characterisation page, and the summary lines to print."""
    outcomes = [read_outcome(case, root) for case in cases]
    by_group = {group: [outcome for outcome in outcomes if outcome.case.group == group] for group in GROUPS}
    summary = []
    lines = [f".. Generated by taylift characterise-pump --table from the run logs under {source}; do not edit.", "",
             "Charge pump characterisation", "============================", ""]
    total = sum(outcome.minutes or 0 for outcome in outcomes)
    lines += paragraph("The SKY130 pump schematic is run here at the conditions that sign-off leaves out, with the "
                       "sign-off benches and the limits of the locked specification. You repeat every run with "
                       f"``make characterise-pump`` (the kept runs took {total:.0f} minutes in all, one ngspice "
                       "thread each), and you rebuild this page from the kept run logs with "
                       "``taylift characterise-pump --table``. Each row names its run folder under "
                       f"``{source}`` and the commit that the run was made from, marked dirty where the work tree "
                       "held changes, with the first digits of the SHA-256 of the pump netlist that signoff "
                       "simulated (without its comment lines)." + netlist_note(outcomes))
    lines += paragraph("A figure outside a row of the specification is marked with the row. The rows hold at 1 uA and "
                       "the leakage rows at 27 C, so a mark at another load or temperature shows where the block "
                       "leaves the specified conditions rather than a sign-off failure.")

    # Tabulate the extra corners and the crossings, one row per figure
    texts = {"corners": "The two process and temperature pairs that sign-off leaves out keep the resistance and "
                        "capacitance of the sign-off corner of the same process. The idle bench runs at 27 C, as "
                        "the leakage rows do, and at the corner's own temperature. The phases bench runs once at each "
                        "corner, without mismatch.",
             "crossings": "The crossings put the sign-off extremes at a 1.08 V supply (``ss_cold_1v08``, "
                          "``ff_hot_1v08``) and pair slow transistors with high capacitance (``ss_cold_highcap``) and "
                          "fast transistors with low capacitance (``ff_hot_lowcap``). They run on the shortest "
                          "benches, ``n1`` and ``idle`` at 27 C."}
    texts["settled"] = ("The mode bench runs here with a window of 300 us after each change, in place of sign-off's "
                        "10 us, so that the output settles at its new count: 4 to 1 then 1 to 4, and 4 to 3, each "
                        "with n set before dis rises. The runs with n set late, with a 1 us pulse and into 200 pF "
                        "end at the same counts and are left out for time. Each change's output is the mean over "
                        "the last cycle of its window, with the drift per cycle over the last two.")
    texts["stages"] = ("The ``n3`` and ``n2`` benches, which no row of the specification names, run here at the "
                       "sign-off corners, because CI leaves them out to end within 60 minutes on two cores.")
    for group in ("corners", "crossings", "settled", "stages"):
        rows, marked = figure_rows(by_group[group], spec)
        lines += [GROUPS[group], "-" * len(GROUPS[group]), ""] + paragraph(texts[group])
        lines += rst_table(["run", "figure", "value", "unit", "past a limit", "commit"], rows, [20, 14, 22, 6, 22, 16])
        summary.append(f"{GROUPS[group]}: {len(rows)} rows, figures past a limit: {marked}")

    # Tabulate the load sweep beside the model
    rows, misses, marked = load_rows(by_group["load"], models, spec)
    worst = worst_miss(misses)
    worst_text = (f"The worst miss of the model is {worst.percent:+.2f} % in {worst.figure} of "
                  f"``{worst.run}`` (model {worst.model:.4g}, simulated {worst.simulated:.4g})." if worst else
                  "No load run has a figure to compare with the model yet.")
    lines += [GROUPS["load"], "-" * len(GROUPS["load"]), ""]
    lines += paragraph("The load sweep runs ``n4`` and ``n1`` at tt from 0.1 to 10 uA into the same 100 pF, each deck "
                       "precharged at the model's values for its load. The model is that of ``taylift compare-pump`` "
                       "with the load current changed, and each miss is (simulated - model) / model. " + worst_text)
    lines += rst_table(["run", "load (uA)", "vout (V)", "model vout (V)", "miss (%)", "efficiency (%)",
                        "model efficiency (%)", "miss (%)", "ripple (mV)", "drift (uV per cycle)", "vmax MOS (V)",
                        "vmax MIM (V)", "past a limit", "commit"], rows, [10, 5, 7, 7, 6, 7, 7, 6, 6, 6, 6, 6, 10, 11])
    summary.append(f"{GROUPS['load']}: {len(rows)} rows, figures past a limit: {marked}")
    summary.append(f"worst load-sweep miss: {worst.percent:+.2f} % in {worst.figure} of {worst.run}" if worst else
                   "worst load-sweep miss: none, no load run has a figure")

    # Tabulate the tolerance study with each bench's verdict, then the efficiency reference and the stale state
    differences = tolerance_differences(by_group["tolerance"])
    verdicts = tolerance_verdicts(differences)
    lines += [GROUPS["tolerance"], "-" * len(GROUPS["tolerance"]), ""]
    lines += paragraph("Every sign-off pump bench runs here at reltol 1e-3 and at 1e-4, from the stored settled state "
                       "of its corner, with the phases bench without mismatch. A bench may run at 1e-3 only where "
                       "every figure moves less than 1 mV on the outputs, 2 % on ripple, rise time and discharge "
                       "time, 0.5 point on efficiency, 10 mV on vmax_v and 20 ps on the gaps, and the mode bench's "
                       "errors not at all. Figures without a limit are shown for their size.")
    lines += rst_table(["bench", "corner", "figure", "unit", "reltol 1e-3", "reltol 1e-4", "difference", "limit",
                        "verdict"], tolerance_rows(differences), [8, 8, 18, 4, 10, 10, 10, 8, 8])
    cost: dict[tuple[str, str], list[float | None]] = {}
    for outcome in by_group["tolerance"]:
        tolerance = outcome.case.bench.rsplit("_tol_", 1)[1]
        cost.setdefault((outcome.case.base_bench, tolerance), []).append(outcome.minutes)

    def minutes(bench: str, tolerance: str) -> str:
        taken = cost.get((bench, tolerance), [])
        return "no run" if not taken or None in taken else f"{sum(taken):.1f}"

    verdict_rows = [[f"``{bench}``", {True: "yes", False: "no", None: "not judged"}[allowed], reason,
                     *(minutes(bench, tolerance) for tolerance, _ in TOLERANCES)]
                    for bench, (allowed, reason) in verdicts.items()]
    lines += rst_table(["bench", "1e-3 allowed", "reason", "minutes at 1e-3", "minutes at 1e-4"], verdict_rows,
                       [10, 8, 50, 8, 8])
    for bench, (allowed, reason) in verdicts.items():
        said = {True: "may run at 1e-3", False: "may not run at 1e-3", None: "is not judged"}[allowed]
        summary.append(f"tolerance: {bench} {said}: {reason}")

    reference = {outcome.case.bench.rsplit("_tol_", 1)[1]: outcome
                 for outcome in [*by_group["reference"], *by_group["tolerance"]]
                 if outcome.case.base_bench == "n4" and outcome.case.corner == LOAD_CORNER}
    lines += [GROUPS["reference"], "-" * len(GROUPS["reference"]), ""]
    lines += paragraph("The efficiency of ``n4`` at tt is read two ways in the same run: from the supply charge that "
                       "a copy of the vvdd current counts on an ideal capacitor (``efficiency``, the figure of the "
                       "row), and from a trapezoid over the saved supply power (``efficiency_integral``). The run at "
                       "reltol 1e-6 is the reference, and each reading's miss is taken against its counted figure.")
    rows, closer = reference_rows(reference)
    lines += rst_table(["reltol", "run", "efficiency (%)", "miss (points)", "efficiency_integral (%)",
                        "miss (points)"], rows, [8, 20, 10, 10, 10, 10])
    lines += paragraph(closer)
    summary.append(f"reference: {closer}")

    lines += [GROUPS["stale"], "-" * len(GROUPS["stale"]), ""]
    lines += paragraph(f"The ``n4`` bench runs at {STALE_CORNER} from the state stored for tt (``{STALE_BENCH}``), "
                       "beside the sign-off deck from its own state, with the same settling rule.")
    rows, _ = figure_rows(by_group["stale"], spec)
    lines += rst_table(["run", "figure", "value", "unit", "past a limit", "commit"], rows, [20, 14, 22, 6, 22, 16])

    # List the run times and every run without figures
    for outcome in outcomes:
        state = outcome.problem or "done"
        taken = f"{outcome.minutes:.1f} min" if outcome.minutes is not None else "no time"
        summary.append(f"{outcome.case.folder}: {state}, {taken}")
    return "\n".join(lines).rstrip() + "\n", summary


# Command
def characterise_pump_command(arguments: argparse.Namespace) -> int:
    if not arguments.run and not arguments.table:
        raise TayliftError("give --run, --table or both")
    cases = plan(arguments.config, arguments.signoff_config, arguments.limits)
    failed = []
    if arguments.run:
        chosen = select(cases, arguments.only, arguments.cases)
        report(f"characterise-pump: {len(chosen)} of {len(cases)} cases, {arguments.jobs} at a time, logs kept in "
               f"{arguments.runs}")
        records = run_cases(chosen, arguments.config, arguments.runs, arguments.work, arguments.jobs)
        failed = [record for record in records if record["status"] != "done"]
        for record in failed:
            report(f"failed: {record['bench']} at {record['corner']}: {record['reason']}")
    if arguments.table:
        spec = read_spec(arguments.limits)
        load_corner = next(corner for corner in spec.corners if corner.name == LOAD_CORNER)
        models = load_models(cases, load_corner, arguments.sizes)
        text, summary = document(cases, arguments.runs, spec, models, arguments.runs.as_posix())
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(text)
        for line in summary:
            report(f"characterise-pump: {line}")
        report(f"characterise-pump: wrote {arguments.output}")
    if failed:
        report(f"taylift: {len(failed)} of {len(records)} runs failed")
        return 1
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    command = commands.add_parser("characterise-pump",
                                  help="run the SKY130 pump at the corners outside sign-off, the crossings and the "
                                       "load sweep, and write the characterisation page")
    command.add_argument("--run", action="store_true", help="run the planned cases through signoff sim")
    command.add_argument("--table", action="store_true", help=f"write the page from the kept run logs ({TABLE})")
    command.add_argument("--jobs", type=int, default=2, help="signoff sim runs at a time (default 2)")
    command.add_argument("--only", help="benches to run, with commas between them (n4,n1_load_1u)")
    command.add_argument("--cases", help="case folders to run, with commas between them (ss_hot,ff_cold_temp_27)")
    command.add_argument("--config", type=Path, default=CONFIG, help=f"characterisation configuration ({CONFIG})")
    command.add_argument("--signoff-config", type=Path, default=SIGNOFF_CONFIG,
                         help=f"sign-off configuration whose pump benches are run ({SIGNOFF_CONFIG})")
    command.add_argument("--limits", type=Path, default=LIMITS, help=f"locked limits ({LIMITS})")
    command.add_argument("--sizes", type=Path, default=SIZES,
                         help=f"pump sizes for the model, with devices.json and rise_fit.json beside it ({SIZES})")
    command.add_argument("--runs", type=Path, default=RUN_ROOT, help=f"kept logs and records ({RUN_ROOT})")
    command.add_argument("--work", type=Path, default=WORK_ROOT, help=f"signoff's own run folders ({WORK_ROOT})")
    command.add_argument("-o", "--output", type=Path, default=TABLE, help=f"the page ({TABLE})")
    command.set_defaults(handler=characterise_pump_command)

