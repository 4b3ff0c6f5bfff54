"""Stage and chain netlists."""

import argparse
import json
import math
import os
import re
import shlex
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.pump_netlist import (DIFFUSION_UM, FINGERS, MIM_COUNTS, junctions, pump_body, pump_request,
                                  read_circuit_sizes)
from taylift.render import render
from taylift.report import report
from taylift.sizes import PumpSizes, StageSizes, Transistor, read_pump_sizes, read_sizes

STAGE_TEMPLATE = "pump_stage.spice.j2"
CHAIN_TEMPLATE = "pump_chain.spice.j2"
HDL21_SCRIPT = Path(__file__).with_name("hdl21_netlist.py")
HDL21_PYTHON = Path(".venv-hdl21/bin/python")
HDL21_TIMEOUT = 300
JINJA2 = "the Jinja2 templates"
PARTS = ("stage", "chain", "pump")

# Kit package that Hdl21 uses for each kit
KIT_PACKAGES = {"sky130": "sky130-hdl21", "ihp-sg13g2": "ihp-hdl21"}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


class Hdl21Unavailable(TayliftError):
    """The Hdl21 generators gave no usable netlist; the reason says why."""


@dataclass(frozen=True)
class Job:
    """What to write from one sizes file."""

    sizes_path: Path
    stage: StageSizes
    stages: int | None
    circuit: Any = None

    @property
    def kit(self) -> str:
        return self.stage.kit.name


@dataclass(frozen=True)
class Netlists:
    generator: str
    bodies: dict[str, str]
    mends: list[str] = field(default_factory=list)
    fallback: str | None = None


# Sizes
def shown_path(path: Path) -> str:
    """The path as the header shows it, relative to the working folder where it lies below it."""
    absolute = Path(path).resolve()
    try:
        return absolute.relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def read_job(sizes_path: Path, parts: tuple[str, ...]) -> Job:
    """Read a charge_pump.json (with a stage count) or a pump_stage.json."""
    sizes_path = Path(sizes_path)

    # Peek for a stage count, and leave the error of a missing or garbled file to the readers
    try:
        data = json.loads(sizes_path.read_text())
    except (OSError, ValueError):
        data = None
    if isinstance(data, dict) and "stages" in data:
        pump: PumpSizes | None = read_pump_sizes(sizes_path)
        stage = pump.stage()
    else:
        pump = None
        stage = read_sizes(sizes_path)
    if stage.kit.name not in FINGERS:
        raise TayliftError(f"{sizes_path}: kit {stage.kit.name} has no finger parameter in the netlist table")
    if ("chain" in parts or "pump" in parts) and pump is None:
        raise TayliftError(f"{sizes_path}: a chain or pump needs the stage count, which only a charge_pump.json holds")
    circuit = None
    if "pump" in parts:
        circuit = read_circuit_sizes(sizes_path)
    return Job(sizes_path, stage, pump.stages if pump is not None else None, circuit)


# Jinja2 templates
def stage_body(sizes: StageSizes) -> str:
    diffusion_um = DIFFUSION_UM.get(sizes.kit.name)
    transistors = []
    for name, drain, gate, source, device in (
        ("XMN1", "a", "b", "in", sizes.nmos),
        ("XMN2", "b", "a", "in", sizes.nmos),
        ("XMP1", "a", "b", "out", sizes.pmos),
        ("XMP2", "b", "a", "out", sizes.pmos),
    ):
        areas = junctions(device, diffusion_um) if diffusion_um is not None else {}
        transistors.append((name, drain, gate, source, device, areas))
    return render(STAGE_TEMPLATE, cell=sizes.cell, transistors=transistors, mim=sizes.mim,
                  unit=sizes.kit.size_suffix, fingers=FINGERS[sizes.kit.name], counts=MIM_COUNTS[sizes.kit.name])


def chain_body(stages: int) -> str:
    chains = []
    for count in range(1, stages + 1):
        chains.append((count, ["vin", *(f"out_{k}" for k in range(1, count)), "vout"]))
    return render(CHAIN_TEMPLATE, chains=chains)


