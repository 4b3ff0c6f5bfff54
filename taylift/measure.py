"""Figures from bench waveforms."""

import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass
from pathlib import Path

from taylift.errors import TayliftError

# Run limits, with the drift in V per cycle
WINDOW = 10
DRIFT_LIMIT = 1e-4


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
class Traces:
    """Vectors on one time scale, as wrdata writes them with wr_singlescale and wr_vecnames."""

    path: Path
    times: list[float]
    columns: dict[str, list[float]]

    def waveform(self, name: str) -> Waveform:
        if name not in self.columns:
            raise TayliftError(f"{self.path}: no vector {name} (has {', '.join(self.columns)})")
        return Waveform(self.times, self.columns[name])


@dataclass(frozen=True)
class Figures:
    vout: float
    ripple_mv: float
    drift_uv: float
    cycles: int
    settled: bool


def _read_text(path: Path) -> str:
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TayliftError(f"{path}: cannot read the waveform ({error})") from None


def _samples(path: Path, lines: list[tuple[int, str]], width: int) -> list[list[float]]:
    rows: list[list[float]] = []
    for number, line in lines:
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TayliftError(f"{path}:{number}: cannot read '{line.strip()[:80]}'") from None
        if len(row) != width:
            raise TayliftError(f"{path}:{number}: {len(row)} columns, not {width}")
        if not all(math.isfinite(value) for value in row):
            raise TayliftError(f"{path}:{number}: not a finite sample: '{line.strip()[:80]}'")
        if rows and row[0] < rows[-1][0]:
            raise TayliftError(f"{path}:{number}: time runs backwards")
        rows.append(row)
    if len(rows) < 2:
        raise TayliftError(f"{path}: the waveform has no samples")
    return rows


def read_waveform(path: Path) -> Waveform:
    """Time and value columns as wrdata writes them."""
    path = Path(path)
    lines = [(number, line) for number, line in enumerate(_read_text(path).splitlines(), start=1) if line.strip()]
    rows = _samples(path, lines, 2)
    return Waveform([row[0] for row in rows], [row[1] for row in rows])


def read_traces(path: Path, names: tuple[str, ...]) -> Traces:
    """A wrdata file with a header line of vector names, which must include every one of names."""
    path = Path(path)
    lines = [(number, line) for number, line in enumerate(_read_text(path).splitlines(), start=1) if line.strip()]
    if not lines:
        raise TayliftError(f"{path}: the waveform has no samples")
    header = [word.lower() for word in lines[0][1].split()]
    if not header or header[0] != "time":
        raise TayliftError(f"{path}:{lines[0][0]}: header must start with time, not '{lines[0][1].strip()[:80]}'")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise TayliftError(f"{path}: no vector {', '.join(missing)} in the header")
    rows = _samples(path, lines[1:], len(header))
    columns = {name: [row[header.index(name.lower())] for row in rows] for name in names}
    return Traces(path, [row[0] for row in rows], columns)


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


def integral(times: list[float], values: list[float], start: float, stop: float) -> float:
    """Trapezoidal integral from start to stop, with both ends interpolated."""
    return window_mean(Waveform(times, values).window(start, stop)) * (stop - start)


def efficiency(traces: Traces, output: str, sources: list[tuple[str, str]], start: float, stop: float,
               load_amps: float, load_farads: float) -> float:
    """Delivered over drawn energy from start to stop, in %.

    Delivered is the load current's energy plus the change of energy on the load capacitor, so a drifting output
    is neither credited nor charged for what it stores. Drawn is the sum of -v * i over every source, with i the
    ngspice branch current, which flows into the source's positive terminal.
    """
    times = traces.times
    vout = traces.waveform(output)
    delivered = (load_amps * integral(times, vout.values, start, stop)
                 + load_farads * (vout.at(stop) ** 2 - vout.at(start) ** 2) / 2)
    drawn = 0.0
    for voltage, current in sources:
        volts, amps = traces.waveform(voltage).values, traces.waveform(current).values
        drawn += integral(times, [-v * i for v, i in zip(volts, amps)], start, stop)
    if drawn <= 0:
        raise TayliftError(f"{traces.path}: the sources deliver {drawn:g} J from {start:g} to {stop:g} s, "
                           f"so there is no efficiency")
    return 100 * delivered / drawn


def crossing_time(waveform: Waveform, level: float) -> float:
    """First time the waveform rises through level, interpolated between samples."""
    times, values = waveform.times, waveform.values
    if values[0] >= level:
        raise TayliftError(f"waveform starts at {values[0]:g}, already at or above {level:g}")
    for index in range(1, len(values)):
        if values[index] >= level:
            before, after = values[index - 1], values[index]
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise TayliftError(f"waveform never reaches {level:g} (highest {max(values):g} by {times[-1]:g} s)")
