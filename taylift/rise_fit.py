"""Start-up term of the rise-time model."""

import argparse
import dataclasses
import threading
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from taylift.chain_bench import ChainSetup, kit_setup, run_chain, run_startup_chain
from taylift.devices import CornerData, read_devices
from taylift.errors import TayliftError
from taylift.kits import SignoffCorner, find_kit
from taylift.model_table import write_json
from taylift.netlist import render_stage
from taylift.pump_model import LN10, Operating, design_from_sizes, predict
from taylift.report import report
from taylift.sizes import PumpSizes, read_pump_sizes
from taylift.spec import limits_path, read_spec

DESIGN = Path("design")
STAGES = 4
RISE_SHARE = 0.9
STAGE_NETLIST = "pump_stage.spice"

# Switch width and length in um, same for NMOS and PMOS, from weak to strong; None is the kit's shortest length
SWITCH_SIZES = ((0.5, 0.5), (1.0, 0.35), (1.0, None), (2.0, None))
SHORTEST_UM = {"sky130": 0.15, "ihp-sg13g2": 0.13}


@dataclass(frozen=True)
class FitPoint:
    """One start-up run: switch size in um, t90 in s, the model's Rout and Rn + Rp in Ohm, Cload in F."""

    width_um: float
    length_um: float
    rise_time: float
    output_ohms: float
    switch_ohms: float
    stages: int
    load_farads: float

    @property
    def output_term(self) -> float:
        return LN10 * self.load_farads * self.output_ohms

    @property
    def switch_term(self) -> float:
        return LN10 * self.load_farads * self.stages * self.switch_ohms

    def fitted(self, scale: float, switch_factor: float) -> float:
        return scale * self.output_term + switch_factor * self.switch_term


@dataclass(frozen=True)
class StartupRun:
    settled: float
    rise_time: float
    seconds: float


def fit_points(points: list[FitPoint]) -> tuple[float, float]:
    """Scale and switch factor, both 0 or more, for the least relative squared miss of t90.

    Each point is weighted by 1 / t90, so a slow point does not outweigh a fast one. With two unknowns the
    constrained answer is the free one where both are 0 or more, and else the better of the one-term answers.
    """
    if len(points) < 2:
        raise TayliftError(f"the fit needs two or more points, not {len(points)}")
    for point in points:
        if not (point.rise_time > 0 and point.output_term >= 0 and point.switch_term >= 0):
            raise TayliftError(f"fit point {point.width_um:g}/{point.length_um:g} um: t90 {point.rise_time:g} s, "
                               f"Rout {point.output_ohms:g} Ohm and Rn + Rp {point.switch_ohms:g} Ohm must be "
                               f"positive")
    rows = [(p.output_term / p.rise_time, p.switch_term / p.rise_time) for p in points]
    aa = sum(a * a for a, _ in rows)
    bb = sum(b * b for _, b in rows)
    ab = sum(a * b for a, b in rows)
    at = sum(a for a, _ in rows)
    bt = sum(b for _, b in rows)

    def residual(x: float, y: float) -> float:
        return sum((a * x + b * y - 1) ** 2 for a, b in rows)

    candidates = [(0.0, 0.0)]
    if aa > 0:
        candidates.append((at / aa, 0.0))
    if bb > 0:
        candidates.append((0.0, bt / bb))
    determinant = aa * bb - ab * ab
    if determinant > 1e-12 * aa * bb:
        x = (at * bb - bt * ab) / determinant
        y = (bt * aa - at * ab) / determinant
        if x >= 0 and y >= 0:
            return x, y
    return min(candidates, key=lambda pair: residual(*pair))


def fit_miss(point: FitPoint, scale: float, switch_factor: float) -> float:
    """ngspice against the fit, in % of the fit, as the comparison table gives misses."""
    fitted = point.fitted(scale, switch_factor)
    return 100 * (point.rise_time - fitted) / fitted


