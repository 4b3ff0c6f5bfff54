"""Edge, gap and idle-current study of the whole pump."""

import argparse
import copy
import hashlib
import json
import math
import re
import threading
import time
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from taylift.chain_bench import CYCLE_LIMIT, RELTOL, TIME_STEP, settle_values
from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.jsonfile import read_object
from taylift.kits import SignoffCorner, corner_lines
from taylift.measure import DRIFT_LIMIT, WINDOW, Traces, Waveform, efficiency, read_traces, stage_figures
from taylift.netlist import header, jinja_bodies, read_job, shown_path, write_text
from taylift.ngspice import echoed_number, prepare_run, run_deck
from taylift.pool import JobPool
from taylift.pump_model import Operating, design_from_sizes, predict
from taylift.render import render
from taylift.report import report
from taylift.sizes import PumpSizes, read_pump_sizes
from taylift.spec import limits_path, read_spec

TEMPLATE = "study_pump.spice.j2"
DECK = "bench.spice"
TRACES = "traces.txt"
SIZES = "charge_pump.json"
STAGE_NETLIST = "pump_stage.spice"
PUMP_NETLIST = "charge_pump.spice"
RUN_ROOT = Path("build/runs/study")
STAGES = 4
OUTPUT = "vout"
INSTANCE = "xdut"

# Bench conditions in A, F and s, and the cycles of the edge runs, of which the first is not kept
LOAD_AMPS = 1e-6
LOAD_FARADS = 100e-12
CLOCK_EDGE = 1e-9
EDGE_CYCLES = 10

# Edge levels as shares of VDD, the gap taken between the 10 % crossings
LOW_SHARE = 0.1
HIGH_SHARE = 0.9

# Targets of the study: the slowest plate edge (10 to 90 %) at every edge corner, the least gap over both edges at
# tt, and the idle current of each count at ff and 27 C, which must stay within the idle budget per pump
EDGE_LIMIT_NS = 5.0
GAP_RANGE_NS = (1.0, 3.0)
GAP_CORNER = "tt"
IDLE_BUDGET_NA = 5.0

# Idle point: leakage gmin in S, temperature in C, and the share of VDD within which a latch node counts as at its rail
IDLE_GMIN = 1e-15
IDLE_TEMP_C = 27.0
RAIL_SHARE = 0.1

# The idle deck's sources, whose currents must sum to zero within this share of the supply current. An operating
# point of the pump that ngspice reports as converged can leave hundreds of nA drawn from vvdd that return nowhere.
IDLE_SOURCES = ("vvdd", "vvss", "vclk", "vdis", "vn1", "vn0")
BALANCE_SHARE = 0.01

# Precharge values come from the model at this corner of the device data
MODEL_CORNER = "tt"
EDGE_CORNERS = ("tt", "ff_hot")
SETTLED_CORNER = "tt"
IDLE_CORNER = "ff_hot"
IDLE_COUNTS = (4, 1)
RUNS = ("edges", "settled", "idle")

# Keys that a variant may change, as dotted paths into the sizes file
CHANGEABLE = re.compile(r"(delay\.(nmos|pmos)\.(w_um|l_um)|delay\.inverters|driver\.(nmos|pmos)\.(w_um|l_um)"
                        r"|driver\.taper|driver\.inverters)")


# Variants
@dataclass(frozen=True)
class Variant:
    """A name and the changes it makes to the sizes file, each a dotted key and its new value."""

    name: str
    changes: tuple[tuple[str, float | int], ...] = ()

    @property
    def label(self) -> str:
        return " ".join(f"{key}={value:g}" for key, value in self.changes) or "as committed"


def parse_variant(words: list[str]) -> Variant:
    """NAME followed by KEY=VALUE words, as --variant takes them."""
    if not words:
        raise TayliftError("--variant needs a name")
    name, *settings = words
    if not re.fullmatch(r"[\w.-]+", name) or name in (".", ".."):
        raise TayliftError(f"variant name '{name}' must be one plain folder name")
    changes = []
    for word in settings:
        key, equals, text = word.partition("=")
        if not equals or not CHANGEABLE.fullmatch(key):
            raise TayliftError(f"variant {name}: '{word}' is not KEY=VALUE with KEY one of delay.nmos.l_um, "
                               f"delay.inverters, driver.nmos.w_um, driver.taper, driver.inverters and the like")
        try:
            value = int(text) if key.endswith("inverters") else float(text)
        except ValueError:
            raise TayliftError(f"variant {name}: {key} takes a {'whole ' if key.endswith('inverters') else ''}"
                               f"number, not '{text}'") from None
        if not math.isfinite(value) or value <= 0:
            raise TayliftError(f"variant {name}: {key} must be above 0, not {text}")
        if key in (earlier for earlier, _ in changes):
            raise TayliftError(f"variant {name}: {key} is set twice")
        changes.append((key, value))
    return Variant(name, tuple(changes))


