"""Model against ngspice table."""

import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from taylift.errors import TayliftError

# An output miss above this, in %, is flagged
MISS_LIMIT = 10.0

# Figure names, with the printed unit and its scale from the stored unit (V, %, V, s)
FIGURES = {
    "vout": ("V", 1.0),
    "efficiency": ("%", 1.0),
    "ripple": ("mV", 1e3),
    "rise_time": ("us", 1e6),
}


@dataclass(frozen=True)
class Figure:
    name: str
    predicted: float
    simulated: float

    def __post_init__(self) -> None:
        if self.name not in FIGURES:
            raise TayliftError(f"unknown figure '{self.name}' (known: {', '.join(FIGURES)})")
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)):
            raise TayliftError(f"{self.name}: predicted {self.predicted:g} and simulated {self.simulated:g} "
                               f"must both be finite")
        if self.predicted == 0:
            raise TayliftError(f"{self.name}: predicted 0, so there is no miss in %")

    @property
    def miss(self) -> float:
        """Simulated against predicted, in % of the prediction; positive where ngspice is higher."""
        return 100 * (self.simulated - self.predicted) / self.predicted


def is_miss(miss: float) -> bool:
    """Over the limit, judged on the miss rounded to 1e-6 % so that 10 % computed as 10.000000000000002 is not."""
    return round(abs(miss), 6) > MISS_LIMIT


@dataclass(frozen=True)
class Row:
    kit: str
    corner: str
    variant: str
    figures: tuple[Figure, ...]
    drift_uv: float | None = None
    settled: bool | None = None
    cycles: int | None = None
    seconds: float = 0.0
    folder: str = ""
    notes: tuple[str, ...] = field(default=())

    @property
    def name(self) -> str:
        return f"{self.kit} {self.corner} {self.variant}"

    def figure(self, name: str) -> Figure | None:
        for figure in self.figures:
            if figure.name == name:
                return figure
        return None

    @property
    def output_miss(self) -> bool:
        vout = self.figure("vout")
        return vout is not None and is_miss(vout.miss)


def largest_misses(rows: list[Row]) -> dict[str, tuple[Figure, Row]]:
    """For each figure, the row with the largest absolute miss; the first of equal ones."""
    largest: dict[str, tuple[Figure, Row]] = {}
    for row in rows:
        for figure in row.figures:
            held = largest.get(figure.name)
            if held is None or abs(figure.miss) > abs(held[0].miss):
                largest[figure.name] = (figure, row)
    return largest


def _cell(figure: Figure | None) -> str:
    if figure is None:
        return f"{'':>9} {'':>9} {'':>8}"
    _, scale = FIGURES[figure.name]
    return f"{figure.predicted * scale:>9.4g} {figure.simulated * scale:>9.4g} {figure.miss:>+8.2f}"


def table_lines(rows: list[Row]) -> list[str]:
    """One line per row: predicted, simulated and miss in % of each figure, and a mark on output misses."""
    groups = "".join(f" | {name + ' (' + FIGURES[name][0] + ')':<28}" for name in FIGURES)
    heads = "".join(f" | {'model':>9} {'ngspice':>9} {'miss %':>8}" for _ in FIGURES)
    lines = [f"{'variant':<26}{groups} | {'drift uV':>9} | mark", f"{'':<26}{heads} | {'':>9} |"]
    for row in rows:
        cells = "".join(f" | {_cell(row.figure(name))}" for name in FIGURES)
        drift = f"{row.drift_uv:>+9.1f}" if row.drift_uv is not None else f"{'':>9}"
        lines.append(f"{row.name:<26}{cells} | {drift} | {'MISS' if row.output_miss else ''}".rstrip())
    return lines


def row_data(row: Row) -> dict[str, object]:
    return {
        "variant": row.name,
        "kit": row.kit,
        "corner": row.corner,
        "stages": row.variant,
        "figures": {figure.name: {"predicted": figure.predicted, "simulated": figure.simulated,
                                  "miss_pct": figure.miss} for figure in row.figures},
        "output_miss": row.output_miss,
        "drift_uv": row.drift_uv,
        "settled": row.settled,
        "cycles": row.cycles,
        "seconds": row.seconds,
        "folder": row.folder,
        "notes": list(row.notes),
    }


def model_miss(rows: list[Row], kit: str, source: str) -> dict[str, object]:
    """Largest absolute miss of each figure over one kit's rows, as the search reads it for its margins."""
    mine = [row for row in rows if row.kit == kit]
    if not mine:
        raise TayliftError(f"no rows of kit {kit} to take the misses from")
    figures = {}
    for name, (figure, row) in largest_misses(mine).items():
        figures[name] = {"largest_miss_pct": abs(figure.miss), "miss_pct": figure.miss, "variant": row.name,
                         "predicted": figure.predicted, "simulated": figure.simulated}
    return {"source": source, "kit": kit, "limit_pct": MISS_LIMIT, "variants": len(mine),
            "figures": {name: figures[name] for name in FIGURES if name in figures}}


def margin_lines(rows: list[Row], kit: str, path: Path, floors: dict[str, float]) -> list[str]:
    """Each figure's largest miss over a kit's rows against the search's margin: the recorded miss or its floor.

    A larger miss than the margin means that the sizes were searched with too small a margin.
    """
    mine = [row for row in rows if row.kit == kit]
    try:
        recorded = json.loads(Path(path).read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TayliftError(f"{path}: cannot read the recorded misses ({error})") from None
    lines = []
    for name, (figure, row) in largest_misses(mine).items():
        miss = recorded.get(name, {}).get("largest_miss_pct") if isinstance(recorded, dict) else None
        if isinstance(miss, bool) or not isinstance(miss, (int, float)):
            raise TayliftError(f"{path}: no recorded miss of {name}")
        margin = max(miss, floors[name])
        state = "within" if abs(figure.miss) <= margin else "OVER"
        lines.append(f"{kit} {name}: largest miss {abs(figure.miss):.2f} % at {row.name}, search margin "
                     f"{margin:.2f} % (recorded {miss:.2f} %, floor {floors[name]:g} %): {state}")
    return lines


def write_json(path: Path, data: dict[str, object]) -> Path:
    """Write beside the target and rename, so that a failed run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=2) + "\n")
    os.replace(partial, path)
    return path
