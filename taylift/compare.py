"""Model against ngspice on chains of stages."""

import argparse
import json
import resource
import sys
import threading
import time
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from taylift import rise_fit, stage_bench
from taylift.chain_bench import ChainResult, ChainSetup, StartupResult, kit_setup, run_chain, run_startup_chain
from taylift.devices import CornerData, KitData, read_devices
from taylift.errors import TayliftError
from taylift.kits import Kit, SignoffCorner, find_kit
from taylift.model_table import (Figure, Row, largest_misses, margin_lines, model_miss, row_data, table_lines,
                                  write_json)
from taylift.netlist import differences, read_netlist, render_stage
from taylift.pool import JobPool, check_jobs
from taylift.pump_model import Operating, Prediction, RiseFit, design_from_sizes, predict, read_rise_fit
from taylift.report import report
from taylift.search import MEASURED_FLOORS_PERCENT
from taylift.sizes import PumpSizes, read_pump_sizes, read_sizes
from taylift.spec import limits_path, read_spec

DESIGN = Path("design")
TABLE = Path("build/compare/model_table.json")
STAGES = (1, 2, 3, 4)
STARTUP_STAGES = 4
RISE_SHARE = 0.9

# The start-up term scales with the output resistance, so a fit serves capacitances within 10 % of its own
FIT_SPAN = 0.1


@dataclass(frozen=True)
class KitCase:
    """Everything a kit's comparison reads."""

    kit: Kit
    sizes: PumpSizes
    devices: KitData
    fits: dict[str, RiseFit]
    corners: tuple[SignoffCorner, ...]
    stage_netlist: Path
    chain_netlist: Path
    notes: tuple[str, ...]


@dataclass(frozen=True)
class Variant:
    case: KitCase
    corner: SignoffCorner
    stages: int
    startup: bool
    setup: ChainSetup
    prediction: Prediction

    @property
    def label(self) -> str:
        return "startup" if self.startup else f"N={self.stages}"

    @property
    def name(self) -> str:
        return f"{self.case.kit.name} {self.corner.name} {self.label}"

    @property
    def folder(self) -> str:
        return f"compare_{self.case.kit.design_folder}_{self.corner.name}_{'startup' if self.startup else self.stages}"


def design_files(kit: Kit, design_root: Path = DESIGN) -> dict[str, Path]:
    folder = Path(design_root) / kit.design_folder
    names = ("charge_pump.json", "devices.json", "rise_fit.json", "pump_stage.spice", "pump_chain.spice",
             "model_miss.json")
    return {name: folder / name for name in names}


def operating_point(sizes: PumpSizes, corner: SignoffCorner) -> Operating:
    return Operating(vdd=corner.vdd, frequency=sizes.clock.frequency_hz)


def chain_prediction(sizes: PumpSizes, corner: SignoffCorner, data: CornerData, fit: RiseFit | None,
                     stages: int) -> Prediction:
    """The model's figures for the chain bench: ideal plate clocks with the sizes file's gap and edge."""
    design = design_from_sizes(sizes, data, ideal_clocks=True)
    return predict(design, operating_point(sizes, corner), data, fit, active=stages)


def chain_setup(sizes: PumpSizes, corner: SignoffCorner, stage_netlist: Path, chain_netlist: Path) -> ChainSetup:
    operating = operating_point(sizes, corner)
    return kit_setup(sizes.kit, corner, stage_netlist, chain_netlist, operating.frequency,
                     sizes.clock.gap_ns * 1e-9, sizes.clock.edge_ns * 1e-9, operating.load_amps,
                     operating.load_farads)


def check_stage_netlist(sizes: PumpSizes, path: Path) -> None:
    """Refuse a stage netlist whose devices differ from the sizes file, since the model would meet another pump."""
    expected = read_netlist(render_stage(sizes.stage()), str(sizes.path))
    try:
        actual = read_netlist(Path(path).read_text(), str(path))
    except OSError as error:
        raise TayliftError(f"{path}: cannot read ({error.strerror})") from None
    found = differences(expected, actual)
    if found:
        raise TayliftError(f"{path} does not hold the stage of {sizes.path} ({found[0]}, {len(found)} differences "
                           f"in all); write the netlists again")