def changed_sizes(data: dict[str, Any], variant: Variant, origin: Path) -> dict[str, Any]:
    """A copy of the sizes file's data with the variant's changes."""
    changed = copy.deepcopy(data)
    for key, value in variant.changes:
        *groups, last = key.split(".")
        target = changed
        for group in groups:
            target = target.get(group) if isinstance(target, dict) else None
        if not isinstance(target, dict) or last not in target:
            raise TayliftError(f"{origin}: variant {variant.name}: no key {key} to change")
        target[last] = value
    changed["variant"] = {"name": variant.name, "base": shown_path(origin),
                          "changes": {key: value for key, value in variant.changes}}
    return changed


@dataclass(frozen=True)
class VariantFiles:
    variant: Variant
    folder: Path
    sizes: PumpSizes
    netlist_sha256: str


def write_variant(base: Path, variant: Variant, root: Path) -> VariantFiles:
    """The variant's sizes file and its stage and pump netlists in root/NAME."""
    folder = Path(root) / variant.name
    sizes_path = write_text(folder / SIZES, json.dumps(changed_sizes(read_object(base), variant, base), indent=2)
                            + "\n")
    job = read_job(sizes_path, ("stage", "pump"))
    bodies = jinja_bodies(job, ("stage", "pump"))
    generator = "the Jinja2 templates"
    write_text(folder / STAGE_NETLIST, header(sizes_path, generator) + bodies["stage"])
    write_text(folder / PUMP_NETLIST, header(sizes_path, generator) + bodies["pump"])
    digest = hashlib.sha256((bodies["stage"] + bodies["pump"]).encode()).hexdigest()
    return VariantFiles(variant, folder, read_pump_sizes(sizes_path), digest)


# Plate edges and the gap
@dataclass(frozen=True)
class Transition:
    """One whole plate edge: rising or falling, from its first to its last level crossing, in s."""

    rising: bool
    start: float
    end: float

    @property
    def seconds(self) -> float:
        return self.end - self.start

    @property
    def low_crossing(self) -> float:
        """Where the edge passes the low level: its start when rising, its end when falling."""
        return self.start if self.rising else self.end


def _crossing(t0: float, v0: float, t1: float, v1: float, level: float) -> float:
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def transitions(waveform: Waveform, low: float, high: float) -> list[Transition]:
    """Every whole edge between the two levels.

    A rise runs from the last upward crossing of low to the following crossing of high, a fall from the last downward
    crossing of high to the following crossing of low, so a bump that turns back before the other level is no edge.
    Samples before the waveform first reaches either level are skipped.
    """
    if not low < high:
        raise TayliftError(f"edge levels {low:g} and {high:g} V must rise")
    found: list[Transition] = []
    state = None
    last_up = last_down = None
    times, values = waveform.times, waveform.values
    for index, value in enumerate(values):
        if index == 0:
            state = "low" if value <= low else "high" if value >= high else None
            continue
        t0, v0, t1 = times[index - 1], values[index - 1], times[index]
        if v0 < low <= value:
            last_up = _crossing(t0, v0, t1, value, low)
        if v0 > high >= value:
            last_down = _crossing(t0, v0, t1, value, high)
        if value >= high and state != "high":
            if state == "low" and last_up is not None:
                found.append(Transition(True, last_up, _crossing(t0, v0, t1, value, high)))
            state = "high"
        elif value <= low and state != "low":
            if state == "high" and last_down is not None:
                found.append(Transition(False, last_down, _crossing(t0, v0, t1, value, low)))
            state = "low"
    return found


@dataclass(frozen=True)
class Edge:
    """The slowest 10 to 90 % plate edge, in s, and where it is."""

    seconds: float
    plate: str
    rising: bool

    @property
    def where(self) -> str:
        return f"{self.plate} {'rising' if self.rising else 'falling'}"


@dataclass(frozen=True)
class Gap:
    """The least gap between one plate's fall and the other plate's rise past 10 % of VDD, in s."""

    seconds: float
    stage: int
    falling: str
    rising: str

    @property
    def where(self) -> str:
        return f"stage {self.stage}, {self.falling} falls and {self.rising} rises"


