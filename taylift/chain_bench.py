"""Chain and start-up benches with ideal plate clocks."""

import time
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from taylift.errors import TayliftError
from taylift.kits import Kit, SignoffCorner, corner_lines
from taylift.measure import DRIFT_LIMIT, WINDOW, Figures, crossing_time, efficiency, read_traces, stage_figures
from taylift.ngspice import echoed_number, prepare_run, run_deck
from taylift.render import render

CHAIN_TEMPLATE = "tran_pump_chain.spice.j2"
STARTUP_TEMPLATE = "startup_pump_chain.spice.j2"
DECK = "bench.spice"
TRACES = "traces.txt"
OUTPUT = "vout"

# Every source's voltage and branch current, for the drawn energy
SOURCES = (("v(vdd)", "i(vvdd)"), ("v(phi1)", "i(vphi1)"), ("v(phi2)", "i(vphi2)"), ("v(vss)", "i(vvss)"))
VECTORS = (f"v({OUTPUT})", *(name for pair in SOURCES for name in pair))

# Run limits, with the print step and stop margin in s
CYCLE_LIMIT = 300
STARTUP_CYCLE_LIMIT = 1000
TIME_STEP = 10e-9
STOP_MARGIN = 1e-9

# The settling rule needs the cycle mean to 0.1 mV, the start-up crossing only to a few mV
RELTOL = 1e-5
STARTUP_RELTOL = 1e-4

# ngspice goes on with the control section after a transient gives up, and exits with 0

# A 10 to 90 % edge is 0.8 of the whole linear ramp, and a 10 % to 10 % gap includes 0.1 of each ramp
EDGE_SHARE = 0.8
GAP_SHARE = 0.1


@dataclass(frozen=True)
class PlateClocks:
    """Complementary plate clocks, period, gap (10 % to 10 %) and edge (10 to 90 %) in s."""

    period: float
    gap: float
    edge: float

    @property
    def ramp(self) -> float:
        return self.edge / EDGE_SHARE

    @property
    def separation(self) -> float:
        """From the end of one plate's fall to the start of the other's rise."""
        return self.gap - 2 * GAP_SHARE * self.ramp

    def pulses(self, vdd: float) -> tuple[str, str]:
        """phi1 and phi2 as ngspice pulses: phi1 low and phi2 high at 0 s, phi2 falling first."""
        ramp, separation = self.ramp, self.separation
        high = self.period / 2 - 2 * ramp - separation
        if high <= 0 or ramp + separation < 0:
            raise TayliftError(f"plate clocks: gap {self.gap * 1e9:g} ns and edge {self.edge * 1e9:g} ns do not fit "
                               f"a period of {self.period * 1e9:g} ns")
        low = 2 * ramp + 2 * separation + high
        phi1 = f"pulse(0 {vdd:g} {ramp + separation:.6g} {ramp:.6g} {ramp:.6g} {high:.6g} {self.period:.6g})"
        phi2 = f"pulse({vdd:g} 0 0 {ramp:.6g} {ramp:.6g} {low:.6g} {self.period:.6g})"
        return phi1, phi2


@dataclass(frozen=True)
class ChainSetup:
    """What every chain run of one kit and corner shares."""

    kit: Kit
    corner: str
    setup: tuple[str, ...]
    stage_netlist: Path
    chain_netlist: Path
    vdd: float
    clocks: PlateClocks
    load_amps: float
    load_farads: float


@dataclass(frozen=True)
class ChainResult:
    figures: Figures
    efficiency: float
    seconds: float
    folder: Path


@dataclass(frozen=True)
class StartupResult:
    rise_time: float
    target: float
    seconds: float
    folder: Path


def precharge_nodes(stages: int, taps: tuple[float, ...], vdd: float) -> list[tuple[str, float]]:
    """Every node at its value as phi2 starts to fall: a (plate low) at the stage input, b at the stage output."""
    if len(taps) != stages:
        raise TayliftError(f"{len(taps)} tap values for a chain of {stages} stages")
    nodes = [(OUTPUT, taps[-1])]
    nodes += [(f"xdut.out_{stage}", taps[stage - 1]) for stage in range(1, stages)]
    for stage in range(1, stages + 1):
        below = vdd if stage == 1 else taps[stage - 2]
        nodes += [(f"xdut.xs{stage}.a", below), (f"xdut.xs{stage}.b", taps[stage - 1])]
    return nodes


def settle_values(output: str, vectors: tuple[str, ...], period: float, limit: int, drift_limit: float,
                  margin: float = STOP_MARGIN, max_step: float | None = None) -> dict[str, object]:
    """The values of the settling rule's control section, shared by the chain, the stage and the pump benches.

    Each check stops the run margin past a whole cycle; max_step, where given, caps ngspice's time step.
    """
    return dict(output=output, vectors=vectors, period=period, window=WINDOW, limit=limit, drift_limit=drift_limit,
                margin=margin, stop=limit * period + 10 * margin, max_step=max_step)