def load_case(kit: Kit, design_root: Path = DESIGN, corner_names: list[str] | None = None) -> KitCase:
    files = design_files(kit, design_root)
    sizes = read_pump_sizes(files["charge_pump.json"])
    if sizes.kit.name != kit.name:
        raise TayliftError(f"{files['charge_pump.json']}: kit {sizes.kit.name}, not {kit.name}")
    devices = read_devices(files["devices.json"])
    notes = []

    # Take the fit where there is one, and say so where there is none or where it was made far from this capacitance
    if files["rise_fit.json"].exists():
        fits = read_rise_fit(files["rise_fit.json"])
        fitted_at = json.loads(files["rise_fit.json"].read_text()).get("capacitance_pf")
        capacitance = 1e12 * design_from_sizes(sizes, None).capacitance
        if not isinstance(fitted_at, (int, float)) or abs(fitted_at - capacitance) > FIT_SPAN * capacitance:
            notes.append(f"{files['rise_fit.json']} was fitted at {fitted_at} pF per stage, not at the "
                         f"{capacitance:.4f} pF of the sizes file")
    else:
        fits = {}
        notes.append(f"{files['rise_fit.json']} is missing, so the predicted rise time has no start-up term")

    corners = read_spec(limits_path(kit)).corners
    if corner_names:
        known = {corner.name for corner in corners}
        unknown = [name for name in corner_names if name not in known]
        if unknown:
            raise TayliftError(f"kit {kit.name} has no sign-off corner {unknown[0]} (has {', '.join(sorted(known))})")
        corners = tuple(corner for corner in corners if corner.name in corner_names)
    for name in ("pump_stage.spice", "pump_chain.spice"):
        if not files[name].is_file():
            raise TayliftError(f"netlist {files[name]} is missing")
    check_stage_netlist(sizes, files["pump_stage.spice"])
    return KitCase(kit, sizes, devices, fits, corners, files["pump_stage.spice"], files["pump_chain.spice"],
                   tuple(notes))


def variants(case: KitCase, stages: tuple[int, ...] = STAGES, startup: bool = True) -> list[Variant]:
    found = []
    for corner in case.corners:
        data = case.devices.corner(corner.name)
        fit = case.fits.get(corner.name)
        setup = chain_setup(case.sizes, corner, case.stage_netlist, case.chain_netlist)
        for count in stages:
            prediction = chain_prediction(case.sizes, corner, data, fit, count)
            found.append(Variant(case, corner, count, False, setup, prediction))
        if startup:
            prediction = chain_prediction(case.sizes, corner, data, fit, STARTUP_STAGES)
            found.append(Variant(case, corner, STARTUP_STAGES, True, setup, prediction))
    return found


def chain_row(variant: Variant, result: ChainResult) -> Row:
    prediction, figures = variant.prediction, result.figures
    return Row(
        kit=variant.case.kit.name,
        corner=variant.corner.name,
        variant=variant.label,
        figures=(
            Figure("vout", prediction.vout, figures.vout),
            Figure("efficiency", prediction.core_efficiency, result.efficiency),
            Figure("ripple", prediction.ripple, 1e-3 * figures.ripple_mv),
        ),
        drift_uv=figures.drift_uv,
        settled=figures.settled,
        cycles=figures.cycles,
        seconds=result.seconds,
        folder=str(result.folder),
        notes=prediction.notes,
    )


def startup_row(variant: Variant, result: StartupResult) -> Row:
    fitted = variant.corner.name in variant.case.fits
    notes = variant.prediction.notes if fitted else (*variant.prediction.notes, "rise time unfitted")
    return Row(
        kit=variant.case.kit.name,
        corner=variant.corner.name,
        variant=variant.label,
        figures=(Figure("rise_time", variant.prediction.rise_time, result.rise_time),),
        seconds=result.seconds,
        folder=str(result.folder),
        notes=notes,
    )


