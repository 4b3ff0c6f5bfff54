"""Overstress check on bench waveforms."""

import argparse
import os
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from taylift.errors import TayliftError
from taylift.kits import Kit, find_kit
from taylift.netlist import Cell, logical_lines, read_netlist
from taylift.report import report

RAW_PATTERN = "stress*.raw"
GROUND = ("0", "gnd")

# Sources, controlled sources and passives carry no rating of their own; an element of any other letter is not resolved
PLAIN_ELEMENTS = "bcefghilrv"

# Header fields that every plot of a raw file must give, in lower case
HEADER_FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points")

# A header line longer than this is taken for binary data
LINE_LIMIT = 65536

# Differences held in memory at once, in samples times pairs
CHUNK_VALUES = 1 << 22


@dataclass(frozen=True)
class Rating:
    """A kind of device, its kit devices, terminal names, and the largest voltage allowed between two terminals."""

    kind: str
    devices: tuple[str, ...]
    terminals: tuple[str, ...]
    volts: float


MOS_TERMINALS = ("drain", "gate", "source", "body")
RATINGS = {
    "sky130": (Rating("MOS", ("nfet_01v8", "pfet_01v8"), MOS_TERMINALS, 1.95),
               Rating("MIM", ("cap_mim_m3_1",), ("c0", "c1"), 5.0)),
    "ihp-sg13g2": (Rating("MOS", ("sg13_lv_nmos", "sg13_lv_pmos"), MOS_TERMINALS, 1.65),
                   Rating("MIM", ("cap_cmim",), ("plus", "minus"), 15.0)),
}


@dataclass(frozen=True)
class Device:
    """A rated device of the flattened netlist, with its nodes as ngspice names them."""

    name: str
    model: str
    kind: str
    nodes: tuple[str, ...]


@dataclass(frozen=True)
class Pair:
    """Two nodes that meet at the terminals of a device, with the first device where they meet."""

    device: str
    terminals: str
    first: str
    second: str

    @property
    def label(self) -> str:
        return f"{self.device} {self.terminals}, {self.first} to {self.second}"


@dataclass(frozen=True)
class Plot:
    """One plot of a raw file: the column of each node voltage and of time, over its samples."""

    path: Path
    name: str
    columns: dict[str, int]
    time: int | None
    samples: np.ndarray


@dataclass(frozen=True)
class Stress:
    """The largest voltage across one kind of device in one plot, and the samples above the rating."""

    volts: float
    pair: Pair
    time: float | None
    path: Path
    over: int

    @property
    def moment(self) -> str:
        return "op" if self.time is None else f"{self.time * 1e6:.6g} us"


# Flattening
def _kept_lines(text: str, origin: str) -> str:
    """Subcircuit bounds and instances alone, each on its own line number, for read_netlist."""
    lines = [""] * (len(text.splitlines()) + 1)
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            lines[number - 1] = " ".join(word for word in words if "=" not in word and word.lower() != "params:")
        elif keyword == ".ends" or keyword.startswith("x"):
            lines[number - 1] = line
        elif keyword in (".include", ".inc", ".lib", ".global"):
            raise TayliftError(f"{origin}, line {number}: {keyword} would change what the overstress check resolves")
        elif not keyword.startswith(".") and keyword[0] not in PLAIN_ELEMENTS:
            raise TayliftError(f"{origin}, line {number}: element {words[0]} is neither an instance nor a source or "
                               f"passive, so its terminals cannot be resolved")
    return "\n".join(lines)


def _read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TayliftError(f"{path}: cannot read the {what} ({error})") from None


def netlist_cells(paths: list[Path]) -> dict[str, tuple[Cell, str]]:
    """Every subcircuit of the netlists by its name in lower case, with the file that holds it."""
    cells: dict[str, tuple[Cell, str]] = {}
    for path in map(Path, paths):
        text = _read_text(path, "netlist")
        for name, cell in read_netlist(_kept_lines(text, str(path)), str(path)).items():
            if name.lower() in cells:
                raise TayliftError(f"{path}: subcircuit {name} is in {cells[name.lower()][1]} as well")
            cells[name.lower()] = (cell, str(path))
    return cells


def _node(net: str) -> str:
    net = net.lower()
    return "0" if net in GROUND else net


def top_instances(path: Path, cell: str) -> list[tuple[str, tuple[str, ...]]]:
    """Each instance of cell at the top level of a deck, with its nets."""
    cell = cell.lower()
    instances = []
    block = ""
    for number, line in logical_lines(_read_text(path, "run deck")):
        words = line.split()
        keyword = words[0].lower()

        # Skip the title, control blocks and the deck's own subcircuits
        if number == 1:
            continue
        if block:
            block = "" if keyword == block else block
            continue
        if keyword in (".control", ".subckt"):
            block = ".endc" if keyword == ".control" else ".ends"
            continue
        if keyword == ".end":
            break

        positional = [word for word in words if "=" not in word and word.lower() != "params:"]
        if keyword.startswith("x") and len(positional) >= 3 and positional[-1].lower() == cell:
            instances.append((keyword, tuple(_node(net) for net in positional[1:-1])))
    if not instances:
        raise TayliftError(f"{path}: no instance of {cell} at the top level")
    return instances


