"""Sign-off decks of the whole pump."""

import argparse
import re
from dataclasses import dataclass, replace
from pathlib import Path

from taylift.chain_bench import CYCLE_LIMIT, STARTUP_RELTOL, TIME_STEP, settle_values
from taylift.devices import KitData, read_devices
from taylift.errors import TayliftError
from taylift.kits import Kit
from taylift.measure import DRIFT_LIMIT
from taylift.netlist import shown_path, write_text
from taylift.pump_model import Operating, design_from_sizes, predict
from taylift.render import render
from taylift.report import report
from taylift.sizes import PumpSizes, read_pump_sizes
from taylift.states import TEMP_TOLERANCE, VDD_TOLERANCE, StoredState, read_states
from taylift.stress import netlist_cells, rated_devices

SETTLED_TEMPLATE = "bench_settled.spice.j2"
MODE_TEMPLATE = "bench_mode.spice.j2"
STARTUP_TEMPLATE = "bench_startup.spice.j2"
IDLE_TEMPLATE = "bench_idle.spice.j2"
PHASES_TEMPLATE = "bench_phases.spice.j2"
HELD_TEMPLATE = "bench_held.spice.j2"
BENCHES = ("n4", "n3", "n2", "n1", "startup", "idle", "mode", "phases", "held")

# The pump cell as the decks instantiate it
TOP_CELL = "charge_pump"
TOP_PORTS = ("vdd", "vss", "clk", "n1", "n0", "dis", "vout")
INSTANCE = "xdut"
OUTPUT = "vout"
STAGES = 4

# Bench conditions in A, F and s
LOAD_AMPS = 1e-6
LOAD_FARADS = 100e-12
CLOCK_EDGE = 1e-9

# Mode changes, times in s. Each run starts precharged at N=4 and runs MODE_LEAD before its first dis pulse, and a
# second change starts MODE_NEXT after the first one's window; n is set MODE_EARLY before dis rises, or MODE_LATE
# before dis falls when it is set late. The compliant pulse is longer than the discharge into 100 pF at every
# sign-off corner (8.3 to 9.4 us in the runs of this bench); the short one is the T2 case. After dis falls each change
# runs a window at the new count, longer where the detector holds the pump past dis. The windows show the new count
# applied and the output moving, not its settled value, which characterisation runs with a longer window.
MODE_LEAD = 5.25e-6
MODE_NEXT = 3.25e-6
MODE_EARLY = 2.5e-6
MODE_LATE = 2e-6
MODE_PULSE = 14e-6
MODE_SHORT_PULSE = 1e-6
MODE_WINDOW = 10e-6
MODE_HELD_WINDOW = 20e-6
MODE_WINDOW_LIMIT = 500e-6
MODE_BIG_FARADS = 200e-12

# vout and every tap count as discharged within this much of VDD, in V. The bypass enables must be low from this long
# after dis rises, in s: the hold latch and the enable gates switch within about 1 ns at tt
DISCHARGED_MARGIN = 0.4
HOLD_DELAY = 20e-9

# Loads of the characterisation sweep, in A, and the benches that take one
LOAD_RANGE = (0.1e-6, 10e-6)
LOADED_BENCHES = {"n4", "n3", "n2", "n1"}

# Run limits. The start-up limit lies past the 200 us row, and well inside signoff's 30 minutes per run.
STARTUP_CYCLE_LIMIT = 300
EFFICIENCY_WINDOW = 5
RISE_SHARE = 0.9

# A logic node counts as at its rail within this share of VDD
RAIL_SHARE = 0.1

# gmin of the leakage runs, in S. At 1e-15 the idle deck's operating point at ss_cold and 27 C was false (a NAND
# output at 1.25 V and 5.8 uA into the supply); at 1e-14 its supply currents balance to 5 pA, and gmin adds at most
# about 10 pA over the pump's junctions
IDLE_GMIN = 1e-14

# The idle bench's operating point runs at ngspice's default reltol
IDLE_RELTOL = 1e-3

# Largest imbalance of the supply currents that still counts as a converged operating point: 1 % of the supply
# current and 0.1 nA
BALANCE_SHARE = 0.01
BALANCE_FLOOR_NA = 0.1

# The held bench's tie from each tap to vdd in Ohm: open while the pump holds itself, where 1e15 Ohm passes under
# 1 fA at the 0.1 V that a loaded tap sits under VDD, and closed where the bench forces the taps to VDD
HELD_OPEN_OHMS = 1e15
HELD_FORCED_OHMS = 1

# Precharge values come from the stored settled state of the deck's corner, or from the model at this corner of the
# device data where none is stored
MODEL_CORNER = "tt"

# A settled deck prints its state this long after the clock's fall, when every plate has switched and clk is low as at
# the start of a deck. The last plate crossed 9.4 ns after its clock edge at ss_cold.
STATE_DELAY = 25e-9