def _common(setup: ChainSetup, stages: int, precharge: list[tuple[str, float]]) -> dict[str, object]:
    phi1, phi2 = setup.clocks.pulses(setup.vdd)
    return dict(
        stages=stages,
        setup=setup.setup,
        stage_netlist=Path(setup.stage_netlist).resolve(),
        chain_netlist=Path(setup.chain_netlist).resolve(),
        vdd=setup.vdd,
        phi1=phi1,
        phi2=phi2,
        load_amps=setup.load_amps,
        load_farads=setup.load_farads,
        precharge=precharge,
        step=TIME_STEP,
        waveform=TRACES,
    )


def render_chain(setup: ChainSetup, stages: int, taps: tuple[float, ...], limit: int = CYCLE_LIMIT,
                 drift_limit: float = DRIFT_LIMIT) -> str:
    period = setup.clocks.period
    return render(
        CHAIN_TEMPLATE,
        **_common(setup, stages, precharge_nodes(stages, taps, setup.vdd)),
        reltol=RELTOL,
        **settle_values(OUTPUT, VECTORS, period, limit, drift_limit),
    )


def render_startup(setup: ChainSetup, stages: int, target: float, limit: int = STARTUP_CYCLE_LIMIT) -> str:
    zero = tuple(0.0 for _ in range(stages))
    nodes = [(node, 0.0) for node, _ in precharge_nodes(stages, zero, 0.0)]
    return render(
        STARTUP_TEMPLATE,
        **_common(setup, stages, nodes),
        reltol=STARTUP_RELTOL,
        target=f"{target:.6g}",
        stop=limit * setup.clocks.period,
    )


def chain_figures(folder: Path, setup: ChainSetup, cycles: int, drift_limit: float = DRIFT_LIMIT
                  ) -> tuple[Figures, float]:
    """Settling figures of the last cycle and the efficiency over the last window of whole cycles."""
    traces = read_traces(folder / TRACES, VECTORS)
    period = setup.clocks.period
    figures = stage_figures(traces.waveform(f"v({OUTPUT})"), period, cycles, WINDOW, drift_limit)
    percent = efficiency(traces, f"v({OUTPUT})", list(SOURCES), (cycles - WINDOW) * period, cycles * period,
                         setup.load_amps, setup.load_farads)
    return figures, percent


def run_chain(setup: ChainSetup, stages: int, taps: tuple[float, ...], run_root: Path, name: str,
              report: Callable[[str], None], limit: int = CYCLE_LIMIT, drift_limit: float = DRIFT_LIMIT
              ) -> ChainResult:
    """A chain of stages from precharged taps, run until settled or the cycle limit."""
    folder = prepare_run(run_root, name, setup.kit)
    (folder / DECK).write_text(render_chain(setup, stages, taps, limit, drift_limit))
    report(f"ngspice {folder / DECK}")

    # Run and measure
    started = time.monotonic()
    output = run_deck(folder, DECK, report)
    seconds = time.monotonic() - started
    cycles = echoed_number(output, "cycles_run")
    if not cycles.is_integer() or not WINDOW + 1 <= cycles <= limit:
        raise TayliftError(f"ngspice echoed {cycles:g} cycles, outside {WINDOW + 1} to {limit}; see {folder}")
    figures, percent = chain_figures(folder, setup, int(cycles), drift_limit)
    return ChainResult(figures, percent, seconds, folder)


def run_startup_chain(setup: ChainSetup, stages: int, target: float, run_root: Path, name: str,
                      report: Callable[[str], None], limit: int = STARTUP_CYCLE_LIMIT) -> StartupResult:
    """A chain from every node at 0 V, stopped where the output first passes target."""
    if target <= 0:
        raise TayliftError(f"start-up target {target:g} V must be above 0")
    folder = prepare_run(run_root, name, setup.kit)
    (folder / DECK).write_text(render_startup(setup, stages, target, limit))
    report(f"ngspice {folder / DECK}")
    started = time.monotonic()
    run_deck(folder, DECK, report)
    seconds = time.monotonic() - started
    waveform = read_traces(folder / TRACES, (f"v({OUTPUT})",)).waveform(f"v({OUTPUT})")
    try:
        rise_time = crossing_time(waveform, target)
    except TayliftError as error:
        raise TayliftError(f"start-up in {folder}: {error}, within {limit} cycles") from None
    return StartupResult(rise_time, target, seconds, folder)


def kit_setup(kit: Kit, corner: SignoffCorner, stage_netlist: Path, chain_netlist: Path, frequency: float,
              gap: float, edge: float, load_amps: float, load_farads: float) -> ChainSetup:
    """A chain setup at one of the kit's sign-off corners, with the kit's model lines."""
    for path in (stage_netlist, chain_netlist):
        if not Path(path).is_file():
            raise TayliftError(f"netlist {path} is missing")
    return ChainSetup(kit, corner.name, tuple(corner_lines(kit, corner)), Path(stage_netlist), Path(chain_netlist),
                      corner.vdd, PlateClocks(1 / frequency, gap, edge), load_amps, load_farads)
