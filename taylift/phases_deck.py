"""Phase gap deck of the whole pump."""

from dataclasses import dataclass
from pathlib import Path

from taylift.bench_decks import (CLOCK_EDGE, INSTANCE, LOAD_AMPS, LOAD_FARADS, RAIL_SHARE, SOURCES, STAGES, TOP_CELL,
                                 Count, header, latch_values, precharge_nodes, precharge_values)
from taylift.errors import TayliftError
from taylift.render import render
from taylift.sizes import PumpSizes
from taylift.stress import netlist_cells

TEMPLATE = "bench_phases.spice.j2"
BENCH = "phases"

# The gap runs from one plate's fall through this share of VDD to the other plate's rise through it
GAP_SHARE = 0.1

# Run settings, times in s. At reltol 5e-5 the gap at tt kept within 4 ps of a run at 1e-5, nominal and in five
# mismatch draws, where 1e-4 missed by up to 24 ps. The run's time goes to the three clock edges, so a step limit
# above 100 ns saves nothing. The last plate crossed 9.4 ns after the clock's second rise at ss_cold.
RELTOL = 5e-5
TIME_STEP = 10e-9
MAX_STEP = 100e-9
STOP_MARGIN = 20e-9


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

    The first rise is left out, since the logic starts it from the operating point, and its b-a gap at stage 4 came
    out 11 to 14 ps wider than at the second rise. Each window spans half a period around its clock edge, cut at the
    stop time.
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
                  reltol: float = RELTOL, max_step: float = MAX_STEP, stop_margin: float = STOP_MARGIN) -> str:
    """The phases deck: the pump at N=4 precharged at the taps, run through the two clock edges after the first.

    With saved nodes the deck saves only those and writes them for the overstress check; without, ngspice keeps
    every node and the raw file holds them all.
    """
    if sizes.stages != STAGES:
        raise TayliftError(f"{sizes.path}: the phases deck is written for {STAGES} stages, not {sizes.stages}")
    check_plates(netlists)
    period = 1 / sizes.clock.frequency_hz
    clock_delay = period / 2
    stop = clock_delay + period + stop_margin
    count = Count(STAGES)
    n1, n0 = count.bits
    title = header(BENCH, f"least gap between the plates of each stage at N={STAGES} into 1 uA and 100 pF, "
                   f"precharged", sizes, netlists)
    return render(
        TEMPLATE,
        title=title,
        reltol=reltol,
        count=count,
        n1="{vdd}" if n1 else "0",
        n0="{vdd}" if n0 else "0",
        latch=latch_values(count),
        precharge=precharge_values(precharge_nodes(STAGES, taps)),
        edge=CLOCK_EDGE,
        period=period,
        clock_delay=clock_delay,
        clock_width=period / 2 - CLOCK_EDGE,
        load_amps=LOAD_AMPS,
        load_farads=LOAD_FARADS,
        rail_share=RAIL_SHARE,
        suffix="",
        step=TIME_STEP,
        max_step=max_step,
        stop=stop,
        share=GAP_SHARE,
        edges=gap_edges(period, clock_delay, stop),
        stages=range(1, STAGES + 1),
        plate=plate,
        saved=saved,
        sources=SOURCES,
    )