# Largest time step of the pump decks in s. ngspice's default is the print step of 10 ns, which at reltol 1e-3 makes
# about 100 of the 166 time points of a cycle; between the clock edges the pump needs none of them.
MAX_STEP = 100e-9

# The supply charge counter of the efficiency: a copy of the vvdd current into this capacitance, in F
COUNTER_FARADS = 1e-9

# Supply and input sources whose currents the decks read, and the nodes that their checks read, saved beside the
# device nodes whether or not a device of the netlist touches them
SOURCES = ("vvdd", "vvss", "vclk", "vdis", "vn1", "vn0")
WATCHED = ("vdd", OUTPUT, *(f"{INSTANCE}.{node}" for node in ("out_1", "out_2", "out_3", "lat_1", "lat_0", "cnt_1",
                                                              "cnt_0", "byp_1", "byp_2", "byp_3", "hold")))

# The whole pump settles to the same output within 0.1 mV at reltol 1e-4 as at the chain benches' 1e-5 (the n3
# deck at tt: 4.52114 against 4.52121 V, 23 cycles each), in about 60 % of the time. Every transient of the pump
# runs at 1e-4, the mode bench's too: at 1e-3 with the 100 ns step the largest MOS voltage of the mode and start-up
# benches came out at 2.6 to 3.6 V against 1.6 to 1.9 V, the tt start-up stalled at 2.30 V, and the outputs after a
# count change moved by up to 68 mV.
PUMP_RELTOL = 1e-4
MODE_RELTOL = PUMP_RELTOL

# Tolerances that the tolerance study may set in place of each bench's own
RELTOL_RANGE = (1e-6, 1e-3)

# The phases bench. Its gap runs from one plate's fall through GAP_SHARE of VDD to the other plate's rise through it.
# At reltol 5e-5 the gap at tt kept within 4 ps of a run at 1e-5, nominal and in five mismatch draws, where 1e-4
# missed by up to 24 ps. The clock first rises PHASES_LEAD after the start, and the run stops PHASES_STOP_MARGIN
# after its second rise. From the stored state a lead of 100 ns moved the gaps of the first fall by 2 ps or less
# against a lead of half a period at every sign-off corner.
PHASES_BENCH = "phases"
GAP_SHARE = 0.1
PHASES_RELTOL = 5e-5
PHASES_LEAD = 100e-9
PHASES_STOP_MARGIN = 20e-9


@dataclass(frozen=True)
class Count:
    """A stage count, its latch bits and the bypass enable of each lower stage."""

    stages: int

    @property
    def bits(self) -> tuple[int, int]:
        code = self.stages - 1
        return code >> 1, code & 1

    @property
    def bypassed(self) -> int:
        return STAGES - self.stages

    def levels(self) -> list[tuple[str, int]]:
        """Each latch and decoder node with its expected rail, 1 for VDD."""
        n1, n0 = self.bits
        nodes = [("lat_1", n1), ("lat_0", n0), ("cnt_1", n1), ("cnt_0", n0)]
        nodes += [(f"byp_{k}", int(k <= self.bypassed)) for k in range(1, STAGES)]
        nodes.append(("hold", 0))
        return [(f"{INSTANCE}.{node}", level) for node, level in nodes]


@dataclass(frozen=True)
class Change:
    """One change of stage count through a dis pulse, with its times in s."""

    old: int
    new: int
    late: bool
    pulse: float
    rise: float
    window: float

    @property
    def fall(self) -> float:
        return self.rise + self.pulse

    @property
    def n_time(self) -> float:
        return self.fall - MODE_LATE if self.late else self.rise - MODE_EARLY

    @property
    def end(self) -> float:
        return self.fall + self.window

    @property
    def before(self) -> Count:
        return Count(self.old)

    @property
    def after(self) -> Count:
        return Count(self.new)

    @property
    def counted(self) -> bool:
        """A change from a charged N=4 with the compliant pulse, whose discharge time is the datasheet's."""
        return self.old == STAGES and self.pulse == MODE_PULSE

    @property
    def charged(self) -> list[str]:
        """vout and the taps above VDD at the old count, which the discharge brings down."""
        return [f"{INSTANCE}.out_{k}" for k in range(STAGES - self.old + 1, STAGES)] + [OUTPUT]

    @property
    def description(self) -> str:
        when = "late in the dis pulse" if self.late else "before dis rises"
        return f"N={self.old} to N={self.new}, n set {when}, dis high for {self.pulse * 1e6:g} us"