def jinja_bodies(job: Job, parts: tuple[str, ...]) -> dict[str, str]:
    bodies = {}
    if "stage" in parts:
        bodies["stage"] = stage_body(job.stage)
    if "chain" in parts:
        assert job.stages is not None
        bodies["chain"] = chain_body(job.stages)
    if "pump" in parts:
        bodies["pump"] = pump_body(job.circuit)
    return bodies


def header(source: Path, generator: str) -> str:
    return (f"* Generated from {shown_path(source)} by taylift netlist with {generator}; do not edit, "
            f"change the JSON and run it again.\n")


def render_stage(sizes: StageSizes) -> str:
    """The stage from the Jinja2 templates, with its header."""
    return header(sizes.path, JINJA2) + stage_body(sizes)


# Hdl21 generators, in their own venv
def transistor_request(device: Transistor) -> dict[str, Any]:
    return {"device": device.device, "model": device.model, "w_um": device.width_um, "l_um": device.length_um,
            "fingers": device.fingers}


def hdl21_request(job: Job, parts: tuple[str, ...], raw: bool = False) -> dict[str, Any]:
    """One job for the generators; raw keeps the kit package's own units and parameters."""
    request: dict[str, Any] = {"kit": job.kit, "raw": raw, "stage": None, "chain": None, "pump": None}
    if "stage" in parts:
        sizes = job.stage
        request["stage"] = {
            "cell": sizes.cell,
            "nmos": transistor_request(sizes.nmos),
            "pmos": transistor_request(sizes.pmos),
            "mim": {"device": sizes.mim.device, "model": sizes.mim.model, "unit_um": sizes.mim.unit_um,
                    "count": sizes.mim.count},
        }
    if "chain" in parts:
        request["chain"] = {"stages": job.stages}
    if "pump" in parts:
        request["pump"] = pump_request(job.circuit)
    return request