class Runner:
    """Runs variants on a pool, each start-up once the settled N=4 output of its corner is known."""

    def __init__(self, run_root: Path, jobs: int, report: Callable[[str], None]):
        self.run_root, self.jobs, self.report = Path(run_root), check_jobs(jobs), report
        self.lock = threading.Lock()

    def say(self, variant: Variant, line: str) -> None:
        with self.lock:
            self.report(f"{variant.name}: {line}")

    def chain(self, variant: Variant) -> Row:
        result = run_chain(variant.setup, variant.stages, variant.prediction.taps, self.run_root, variant.folder,
                           lambda line: self.say(variant, line))
        return chain_row(variant, result)

    def startup(self, variant: Variant, settled: float) -> Row:
        target = RISE_SHARE * settled
        self.say(variant, f"from 0 V to {target:.4f} V, 90 % of the settled {settled:.4f} V")
        result = run_startup_chain(variant.setup, variant.stages, target, self.run_root, variant.folder,
                                   lambda line: self.say(variant, line))
        return startup_row(variant, result)

    def run(self, planned: list[Variant]) -> tuple[list[Row], list[tuple[str, str]]]:
        chains = sorted((v for v in planned if not v.startup), key=lambda v: -v.stages)
        startups = {(v.case.kit.name, v.corner.name): v for v in planned if v.startup}
        rows: dict[str, Row] = {}
        failures: list[tuple[str, str]] = []
        with JobPool[Variant](self.jobs) as pool:
            for variant in chains:
                pool.add(variant, self.chain, variant)
            for variant, row, error in pool.finished():
                if error is not None:
                    failures.append((variant.name, str(error)))
                    self.say(variant, f"failed: {error}")
                else:
                    rows[variant.name] = row
                    self.say(variant, f"done in {row.seconds:.1f} s")

                # Start the corner's start-up run from the settled N=4 output, or fail it with its chain
                key = (variant.case.kit.name, variant.corner.name)
                if not variant.startup and variant.stages == STARTUP_STAGES and key in startups:
                    follower = startups.pop(key)
                    if error is not None:
                        failures.append((follower.name, f"not run, since {variant.name} failed"))
                    else:
                        pool.add(follower, self.startup, follower, row.figure("vout").simulated)
        for follower in startups.values():
            failures.append((follower.name, f"not run, since no N={STARTUP_STAGES} chain ran at its corner"))
        ordered = [rows[v.name] for v in planned if v.name in rows]
        return ordered, failures


def sizes_data(sizes: PumpSizes) -> dict[str, object]:
    """What names the compared pump: its sizes file, that file's own source, and the switch and MIM sizes."""
    return {"path": str(sizes.path), "source": sizes.source,
            "nmos_um": [sizes.nmos.width_um * sizes.nmos.fingers, sizes.nmos.length_um],
            "pmos_um": [sizes.pmos.width_um * sizes.pmos.fingers, sizes.pmos.length_um],
            "mim": [sizes.mim.unit_um, sizes.mim.count], "gap_ns": sizes.clock.gap_ns, "edge_ns": sizes.clock.edge_ns}