@dataclass(frozen=True)
class ModeRun:
    """One transient of the mode bench: one or two count changes from a precharged N=4."""

    name: str
    description: str
    changes: tuple[Change, ...]
    load_farads: float

    @property
    def stop(self) -> float:
        return self.changes[-1].end

    @property
    def parameters(self) -> list[tuple[str, str]]:
        """The parameters of the deck's dis and count sources, a missing second change placed past the stop."""
        values = [("load_farads", f"{self.load_farads:g}")]
        for index in (1, 2):
            if index <= len(self.changes):
                change = self.changes[index - 1]
                n_time, rise, fall = change.n_time, change.rise, change.fall
                hi, lo = Count(change.new).bits
            else:
                n_time, rise, fall = self.stop + 10e-6, self.stop + 20e-6, self.stop + 30e-6
                hi, lo = Count(self.changes[-1].new).bits
            values += [(f"tn_{index}", f"{n_time:g}"), (f"hi_{index}", str(hi)), (f"lo_{index}", str(lo)),
                       (f"tr_{index}", f"{rise:g}"), (f"tf_{index}", f"{fall:g}")]
        return values


def mode_runs(window: float = MODE_WINDOW) -> list[ModeRun]:
    """The mode bench's runs: 4 to 1 and back, 4 to 3, each with n early and late, a 1 us pulse, and 200 pF.

    A window longer than the sign-off one lets the output settle after each change, for characterisation.
    """
    held = max(window, MODE_HELD_WINDOW)
    def chain(*steps: tuple[int, bool, float, float]) -> tuple[Change, ...]:
        changes = []
        rise, old = MODE_LEAD, STAGES
        for new, late, pulse, window in steps:
            changes.append(Change(old, new, late, pulse, rise, window))
            rise, old = changes[-1].end + MODE_NEXT, new
        return tuple(changes)

    runs = []
    for late in (False, True):
        when = "late" if late else "early"
        runs.append(ModeRun(f"down1_{when}", f"4 to 1, then 1 to 4, n set {'late in' if late else 'before'} each "
                            "dis pulse", chain((1, late, MODE_PULSE, window), (4, late, MODE_PULSE, window)),
                            LOAD_FARADS))
    for late in (False, True):
        when = "late" if late else "early"
        runs.append(ModeRun(f"down3_{when}", f"4 to 3, n set {'late in' if late else 'before'} the dis pulse",
                            chain((3, late, MODE_PULSE, window)), LOAD_FARADS))
    runs.append(ModeRun("short_pulse", "4 to 1 with a 1 us dis pulse, the detector holding the pump until discharged",
                        chain((1, False, MODE_SHORT_PULSE, held)), LOAD_FARADS))
    runs.append(ModeRun("load_200p", "4 to 1 into 200 pF with the 100 pF pulse, the detector holding the rest",
                        chain((1, False, MODE_PULSE, held)), MODE_BIG_FARADS))
    return runs


# Saved nodes
def saved_nodes(paths: list[Path], kit: Kit) -> list[str]:
    """Every node at a terminal of a MOS or MIM of the pump, in netlist order, for the overstress check's raw files."""
    cells = netlist_cells(paths)
    if TOP_CELL in cells:
        top, origin = cells[TOP_CELL]
        ports = tuple(port.lower() for port in top.ports)
        if ports != TOP_PORTS:
            raise TayliftError(f"{origin}: {TOP_CELL} has ports {' '.join(ports)}, not {' '.join(TOP_PORTS)}, which "
                               "the decks connect by position")
    devices = rated_devices(cells, TOP_CELL, INSTANCE, TOP_PORTS, kit, ", ".join(map(str, paths)))
    nodes: dict[str, None] = {}
    for device in devices:
        nodes.update((node, None) for node in device.nodes if node != "0")
    nodes.update((node, None) for node in WATCHED)
    return list(nodes)


# Precharge
def settled_taps(sizes: PumpSizes, devices: KitData, count: int, load_amps: float = LOAD_AMPS) -> tuple[float, ...]:
    """The model's taps of the active stages at the model corner and load, lowest first."""
    if devices.kit != sizes.kit.name:
        raise TayliftError(f"{devices.path}: kit {devices.kit}, not {sizes.kit.name} as in {sizes.path}")
    corner = devices.corner(MODEL_CORNER)
    operating = Operating(vdd=devices.vdd, frequency=sizes.clock.frequency_hz, load_amps=load_amps,
                          load_farads=LOAD_FARADS)
    return predict(design_from_sizes(sizes, corner), operating, corner, active=count).taps