def plate_name(phase: str, stage: int) -> str:
    return f"{INSTANCE}.p{phase}_{stage}"


def plate_vectors(stages: int = STAGES) -> list[str]:
    return [f"v({plate_name(phase, k)})" for k in range(1, stages + 1) for phase in "ab"]


def plate_transitions(traces: Traces, vdd: float, stages: int = STAGES) -> dict[str, list[Transition]]:
    """Each plate's whole edges, every plate with at least one rise and one fall."""
    edges = {}
    for k in range(1, stages + 1):
        for phase in "ab":
            plate = plate_name(phase, k)
            found = transitions(traces.waveform(f"v({plate})"), LOW_SHARE * vdd, HIGH_SHARE * vdd)
            for rising in (True, False):
                if not any(edge.rising == rising for edge in found):
                    raise TayliftError(f"{traces.path}: plate {plate} never {'rises' if rising else 'falls'} "
                                       f"through {LOW_SHARE:.0%} and {HIGH_SHARE:.0%} of {vdd:g} V")
            edges[plate] = found
    return edges


def slowest_edge(edges: dict[str, list[Transition]]) -> Edge:
    """The longest 10 to 90 % time over every plate and both directions."""
    if not edges:
        raise TayliftError("no plate edges to measure")
    worst = max(((edge.seconds, plate, edge.rising) for plate, found in edges.items() for edge in found),
                key=lambda item: item[0])
    return Edge(*worst)


def edge_gaps(falling: list[Transition], rising: list[Transition], period: float) -> list[float]:
    """For each rise of one plate, its 10 % crossing less that of the other plate's nearest fall.

    A negative gap is an overlap. A rise with no fall of the other plate within a quarter period has no gap, so the
    phases are broken, and that fails.
    """
    falls = [edge.low_crossing for edge in falling if not edge.rising]
    gaps = []
    for edge in rising:
        if not edge.rising:
            continue
        nearest = min(falls, key=lambda moment: abs(edge.low_crossing - moment), default=None)
        if nearest is None or abs(edge.low_crossing - nearest) > period / 4:
            raise TayliftError(f"a rise at {edge.low_crossing * 1e9:.3f} ns has no fall of the other plate within a "
                               f"quarter period")
        gaps.append(edge.low_crossing - nearest)
    if not gaps:
        raise TayliftError("no rise to take a gap from")
    return gaps


def least_gaps(edges: dict[str, list[Transition]], period: float, stages: int = STAGES) -> tuple[Gap, Gap]:
    """The least gap over every stage for each of the two edges: a falls and b rises, then b falls and a rises."""
    least = []
    for first, second in (("a", "b"), ("b", "a")):
        candidates = []
        for k in range(1, stages + 1):
            falling, rising = plate_name(first, k), plate_name(second, k)
            if falling not in edges or rising not in edges:
                raise TayliftError(f"no edges of plate {falling if falling not in edges else rising}")
            try:
                gaps = edge_gaps(edges[falling], edges[rising], period)
            except TayliftError as error:
                raise TayliftError(f"stage {k}, {falling} to {rising}: {error}") from None
            candidates.append(Gap(min(gaps), k, falling, rising))
        least.append(min(candidates, key=lambda gap: gap.seconds))
    return least[0], least[1]


def count_held(traces: Traces, vdd: float) -> None:
    """Fail unless both count latch nodes stayed at VDD, which stands for N=4."""
    for node in (f"{INSTANCE}.lat_1", f"{INSTANCE}.lat_0"):
        lowest = min(traces.waveform(f"v({node})").values)
        if lowest < (1 - RAIL_SHARE) * vdd:
            raise TayliftError(f"{traces.path}: {node} fell to {lowest:.3f} V, so the pump left N=4")


# Idle current
@dataclass(frozen=True)
class IdlePoint:
    stages: int
    nanoamps: float
    levels: dict[str, float] = field(default_factory=dict)


def idle_nodes(stages: int, vdd: float) -> list[tuple[str, float]]:
    """The count latch and hold latch nodes with their expected level."""
    code = stages - 1
    return [(f"{INSTANCE}.lat_1", vdd * (code >> 1)), (f"{INSTANCE}.lat_0", vdd * (code & 1)),
            (f"{INSTANCE}.hold", 0.0), (f"{INSTANCE}.hold_b", vdd)]