def rated_devices(cells: dict[str, tuple[Cell, str]], cell: str, instance: str, nets: tuple[str, ...], kit: Kit,
                  origin: str) -> list[Device]:
    """Every MOS and MIM below one instance of cell in the deck origin, with its nodes named as ngspice names them."""
    cell = cell.lower()
    if cell not in cells:
        files = sorted({where for _, where in cells.values()})
        raise TayliftError(f"{', '.join(files)}: no subcircuit {cell} (has {', '.join(cells)})")
    if kit.name not in RATINGS:
        raise TayliftError(f"kit {kit.name} has no devices in the overstress table")
    ratings = {kit.devices[device].lower(): rating for rating in RATINGS[kit.name] for device in rating.devices}
    devices: list[Device] = []

    # Walk the hierarchy, naming each net as ngspice does below the instance
    def walk(name: str, path: str, nodes: tuple[str, ...], parents: tuple[str, ...], origin: str) -> None:
        body, body_origin = cells[name]
        ports = [port.lower() for port in body.ports]
        if len(ports) != len(nodes):
            raise TayliftError(f"{origin}: {path} has {len(nodes)} nets, but {name} has {len(ports)} ports")
        outer = dict(zip(ports, nodes))

        def node(net: str) -> str:
            net = net.lower()
            if net in outer:
                return outer[net]
            return "0" if net in GROUND else f"{path}.{net}"

        for child, entry in body.instances.items():
            inner = f"{path}.{child}"
            child_nodes = tuple(map(node, entry.nets))
            if entry.model in cells:
                if entry.model in parents:
                    raise TayliftError(f"{body_origin}: {inner} instantiates {entry.model} inside itself")
                walk(entry.model, inner, child_nodes, (*parents, entry.model), body_origin)
            elif entry.model in ratings:
                rating = ratings[entry.model]
                if len(child_nodes) != len(rating.terminals):
                    raise TayliftError(f"{body_origin}: {inner} ({entry.model}) has {len(child_nodes)} nets, not "
                                       f"{', '.join(rating.terminals)}")
                devices.append(Device(inner, entry.model, rating.kind, child_nodes))
            else:
                raise TayliftError(f"{body_origin}: {inner} names {entry.model}, which is neither a cell of the "
                                   f"netlists nor a {kit.name} device, so its terminals cannot be resolved")

    walk(cell, instance.lower(), nets, (cell,), origin)
    if not any(device.kind == "MOS" for device in devices):
        raise TayliftError(f"{cells[cell][1]}: {cell} holds no {kit.name} MOS")
    return devices


def terminal_pairs(devices: list[Device], kit: Kit, kind: str) -> list[Pair]:
    """Each distinct pair of nodes that two terminals of one device of a kind join, in netlist order."""
    terminals = {rating.kind: rating.terminals for rating in RATINGS[kit.name]}[kind]
    seen: set[frozenset[str]] = set()
    pairs = []
    for device in devices:
        if device.kind != kind:
            continue
        for first, second in combinations(range(len(device.nodes)), 2):
            nodes = frozenset((device.nodes[first], device.nodes[second]))
            if len(nodes) == 1 or nodes in seen:
                continue
            seen.add(nodes)
            pairs.append(Pair(device.name, f"{terminals[first]}-{terminals[second]}", device.nodes[first],
                              device.nodes[second]))
    return pairs


# Raw files
def _line(handle, path: Path) -> str | None:
    data = handle.readline(LINE_LIMIT)
    if not data:
        return None
    if len(data) == LINE_LIMIT and not data.endswith(b"\n"):
        raise TayliftError(f"{path}: garbled raw file, a header line runs past {LINE_LIMIT} bytes")
    return data.decode("utf-8", errors="replace").rstrip("\r\n")