def precharge_nodes(count: int, taps: tuple[float, ...]) -> list[tuple[str, float | None]]:
    """Every node of the active stages with clk low; None stands for VDD.

    A running stage has plate a low and plate b high, so a sits at the stage input and b at its output. The bypassed
    stages are left to the operating point, which holds their taps at VDD through the bypass switches, because ngspice
    finds no operating point with their nodes forced as well.
    """
    if len(taps) != count:
        raise TayliftError(f"{len(taps)} tap values for {count} active stages")
    bypassed = STAGES - count
    outputs: list[float | None] = [None] * bypassed + list(taps)
    inputs = [None, *outputs[:-1]]
    nodes = []
    for k in range(bypassed + 1, STAGES + 1):
        nodes.append((f"{INSTANCE}.out_{k}" if k < STAGES else OUTPUT, outputs[k - 1]))
        nodes += [(f"{INSTANCE}.xs{k}.a", inputs[k - 1]), (f"{INSTANCE}.xs{k}.b", outputs[k - 1])]
        if k < STAGES:
            nodes.append((f"{INSTANCE}.g_{k}", outputs[k - 1]))
        nodes += [(f"{INSTANCE}.h_{k}", outputs[k - 1]), (f"{INSTANCE}.c_{k}", outputs[k - 1])]
    return nodes


@dataclass(frozen=True)
class Precharged:
    """A node that a deck sets with .ic, through a parameter whose default is the model's value or the count's rail.

    Pump nodes are the stage nodes, which the start-up run sets to 0 V; the others hold the count and the hold latch.
    """

    node: str
    default: str
    pump: bool

    @property
    def parameter(self) -> str:
        return "pre_" + re.sub(r"\W", "_", self.node.removeprefix(f"{INSTANCE}."))


def precharge_plan(count: Count, taps: tuple[float, ...]) -> list[Precharged]:
    """The count latch, the hold latch and the bypass enables at their rails, then the pump nodes at the taps."""
    n1, n0 = count.bits
    plan = [Precharged(f"{INSTANCE}.lat_1", "{vdd}" if n1 else "0", False),
            Precharged(f"{INSTANCE}.lat_0", "{vdd}" if n0 else "0", False),
            Precharged(f"{INSTANCE}.hold", "0", False), Precharged(f"{INSTANCE}.hold_b", "{vdd}", False)]
    plan += [Precharged(f"{INSTANCE}.byp_{k}", "{vdd}" if k <= count.bypassed else "0", False)
             for k in range(1, STAGES)]
    plan += [Precharged(node, "{vdd}" if volts is None else f"{volts:.4f}", True)
             for node, volts in precharge_nodes(count.stages, taps)]
    return plan


def precharge_lines(plan: list[Precharged], scale: str = "") -> list[str]:
    """A .param with each node's default, then its .ic, the pump nodes optionally times a parameter."""
    lines = [f".param {entry.parameter}={entry.default}" for entry in plan]
    for entry in plan:
        value = f"{scale} * {entry.parameter}" if scale and entry.pump else entry.parameter
        lines.append(f".ic v({entry.node})={{{value}}}")
    return lines


def state_selection(plan: list[Precharged], count: Count, states: list[StoredState]) -> list[str]:
    """Control lines that set the precharge parameters to the stored state whose temperature and supply match."""
    lines = []
    for state in states:
        if count.stages not in state.counts:
            continue
        values = state.counts[count.stages].nodes
        lines += [f"if abs(temperature - ({state.temp:g})) < {TEMP_TOLERANCE:g}",
                  f"  if abs(supply - ({state.vdd:g})) < {VDD_TOLERANCE:g}"]
        lines += [f"    alterparam {entry.parameter}={values[entry.node]:.6g}" for entry in plan
                  if entry.node in values]
        lines += ["    let stored = 1", f"    echo progress: precharge from the settled state stored for {state.corner}",
                  "  end", "end"]
    return lines


def stale_nodes(plan: list[Precharged], count: Count, states: list[StoredState]) -> list[tuple[str, list[str]]]:
    """Each stored state of the count with the precharged nodes it lacks, which keep the model's values."""
    stale = []
    for state in states:
        if count.stages in state.counts:
            missing = [entry.node for entry in plan if entry.node not in state.counts[count.stages].nodes]
            if missing:
                stale.append((state.corner, missing))
    return stale


def precharge_values(count: Count, taps: tuple[float, ...], states: list[StoredState], scale: str = ""
                     ) -> dict[str, object]:
    """The template values of the precharge: its .param and .ic lines, and the control lines that pick a state."""
    plan = precharge_plan(count, taps)
    for corner, missing in stale_nodes(plan, count, states):
        report(f"benches: the state of {corner} at N={count.stages} lacks {', '.join(missing)}, which keep the "
               "model's values")
    return dict(precharge=precharge_lines(plan, scale), selection=state_selection(plan, count, states),
                state_nodes=[entry.node for entry in plan])


# Decks
def header(bench: str, description: str, sizes: PumpSizes, netlists: list[Path],
           states: list[StoredState] | None = None) -> str:
    sources = [shown_path(path) for path in (sizes.path, *(state.path for state in states or []), *netlists)]
    return (f"* {bench}: {description}; generated from {', '.join(sources[:-1])} and {sources[-1]} by taylift "
            f"benches, do not edit")


