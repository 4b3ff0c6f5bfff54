"""Specification reader."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.kits import Kit, SignoffCorner, find_kit

TOP_KEYS = ("kind", "kit", "corner", "spec")
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "stretch", "at", "samples", "about")


@dataclass(frozen=True)
class SpecRow:
    """One [[spec]] row; min and max are None where the file gives no such bound."""

    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    at: dict[str, tuple[float | str, ...]]
    samples: int | None
    about: str

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    def bounds(self) -> list[tuple[str, float]]:
        """Each bound as ("min", value) or ("max", value)."""
        return [(side, value) for side, value in (("min", self.minimum), ("max", self.maximum)) if value is not None]


@dataclass(frozen=True)
class Specification:
    path: Path
    kind: str
    kit: Kit
    corners: tuple[SignoffCorner, ...]
    rows: tuple[SpecRow, ...]

    def row(self, name: str) -> SpecRow:
        for row in self.rows:
            if row.name == name:
                return row
        raise TayliftError(f"{self.path}: no row '{name}' (has {', '.join(row.name for row in self.rows)})")

    def corner(self, name: str) -> SignoffCorner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise TayliftError(f"{self.path}: no corner '{name}' (has {', '.join(c.name for c in self.corners)})")


def limits_path(kit: Kit, block: str = "pump") -> Path:
    """The project's copy of the locked limits file of a block on a kit."""
    return Path("signoff") / f"{block}_{kit.design_folder}.limits.toml"


def read_spec(path: Path) -> Specification:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise TayliftError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise TayliftError(f"{path}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise TayliftError(f"{path}: not TOML ({error})") from None
    _known_keys(path, data, TOP_KEYS, "the file")

    # Find the kit first, since the corners name its sections
    kind = _text(path, data, "kind", "the file")
    try:
        kit = find_kit(_text(path, data, "kit", "the file"))
    except TayliftError as error:
        raise TayliftError(f"{path}: key kit: {error}") from None

    corners = tuple(_corner(path, table, index) for index, table in enumerate(_tables(path, data, "corner")))
    rows = tuple(_row(path, table, index) for index, table in enumerate(_tables(path, data, "spec")))
    for kind_name, names in (("corner", [corner.name for corner in corners]), ("row", [row.name for row in rows])):
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise TayliftError(f"{path}: {kind_name} name {repeated[0]} appears more than once")
    return Specification(path, kind, kit, corners, rows)


def _corner(path: Path, table: dict[str, Any], index: int) -> SignoffCorner:
    where = _where(table, "corner", index)
    _known_keys(path, table, CORNER_KEYS, where)
    name = _text(path, table, "name", where)
    return SignoffCorner(
        name=name,
        process=_text(path, table, "process", where),
        vdd=_number(path, table, "vdd", where),
        temp=_number(path, table, "temp", where),
        res=_text(path, table, "res", where) if "res" in table else None,
        cap=_text(path, table, "cap", where) if "cap" in table else None,
    )


def _row(path: Path, table: dict[str, Any], index: int) -> SpecRow:
    where = _where(table, "spec row", index)
    _known_keys(path, table, ROW_KEYS, where)
    name = _text(path, table, "name", where)
    figure = _text(path, table, "figure", where)
    if "." not in figure.strip(".") or " " in figure:
        raise TayliftError(f"{path}: {where}: figure '{figure}' must be BENCH.NAME")

    # Take each bound as given, and refuse a row that bounds nothing
    minimum = _number(path, table, "min", where) if "min" in table else None
    maximum = _number(path, table, "max", where) if "max" in table else None
    if minimum is None and maximum is None:
        raise TayliftError(f"{path}: {where} has neither min nor max")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise TayliftError(f"{path}: {where}: min {minimum:g} is above max {maximum:g}")

    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise TayliftError(f"{path}: {where}: key stretch must be true or false")
    samples = table.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise TayliftError(f"{path}: {where}: key samples must be a whole number of 1 or more")
    return SpecRow(
        name=name,
        figure=figure,
        minimum=minimum,
        maximum=maximum,
        unit=_text(path, table, "unit", where),
        stretch=stretch,
        at=_conditions(path, table.get("at", {}), where),
        samples=samples,
        about=_text(path, table, "about", where) if "about" in table else "",
    )


def _conditions(path: Path, value: Any, where: str) -> dict[str, tuple[float | str, ...]]:
    if not isinstance(value, dict):
        raise TayliftError(f"{path}: {where}: key at must be a table")
    conditions = {}
    for key, entry in value.items():
        entries = entry if isinstance(entry, list) else [entry]
        if not entries or not all(_plain_value(item) for item in entries):
            raise TayliftError(f"{path}: {where}: key at.{key} must be a number, a word or a list of them")
        conditions[key] = tuple(float(item) if not isinstance(item, str) else item for item in entries)
    return conditions


def _plain_value(value: Any) -> bool:
    if isinstance(value, str):
        return bool(value)
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _where(table: dict[str, Any], kind: str, index: int) -> str:
    """A table by its name, or by its place in the file where it has no usable name."""
    name = table.get("name")
    return f"{kind} {name}" if isinstance(name, str) and name.strip() else f"{kind} {index + 1}"


def _tables(path: Path, data: dict[str, Any], key: str) -> list[dict[str, Any]]:
    tables = data.get(key)
    if not isinstance(tables, list) or not tables or not all(isinstance(table, dict) for table in tables):
        raise TayliftError(f"{path}: needs one or more [[{key}]] tables")
    return tables


def _known_keys(path: Path, table: dict[str, Any], known: tuple[str, ...], where: str) -> None:
    unknown = [key for key in table if key not in known]
    if unknown:
        raise TayliftError(f"{path}: {where}: unknown key {unknown[0]} (known: {', '.join(known)})")


def _text(path: Path, table: dict[str, Any], key: str, where: str) -> str:
    if key not in table:
        raise TayliftError(f"{path}: {where}: missing key {key}")
    value = table[key]
    if not isinstance(value, str) or not value.strip():
        raise TayliftError(f"{path}: {where}: key {key} must be a non-empty string")
    return value


def _number(path: Path, table: dict[str, Any], key: str, where: str) -> float:
    if key not in table:
        raise TayliftError(f"{path}: {where}: missing key {key}")
    value = table[key]

    # Refuse true and false, which Python takes as numbers
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TayliftError(f"{path}: {where}: key {key} must be a number, not {value!r}")
    return float(value)
