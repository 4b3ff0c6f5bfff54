"""Device data of a kit."""

import json
import math
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.jsonfile import read_object

TRANSISTOR_KEYS = (
    "ron_ohm_um",
    "ion_ua_per_um",
    "vth_v",
    "cgate_ff_per_um",
    "cdrain_ff_per_um",
    "ioff_na_per_um",
    "ioff_27c_na_per_um",
    "igate_na_per_um",
    "igate_27c_na_per_um",
)

# Interpolate currents on a log scale, since off current moves by decades over the length range
LOG_KEYS = ("ioff_na_per_um", "ioff_27c_na_per_um", "igate_na_per_um", "igate_27c_na_per_um")


@dataclass(frozen=True)
class TransistorData:
    """One device type at one corner, tabulated over gate length."""

    lengths_um: tuple[float, ...]
    columns: dict[str, tuple[float, ...]]

    def at(self, key: str, length_um: float) -> float:
        """A figure at a length, interpolated between the table's lengths and never beyond them."""
        if key not in self.columns:
            raise TayliftError(f"device data has no column {key}")
        lengths, values = self.lengths_um, self.columns[key]
        if not lengths[0] * (1 - 1e-9) <= length_um <= lengths[-1] * (1 + 1e-9):
            raise TayliftError(f"length {length_um:g} um is outside the characterised "
                               f"{lengths[0]:g} to {lengths[-1]:g} um")
        index = min(max(bisect_left(lengths, length_um), 1), len(lengths) - 1)
        share = (length_um - lengths[index - 1]) / (lengths[index] - lengths[index - 1])
        low, high = values[index - 1], values[index]
        if key in LOG_KEYS and low > 0 and high > 0:
            return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))
        return low + share * (high - low)


@dataclass(frozen=True)
class MimData:
    area_ff_per_um2: float
    edge_ff_per_um: float
    bottom_plate_ratio: float

    def unit_farads(self, side_um: float) -> float:
        """One square unit: area and edge terms."""
        return 1e-15 * (self.area_ff_per_um2 * side_um**2 + self.edge_ff_per_um * 4 * side_um)


@dataclass(frozen=True)
class CornerData:
    name: str
    process: str
    temp_c: float
    nmos: TransistorData
    pmos: TransistorData
    mim: MimData


@dataclass(frozen=True)
class KitData:
    path: Path
    kit: str
    source: str
    vdd: float
    corners: dict[str, CornerData]

    def corner(self, name: str) -> CornerData:
        if name not in self.corners:
            raise TayliftError(f"{self.path}: no corner '{name}' (has {', '.join(self.corners)})")
        return self.corners[name]


def read_devices(path: Path) -> KitData:
    path = Path(path)
    data = read_object(path)
    corners = _member(path, data, "corners", dict, "")
    if not corners:
        raise TayliftError(f"{path}: key corners is empty")
    return KitData(
        path=path,
        kit=_member(path, data, "kit", str, ""),
        source=_member(path, data, "source", str, ""),
        vdd=_number(path, data, "vdd", ""),
        corners={name: _corner(path, name, group) for name, group in corners.items()},
    )


def _corner(path: Path, name: str, group: Any) -> CornerData:
    where = f"corners.{name}"
    if not isinstance(group, dict):
        raise TayliftError(f"{path}: key {where} must be an object")
    mim = _member(path, group, "mim", dict, where)
    return CornerData(
        name=name,
        process=_member(path, group, "process", str, where),
        temp_c=_number(path, group, "temp_c", where, positive=False),
        nmos=_transistor(path, _member(path, group, "nmos", dict, where), f"{where}.nmos"),
        pmos=_transistor(path, _member(path, group, "pmos", dict, where), f"{where}.pmos"),
        mim=MimData(
            area_ff_per_um2=_number(path, mim, "area_ff_per_um2", f"{where}.mim"),
            edge_ff_per_um=_number(path, mim, "edge_ff_per_um", f"{where}.mim", positive=False),
            bottom_plate_ratio=_number(path, mim, "bottom_plate_ratio", f"{where}.mim", positive=False),
        ),
    )


def _transistor(path: Path, group: dict[str, Any], where: str) -> TransistorData:
    lengths = _column(path, group, "l_um", where, None)
    if any(later <= earlier for earlier, later in zip(lengths, lengths[1:])) or len(lengths) < 2:
        raise TayliftError(f"{path}: key {where}.l_um must hold two or more rising lengths")
    columns = {key: _column(path, group, key, where, len(lengths)) for key in TRANSISTOR_KEYS}
    for key in ("ron_ohm_um", "ion_ua_per_um", "cgate_ff_per_um", "cdrain_ff_per_um"):
        if min(columns[key]) <= 0:
            raise TayliftError(f"{path}: key {where}.{key} must be above 0")
    return TransistorData(lengths, columns)


def _column(path: Path, group: dict[str, Any], key: str, where: str, count: int | None) -> tuple[float, ...]:
    values = _member(path, group, key, list, where)
    if count is not None and len(values) != count:
        raise TayliftError(f"{path}: key {where}.{key} has {len(values)} entries, not one per length ({count})")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise TayliftError(f"{path}: key {where}.{key} holds {json.dumps(value)}, not a finite number of 0 or more")
        numbers.append(float(value))
    return tuple(numbers)


def _member(path: Path, group: dict[str, Any], key: str, kind: type, where: str) -> Any:
    name = f"{where}.{key}" if where else key
    if key not in group:
        raise TayliftError(f"{path}: missing key {name}")
    value = group[key]
    if not isinstance(value, kind) or (kind is str and not value):
        raise TayliftError(f"{path}: key {name} must be a {'non-empty string' if kind is str else kind.__name__}")
    return value


def _number(path: Path, group: dict[str, Any], key: str, where: str, positive: bool = True) -> float:
    name = f"{where}.{key}" if where else key
    value = _member(path, group, key, object, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TayliftError(f"{path}: key {name} must be a number, not {json.dumps(value)}")
    if positive and value <= 0:
        raise TayliftError(f"{path}: key {name} must be above 0, not {value:g}")
    return float(value)