def _common(sizes: PumpSizes, saved: list[str] | None, count: Count, suffix: str = "", load_amps: float = LOAD_AMPS,
            clock_delay: float | None = None) -> dict[str, object]:
    period = 1 / sizes.clock.frequency_hz
    n1, n0 = count.bits
    return dict(
        count=count,
        n1="{vdd}" if n1 else "0",
        n0="{vdd}" if n0 else "0",
        edge=CLOCK_EDGE,
        clock_delay=period / 2 if clock_delay is None else clock_delay,
        clock_width=period / 2 - CLOCK_EDGE,
        load_amps=load_amps,
        load_farads=LOAD_FARADS,
        saved=saved,
        sources=SOURCES,
        suffix=suffix,
        rail_share=RAIL_SHARE,
        step=TIME_STEP,
    )


def render_settled(sizes: PumpSizes, netlists: list[Path], saved: list[str], count: Count, taps: tuple[float, ...],
                   load_amps: float = LOAD_AMPS, states: list[StoredState] | None = None,
                   reltol: float = PUMP_RELTOL) -> str:
    states = states or []
    period = 1 / sizes.clock.frequency_hz
    title = header(f"n{count.stages}", f"N={count.stages} into {load_amps * 1e6:g} uA and 100 pF, precharged and run "
                   "until settled", sizes, netlists, states)

    # Save every node whose state the deck prints, besides the nodes of the overstress check
    precharge = precharge_values(count, taps, states)
    saved = [*saved, *(node for node in precharge["state_nodes"] if node not in saved)]
    return render(
        SETTLED_TEMPLATE,
        title=title,
        efficiency=count.stages == STAGES,
        efficiency_window=EFFICIENCY_WINDOW,
        counter_farads=COUNTER_FARADS,
        reltol=reltol,
        **precharge,
        **_common(sizes, saved, count, load_amps=load_amps),
        **settle_values(OUTPUT, (), period, CYCLE_LIMIT, DRIFT_LIMIT, margin=STATE_DELAY, max_step=MAX_STEP),
    )


def render_startup(sizes: PumpSizes, netlists: list[Path], saved: list[str], taps: tuple[float, ...],
                   states: list[StoredState] | None = None, reltol: float = PUMP_RELTOL,
                   startup_reltol: float = STARTUP_RELTOL) -> str:
    states = states or []
    period = 1 / sizes.clock.frequency_hz
    count = Count(STAGES)
    title = header("startup", f"N={STAGES} into 1 uA and 100 pF from every pump node at 0 V, to 90 % of the settled "
                   "output", sizes, netlists, states)
    return render(
        STARTUP_TEMPLATE,
        title=title,
        reltol=reltol,
        startup_reltol=startup_reltol,
        rise_share=RISE_SHARE,
        startup_limit=STARTUP_CYCLE_LIMIT,
        startup_stop=STARTUP_CYCLE_LIMIT * period + period / 2,
        **precharge_values(count, taps, states, "precharge"),
        **_common(sizes, saved, count, " in $run_plot"),
        **settle_values(OUTPUT, (), period, CYCLE_LIMIT, DRIFT_LIMIT, max_step=MAX_STEP),
    )


def idle_points() -> list[dict[str, object]]:
    """The two counts of the idle bench with their parameter values."""
    points = []
    for stages in (STAGES, 1):
        count = Count(stages)
        n1, n0 = count.bits
        parameters = [("count_n1", n1), ("count_n0", n0)]
        parameters += [(f"bypass_{k}", int(k <= count.bypassed)) for k in range(1, STAGES)]
        points.append(dict(count=count, parameters=parameters, figure=f"ivdd_n{stages}_na"))
    return points


def render_idle(sizes: PumpSizes, netlists: list[Path], saved: list[str], reltol: float = IDLE_RELTOL) -> str:
    title = header("idle", f"supply current with clk low, dis low and no load, N={STAGES} and N=1", sizes, netlists)
    pump = [(f"{INSTANCE}.out_{k}", "{vdd}") for k in range(1, STAGES)] + [(OUTPUT, "{vdd}")]
    for k in range(1, STAGES + 1):
        pump += [(f"{INSTANCE}.xs{k}.a", "{vdd}"), (f"{INSTANCE}.xs{k}.b", "{vdd}")]
    pump += [(f"{INSTANCE}.g_{k}", f"{{(1 - bypass_{k}) * vdd}}") for k in range(1, STAGES)]
    for k in range(1, STAGES + 1):
        pump += [(f"{INSTANCE}.h_{k}", "{vdd}"), (f"{INSTANCE}.c_{k}", "{vdd}")]
    latch = [(f"{INSTANCE}.lat_1", "{count_n1 * vdd}"), (f"{INSTANCE}.lat_0", "{count_n0 * vdd}"),
             (f"{INSTANCE}.hold", "0"), (f"{INSTANCE}.hold_b", "{vdd}")]
    return render(IDLE_TEMPLATE, title=title, gmin=IDLE_GMIN, reltol=reltol, balance_share=BALANCE_SHARE,
                  balance_floor_na=BALANCE_FLOOR_NA, points=idle_points(), latch=latch, pump=pump,
                  rail_share=RAIL_SHARE, suffix="", saved=saved, sources=SOURCES)


