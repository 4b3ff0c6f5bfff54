"""Extracted capacitance on the stage's top plates."""

import re
from dataclasses import dataclass
from pathlib import Path

from taylift.errors import TayliftError

TOP_PLATES = ("a", "b")
PLATE_CLOCKS = {"a": "phi1", "b": "phi2"}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}




def spice_value(text: str) -> float | None:
    match = NUMBER.fullmatch(text)
    if match is None:
        return None
    scale = SCALES[match[2].lower()] if match[2] else 1.0
    return float(match[1]) * scale


def top_plate(net: str) -> str | None:
    """The top plate that a net is, or is a piece of (a__n1 from a resistance extraction)."""
    name = net.lower().split("__")[0]
    return name if name in TOP_PLATES else None


def on_top_plate(net: str) -> bool:
    return top_plate(net) is not None


def own_clock(first: str, second: str) -> bool:
    """A capacitor from a top plate to the clock that drives its own bottom plate."""
    for plate, other in ((first, second), (second, first)):
        name = top_plate(plate)
        if name is not None and other.lower().split("__")[0] == PLATE_CLOCKS[name]:
            return True
    return False


@dataclass(frozen=True)
class PlateCapacitance:
    """Extracted capacitance on the top plates, in F."""

    clock: float
    parasitic: float


def _logical_lines(path: Path, text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TayliftError(f"{path}:{number}: continuation line with nothing to continue")
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def _capacitor_value(path: Path, number: int, words: list[str]) -> float:
    named = {key.lower(): value for key, _, value in (word.partition("=") for word in words[3:] if "=" in word)}
    text = named.get("c", words[3] if len(words) > 3 and "=" not in words[3] else "")
    value = spice_value(text)
    if value is None:
        raise TayliftError(f"{path}:{number}: cannot read the capacitor value in '{' '.join(words)[:80]}'")
    return value


def plate_capacitance(path: Path, cell: str = "pump_stage") -> PlateCapacitance:
    """Capacitors in the cell's subcircuit that touch a top plate net.

    A capacitor from a top plate to its own clock (a to phi1, b to phi2) moves with the plate and adds to
    the pumping capacitance. Every other one, a to b included and counted once, loads the plate.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TayliftError(f"{path}: cannot read the netlist ({error})") from None

    # Find the cell's subcircuit
    inside, found, ended = False, False, False
    clock, parasitic, plates = 0.0, 0.0, set()
    for number, line in _logical_lines(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise TayliftError(f"{path}:{number}: .subckt with no name")
            inside = words[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not re.fullmatch(r"[a-z]\S*|\.\S+", keyword):
            raise TayliftError(f"{path}:{number}: cannot read '{line[:80]}'")
        if not inside or keyword.startswith("."):
            continue

        # Note the plates and add up their capacitors
        plates.update(word.lower().split("__")[0] for word in words[1:] if on_top_plate(word))
        if keyword[0] == "c":
            if len(words) < 4:
                raise TayliftError(f"{path}:{number}: capacitor line too short: '{line[:80]}'")
            value = _capacitor_value(path, number, words)
            if own_clock(words[1], words[2]):
                clock += value
            elif on_top_plate(words[1]) or on_top_plate(words[2]):
                parasitic += value

    if not found:
        raise TayliftError(f"{path}: no .subckt {cell}")
    if not ended:
        raise TayliftError(f"{path}: .subckt {cell} has no .ends")
    missing = [plate for plate in TOP_PLATES if plate not in plates]
    if missing:
        raise TayliftError(f"{path}: .subckt {cell} has no net {' or '.join(missing)}")
    return PlateCapacitance(clock, parasitic)