def _cpu_seconds() -> float:
    """CPU time of this process and of the ngspice runs it has waited for."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime


def command_line(arguments: argparse.Namespace) -> str:
    words = ["taylift compare", *arguments.kits]
    for name in arguments.corner or []:
        words.append(f"--corner {name}")
    if arguments.stages != list(STAGES):
        words.append("--stages " + " ".join(str(count) for count in arguments.stages))
    if arguments.no_startup:
        words.append("--no-startup")
    words.append(f"--jobs {arguments.jobs}")
    if Path(arguments.design) != DESIGN:
        words.append(f"--design {arguments.design}")
    if arguments.record:
        words.append("--record")
    return " ".join(words)


def compare_command(arguments: argparse.Namespace) -> int:
    stages = tuple(arguments.stages)
    if any(count not in STAGES for count in stages):
        raise TayliftError(f"--stages takes {', '.join(map(str, STAGES))}")
    partial = bool(arguments.corner) or stages != STAGES or arguments.no_startup
    if arguments.record and partial:
        raise TayliftError("--record needs every corner, N = 1 to 4 and the start-up runs")
    source = command_line(arguments)

    # Predict every variant before running any
    cases = [load_case(find_kit(name), arguments.design, arguments.corner) for name in arguments.kits]
    if arguments.record and any(case.notes for case in cases):
        raise TayliftError(f"--record needs a current rise fit of every kit: {next(n for c in cases for n in c.notes)}")
    planned = [variant for case in cases for variant in variants(case, stages, not arguments.no_startup)]
    for case in cases:
        report(f"compare: {case.kit.name}: {case.sizes.path} ({case.sizes.source}), devices {case.devices.path}, "
               f"netlists {case.stage_netlist} and {case.chain_netlist}")
        for note in case.notes:
            report(f"compare: {case.kit.name}: note: {note}")
    report(f"compare: {len(planned)} runs, {arguments.jobs} at a time, under {arguments.run_dir}")

    # Run them
    started, cpu_started = time.monotonic(), _cpu_seconds()
    rows, failures = Runner(arguments.run_dir, arguments.jobs, report).run(planned)
    wall, cpu = time.monotonic() - started, _cpu_seconds() - cpu_started

    # Print the table and the largest misses
    report("")
    report("miss = (ngspice - model) / model; efficiency is the model's core efficiency (ideal plate clocks)")
    for line in table_lines(rows):
        report(line)
    for case in cases:
        mine = [row for row in rows if row.kit == case.kit.name]
        for name, (figure, row) in largest_misses(mine).items():
            report(f"largest {name} miss, {case.kit.name}: {figure.miss:+.2f} % at {row.name}")
    misses = [row for row in rows if row.output_miss]
    report(f"output misses over 10 %: {', '.join(row.name for row in misses) if misses else 'none'}")
    for case in cases:
        recorded = design_files(case.kit, arguments.design)["model_miss.json"]
        if recorded.is_file() and not partial:
            for line in margin_lines(rows, case.kit.name, recorded, MEASURED_FLOORS_PERCENT):
                report(line)
        else:
            report(f"{case.kit.name}: misses not held against the search's margins "
                   f"({'a partial run' if partial else f'{recorded} is missing'})")
    simulated = sum(row.seconds for row in rows)
    report(f"time: {wall:.0f} s wall, {cpu:.0f} s CPU, {simulated:.0f} s summed over the ngspice runs")
    for name, error in failures:
        report(f"failed: {name}: {error}")

    # Write the table, and the misses where asked and every run of the kit ran
    table = {"source": source, "sizes": {case.kit.name: sizes_data(case.sizes) for case in cases},
             "rows": [row_data(row) for row in rows],
             "failures": [{"variant": name, "error": error} for name, error in failures],
             "wall_seconds": wall, "cpu_seconds": cpu, "ngspice_seconds": simulated}
    report(f"compare: wrote {write_json(arguments.table, table)}")
    if arguments.record:
        for case in cases:
            if any(name.startswith(f"{case.kit.name} ") for name, _ in failures):
                report(f"compare: {case.kit.name}: a run failed, so its model_miss.json is not written")
                continue
            path = design_files(case.kit, arguments.design)["model_miss.json"]
            data = model_miss(rows, case.kit.name, source) | {"sizes": sizes_data(case.sizes)}
            report(f"compare: wrote {write_json(path, data)}")
    if failures:
        print(f"taylift: {len(failures)} of {len(planned)} runs failed", file=sys.stderr)
        return 1
    return 0


def stage_command(arguments: argparse.Namespace) -> int:
    netlist = Path(arguments.netlist)
    sizes = read_sizes(arguments.sizes)
    name = arguments.name or f"tran_{sizes.cell}_{netlist.resolve().parent.name}"
    report(f"stage: {arguments.sizes} on {netlist}")
    comparison = stage_bench.run_bench(arguments.sizes, netlist, arguments.run_dir, name,
                                       lambda line: report(f"stage: {line}"))
    for line in stage_bench.summary(comparison):
        report(line)
    if not comparison.within:
        print(f"taylift: simulated vout misses the prediction by {comparison.miss_percent:+.2f} %, over 2 %",
              file=sys.stderr)
        return 1
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    compare = commands.add_parser("compare", help="run chains of N stages in ngspice and compare with the model")
    compare.add_argument("kits", nargs="*", default=["sky130", "ihp-sg13g2"], help="kits (default both)")
    compare.add_argument("--corner", action="append", help="only this sign-off corner (repeatable)")
    compare.add_argument("--stages", type=int, nargs="+", default=list(STAGES), help="chain lengths (default 1 to 4)")
    compare.add_argument("--no-startup", action="store_true", help="leave out the start-up runs")
    compare.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    compare.add_argument("--run-dir", type=Path, default=Path("build/runs"), help="root of the run folders")
    compare.add_argument("--design", type=Path, default=DESIGN, help="folder of the KIT design folders")
    compare.add_argument("--table", type=Path, default=TABLE, help=f"JSON table to write (default {TABLE})")
    compare.add_argument("--record", action="store_true", help="write design/KIT/model_miss.json")
    compare.set_defaults(handler=compare_command)

    stage = commands.add_parser("stage", help="simulate the stage bench and compare with the stage model")
    stage.add_argument("sizes", type=Path, help="stage sizes JSON")
    stage.add_argument("--netlist", type=Path, required=True, help="stage netlist, schematic or extracted")
    stage.add_argument("--run-dir", type=Path, default=Path("build/runs"), help="root of the run folders")
    stage.add_argument("--name", help="run folder name (default tran_CELL_FOLDER, FOLDER being the netlist's)")
    stage.set_defaults(handler=stage_command)

    rise_fit.register(commands)