@dataclass(frozen=True)
class HeldCase:
    """One operating point of the held bench."""

    name: str
    about: str
    load_amps: float
    force_ohms: float

    @property
    def parameters(self) -> list[tuple[str, str]]:
        return [("load_amps", f"{self.load_amps:g}"), ("force_ohms", f"{self.force_ohms:g}")]


HELD_CASES = (
    HeldCase("unloaded", "The pump discharged by its own ladder, no load", 0.0, HELD_OPEN_OHMS),
    HeldCase("loaded", "The pump discharged by its own ladder, 1 uA from vout", LOAD_AMPS, HELD_OPEN_OHMS),
    HeldCase("forced", "Every tap forced to VDD by the bench, no load", 0.0, HELD_FORCED_OHMS),
)


def render_held(sizes: PumpSizes, netlists: list[Path], saved: list[str], reltol: float = IDLE_RELTOL) -> str:
    """The held state: clock stopped, dis high and N=4, an operating point per case of HELD_CASES. It prints how many
    cases leave done low, in which the hold latch would never clear after dis falls."""
    count = Count(STAGES)
    title = header("held", f"the pump held by dis with the clock stopped at N={STAGES}, discharged by its ladder with "
                   "no load and 1 uA and with every tap forced to VDD, and whether the detector reports it discharged",
                   sizes, netlists)
    taps = [f"{INSTANCE}.out_{k}" for k in range(1, STAGES)] + [OUTPUT]
    n1, n0 = count.bits
    nodeset = [(tap, "{vdd}") for tap in taps]
    nodeset += [(f"{INSTANCE}.lat_1", "{vdd}" if n1 else "0"), (f"{INSTANCE}.lat_0", "{vdd}" if n0 else "0"),
                (f"{INSTANCE}.hold", "{vdd}"), (f"{INSTANCE}.hold_b", "0")]
    held = [(f"{INSTANCE}.hold", 1), (f"{INSTANCE}.run", 0)]
    held += [(f"{INSTANCE}.byp_{k}", 0) for k in range(1, STAGES)]
    held += [(f"{INSTANCE}.{node}_{bit}", level) for node in ("lat", "cnt") for bit, level in (("1", n1), ("0", n0))]
    done = f"{INSTANCE}.done"
    read = [node for node, _ in held] + [done]
    return render(HELD_TEMPLATE, title=title, reltol=reltol, n1="{vdd}" if n1 else "0", n0="{vdd}" if n0 else "0",
                  taps=taps, cases=HELD_CASES, nodeset=nodeset, held=held, done=done, read=read,
                  balance_share=BALANCE_SHARE, balance_floor_na=BALANCE_FLOOR_NA, rail_share=RAIL_SHARE, saved=saved,
                  sources=SOURCES)


def render_mode(sizes: PumpSizes, netlists: list[Path], saved: list[str], taps: tuple[float, ...],
                window: float = MODE_WINDOW, runs: list[ModeRun] | None = None,
                states: list[StoredState] | None = None, reltol: float = MODE_RELTOL) -> str:
    """The mode bench with the runs of mode_runs(window), or with the runs given."""
    states = states or []
    count = Count(STAGES)
    title = header("mode", "count changes through dis from a charged N=4 into 1 uA and 100 pF or 200 pF, with n set "
                   "before dis rises and late in the pulse, a 1 us pulse, and the overstress check on every device",
                   sizes, netlists, states)
    return render(
        MODE_TEMPLATE,
        title=title,
        runs=mode_runs(window) if runs is None else runs,
        taps=[f"{INSTANCE}.out_{k}" for k in range(1, STAGES)],
        bypass=[f"{INSTANCE}.byp_{k}" for k in range(1, STAGES)],
        discharged_margin=DISCHARGED_MARGIN,
        hold_delay=HOLD_DELAY,
        reltol=reltol,
        output=OUTPUT,
        period=1 / sizes.clock.frequency_hz,
        max_step=MAX_STEP,
        **precharge_values(count, taps, states),
        **_common(sizes, saved, count),
    )


# Phases
@dataclass(frozen=True)
class GapEdge:
    """One clock edge at which one plate falls and the other rises, with the window of its crossings in s."""

    name: str
    falling: str
    rising: str
    start: float
    stop: float


def plate(phase: str, stage: int) -> str:
    return f"{INSTANCE}.p{phase}_{stage}"


