"""Device characterisation."""

import argparse
import json
import math
import os
import re
import time
from collections.abc import Callable
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.kits import Kit, SignoffCorner, corner_lines, device_model, find_kit
from taylift.ngspice import prepare_run, run_deck
from taylift.render import render
from taylift.report import report
from taylift.spec import limits_path, read_spec

DECK_TEMPLATE = "characterise_devices.spice.j2"
DECK = "characterise_devices.spice"

# Bias and sizes in V, um, A, Hz, S and degrees C
WIDTH_UM = 2.0
RON_VDS = 0.05
VTH_AMPS_PER_SQUARE = 100e-9
VTH_STEP = 1e-3
FREQUENCY = 1e6
GMIN = 1e-21
CHECK_GMIN = 1e-24
GMIN_TOLERANCE = 0.01
LEAKAGE_TEMP = 27.0
MIM_SIDES_UM = (10.0, 20.0, 30.0)
DIGITS = 5


@dataclass(frozen=True)
class Switches:
    nmos: str
    pmos: str
    mim: str
    lengths_um: tuple[float, ...]
    diffusion_um: float | None

    def junctions(self) -> str:
        """Drain and source areas and perimeters of one finger, where the kit's device leaves them at 0."""
        if self.diffusion_um is None:
            return ""
        area = WIDTH_UM * self.diffusion_um
        perimeter = 2 * (WIDTH_UM + self.diffusion_um)
        return f" ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


# A SKY130 device with no junction areas gets a fixed 1e-14 A of junction saturation current and no junction
# capacitance, so the junctions are given as the kit's xschem symbols give them (0.29 um of diffusion).
# The SG13G2 devices compute their own from w when as is 0.
SWITCHES = {
    "sky130": Switches("nfet_01v8", "pfet_01v8", "cap_mim_m3_1", (0.15, 0.18, 0.25, 0.35, 0.5), 0.29),
    "ihp-sg13g2": Switches("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", (0.13, 0.18, 0.25, 0.35, 0.5), None),
}

# Analyses that each deck echoes, in order, with the kind of plot each must make
FULL_ANALYSES = (("ion", "op"), ("ron", "op"), ("igate", "op"), ("igate_check", "op"), ("cgate", "ac"),
                 ("ioff", "op"), ("ioff_check", "op"), ("cdrain", "ac"), ("vth", "dc"), ("done", ""))
LEAKAGE_ANALYSES = (("igate", "op"), ("igate_check", "op"), ("ioff", "op"), ("ioff_check", "op"), ("done", ""))

FIGURE = re.compile(r"figure (nmos|pmos|mim) (\d+) (\w+) (\S+)")
ANALYSIS = re.compile(r"analysis (\w+) (\S+)")
VERSION = re.compile(r"^\*\* (ngspice-\S+)", re.MULTILINE)
FAILED = re.compile(r"gmin stepping failed|source stepping failed|no convergence|singular matrix|timestep too small|"
                    r"simulation\(s\) aborted|iteration limit reached", re.IGNORECASE)

# A PMOS gate and drain move against the drive, so their capacitive currents come back negative
SIGNS = {"nmos": 1.0, "pmos": -1.0}

Figures = dict[tuple[str, int, str], float]


@dataclass(frozen=True)
class Deck:
    corner: SignoffCorner
    temp: float
    full: bool

    @property
    def analyses(self) -> tuple[tuple[str, str], ...]:
        return FULL_ANALYSES if self.full else LEAKAGE_ANALYSES

    def name(self, kit: Kit) -> str:
        return f"characterise_{kit.design_folder}_{self.corner.name}" + ("" if self.full else "_27c")


def plan_decks(corners: tuple[SignoffCorner, ...]) -> list[Deck]:
    """One deck per corner, and one for leakage at 27 C where the corner runs at another temperature."""
    decks = []
    for corner in corners:
        decks.append(Deck(corner, corner.temp, True))
        if corner.temp != LEAKAGE_TEMP:
            decks.append(Deck(corner, LEAKAGE_TEMP, False))
    return decks


def switches(kit: Kit) -> Switches:
    if kit.name not in SWITCHES:
        raise TayliftError(f"kit {kit.name} has no characterisation devices")
    return SWITCHES[kit.name]


