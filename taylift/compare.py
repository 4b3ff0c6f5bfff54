"""Stage bench against the stage model."""

import math
import time
from bisect import bisect_left, bisect_right
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from taylift.errors import TayliftError
from taylift.kits import model_corner, model_library
from taylift.ngspice import echoed_number, prepare_run, run_deck
from taylift.pump_model import plate_capacitance, predicted_vout, stage_capacitance
from taylift.render import render
from taylift.sizes import read_sizes

DECK_TEMPLATE = "tran_pump_stage.spice.j2"
DECK = "tran_pump_stage.spice"
WAVEFORM = "vout.txt"

# Bench conditions in V, Hz, A, F and degrees C
VDD = 1.2
FREQUENCY = 1e6
EDGE = 3e-9
LOAD_AMPS = 1e-6
LOAD_FARADS = 100e-12
CORNER = "tt"
TEMPERATURE = 27.0

# Run limits, with the drift in V per cycle and the step and margin in s
CYCLE_LIMIT = 300
WINDOW = 10
DRIFT_LIMIT = 1e-4
TOLERANCE = 0.02
TIME_STEP = 10e-9
STOP_MARGIN = 1e-9


@dataclass(frozen=True)
class Waveform:
    times: list[float]
    values: list[float]

    def at(self, moment: float) -> float:
        index = bisect_left(self.times, moment)
        if index < len(self.times) and self.times[index] == moment:
            return self.values[index]
        if index == 0 or index == len(self.times):
            raise TayliftError(f"waveform has no sample around {moment:g} s")
        before, after = self.times[index - 1], self.times[index]
        share = (moment - before) / (after - before)
        return self.values[index - 1] + share * (self.values[index] - self.values[index - 1])

    def window(self, start: float, stop: float) -> list[tuple[float, float]]:
        """Samples from start to stop, with both ends interpolated."""
        if not self.times or start < self.times[0] or stop > self.times[-1] or stop <= start:
            span = f"{self.times[0]:g} to {self.times[-1]:g} s" if self.times else "nothing"
            raise TayliftError(f"waveform covers {span}, not {start:g} to {stop:g} s")
        first, last = bisect_right(self.times, start), bisect_left(self.times, stop)
        inner = list(zip(self.times[first:last], self.values[first:last]))
        return [(start, self.at(start)), *inner, (stop, self.at(stop))]


@dataclass(frozen=True)
class Figures:
    vout: float
    ripple_mv: float
    drift_uv: float
    cycles: int
    settled: bool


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


def read_waveform(path: Path) -> Waveform:
    """Time and value columns as wrdata writes them."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TayliftError(f"{path}: cannot read the waveform ({error})") from None
    times: list[float] = []
    values: list[float] = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            moment, value = (float(word) for word in words)
        except ValueError:
            raise TayliftError(f"{path}:{number}: cannot read '{line.strip()[:80]}'") from None
        if not (math.isfinite(moment) and math.isfinite(value)):
            raise TayliftError(f"{path}:{number}: not a finite sample: '{line.strip()[:80]}'")
        if times and moment < times[-1]:
            raise TayliftError(f"{path}:{number}: time runs backwards")
        times.append(moment)
        values.append(value)
    if len(times) < 2:
        raise TayliftError(f"{path}: the waveform has no samples")
    return Waveform(times, values)


def window_mean(samples: list[tuple[float, float]]) -> float:
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(samples, samples[1:]))
    return area / (samples[-1][0] - samples[0][0])


def peak_to_peak(samples: list[tuple[float, float]]) -> float:
    values = [value for _, value in samples]
    return max(values) - min(values)


def stage_figures(waveform: Waveform, period: float, cycles: int, window: int = WINDOW,
                  drift_limit: float = DRIFT_LIMIT) -> Figures:
    """Figures of the last whole cycle, and the drift per cycle against the cycle a window before it."""
    if cycles < window + 1:
        raise TayliftError(f"{cycles} cycles run, fewer than the {window + 1} that the drift needs")
    last = waveform.window((cycles - 1) * period, cycles * period)
    past = waveform.window((cycles - 1 - window) * period, (cycles - window) * period)
    vout = window_mean(last)
    drift = (vout - window_mean(past)) / window
    return Figures(vout=vout, ripple_mv=1e3 * peak_to_peak(last), drift_uv=1e6 * drift, cycles=cycles,
                   settled=abs(drift) <= drift_limit)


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
        period=period,
        load_amps=LOAD_AMPS,
        load_farads=LOAD_FARADS,
        precharge_out=predicted,
        precharge_a=VDD,
        precharge_b=predicted,
        window=WINDOW,
        limit=limit,
        drift_limit=drift_limit,
        margin=STOP_MARGIN,
        step=TIME_STEP,
        stop=limit * period + 10 * STOP_MARGIN,
        waveform=waveform,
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
    figures = stage_figures(read_waveform(folder / WAVEFORM), 1 / FREQUENCY, int(cycles), WINDOW, drift_limit)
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
