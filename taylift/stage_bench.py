"""Stage bench against the stage model."""

import time
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from taylift.chain_bench import CYCLE_LIMIT, TIME_STEP, settle_values
from taylift.errors import TayliftError
from taylift.extracted import plate_capacitance
from taylift.kits import model_corner, model_library
from taylift.measure import DRIFT_LIMIT, WINDOW, Figures, read_traces, stage_figures
from taylift.ngspice import echoed_number, prepare_run, run_deck
from taylift.pump_model import predicted_vout, stage_capacitance
from taylift.render import render
from taylift.sizes import read_sizes

DECK_TEMPLATE = "tran_pump_stage.spice.j2"
DECK = "tran_pump_stage.spice"
WAVEFORM = "vout.txt"
OUTPUT = "out"

# Bench conditions in V, Hz, A, F and degrees C
VDD = 1.2
FREQUENCY = 1e6
EDGE = 3e-9
LOAD_AMPS = 1e-6
LOAD_FARADS = 100e-12
CORNER = "tt"
TEMPERATURE = 27.0

# Agreement of the simulated output with the prediction
TOLERANCE = 0.02


@dataclass(frozen=True)
class Comparison:
    predicted: float
    capacitance: float
    parasitic: float
    figures: Figures
    seconds: float
    folder: Path

    @property
    def miss_percent(self) -> float:
        return 100 * (self.figures.vout - self.predicted) / self.predicted

    @property
    def within(self) -> bool:
        return abs(self.miss_percent) <= 100 * TOLERANCE


def render_bench(cell: str, library: Path, netlist: Path, predicted: float, waveform: str,
                 limit: int = CYCLE_LIMIT, drift_limit: float = DRIFT_LIMIT) -> str:
    period = 1 / FREQUENCY
    return render(
        DECK_TEMPLATE,
        cell=cell,
        model_library=library,
        corner=CORNER,
        netlist=netlist,
        temperature=TEMPERATURE,
        vdd=VDD,
        edge=EDGE,
        width=period / 2 - EDGE,
        load_amps=LOAD_AMPS,
        load_farads=LOAD_FARADS,
        precharge_out=predicted,
        precharge_a=VDD,
        precharge_b=predicted,
        step=TIME_STEP,
        waveform=waveform,
        **settle_values(OUTPUT, (f"v({OUTPUT})",), period, limit, drift_limit),
    )


def run_bench(sizes_path: Path, netlist: Path, run_root: Path, name: str, report: Callable[[str], None],
              limit: int = CYCLE_LIMIT, drift_limit: float = DRIFT_LIMIT) -> Comparison:
    sizes = read_sizes(sizes_path)
    netlist = Path(netlist)

    # Predict the output
    extracted = plate_capacitance(netlist, sizes.cell)
    capacitance = stage_capacitance(sizes) + extracted.clock
    parasitic = extracted.parasitic
    predicted = predicted_vout(VDD, VDD, capacitance, parasitic, FREQUENCY, LOAD_AMPS)
    report(f"C {capacitance * 1e12:.4f} pF over both plates ({extracted.clock * 1e15:.2f} fF of it extracted "
           f"from plate to own clock), Cpar {parasitic * 1e15:.2f} fF, from {netlist}")
    report(f"predicted vout {predicted:.5f} V")

    # Render the deck into its own folder
    library = model_library(sizes.kit)
    model_corner(sizes.kit, CORNER)
    folder = prepare_run(run_root, name, sizes.kit)
    deck = render_bench(sizes.cell, library, netlist.resolve(), predicted, WAVEFORM, limit, drift_limit)
    (folder / DECK).write_text(deck)
    report(f"ngspice {folder / DECK}")

    # Run and measure
    started = time.monotonic()
    output = run_deck(folder, DECK, lambda line: report(f"  {line}"))
    seconds = time.monotonic() - started
    cycles = echoed_number(output, "cycles_run")
    if not cycles.is_integer() or not 1 <= cycles <= limit:
        raise TayliftError(f"ngspice echoed {cycles:g} cycles, outside 1 to {limit}")
    waveform = read_traces(folder / WAVEFORM, (f"v({OUTPUT})",)).waveform(f"v({OUTPUT})")
    figures = stage_figures(waveform, 1 / FREQUENCY, int(cycles), WINDOW, drift_limit)
    return Comparison(predicted, capacitance, parasitic, figures, seconds, folder)


def summary(comparison: Comparison) -> list[str]:
    figures = comparison.figures
    settled = "settled" if figures.settled else f"not settled when stopped at {figures.cycles} cycles"
    rows = [
        ("vout_predicted", f"{comparison.predicted:.5f}", "V"),
        ("vout", f"{figures.vout:.5f}", "V"),
        ("miss", f"{comparison.miss_percent:+.2f}", "%"),
        ("within_2pct", "yes" if comparison.within else "no", ""),
        ("ripple_mv", f"{figures.ripple_mv:.3f}", "mV"),
        ("drift_uv", f"{figures.drift_uv:+.1f}", f"uV per cycle, {settled}"),
        ("cycles", f"{figures.cycles}", ""),
        ("run_time", f"{comparison.seconds:.1f}", "s"),
    ]
    return [f"{name:<15} {value:>10} {unit}".rstrip() for name, value, unit in rows]