def render_deck(kit: Kit, deck: Deck) -> str:
    devices = switches(kit)
    return render(
        DECK_TEMPLATE,
        kit=kit.name,
        corner=deck.corner.name,
        temp=deck.temp,
        corner_lines=corner_lines(kit, deck.corner, temp=deck.temp),
        gmin=GMIN,
        check_gmin=CHECK_GMIN,
        vdd=deck.corner.vdd,
        nmos=device_model(kit, devices.nmos),
        pmos=device_model(kit, devices.pmos),
        mim=device_model(kit, devices.mim),
        suffix=kit.size_suffix,
        width=WIDTH_UM,
        lengths=devices.lengths_um,
        junctions=devices.junctions(),
        mim_sides=MIM_SIDES_UM,
        full=deck.full,
        frequency=FREQUENCY,
        ron_vds=RON_VDS,
        vth_step=VTH_STEP,
        vth_currents=[VTH_AMPS_PER_SQUARE * WIDTH_UM / length for length in devices.lengths_um],
    )


def read_figures(output: str, analyses: tuple[tuple[str, str], ...]) -> Figures:
    """The echoed figures of one deck, after checking that every analysis ran and converged."""
    failed = FAILED.search(output)
    if failed:
        line = output[output.rfind("\n", 0, failed.start()) + 1:output.find("\n", failed.end())].strip()
        raise TayliftError(f"ngspice did not converge: '{line[:120]}'")

    # Read the analysis marks and each figure once
    marks: list[tuple[str, str]] = []
    figures: Figures = {}
    for line in (line.strip() for line in output.splitlines()):
        if line.startswith("analysis"):
            mark = ANALYSIS.fullmatch(line)
            if mark is None:
                raise TayliftError(f"deck output has a garbled line: '{line[:120]}'")
            marks.append((mark.group(1), mark.group(2)))
        elif line.startswith("figure"):
            match = FIGURE.fullmatch(line)
            value = _number(match.group(4)) if match else None
            if match is None or value is None:
                raise TayliftError(f"deck output has a garbled line: '{line[:120]}'")
            key = (match.group(1), int(match.group(2)), match.group(3))
            if key in figures:
                raise TayliftError(f"deck output repeats the figure {key[0]} {key[1]} {key[2]}")
            figures[key] = value

    # Check the analyses in order, each in a new plot of its kind, since a failed one leaves the last plot current
    names = [name for name, _ in marks]
    expected = [name for name, _ in analyses]
    missing = [name for name in expected if name not in names]
    if missing:
        raise TayliftError(f"deck output has no {missing[0]} analysis")
    if names != expected:
        raise TayliftError(f"deck output shows analyses {', '.join(names)}, not {', '.join(expected)}")
    seen: set[str] = set()
    for (name, kind), (_, plot) in zip(analyses, marks):
        if kind and (not plot.startswith(kind) or plot in seen):
            raise TayliftError(f"analysis {name} made no {kind} plot of its own (found {plot})")
        seen.add(plot)
    return figures