def with_switches(sizes: PumpSizes, width_um: float, length_um: float) -> PumpSizes:
    """The sizes with both stage switches at one width and length, one finger each."""
    nmos = dataclasses.replace(sizes.nmos, width_um=width_um, length_um=length_um, fingers=1)
    pmos = dataclasses.replace(sizes.pmos, width_um=width_um, length_um=length_um, fingers=1)
    return dataclasses.replace(sizes, nmos=nmos, pmos=pmos)


def switch_ohms(sizes: PumpSizes, data: CornerData) -> float:
    """On-resistance of one NMOS and one PMOS stage switch, Rn + Rp."""
    nmos, pmos = sizes.nmos, sizes.pmos
    return (data.nmos.at("ron_ohm_um", nmos.length_um) / (nmos.width_um * nmos.fingers)
            + data.pmos.at("ron_ohm_um", pmos.length_um) / (pmos.width_um * pmos.fingers))


def startup_setup(sizes: PumpSizes, corner: SignoffCorner, folder: Path, chain_netlist: Path) -> ChainSetup:
    """A chain setup whose stage netlist is rendered from the sizes into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    stage_netlist = folder / STAGE_NETLIST
    stage_netlist.write_text(render_stage(sizes.stage()))
    operating = Operating(vdd=corner.vdd, frequency=sizes.clock.frequency_hz)
    return kit_setup(sizes.kit, corner, stage_netlist, chain_netlist, operating.frequency,
                     sizes.clock.gap_ns * 1e-9, sizes.clock.edge_ns * 1e-9, operating.load_amps,
                     operating.load_farads)


def startup_run(sizes: PumpSizes, corner: SignoffCorner, data: CornerData, chain_netlist: Path, run_root: Path,
                name: str, report: Callable[[str], None]) -> StartupRun:
    """The precharged N=4 chain for its settled output, then the chain from 0 V to 90 % of it."""
    run_root = Path(run_root)
    setup = startup_setup(sizes, corner, run_root / f"{name}_netlist", chain_netlist)
    design = design_from_sizes(sizes, data, ideal_clocks=True)
    taps = predict(design, Operating(vdd=corner.vdd, frequency=sizes.clock.frequency_hz), data,
                   active=STAGES).taps
    started = time.monotonic()
    settled = run_chain(setup, STAGES, taps, run_root, f"{name}_settled", report).figures.vout
    target = RISE_SHARE * settled
    report(f"settled at {settled:.4f} V; start-up from 0 V to {target:.4f} V")
    rise = run_startup_chain(setup, STAGES, target, run_root, f"{name}_startup", report).rise_time
    return StartupRun(settled, rise, time.monotonic() - started)


def run_startup(sizes_path: Path, corner_name: str, run_root: Path, report: Callable[[str], None],
                design_root: Path = DESIGN) -> float:
    """t90 in s of the pump of a sizes file at one sign-off corner, N=4 from every node at 0 V."""
    sizes = read_pump_sizes(sizes_path)
    folder = Path(design_root) / sizes.kit.design_folder
    corner = read_spec(limits_path(sizes.kit)).corner(corner_name)
    data = read_devices(folder / "devices.json").corner(corner_name)
    name = f"startup_{sizes.kit.design_folder}_{corner_name}"
    run = startup_run(sizes, corner, data, folder / "pump_chain.spice", run_root, name, report)
    report(f"t90 {run.rise_time * 1e6:.2f} us at {corner_name} ({run.seconds:.0f} s)")
    return run.rise_time


def fit_rise_command(arguments: argparse.Namespace) -> int:
    kit = find_kit(arguments.kit)
    folder = Path(arguments.design) / kit.design_folder
    sizes = read_pump_sizes(folder / "charge_pump.json")
    devices = read_devices(folder / "devices.json")
    corners = read_spec(limits_path(kit)).corners
    if arguments.corner:
        corners = tuple(corner for corner in corners if corner.name in arguments.corner)
        if len(corners) != len(set(arguments.corner)):
            raise TayliftError(f"kit {kit.name}: --corner names a corner that the limits file lacks")
    shortest = SHORTEST_UM[kit.name]
    switch_sizes = [(width, length or shortest) for width, length in SWITCH_SIZES]
    source = f"taylift fit-rise {arguments.kit}" + "".join(f" --corner {name}" for name in arguments.corner or [])
    report(f"fit-rise: {kit.name}, {len(corners)} corners, switches "
           f"{', '.join(f'{w:g}/{l:g}' for w, l in switch_sizes)} um, capacitance of {sizes.path}")

    # Run every point, two runs each, a few points at a time
    started = time.monotonic()
    lock = threading.Lock()

    def measure_point(corner: SignoffCorner, width: float, length: float) -> FitPoint:
        data = devices.corner(corner.name)
        variant = with_switches(sizes, width, length)
        name = f"fit_rise_{kit.design_folder}_{corner.name}_w{width:g}_l{length:g}"
        tag = f"fit-rise: {corner.name} {width:g}/{length:g} um"

        def say(line: str) -> None:
            with lock:
                report(f"{tag}: {line}")

        run = startup_run(variant, corner, data, folder / "pump_chain.spice", arguments.run_dir, name, say)
        operating = Operating(vdd=corner.vdd, frequency=sizes.clock.frequency_hz)
        prediction = predict(design_from_sizes(variant, data, ideal_clocks=True), operating, data, active=STAGES)
        found = FitPoint(width, length, run.rise_time, prediction.output_ohms, switch_ohms(variant, data), STAGES,
                         operating.load_farads)
        say(f"t90 {run.rise_time * 1e6:.2f} us, Rout {found.output_ohms / 1e3:.2f} kOhm, "
            f"Rn + Rp {found.switch_ohms / 1e3:.2f} kOhm ({run.seconds:.0f} s)")
        return found

    tasks = [(corner, width, length) for corner in corners for width, length in switch_sizes]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        found = list(pool.map(lambda task: measure_point(*task), tasks))

    fitted = {}
    for corner in corners:
        points = [p for (owner, _, _), p in zip(tasks, found) if owner is corner]

        # Fit the corner
        scale, factor = fit_points(points)
        fitted[corner.name] = {
            "scale": scale,
            "switch_factor": factor,
            "points": [{"nmos_w_um": p.width_um, "nmos_l_um": p.length_um, "pmos_w_um": p.width_um,
                        "pmos_l_um": p.length_um, "t90_s": p.rise_time, "rout_ohms": p.output_ohms,
                        "switch_ohms": p.switch_ohms, "fitted_t90_s": p.fitted(scale, factor),
                        "miss_pct": fit_miss(p, scale, factor)} for p in points],
        }
        report(f"fit-rise: {corner.name}: scale {scale:.4f}, switch factor {factor:.4f}")
        for point in points:
            report(f"  {point.width_um:g}/{point.length_um:g} um: ngspice {point.rise_time * 1e6:.2f} us, fit "
                   f"{point.fitted(scale, factor) * 1e6:.2f} us, miss {fit_miss(point, scale, factor):+.2f} %")

    capacitance = design_from_sizes(sizes, None).capacitance
    data = {"kit": kit.name, "source": source, "sizes": str(sizes.path), "sizes_source": sizes.source,
            "capacitance_pf": 1e12 * capacitance, "devices": str(devices.path), "corners": fitted}
    path = write_json(arguments.output or folder / "rise_fit.json", data)
    report(f"fit-rise: wrote {path} ({time.monotonic() - started:.0f} s)")
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    fit = commands.add_parser("fit-rise", help="fit the model's start-up term to ngspice start-up runs")
    fit.add_argument("kit", help="kit name or design folder (sky130, ihp-sg13g2, sg13g2)")
    fit.add_argument("--corner", action="append", help="only this sign-off corner (repeatable)")
    fit.add_argument("--jobs", type=int, default=2, help="switch sizes run at a time (default 2)")
    fit.add_argument("--run-dir", type=Path, default=Path("build/runs"), help="root of the run folders")
    fit.add_argument("--design", type=Path, default=DESIGN, help="folder of the KIT design folders")
    fit.add_argument("--output", type=Path, help="fit file to write (default design/KIT/rise_fit.json)")
    fit.set_defaults(handler=fit_rise_command)
