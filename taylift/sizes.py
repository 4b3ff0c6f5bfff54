"""Stage sizes."""

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.kits import Kit, device_model, find_kit


@dataclass(frozen=True)
class Transistor:
    device: str
    model: str
    width_um: float
    length_um: float
    fingers: int


@dataclass(frozen=True)
class Capacitor:
    device: str
    model: str
    unit_um: float
    count: int


@dataclass(frozen=True)
class StageSizes:
    path: Path
    cell: str
    kit: Kit
    nmos: Transistor
    pmos: Transistor
    mim: Capacitor


def read_sizes(path: Path) -> StageSizes:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TayliftError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise TayliftError(f"{path}: not JSON ({error.msg} at line {error.lineno}, column {error.colno})") from None
    if not isinstance(data, dict):
        raise TayliftError(f"{path}: not a JSON object")

    # Find the kit first, since the devices and limits are the kit's
    cell = _text(path, data, "cell")
    kit_name = _text(path, data, "kit")
    try:
        kit = find_kit(kit_name)
    except TayliftError as error:
        raise TayliftError(f"{path}: key kit: {error}") from None

    nmos = _transistor(path, kit, data, "nmos")
    pmos = _transistor(path, kit, data, "pmos")
    mim = _capacitor(path, kit, data, "mim")
    return StageSizes(path, cell, kit, nmos, pmos, mim)


def _transistor(path: Path, kit: Kit, data: dict[str, Any], key: str) -> Transistor:
    group = _group(path, data, key)
    device = _text(path, group, "device", key)
    return Transistor(
        device=device,
        model=_model(path, kit, device, key),
        width_um=_size(path, group, "w_um", key),
        length_um=_size(path, group, "l_um", key),
        fingers=_count(path, group, "fingers", key),
    )


def _capacitor(path: Path, kit: Kit, data: dict[str, Any], key: str) -> Capacitor:
    group = _group(path, data, key)
    device = _text(path, group, "device", key)
    unit = _size(path, group, "unit_um", key)
    if kit.mim_unit_limit_um is None:
        raise TayliftError(f"{path}: key {key}.unit_um: kit {kit.name} states no MIM unit limit")
    if unit > kit.mim_unit_limit_um:
        raise TayliftError(f"{path}: key {key}.unit_um: {unit:g} um is above the {kit.name} MIM unit limit "
                           f"of {kit.mim_unit_limit_um:g} um")
    return Capacitor(device, _model(path, kit, device, key), unit, _count(path, group, "count", key))


def _model(path: Path, kit: Kit, device: str, key: str) -> str:
    try:
        return device_model(kit, device)
    except TayliftError as error:
        raise TayliftError(f"{path}: key {key}.device: {error}") from None


def _value(path: Path, data: dict[str, Any], key: str, parent: str) -> Any:
    name = f"{parent}.{key}" if parent else key
    if key not in data:
        raise TayliftError(f"{path}: missing key {name}")
    return data[key]


def _group(path: Path, data: dict[str, Any], key: str) -> dict[str, Any]:
    value = _value(path, data, key, "")
    if not isinstance(value, dict):
        raise TayliftError(f"{path}: key {key} must be an object")
    return value


def _text(path: Path, data: dict[str, Any], key: str, parent: str = "") -> str:
    value = _value(path, data, key, parent)
    if not isinstance(value, str) or not value:
        raise TayliftError(f"{path}: key {parent + '.' if parent else ''}{key} must be a non-empty string")
    return value


def _size(path: Path, data: dict[str, Any], key: str, parent: str) -> float:
    value = _value(path, data, key, parent)

    # Refuse true and false, which JSON readers hand back as numbers
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TayliftError(f"{path}: key {parent}.{key} must be a number, not {json.dumps(value)}")
    if not math.isfinite(value) or value <= 0:
        raise TayliftError(f"{path}: key {parent}.{key} must be above 0, not {value:g}")
    return float(value)


def _count(path: Path, data: dict[str, Any], key: str, parent: str) -> int:
    value = _value(path, data, key, parent)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise TayliftError(f"{path}: key {parent}.{key} must be a whole number of 1 or more, not {json.dumps(value)}")
    return value