def _number(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def figure(figures: Figures, kind: str, index: int, name: str, where: str) -> float:
    if (kind, index, name) not in figures:
        raise TayliftError(f"{where}: deck output has no {name} figure for {kind} {index}")
    return figures[(kind, index, name)]


def leakage_figure(figures: Figures, kind: str, index: int, length: float, name: str, vdd: float,
                   where: str) -> float:
    """A leakage current, once it is checked to stay put when gmin falls further."""
    value = figure(figures, kind, index, name, where)
    check = figure(figures, kind, index, f"{name}_check", where)
    if abs(value - check) > GMIN_TOLERANCE * max(value, check) + 10 * GMIN * vdd:
        raise TayliftError(f"{where}: {kind} {name} at L {length:g} um moves from {value:.4g} to {check:.4g} A "
                           f"as gmin falls from {GMIN:g} to {CHECK_GMIN:g} S, so it is not the device's leakage")
    return value


def transistor_table(kind: str, lengths: tuple[float, ...], figures: Figures, cool: Figures, vdd: float,
                     where: str) -> dict[str, list[float]]:
    """Per-um figures of one device type over length."""
    columns: dict[str, list[float]] = {"l_um": list(lengths)}
    for index, length in enumerate(lengths):
        def value(name: str, source: Figures = figures) -> float:
            return figure(source, kind, index, name, where)

        def leakage(name: str, source: Figures = figures) -> float:
            return leakage_figure(source, kind, index, length, name, vdd, where)

        # Take the capacitances with the sign of the drive, and refuse one that comes out negative
        capacitances = {}
        for name in ("cgate", "cdrain"):
            capacitances[name] = SIGNS[kind] * value(name)
            if capacitances[name] <= 0:
                raise TayliftError(f"{where}: {kind} {name} at L {length:g} um is {capacitances[name]:.4g} F, "
                                   f"not above 0")
        row = {
            "ron_ohm_um": RON_VDS / value("ron") * WIDTH_UM,
            "ion_ua_per_um": 1e6 * value("ion") / WIDTH_UM,
            "vth_v": value("vth"),
            "cgate_ff_per_um": 1e15 * capacitances["cgate"] / WIDTH_UM,
            "cdrain_ff_per_um": 1e15 * capacitances["cdrain"] / WIDTH_UM,
            "ioff_na_per_um": 1e9 * leakage("ioff") / WIDTH_UM,
            "ioff_27c_na_per_um": 1e9 * leakage("ioff", cool) / WIDTH_UM,
            "igate_na_per_um": 1e9 * leakage("igate") / WIDTH_UM,
            "igate_27c_na_per_um": 1e9 * leakage("igate", cool) / WIDTH_UM,
        }
        if not 0 < row["vth_v"] < vdd:
            raise TayliftError(f"{where}: {kind} threshold at L {length:g} um is {row['vth_v']:.4g} V, "
                               f"outside 0 to {vdd:g} V")
        for key, number in row.items():
            columns.setdefault(key, []).append(number)
    return columns


def fit_mim(sides_um: tuple[float, ...], farads: list[float]) -> tuple[float, float]:
    """Area (fF/um2) and edge (fF/um) terms of C = area * w * l + edge * 2 * (w + l), least squares over square units."""
    if len(sides_um) != len(farads) or len(set(sides_um)) < 2:
        raise TayliftError("the MIM fit needs two or more unit sizes, one capacitance each")
    if min(farads) <= 0:
        raise TayliftError(f"MIM capacitance {min(farads):.4g} F is not above 0")
    areas = [side**2 for side in sides_um]
    edges = [4 * side for side in sides_um]
    values = [1e15 * value for value in farads]

    # Solve the normal equations of the two terms
    aa = sum(a * a for a in areas)
    ae = sum(a * e for a, e in zip(areas, edges))
    ee = sum(e * e for e in edges)
    ay = sum(a * y for a, y in zip(areas, values))
    ey = sum(e * y for e, y in zip(edges, values))
    determinant = aa * ee - ae * ae
    return (ay * ee - ey * ae) / determinant, (ey * aa - ay * ae) / determinant


def mim_table(kit: Kit, corner: SignoffCorner, figures: Figures, where: str) -> dict[str, float]:
    farads = [figure(figures, "mim", index, "c", where) for index in range(len(MIM_SIDES_UM))]
    area, edge = fit_mim(MIM_SIDES_UM, farads)
    cap = corner.cap or "typical"
    if cap not in kit.mim_bottom_plate_farads:
        raise TayliftError(f"{where}: kit {kit.name} has no bottom-plate capacitance for cap corner '{cap}'")
    return {
        "area_ff_per_um2": area,
        "edge_ff_per_um": edge,
        "bottom_plate_ratio": kit.mim_bottom_plate_farads[cap] / (1e-15 * area),
    }


def corner_table(kit: Kit, corner: SignoffCorner, figures: Figures, leakage: Figures) -> dict[str, Any]:
    lengths = switches(kit).lengths_um
    where = f"corner {corner.name}"
    return {
        "process": corner.process,
        "temp_c": float(corner.temp),
        "res": corner.res or "typical",
        "cap": corner.cap or "typical",
        "nmos": transistor_table("nmos", lengths, figures, leakage, corner.vdd, where),
        "pmos": transistor_table("pmos", lengths, figures, leakage, corner.vdd, where),
        "mim": mim_table(kit, corner, figures, where),
    }


def run_one(kit: Kit, deck: Deck, run_root: Path) -> tuple[Figures, str, float]:
    started = time.monotonic()
    folder = prepare_run(run_root, deck.name(kit), kit)
    (folder / DECK).write_text(render_deck(kit, deck))
    output = run_deck(folder, DECK)
    try:
        figures = read_figures(output, deck.analyses)
    except TayliftError as error:
        raise TayliftError(f"{folder / DECK}: {error}") from None
    return figures, output, time.monotonic() - started


def characterise(kit: Kit, corners: tuple[SignoffCorner, ...], run_root: Path, jobs: int,
                 progress: Callable[[str], None] = report) -> tuple[dict[str, dict[str, Any]], str]:
    """Device tables of every corner, and the ngspice version that made them."""
    if jobs < 1:
        raise TayliftError(f"--jobs must be 1 or more, not {jobs}")
    if not corners:
        raise TayliftError("no corners to characterise")
    decks = plan_decks(corners)
    for deck in decks:
        render_deck(kit, deck)
    progress(f"{len(decks)} decks, {min(jobs, len(decks))} at a time, in {run_root}")

    # Run the decks and stop at the first failure
    results: dict[Deck, tuple[Figures, str, float]] = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(run_one, kit, deck, Path(run_root)): deck for deck in decks}
        pending = set(futures)
        while pending:
            done, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in done:
                error = future.exception()
                if error is not None:
                    for other in pending:
                        other.cancel()
                    raise error
                deck = futures[future]
                results[deck] = future.result()
                progress(f"{deck.name(kit)}: {deck.corner.name} at {deck.temp:g} C in {results[deck][2]:.1f} s")

    versions = VERSION.findall(next(iter(results.values()))[1])
    if not versions:
        raise TayliftError("ngspice output names no ngspice version")

    # Pair each corner deck with its 27 C leakage deck
    tables = {}
    for corner in corners:
        full = next(deck for deck in decks if deck.corner is corner and deck.full)
        leakage = next((deck for deck in decks if deck.corner is corner and not deck.full), full)
        tables[corner.name] = corner_table(kit, corner, results[full][0], results[leakage][0])
    return tables, versions[0]