def run_hdl21(python: Path, jobs: list[dict[str, Any]]) -> dict[str, Any]:
    """Run the generators once for every job, and return their answer as it came."""
    python = Path(python)
    if not python.exists():
        raise Hdl21Unavailable(f"no interpreter at {python} (make .venv-hdl21 builds it)")
    request = {"jobs": jobs}
    try:
        finished = subprocess.run([str(python), str(HDL21_SCRIPT)], input=json.dumps(request), capture_output=True,
                                  text=True, timeout=HDL21_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Hdl21Unavailable(f"{python} gave no answer within {HDL21_TIMEOUT} s") from None
    except OSError as error:
        raise Hdl21Unavailable(f"cannot run {python} ({error.strerror})") from None
    if finished.returncode != 0:
        lines = finished.stderr.strip().splitlines()
        reason = lines[-1] if lines else f"exit status {finished.returncode}"
        raise Hdl21Unavailable(f"the generator failed: {reason}")

    # Check the shape of the answer before anything is taken from it
    try:
        answer = json.loads(finished.stdout)
    except ValueError:
        raise Hdl21Unavailable("the generator's answer is not JSON") from None
    results = answer.get("results") if isinstance(answer, dict) else None
    versions = answer.get("versions") if isinstance(answer, dict) else None
    if not isinstance(results, list) or len(results) != len(jobs) or not isinstance(versions, dict):
        raise Hdl21Unavailable("the generator's answer lacks its versions or one result per job")
    for result, job in zip(results, jobs):
        parts = [part for part in PARTS if job.get(part) is not None]
        if not isinstance(result, dict) or any(not isinstance(result.get(part), str) for part in parts):
            raise Hdl21Unavailable(f"the generator's answer lacks a {' or '.join(parts)} netlist")
        mends = result.get("mends")
        if not isinstance(mends, list) or not all(isinstance(mend, str) for mend in mends):
            raise Hdl21Unavailable("the generator's answer lacks its list of mends")
    return answer


def hdl21_generator(versions: dict[str, Any], kit: str) -> str:
    names = ("hdl21", KIT_PACKAGES[kit])
    return " and ".join(f"{name} {versions.get(name, 'of unknown version')}" for name in names)


def hdl21_netlists(python: Path, job: Job, parts: tuple[str, ...]) -> Netlists:
    """The Hdl21 netlists, checked device by device against the Jinja2 templates."""
    answer = run_hdl21(python, [hdl21_request(job, parts)])
    result = answer["results"][0]
    bodies = {part: result[part] for part in parts}
    expected = jinja_bodies(job, parts)
    for part in parts:
        try:
            actual = read_netlist(bodies[part], "Hdl21")
        except TayliftError as error:
            raise Hdl21Unavailable(f"the Hdl21 {part} cannot be read: {error}") from None
        found = differences(read_netlist(expected[part], "the templates"), actual)
        if found:
            more = f" (and {len(found) - 1} more)" if len(found) > 1 else ""
            raise Hdl21Unavailable(f"the Hdl21 {part} differs from the templates: {found[0]}{more}")
    return Netlists(hdl21_generator(answer["versions"], job.kit), bodies, result["mends"])


def make_netlists(job: Job, parts: tuple[str, ...], python: Path, generator: str) -> Netlists:
    if generator == "jinja2":
        return Netlists(JINJA2, jinja_bodies(job, parts), fallback="--generator jinja2 asks for them")
    try:
        return hdl21_netlists(python, job, parts)
    except Hdl21Unavailable as error:
        return Netlists(JINJA2, jinja_bodies(job, parts), fallback=str(error))


# Netlist reading, for the device by device comparison
@dataclass(frozen=True)
class Instance:
    nets: tuple[str, ...]
    model: str
    parameters: dict[str, float | str]


@dataclass(frozen=True)
class Cell:
    ports: tuple[str, ...]
    instances: dict[str, Instance]


def parse_number(text: str) -> float | str:
    """A SPICE number with its scale suffix as a float, anything else as it stands."""
    match = NUMBER.fullmatch(text)
    if match is None:
        return text
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text: str) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise TayliftError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def read_netlist(text: str, origin: str) -> dict[str, Cell]:
    """The subcircuits of a generated netlist: ports, and each instance's nets, model and parameters."""
    cells: dict[str, Cell] = {}
    current: str | None = None
    for number, line in logical_lines(text):
        where = f"{origin}, line {number}"
        try:
            tokens = shlex.split(line)
        except ValueError as error:
            raise TayliftError(f"{where}: {error}") from None
        keyword = tokens[0].lower()

        # Subcircuit bounds
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise TayliftError(f"{where}: misplaced or nameless .subckt")
            current = tokens[1]
            cells[current] = Cell(tuple(tokens[2:]), {})
            continue
        if keyword == ".ends":
            if current is None:
                raise TayliftError(f"{where}: .ends with no .subckt open")
            current = None
            continue
        if current is None or not keyword.startswith("x"):
            raise TayliftError(f"{where}: expected a subcircuit instance inside a .subckt, not '{line[:40]}'")

        # Instance: name, nets, model, then name=value parameters
        positional = [token for token in tokens if "=" not in token]
        named = [token.split("=", 1) for token in tokens if "=" in token]
        if len(positional) < 3 or tokens[:len(positional)] != positional:
            raise TayliftError(f"{where}: instance without nets and model, or with a parameter before them")
        name = positional[0].lower()
        if name in cells[current].instances:
            raise TayliftError(f"{where}: instance {positional[0]} appears twice")
        parameters = {key.lower(): parse_number(value) for key, value in named}
        cells[current].instances[name] = Instance(tuple(positional[1:-1]), positional[-1].lower(), parameters)
    if current is not None:
        raise TayliftError(f"{origin}: .subckt {current} has no .ends")
    if not cells:
        raise TayliftError(f"{origin}: no subcircuit")
    return cells


def shown(value: float | str) -> str:
    return f"{value:.6g}" if isinstance(value, float) else value


def same_value(first: float | str, second: float | str) -> bool:
    if isinstance(first, float) and isinstance(second, float):
        return math.isclose(first, second, rel_tol=1e-9, abs_tol=0.0)
    return first == second