def _header(handle, path: Path) -> tuple[dict[str, str], list[tuple[str, str]], str] | None:
    """The fields, variables and data marker of the next plot, or None at the end of the file."""
    line = _line(handle, path)
    while line is not None and not line.strip():
        line = _line(handle, path)
    if line is None:
        return None

    # Fields up to the variable list
    fields: dict[str, str] = {}
    while True:
        if line is None:
            raise TayliftError(f"{path}: garbled raw file, it ends inside a header")
        key, colon, value = line.partition(":")
        if not colon or (not fields and key.strip().lower() != "title"):
            raise TayliftError(f"{path}: garbled raw file, header line '{line.strip()[:60]}' is not 'Field: value'")
        if key.strip().lower() == "variables":
            break
        fields[key.strip().lower()] = value.strip()
        line = _line(handle, path)
    missing = [field for field in HEADER_FIELDS if field not in fields]
    if missing:
        raise TayliftError(f"{path}: garbled raw file, the header has no {', '.join(missing)}")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError:
        raise TayliftError(f"{path}: garbled raw file, variable count '{fields['no. variables']}' or point count "
                           f"'{fields['no. points']}' is not a whole number") from None
    if count < 1 or points < 1:
        raise TayliftError(f"{path}: plot '{fields['plotname']}' has {count} variables and {points} points")
    flags = fields["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise TayliftError(f"{path}: plot '{fields['plotname']}' is {fields['flags']}, not real")

    # Variables, then the data marker
    variables = []
    for index in range(count):
        line = _line(handle, path)
        words = (line or "").split()
        if len(words) < 3 or words[0] != str(index):
            raise TayliftError(f"{path}: garbled raw file, variable {index} reads '{(line or '').strip()[:60]}'")
        variables.append((words[1].lower(), words[2].lower()))
    marker = (_line(handle, path) or "").strip().lower()
    if marker not in ("binary:", "values:"):
        raise TayliftError(f"{path}: garbled raw file, '{marker[:60]}' where Binary: or Values: belongs")
    return fields, variables, marker


def _ascii_samples(handle, path: Path, points: int, count: int) -> np.ndarray:
    samples = np.empty((points, count))
    for point in range(points):
        words: list[str] = []
        while len(words) < count + 1:
            line = _line(handle, path)
            if line is None:
                raise TayliftError(f"{path}: truncated raw file, it ends at point {point} of {points}")
            words += line.split()
        if len(words) != count + 1 or words[0] != str(point):
            raise TayliftError(f"{path}: garbled raw file, point {point} reads '{' '.join(words)[:60]}'")
        try:
            samples[point] = [float(word) for word in words[1:]]
        except ValueError:
            raise TayliftError(f"{path}: garbled raw file, a value of point {point} is not a number") from None
    return samples


def read_raw(path: Path) -> list[Plot]:
    """Every plot of an ngspice raw file, binary or ascii; binary samples stay on disk as a memory map."""
    path = Path(path)
    plots = []
    try:
        handle = path.open("rb")
    except OSError as error:
        raise TayliftError(f"{path}: cannot read the raw file ({error})") from None
    with handle:
        size = os.fstat(handle.fileno()).st_size
        while (header := _header(handle, path)) is not None:
            fields, variables, marker = header
            count, points = len(variables), int(fields["no. points"])
            if marker == "binary:":
                offset = handle.tell()
                length = points * count * 8
                if offset + length > size:
                    raise TayliftError(f"{path}: truncated raw file, {size - offset} bytes of data where "
                                       f"{points} points of {count} variables take {length}")
                samples = np.memmap(path, dtype=np.float64, mode="r", offset=offset, shape=(points, count))
                handle.seek(offset + length)
            else:
                samples = _ascii_samples(handle, path, points, count)

            # Map node voltages and time to their columns
            columns: dict[str, int] = {}
            time = None
            for index, (name, kind) in enumerate(variables):
                if kind == "time":
                    time = index
                elif kind == "voltage":
                    node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
                    columns.setdefault(node, index)
            if time is None and points != 1:
                raise TayliftError(f"{path}: plot '{fields['plotname']}' has {points} points and no time vector")
            plots.append(Plot(path, fields["plotname"], columns, time, samples))
    if not plots:
        raise TayliftError(f"{path}: the raw file holds no plot")
    return plots


# Check
def _columns(plot: Plot, pairs: list[Pair]) -> tuple[np.ndarray, np.ndarray]:
    """Sample columns of each pair's nodes, with ground at the column past the last."""
    ground = plot.samples.shape[1]
    found = []
    for pair in pairs:
        for node in (pair.first, pair.second):
            if node != "0" and node not in plot.columns:
                raise TayliftError(f"{plot.path}: plot '{plot.name}' has no vector v({node}), which {pair.device} "
                                   f"needs ({pair.terminals})")
            found.append(ground if node == "0" else plot.columns[node])
    return np.array(found[0::2]), np.array(found[1::2])


def check_time(plot: Plot) -> None:
    if plot.time is None:
        return
    steps = np.diff(np.asarray(plot.samples[:, plot.time]))
    if steps.size and not (steps > 0).all():
        index = int(np.argmin(steps > 0)) + 1
        raise TayliftError(f"{plot.path}: plot '{plot.name}' has time running backwards or standing at point {index}")


def plot_stress(plot: Plot, pairs: list[Pair], rating: float) -> Stress:
    """The largest difference over the pairs in one plot, and the samples at which any pair is above the rating."""
    first, second = _columns(plot, pairs)
    used = np.unique(np.concatenate([first, second]))
    points, count = plot.samples.shape
    rows = max(1, CHUNK_VALUES // len(pairs))
    best, best_pair, best_row, over = -1.0, 0, 0, 0
    for start in range(0, points, rows):
        block = np.zeros((min(rows, points - start), count + 1))
        block[:, :count] = plot.samples[start:start + rows]
        if not np.isfinite(block[:, used]).all():
            row = start + int(np.argmin(np.isfinite(block[:, used]).all(axis=1)))
            raise TayliftError(f"{plot.path}: plot '{plot.name}' has a value that is not finite at point {row}")
        volts = np.abs(block[:, first] - block[:, second])
        over += int(np.count_nonzero((volts > rating).any(axis=1)))
        row, column = divmod(int(np.argmax(volts)), len(pairs))
        if volts[row, column] > best:
            best, best_pair, best_row = float(volts[row, column]), column, start + row
    time = None if plot.time is None else float(plot.samples[best_row, plot.time])
    return Stress(best, pairs[best_pair], time, plot.path, over)


def worst(found: list[Stress]) -> Stress:
    """The largest of several plots' stress, the first on a tie, with their samples above the rating summed."""
    largest = found[0]
    for stress in found[1:]:
        if stress.volts > largest.volts:
            largest = stress
    return Stress(largest.volts, largest.pair, largest.time, largest.path, sum(stress.over for stress in found))


def run_folder(given: Path | None) -> Path:
    if given is not None:
        return Path(given)
    value = os.environ.get("SIGNOFF_DIR", "")
    if not value:
        raise TayliftError("no run folder: give --run or set SIGNOFF_DIR")
    return Path(value)


def stress_lines(folder: Path, kit: Kit, cell: str, netlists: list[Path]) -> list[str]:
    """Figures, then the plain lines, of the overstress check of one run folder."""
    cells = netlist_cells([folder / "cells.spice", *netlists])
    devices = []
    for instance, nets in top_instances(folder / "run.sp", cell):
        devices += rated_devices(cells, cell, instance, nets, kit, str(folder / "run.sp"))
    ratings = [rating for rating in RATINGS[kit.name] if terminal_pairs(devices, kit, rating.kind)]
    pairs = {rating.kind: terminal_pairs(devices, kit, rating.kind) for rating in ratings}
    raws = sorted(folder.glob(RAW_PATTERN))
    if not raws:
        raise TayliftError(f"{folder}: no waveform {RAW_PATTERN}")

    # Check every plot of every raw file, each kind of device against its rating
    found: dict[str, list[Stress]] = {rating.kind: [] for rating in ratings}
    file_lines = []
    for raw in raws:
        plots = read_raw(raw)
        for plot in plots:
            check_time(plot)
        parts = []
        for rating in ratings:
            in_file = []
            for plot in plots:
                in_file.append(plot_stress(plot, pairs[rating.kind], rating.volts))
            found[rating.kind] += in_file
            largest = worst(in_file)
            parts.append(f"{rating.kind} {largest.volts:.6g} V at {largest.moment}, {largest.over} samples above "
                         f"{rating.volts:g} V")
        file_lines.append(f"{raw.name}: {'; '.join(parts)}")

    # Report the figures first
    figures, lines = [], []
    for rating in RATINGS[kit.name]:
        prefix = "vmax" if rating.kind == "MOS" else f"vmax_{rating.kind.lower()}"
        if rating not in ratings:
            lines.append(f"{prefix}_at none: {cell} holds no {rating.kind} across two distinct nodes")
            continue
        largest = worst(found[rating.kind])
        figures += [f"{prefix}_v = {largest.volts!r}", f"{prefix}_over = {largest.over}"]
        lines.append(f"{prefix}_at {largest.pair.label}, {largest.volts:.6g} V at {largest.moment} in "
                     f"{largest.path.name}")
    return figures + lines + file_lines


def stress_command(arguments: argparse.Namespace) -> int:
    folder = run_folder(arguments.run)
    for line in stress_lines(folder, find_kit(arguments.kit), arguments.cell, arguments.netlist):
        report(line)
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    stress = commands.add_parser("stress", help="largest voltage across every MOS and MIM in a run's raw files")
    stress.add_argument("--kit", required=True, help="kit name, sky130 or ihp-sg13g2")
    stress.add_argument("--cell", required=True, help="cell whose top-level instances in run.sp are checked")
    stress.add_argument("--run", type=Path, help="run folder with run.sp, cells.spice and stress*.raw "
                                                 "(default $SIGNOFF_DIR)")
    stress.add_argument("--netlist", type=Path, action="append", default=[],
                        help="netlist with more subcircuits, beside the run folder's cells.spice")
    stress.set_defaults(handler=stress_command)