def common_vdd(limits: Path, corners: tuple[SignoffCorner, ...]) -> float:
    """The one VDD of every corner, since the device file holds one."""
    vdds = sorted({corner.vdd for corner in corners})
    if len(vdds) != 1:
        raise TayliftError(f"{limits}: corners have different VDD ({', '.join(f'{vdd:g}' for vdd in vdds)} V)")
    return float(vdds[0])


def devices_document(kit: Kit, limits: Path, corners: tuple[SignoffCorner, ...], tables: dict[str, Any],
                     version: str) -> dict[str, Any]:
    return {
        "source": f"taylift characterise {kit.design_folder} ({version}), limits {Path(limits).as_posix()}",
        "kit": kit.name,
        "vdd": common_vdd(limits, corners),
        "width_um": WIDTH_UM,
        "corners": _rounded(tables),
    }


def _rounded(value: Any) -> Any:
    if isinstance(value, float):
        return float(f"{value:.{DIGITS}g}")
    if isinstance(value, list):
        return [_rounded(item) for item in value]
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return value


def dump(document: dict[str, Any]) -> str:
    """JSON with each list of numbers on one line."""
    text = json.dumps(document, indent=2)
    return re.sub(r"\[([^\[\]{}]*)\]", lambda match: "[" + ", ".join(
        item.strip() for item in match.group(1).split(",")) + "]", text) + "\n"


def summary(document: dict[str, Any]) -> list[str]:
    lines = []
    for name, table in document["corners"].items():
        for kind in ("nmos", "pmos"):
            group = table[kind]
            lines.append(f"{name:<8} {kind} L {group['l_um'][0]:g} um: Ron*W {group['ron_ohm_um'][0]:.0f} Ohm um, "
                         f"Vth {group['vth_v'][0]:.3f} V, Ion {group['ion_ua_per_um'][0]:.1f} uA/um, "
                         f"Ioff 27 C {group['ioff_27c_na_per_um'][0]:.3g} nA/um")
        mim = table["mim"]
        lines.append(f"{name:<8} mim: {mim['area_ff_per_um2']:.4f} fF/um2, edge {mim['edge_ff_per_um']:.4f} fF/um, "
                     f"bottom plate {100 * mim['bottom_plate_ratio']:.3f} %")
    return lines


def write_devices(document: dict[str, Any], output: Path) -> Path:
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(dump(document))
    os.replace(partial, output)
    return output


def characterise_command(arguments: argparse.Namespace) -> int:
    started = time.monotonic()
    kit = find_kit(arguments.kit)
    limits = arguments.limits or limits_path(kit)
    output = arguments.output or Path("design") / kit.design_folder / "devices.json"

    # Read the corners, which must be the kit's own
    spec = read_spec(limits)
    if spec.kit is not kit:
        raise TayliftError(f"{limits}: limits are for kit {spec.kit.name}, not {kit.name}")
    common_vdd(limits, spec.corners)
    report(f"characterise: {kit.name}, corners {', '.join(corner.name for corner in spec.corners)} from {limits}")

    tables, version = characterise(kit, spec.corners, arguments.run_dir, arguments.jobs,
                                   lambda line: report(f"characterise: {line}"))
    document = devices_document(kit, limits, spec.corners, tables, version)
    for line in summary(document):
        report(f"characterise: {line}")
    write_devices(document, output)
    report(f"characterise: wrote {output} in {time.monotonic() - started:.1f} s")
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    command = commands.add_parser("characterise", help="tabulate switch and MIM data per sign-off corner")
    command.add_argument("kit", help="kit or design folder, e.g. sky130 or sg13g2")
    command.add_argument("--limits", type=Path, help="limits file with the corners (default signoff/pump_KIT.limits.toml)")
    command.add_argument("-o", "--output", type=Path, help="JSON to write (default design/KIT/devices.json)")
    command.add_argument("--run-dir", type=Path, default=Path("build/runs"), help="root of the run folders")
    command.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    command.set_defaults(handler=characterise_command)