def gap_edges(period: float, clock_delay: float, stop: float) -> tuple[GapEdge, GapEdge]:
    """The clock's first fall, where a falls and b rises, and its second rise, where b falls and a rises.

    The first rise is left out, because the logic starts it from the operating point: even from the stored settled
    state its b-a gap at stage 4 came out 9 ps (tt) to 51 ps (ss_cold) wider than at the second rise. Each window
    spans half a period around its clock edge, cut at the stop time.
    """
    fall = clock_delay + period / 2
    rise = clock_delay + period
    return (GapEdge("ab", "a", "b", fall - period / 4, fall + period / 4),
            GapEdge("ba", "b", "a", rise - period / 4, min(stop, rise + period / 4)))


def check_plates(netlists: list[Path]) -> None:
    """Fail unless the pump cell has an instance on both plates of each stage, and a driver besides it on each plate."""
    cells = netlist_cells(netlists)
    if TOP_CELL not in cells:
        origins = sorted({origin for _, origin in cells.values()})
        raise TayliftError(f"{', '.join(origins)}: no subcircuit {TOP_CELL}")
    top, origin = cells[TOP_CELL]
    nets = [{net.lower() for net in instance.nets} for instance in top.instances.values()]
    for k in range(1, STAGES + 1):
        plates = (f"pa_{k}", f"pb_{k}")
        if not any(set(plates) <= instance for instance in nets):
            raise TayliftError(f"{origin}: {TOP_CELL} has no stage on plates {plates[0]} and {plates[1]}")
        for name in plates:
            if sum(name in instance for instance in nets) < 2:
                raise TayliftError(f"{origin}: plate {name} of {TOP_CELL} reaches its stage alone, with no driver")


def render_phases(sizes: PumpSizes, netlists: list[Path], taps: tuple[float, ...], saved: list[str] | None = None,
                  states: list[StoredState] | None = None, reltol: float = PHASES_RELTOL,
                  max_step: float = MAX_STEP, stop_margin: float = PHASES_STOP_MARGIN) -> str:
    """The phases deck: the pump at N=4 from its settled state, run through the clock's first fall and second rise.

    With saved nodes the deck saves only those and writes them for the overstress check; without, ngspice keeps
    every node and the raw file holds them all.
    """
    states = states or []
    if sizes.stages != STAGES:
        raise TayliftError(f"{sizes.path}: the phases deck is written for {STAGES} stages, not {sizes.stages}")
    check_plates(netlists)
    period = 1 / sizes.clock.frequency_hz
    stop = PHASES_LEAD + period + stop_margin
    count = Count(STAGES)
    title = header(PHASES_BENCH, f"least gap between the plates of each stage at N={STAGES} into 1 uA and 100 pF, "
                   "precharged", sizes, netlists, states)
    return render(
        PHASES_TEMPLATE,
        title=title,
        reltol=reltol,
        stop=stop,
        share=GAP_SHARE,
        edges=gap_edges(period, PHASES_LEAD, stop),
        stages=range(1, STAGES + 1),
        plate=plate,
        period=period,
        max_step=max_step,
        **precharge_values(count, taps, states),
        **_common(sizes, saved, count, clock_delay=PHASES_LEAD),
    )


def render_decks(sizes: PumpSizes, devices: KitData, netlists: list[Path], saved: list[str],
                 load_amps: float = LOAD_AMPS, window: float = MODE_WINDOW, runs: list[ModeRun] | None = None,
                 states: list[StoredState] | None = None, reltol: float | None = None) -> dict[str, str]:
    """Every deck by bench name. A load or mode window other than the sign-off one is for characterisation, and so
    is one reltol for every bench in place of each bench's own."""
    if sizes.stages != STAGES:
        raise TayliftError(f"{sizes.path}: the benches are written for {STAGES} stages, not {sizes.stages}")
    if not LOAD_RANGE[0] <= load_amps <= LOAD_RANGE[1]:
        raise TayliftError(f"load {load_amps:g} A is outside {LOAD_RANGE[0]:g} to {LOAD_RANGE[1]:g} A, the range that "
                           "the benches are written for")
    if reltol is not None and not RELTOL_RANGE[0] <= reltol <= RELTOL_RANGE[1]:
        raise TayliftError(f"reltol {reltol:g} is outside {RELTOL_RANGE[0]:g} to {RELTOL_RANGE[1]:g}")
    states = [] if load_amps != LOAD_AMPS else states or []
    tolerances = {} if reltol is None else dict(reltol=reltol)
    decks = {}
    for stages in (4, 3, 2, 1):
        decks[f"n{stages}"] = render_settled(sizes, netlists, saved, Count(stages),
                                             settled_taps(sizes, devices, stages, load_amps), load_amps, states,
                                             **tolerances)
    taps = settled_taps(sizes, devices, STAGES)
    decks["startup"] = render_startup(sizes, netlists, saved, taps, states,
                                      **(tolerances | ({} if reltol is None else dict(startup_reltol=reltol))))
    decks["idle"] = render_idle(sizes, netlists, saved, **tolerances)
    decks["mode"] = render_mode(sizes, netlists, saved, taps, window, runs, states, **tolerances)
    decks["phases"] = render_phases(sizes, netlists, taps, saved, states, **tolerances)
    decks["held"] = render_held(sizes, netlists, saved, **tolerances)
    return decks