def differences(expected: dict[str, Cell], actual: dict[str, Cell]) -> list[str]:
    """Every device, net, size and count of expected that actual does not repeat, and every extra."""
    found: list[str] = []
    for name in expected.keys() - actual.keys():
        found.append(f"subcircuit {name} is missing")
    for name in actual.keys() - expected.keys():
        found.append(f"subcircuit {name} is extra")
    for name in sorted(expected.keys() & actual.keys()):
        want, have = expected[name], actual[name]
        if want.ports != have.ports:
            found.append(f"{name}: ports {' '.join(have.ports)}, not {' '.join(want.ports)}")
        for instance in sorted(want.instances.keys() - have.instances.keys()):
            found.append(f"{name} {instance}: missing")
        for instance in sorted(have.instances.keys() - want.instances.keys()):
            found.append(f"{name} {instance}: extra")
        for instance in sorted(want.instances.keys() & have.instances.keys()):
            first, second = want.instances[instance], have.instances[instance]
            label = f"{name} {instance}"
            if first.nets != second.nets:
                found.append(f"{label}: nets {' '.join(second.nets)}, not {' '.join(first.nets)}")
            if first.model != second.model:
                found.append(f"{label}: model {second.model}, not {first.model}")
            for key in sorted(first.parameters.keys() | second.parameters.keys()):
                if key not in second.parameters:
                    found.append(f"{label}: {key}={shown(first.parameters[key])} is missing")
                elif key not in first.parameters:
                    found.append(f"{label}: {key}={shown(second.parameters[key])} is extra")
                elif not same_value(first.parameters[key], second.parameters[key]):
                    found.append(f"{label}: {key}={shown(second.parameters[key])}, "
                                 f"not {shown(first.parameters[key])}")
    return found


# Writing
def write_text(output: Path, text: str) -> Path:
    # Write beside the target and rename, so that a failed run leaves no half file
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    os.replace(partial, output)
    return output


def netlist_command(arguments: argparse.Namespace) -> int:
    parts = ("stage", "chain") if arguments.write == "both" else (arguments.write,)
    job = read_job(arguments.sizes, parts)
    netlists = make_netlists(job, parts, arguments.hdl21_python, arguments.generator)

    # Say first which generator wrote the files, and why the templates stood in
    if netlists.fallback is None:
        report(f"netlist: Hdl21 generators ({netlists.generator})")
    else:
        report(f"netlist: Jinja2 templates, not Hdl21, because {netlists.fallback}")
    for mend in netlists.mends:
        report(f"netlist: mended the Hdl21 output: {mend}")

    folder = Path(arguments.sizes).parent
    outputs = {"stage": arguments.output or folder / "pump_stage.spice",
               "chain": arguments.chain_output or folder / "pump_chain.spice",
               "pump": arguments.pump_output or folder / "charge_pump.spice"}
    for part in parts:
        written = write_text(outputs[part], header(job.sizes_path, netlists.generator) + netlists.bodies[part])
        report(f"netlist: wrote {written}")
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    netlist = commands.add_parser("netlist", help="write the stage and chain netlists from the sizes")
    netlist.add_argument("sizes", type=Path, help="sizes JSON, design/KIT/charge_pump.json or a pump_stage.json")
    netlist.add_argument("--write", choices=("stage", "chain", "both", "pump"), default="stage",
                         help="what to write (default stage; a chain or the whole pump needs a charge_pump.json)")
    netlist.add_argument("-o", "--output", type=Path, help="stage netlist (default pump_stage.spice beside the sizes)")
    netlist.add_argument("--chain-output", type=Path,
                         help="chain netlist (default pump_chain.spice beside the sizes)")
    netlist.add_argument("--pump-output", type=Path,
                         help="whole-pump netlist (default charge_pump.spice beside the sizes)")
    netlist.add_argument("--hdl21-python", type=Path, default=HDL21_PYTHON,
                         help=f"python of the Hdl21 venv (default {HDL21_PYTHON})")
    netlist.add_argument("--generator", choices=("hdl21", "jinja2"), default="hdl21",
                         help="hdl21 (default, with the Jinja2 templates as fallback) or jinja2 alone")
    netlist.set_defaults(handler=netlist_command)
