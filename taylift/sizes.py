"""Stage and pump sizes."""

import json
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.jsonfile import read_object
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
    data = read_object(path)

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


def _transistor(path: Path, kit: Kit, data: dict[str, Any], key: str, prefix: str = "") -> Transistor:
    group = _group(path, data, key, prefix)
    name = prefix + key
    device = _text(path, group, "device", name)
    return Transistor(
        device=device,
        model=_model(path, kit, device, name),
        width_um=_size(path, group, "w_um", name),
        length_um=_size(path, group, "l_um", name),
        fingers=_count(path, group, "fingers", name),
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


def _group(path: Path, data: dict[str, Any], key: str, prefix: str = "") -> dict[str, Any]:
    value = _value(path, data, key, prefix.rstrip("."))
    if not isinstance(value, dict):
        raise TayliftError(f"{path}: key {prefix}{key} must be an object")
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
    name = f"{parent}.{key}" if parent else key
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise TayliftError(f"{path}: key {name} must be a whole number of 1 or more, not {json.dumps(value)}")
    return value


@dataclass(frozen=True)
class Driver:
    nmos: Transistor
    pmos: Transistor
    taper: float
    inverters: int


@dataclass(frozen=True)
class Clock:
    frequency_hz: float
    gap_ns: float
    edge_ns: float


@dataclass(frozen=True)
class PumpSizes:
    path: Path
    cell: str
    kit: Kit
    source: str
    stages: int
    nmos: Transistor
    pmos: Transistor
    mim: Capacitor
    driver: Driver
    clock: Clock

    def stage(self) -> StageSizes:
        """The doubler stage of this pump."""
        return StageSizes(self.path, "pump_stage", self.kit, self.nmos, self.pmos, self.mim)


def read_pump_sizes(path: Path) -> PumpSizes:
    """Sizes of the whole pump, as the search writes them."""
    path = Path(path)
    data = read_object(path)
    cell = _text(path, data, "cell")
    source = _text(path, data, "source")
    kit_name = _text(path, data, "kit")
    try:
        kit = find_kit(kit_name)
    except TayliftError as error:
        raise TayliftError(f"{path}: key kit: {error}") from None

    # Read the driver chain and the clock at the plates
    driver_group = _group(path, data, "driver")
    taper = _size(path, driver_group, "taper", "driver")
    if taper < 1:
        raise TayliftError(f"{path}: key driver.taper must be 1 or more, not {taper:g}")
    driver = Driver(
        nmos=_transistor(path, kit, driver_group, "nmos", "driver."),
        pmos=_transistor(path, kit, driver_group, "pmos", "driver."),
        taper=taper,
        inverters=_count(path, driver_group, "inverters", "driver"),
    )
    clock_group = _group(path, data, "clock")
    clock = Clock(
        frequency_hz=_size(path, clock_group, "frequency_hz", "clock"),
        gap_ns=_size(path, clock_group, "gap_ns", "clock"),
        edge_ns=_size(path, clock_group, "edge_ns", "clock"),
    )
    return PumpSizes(
        path=path,
        cell=cell,
        kit=kit,
        source=source,
        stages=_count(path, data, "stages", ""),
        nmos=_transistor(path, kit, data, "nmos"),
        pmos=_transistor(path, kit, data, "pmos"),
        mim=_capacitor(path, kit, data, "mim"),
        driver=driver,
        clock=clock,
    )




# Readers for the other modules' groups of the sizes file
read_transistor = _transistor
read_group = _group
read_size = _size
read_count = _count