def stale_states(states: list[StoredState], pair: str) -> list[StoredState]:
    """The states with one corner's values in place of another's, as in "tt:ss_cold", to check a stale state."""
    source, _, target = pair.partition(":")
    found = {state.corner: state for state in states}
    for name in (source, target):
        if name not in found:
            raise TayliftError(f"--stale {pair}: no stored state of {name or '(none)'} (has {', '.join(found)})")
    stale = replace(found[target], corner=f"{target} from {source}", counts=found[source].counts,
                    path=found[source].path)
    return [stale if state.corner == target else state for state in states]


def benches_command(arguments: argparse.Namespace) -> int:
    sizes = read_pump_sizes(arguments.sizes)
    devices = read_devices(arguments.devices or Path(arguments.sizes).with_name("devices.json"))
    output = arguments.output or Path("benches") / sizes.kit.design_folder
    saved = saved_nodes(arguments.netlist, sizes.kit)
    report(f"benches: {len(saved)} nodes at the MOS and MIM terminals of {', '.join(map(str, arguments.netlist))} "
           "saved for the overstress check")
    load = LOAD_AMPS if arguments.load is None else arguments.load
    window = MODE_WINDOW if arguments.mode_window is None else arguments.mode_window
    chosen = BENCHES if arguments.only is None else tuple(arguments.only.split(","))
    unknown = [bench for bench in chosen if bench not in BENCHES]
    if unknown:
        raise TayliftError(f"no bench {', '.join(unknown)}; the benches are {', '.join(BENCHES)}")
    if load != LOAD_AMPS and not set(chosen) <= LOADED_BENCHES:
        raise TayliftError(f"--load applies to {', '.join(sorted(LOADED_BENCHES))} alone; choose them with --only")
    if not MODE_WINDOW <= window <= MODE_WINDOW_LIMIT:
        raise TayliftError(f"mode window {window:g} s is outside {MODE_WINDOW:g} to {MODE_WINDOW_LIMIT:g} s")
    runs = None
    if arguments.mode_runs is not None:
        known = {run.name: run for run in mode_runs(window)}
        names = arguments.mode_runs.split(",")
        unknown = [name for name in names if name not in known]
        if unknown:
            raise TayliftError(f"no mode run {unknown[0]}; the runs are {', '.join(known)}")
        runs = [known[name] for name in names]
    states = read_states(sizes.kit, arguments.design) if arguments.states else []
    if arguments.stale is not None:
        states = stale_states(states, arguments.stale)
    for state in states:
        report(f"benches: stored state of {state.corner} ({state.temp:g} C, {state.vdd:g} V) from {state.path}")
    decks = render_decks(sizes, devices, arguments.netlist, saved, load, window, runs, states, arguments.reltol)
    for bench in chosen:
        written = write_text(Path(output) / f"{bench}.sp", decks[bench])
        report(f"benches: wrote {written}")
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    benches = commands.add_parser("benches", help="write the sign-off decks of the whole pump")
    benches.add_argument("sizes", type=Path, help="sizes JSON, design/KIT/charge_pump.json")
    benches.add_argument("--netlist", type=Path, action="append", required=True,
                         help="pump netlist that holds the charge_pump cell, and again for each netlist that holds "
                              "cells it instantiates")
    benches.add_argument("--devices", type=Path, help="device data (default devices.json beside the sizes)")
    benches.add_argument("-o", "--output", type=Path, help="folder of the decks (default benches/KIT)")
    benches.add_argument("--load", type=float, help=f"load current in A for characterisation (default "
                         f"{LOAD_AMPS:g}); the precharge follows the model at that load")
    benches.add_argument("--only", help="comma-separated benches to write (default all)")
    benches.add_argument("--mode-runs", help="comma-separated runs of the mode bench to write (default all), for "
                         "characterisation")
    benches.add_argument("--mode-window", type=float, help=f"time in s that the mode bench runs after each change "
                         f"(default {MODE_WINDOW:g}); a longer one lets the output settle, for characterisation")
    benches.add_argument("--no-states", dest="states", action="store_false",
                         help="precharge from the model's values alone, with no stored state")
    benches.add_argument("--design", type=Path, default=Path("design"),
                         help="folder of the KIT design folders, whose states/ the decks take (default design)")
    benches.add_argument("--stale", metavar="FROM:TO", help="give corner TO the stored state of corner FROM, to check "
                         "that a stale state costs only cycles")
    benches.add_argument("--reltol", type=float, help="one reltol for every bench in place of each bench's own, for "
                         "the tolerance study")
    benches.set_defaults(handler=benches_command)