def idle_nodesets(stages: int, vdd: float) -> list[tuple[str, float]]:
    """The latch nodes, and every pump node at VDD but the bypass gates of the bypassed stages at 0 V."""
    nodes = idle_nodes(stages, vdd)
    bypassed = STAGES - stages
    for k in range(1, STAGES + 1):
        nodes.append((OUTPUT if k == STAGES else f"{INSTANCE}.out_{k}", vdd))
        nodes += [(f"{INSTANCE}.xs{k}.a", vdd), (f"{INSTANCE}.xs{k}.b", vdd)]
        if k < STAGES:
            nodes.append((f"{INSTANCE}.g_{k}", 0.0 if k <= bypassed else vdd))
        nodes += [(f"{INSTANCE}.h_{k}", vdd), (f"{INSTANCE}.c_{k}", vdd)]
    return nodes


def _idle_lines(output: str, key: str, words: int, origin: str) -> list[list[str]]:
    found = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [key]]
    for values in found:
        if len(values) != words:
            raise TayliftError(f"{origin}: garbled {key} line: '{key} {' '.join(values)}'")
    return found


def _float(text: str, what: str, origin: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise TayliftError(f"{origin}: {what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise TayliftError(f"{origin}: {what} is {text}")
    return value


def idle_point(output: str, stages: int, vdd: float, origin: str = "ngspice output") -> IdlePoint:
    """Supply current in nA of a converged operating point with the latch at the count, from the deck's echo lines."""
    converged = _idle_lines(output, "idle_converged", 1, origin)
    if not converged:
        raise TayliftError(f"{origin}: no idle_converged line, so the operating point at N={stages} did not run")
    if converged[-1][0] != "1":
        raise TayliftError(f"{origin}: the operating point at N={stages} did not converge")

    # Check every latch node at its rail
    levels = {node: _float(value, node, origin) for node, value in _idle_lines(output, "idle_v", 2, origin)}
    for node, expected in idle_nodes(stages, vdd):
        if node not in levels:
            raise TayliftError(f"{origin}: no idle_v line for {node}")
        if abs(levels[node] - expected) > RAIL_SHARE * vdd:
            raise TayliftError(f"{origin}: {node} sits at {levels[node]:.3f} V, not {expected:g} V, so the latches "
                               f"left N={stages}")

    # Take the current drawn from vvdd, which ngspice gives as flowing into the source, once every source's is known
    currents = {source: _float(value, f"i({source})", origin)
                for source, value in _idle_lines(output, "idle_i", 2, origin)}
    for source in IDLE_SOURCES:
        if source not in currents:
            raise TayliftError(f"{origin}: no idle_i line for {source}")
    branch = currents["vvdd"]
    if branch >= 0:
        raise TayliftError(f"{origin}: vvdd takes in {branch * 1e9:.4g} nA at N={stages} rather than supplying it, "
                           f"which no idle pump does")

    # Refuse a point whose sources' currents do not balance, since it is no DC solution
    balance = sum(currents[source] for source in IDLE_SOURCES)
    if abs(balance) > BALANCE_SHARE * abs(branch):
        raise TayliftError(f"{origin}: the sources' currents sum to {balance * 1e9:.4g} nA against "
                           f"{-branch * 1e9:.4g} nA drawn from vvdd at N={stages}, so the operating point is no DC "
                           f"solution")
    return IdlePoint(stages, -branch * 1e9, levels)


# Decks
@dataclass(frozen=True)
class Run:
    """One ngspice run of a variant: edges or settled at a corner, or idle at a count."""

    kind: str
    corner: SignoffCorner
    stages: int = STAGES
    gmin: float = IDLE_GMIN

    @property
    def name(self) -> str:
        if self.kind == "idle":
            other = "" if self.gmin == IDLE_GMIN else f"_gmin{self.gmin:g}"
            return f"idle_{self.corner.process}_{IDLE_TEMP_C:g}c_n{self.stages}{other}"
        return f"{self.kind}_{self.corner.name}"


def precharge_nodes(taps: tuple[float, ...], vdd: float) -> list[tuple[str, float]]:
    """The count and hold latches at N=4 and every pump node at its settled value with clk low."""
    if len(taps) != STAGES:
        raise TayliftError(f"{len(taps)} tap values for {STAGES} stages")
    nodes = idle_nodes(STAGES, vdd)
    inputs = (vdd, *taps[:-1])
    for k in range(1, STAGES + 1):
        tap = taps[k - 1]
        nodes.append((OUTPUT if k == STAGES else f"{INSTANCE}.out_{k}", tap))
        nodes += [(f"{INSTANCE}.xs{k}.a", inputs[k - 1]), (f"{INSTANCE}.xs{k}.b", tap)]
        if k < STAGES:
            nodes.append((f"{INSTANCE}.g_{k}", tap))
        nodes += [(f"{INSTANCE}.h_{k}", tap), (f"{INSTANCE}.c_{k}", tap)]
    return nodes


def count_vectors() -> list[str]:
    return [f"v({INSTANCE}.lat_1)", f"v({INSTANCE}.lat_0)"]


def settled_vectors() -> list[str]:
    return [f"v({OUTPUT})", "v(vdd)", "i(vvdd)", *count_vectors()]


def render_run(files: VariantFiles, run: Run, taps: tuple[float, ...]) -> str:
    sizes = files.sizes
    corner = run.corner
    period = 1 / sizes.clock.frequency_hz
    temp = IDLE_TEMP_C if run.kind == "idle" else None
    where = f"{corner.process} at {temp:g} C" if temp is not None else corner.name
    analysis = "op" if run.kind == "idle" else "tran"
    title = (f"* {analysis}_charge_pump_{run.kind}: variant {files.variant.name} ({files.variant.label}), "
             f"N={run.stages}, {where}; generated from {shown_path(files.folder / SIZES)} by taylift study-pump, "
             f"do not edit")
    values: dict[str, object] = dict(title=title, setup=corner_lines(sizes.kit, corner, temp), bench=run.kind,
                                     stage_netlist=f"../{STAGE_NETLIST}", pump_netlist=f"../{PUMP_NETLIST}",
                                     vdd=corner.vdd)
    if run.kind == "idle":
        code = run.stages - 1
        return render(TEMPLATE, **values, gmin=run.gmin, n1=corner.vdd * (code >> 1), n0=corner.vdd * (code & 1),
                      nodes=idle_nodesets(run.stages, corner.vdd), checked=idle_nodes(run.stages, corner.vdd),
                      sources=IDLE_SOURCES)
    values |= dict(reltol=RELTOL, clock_delay=period / 2, clock_edge=CLOCK_EDGE, clock_width=period / 2 - CLOCK_EDGE,
                   period=period, load_amps=LOAD_AMPS, load_farads=LOAD_FARADS,
                   nodes=precharge_nodes(taps, corner.vdd), waveform=TRACES)
    if run.kind == "edges":
        return render(TEMPLATE, **values, step=TIME_STEP, stop=EDGE_CYCLES * period, start=period,
                      vectors=plate_vectors() + count_vectors())
    settle = settle_values(OUTPUT, tuple(settled_vectors()), period, CYCLE_LIMIT, DRIFT_LIMIT)
    return render(TEMPLATE, **(values | settle), step=TIME_STEP)


# Runs
@dataclass
class Outcome:
    """What one run measured, with its wall time."""

    run: Run
    seconds: float
    figures: dict[str, Any]


def measure_edges(folder: Path, vdd: float, period: float) -> dict[str, Any]:
    traces = read_traces(folder / TRACES, tuple(plate_vectors() + count_vectors()))
    count_held(traces, vdd)
    edges = plate_transitions(traces, vdd)
    slowest = slowest_edge(edges)
    first, second = least_gaps(edges, period)
    return {"edge_ns": slowest.seconds * 1e9, "edge_at": slowest.where,
            "gap_ab_ns": first.seconds * 1e9, "gap_ab_at": first.where,
            "gap_ba_ns": second.seconds * 1e9, "gap_ba_at": second.where,
            "gap_ns": min(first.seconds, second.seconds) * 1e9}


def measure_settled(folder: Path, output: str, vdd: float, period: float) -> dict[str, Any]:
    cycles = echoed_number(output, "cycles_run")
    if not cycles.is_integer() or not WINDOW + 1 <= cycles <= CYCLE_LIMIT:
        raise TayliftError(f"ngspice echoed {cycles:g} cycles, outside {WINDOW + 1} to {CYCLE_LIMIT}; see {folder}")
    traces = read_traces(folder / TRACES, tuple(settled_vectors()))
    count_held(traces, vdd)
    figures = stage_figures(traces.waveform(f"v({OUTPUT})"), period, int(cycles))
    percent = efficiency(traces, f"v({OUTPUT})", [("v(vdd)", "i(vvdd)")], (cycles - WINDOW) * period,
                         cycles * period, LOAD_AMPS, LOAD_FARADS)
    return {"efficiency": percent, "vout": figures.vout, "ripple_mv": figures.ripple_mv,
            "drift_uv": figures.drift_uv, "cycles": figures.cycles, "settled": figures.settled}


def execute(files: VariantFiles, run: Run, taps: tuple[float, ...], progress: Callable[[str], None]) -> Outcome:
    """Write the run's deck in its own folder below the variant's, run it and measure it."""
    folder = prepare_run(files.folder, run.name, files.sizes.kit)
    (folder / DECK).write_text(render_run(files, run, taps))
    progress(f"ngspice {folder / DECK}")
    started = time.monotonic()
    log = folder / "ngspice.log"
    try:
        output = run_deck(folder, DECK, progress)
    except TayliftError:
        # Name a failed operating point rather than the exit code that ngspice gives it
        if run.kind == "idle" and log.is_file() and "idle_converged 0" in log.read_text(errors="replace"):
            idle_point(log.read_text(errors="replace"), run.stages, run.corner.vdd, str(log))
        raise
    seconds = time.monotonic() - started
    period = 1 / files.sizes.clock.frequency_hz
    if run.kind == "idle":
        point = idle_point(output, run.stages, run.corner.vdd, str(log))
        figures: dict[str, Any] = {"idle_na": point.nanoamps}
    elif run.kind == "edges":
        figures = measure_edges(folder, run.corner.vdd, period)
    else:
        figures = measure_settled(folder, output, run.corner.vdd, period)
    return Outcome(run, seconds, figures)


def planned_runs(corners: dict[str, SignoffCorner], kinds: tuple[str, ...], gmin: float = IDLE_GMIN) -> list[Run]:
    """The runs of one variant, the longest first."""
    runs = []
    if "settled" in kinds:
        runs.append(Run("settled", corners[SETTLED_CORNER]))
    if "edges" in kinds:
        runs += [Run("edges", corners[name]) for name in EDGE_CORNERS]
    if "idle" in kinds:
        runs += [Run("idle", corners[IDLE_CORNER], stages, gmin) for stages in IDLE_COUNTS]
    return runs


@dataclass
class VariantResult:
    files: VariantFiles
    taps: tuple[float, ...]
    model: dict[str, float]
    outcomes: dict[str, Outcome] = field(default_factory=dict)
    failures: dict[str, str] = field(default_factory=dict)


def model_check(sizes: PumpSizes, devices_path: Path) -> tuple[tuple[float, ...], dict[str, float]]:
    """The model's settled taps at the model corner for the precharge, and its plate edge at the edge corners and
    driver idle current at ff and 27 C as a check on the runs."""
    devices = read_devices(devices_path)
    if devices.kit != sizes.kit.name:
        raise TayliftError(f"{devices_path}: kit {devices.kit}, not {sizes.kit.name} as in {sizes.path}")
    operating = Operating(vdd=devices.vdd, frequency=sizes.clock.frequency_hz, load_amps=LOAD_AMPS,
                          load_farads=LOAD_FARADS)

    def prediction(name: str):
        corner = devices.corner(name)
        return predict(design_from_sizes(sizes, corner), operating, corner)

    figures = {f"edge_{name}_ns": prediction(name).edge_s * 1e9 for name in EDGE_CORNERS}
    figures["idle_na"] = prediction(IDLE_CORNER).idle_amps * 1e9
    return prediction(MODEL_CORNER).taps, figures


def run_study(results: list[VariantResult], runs: list[Run], jobs: int, say: Callable[[str], None]) -> None:
    """Every run of every variant, jobs at a time."""
    lock = threading.Lock()

    def tell(result: VariantResult, run: Run) -> Callable[[str], None]:
        def line(text: str) -> None:
            with lock:
                say(f"{result.files.variant.name} {run.name}: {text}")
        return line

    with JobPool[tuple[VariantResult, Run]](jobs) as pool:
        for run in runs:
            for result in results:
                pool.add((result, run), execute, result.files, run, result.taps, tell(result, run))
        for (result, run), outcome, error in pool.finished():
            if error is not None:
                result.failures[run.name] = str(error)
                tell(result, run)(f"failed: {error}")
                continue
            result.outcomes[run.name] = outcome
            shown = ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                              for key, value in outcome.figures.items())
            tell(result, run)(f"done in {outcome.seconds:.0f} s: {shown}")


# Targets
def target_misses(expected: list[Run], outcomes: dict[str, Outcome], failures: dict[str, str]) -> list[str]:
    """Every target that a variant's runs miss, and every expected run that gave no figure."""
    misses = []
    for run in expected:
        if run.name in failures:
            misses.append(f"{run.name} failed")
            continue
        if run.name not in outcomes:
            misses.append(f"{run.name} not run")
            continue
        figures = outcomes[run.name].figures
        if run.kind == "edges":
            if figures["edge_ns"] > EDGE_LIMIT_NS:
                misses.append(f"{run.name}: edge {figures['edge_ns']:.3f} ns ({figures['edge_at']}) over "
                              f"{EDGE_LIMIT_NS:g} ns")
            if run.corner.name == GAP_CORNER:
                low, high = GAP_RANGE_NS
                least = min(figures["gap_ab_ns"], figures["gap_ba_ns"])
                greatest = max(figures["gap_ab_ns"], figures["gap_ba_ns"])
                if least < low:
                    misses.append(f"{run.name}: gap {least:.3f} ns under {low:g} ns")
                if greatest > high:
                    misses.append(f"{run.name}: gap {greatest:.3f} ns over {high:g} ns")
        elif run.kind == "idle" and figures["idle_na"] > IDLE_BUDGET_NA:
            misses.append(f"{run.name}: idle {figures['idle_na']:.4g} nA over the {IDLE_BUDGET_NA:g} nA budget")
    return misses


# Table
def _cell(result: VariantResult, run: str, key: str, digits: int) -> str:
    if run in result.failures:
        return "failed"
    outcome = result.outcomes.get(run)
    if outcome is None:
        return "not run"
    return f"{outcome.figures[key]:.{digits}f}"


def table_lines(results: list[VariantResult], expected: list[Run]) -> list[str]:
    """One line per variant: slowest edge and least gaps of each edge run, efficiency, idle current of each count."""
    edge_runs = [run for run in expected if run.kind == "edges"]
    settled = [run.name for run in expected if run.kind == "settled"]
    idle = [run for run in expected if run.kind == "idle"]
    heading = ["variant"]
    heading += [f"edge {run.corner.name} ns" for run in edge_runs]
    heading += [f"gap {run.corner.name} ns (a-b, b-a)" for run in edge_runs]
    heading += [f"efficiency {SETTLED_CORNER} %", "vout V", "cycles"]
    heading += [f"idle n{run.stages} nA" for run in idle]
    lines = [" | ".join(heading)]
    for result in results:
        row = [result.files.variant.name]
        row += [_cell(result, run.name, "edge_ns", 3) for run in edge_runs]
        row += [f"{_cell(result, run.name, 'gap_ab_ns', 2)}, {_cell(result, run.name, 'gap_ba_ns', 2)}"
                for run in edge_runs]
        row += [_cell(result, name, key, digits) for name in settled
                for key, digits in (("efficiency", 1), ("vout", 3), ("cycles", 0))]
        row += [_cell(result, run.name, "idle_na", 4) for run in idle]
        lines.append(" | ".join(row))
    return lines


def result_data(result: VariantResult, misses: list[str]) -> dict[str, Any]:
    return {"variant": result.files.variant.name, "changes": dict(result.files.variant.changes),
            "folder": str(result.files.folder), "netlist_sha256": result.files.netlist_sha256,
            "precharge_taps": list(result.taps), "model": result.model,
            "runs": {name: {"seconds": outcome.seconds, **outcome.figures}
                     for name, outcome in result.outcomes.items()},
            "failures": result.failures,
            "misses": misses}


# Command
def command_line(arguments: argparse.Namespace) -> str:
    words = ["taylift study-pump", shown_path(arguments.sizes)]
    for variant in arguments.variant or []:
        words.append("--variant " + " ".join(variant))
    if tuple(arguments.runs) != RUNS:
        words.append("--runs " + " ".join(arguments.runs))
    if arguments.idle_gmin != IDLE_GMIN:
        words.append(f"--idle-gmin {arguments.idle_gmin:g}")
    words.append(f"--jobs {arguments.jobs}")
    return " ".join(words)


def study_command(arguments: argparse.Namespace) -> int:
    variants = [parse_variant(words) for words in arguments.variant or [["committed"]]]
    names = [variant.name for variant in variants]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TayliftError(f"variant {repeated[0]} is named more than once")
    kinds = tuple(arguments.runs)
    unknown = [kind for kind in kinds if kind not in RUNS]
    if unknown:
        raise TayliftError(f"--runs takes {', '.join(RUNS)}, not {unknown[0]}")
    if not 0 < arguments.idle_gmin <= 1e-12:
        raise TayliftError(f"--idle-gmin {arguments.idle_gmin:g} S must be above 0 and at most ngspice's default of "
                           f"1e-12 S")

    # Read the base and its corners, and write every variant before running any
    base = read_pump_sizes(arguments.sizes)
    if base.stages != STAGES:
        raise TayliftError(f"{base.path}: the study is written for {STAGES} stages, not {base.stages}")
    spec = read_spec(arguments.limits or limits_path(base.kit))
    corners = {name: spec.corner(name) for name in {*EDGE_CORNERS, SETTLED_CORNER, IDLE_CORNER}}
    devices = arguments.devices or Path(arguments.sizes).with_name("devices.json")
    source = command_line(arguments)
    report(f"study-pump: {source}")
    results = []
    for variant in variants:
        files = write_variant(arguments.sizes, variant, arguments.run_dir)
        taps, model = model_check(files.sizes, devices)
        report(f"study-pump: {variant.name}: {variant.label}; sizes and netlists in {files.folder}; precharge "
               f"{', '.join(f'{tap:.3f}' for tap in taps)} V; model edge {model['edge_tt_ns']:.3f} ns at tt, "
               f"{model['edge_ff_hot_ns']:.3f} ns at ff_hot, driver idle {model['idle_na']:.4f} nA at ff 27 C")
        results.append(VariantResult(files, taps, model))
    runs = planned_runs(corners, kinds, arguments.idle_gmin)
    report(f"study-pump: {len(runs) * len(results)} runs, {arguments.jobs} at a time")

    # Run, then print the table, the wall time of every run and the targets each variant misses
    started = time.monotonic()
    run_study(results, runs, arguments.jobs, report)
    wall = time.monotonic() - started
    expected = planned_runs(corners, RUNS, arguments.idle_gmin)
    report("")
    for line in table_lines(results, expected):
        report(line)
    report("")
    for result in results:
        times = ", ".join(f"{name} {outcome.seconds:.0f} s" for name, outcome in result.outcomes.items())
        report(f"wall time, {result.files.variant.name}: {times or 'no run finished'}")
    report(f"wall time, whole study: {wall:.0f} s")
    misses = {}
    for result in results:
        misses[result.files.variant.name] = target_misses(expected, result.outcomes, result.failures)
        shown = "; ".join(misses[result.files.variant.name]) or "every target met"
        report(f"targets, {result.files.variant.name}: {shown}")
    failures = [(result.files.variant.name, name, error) for result in results
                for name, error in result.failures.items()]
    for variant, name, error in failures:
        report(f"failed: {variant} {name}: {error}")

    # Write every figure with the command that made it
    base_digest = hashlib.sha256(Path(arguments.sizes).read_bytes()).hexdigest()
    table = {"source": source, "base": shown_path(arguments.sizes), "base_sha256": base_digest, "wall_seconds": wall,
             "variants": [result_data(result, misses[result.files.variant.name]) for result in results]}
    written = write_text(arguments.table or Path(arguments.run_dir) / "study.json", json.dumps(table, indent=2) + "\n")
    report(f"study-pump: wrote {written}")
    if failures:
        report(f"taylift: {len(failures)} of {len(runs) * len(results)} runs failed")
        return 1
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    study = commands.add_parser("study-pump", help="run the edge, gap, efficiency and idle-current study of the pump")
    study.add_argument("sizes", type=Path, help="sizes JSON, design/KIT/charge_pump.json")
    study.add_argument("--variant", nargs="+", action="append", metavar="WORD",
                       help="NAME [KEY=VALUE ...], KEY being delay.nmos.l_um, delay.inverters, driver.nmos.w_um, "
                            "driver.taper, driver.inverters and the like (repeatable; default one variant, committed)")
    study.add_argument("--runs", nargs="+", default=list(RUNS), help=f"runs of each variant (default {' '.join(RUNS)})")
    study.add_argument("--idle-gmin", type=float, default=IDLE_GMIN,
                       help=f"gmin of the idle operating points in S (default {IDLE_GMIN:g})")
    study.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    study.add_argument("--devices", type=Path, help="device data for the precharge (default devices.json beside the "
                                                    "sizes)")
    study.add_argument("--limits", type=Path, help="limits file that names the corners (default "
                                                   "signoff/pump_KIT.limits.toml)")
    study.add_argument("--run-dir", type=Path, default=RUN_ROOT,
                       help=f"root of the variant folders (default {RUN_ROOT})")
    study.add_argument("--table", type=Path, help="JSON of the figures (default study.json in the run root)")
    study.set_defaults(handler=study_command)
