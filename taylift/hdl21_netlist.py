"""Hdl21 netlist generators."""

import io
import json
import sys
from collections.abc import Callable
from dataclasses import dataclass
from decimal import Decimal
from importlib.metadata import version
from typing import Any

# Import nothing of taylift's own: the Hdl21 venv's python runs this file, and that venv holds neither taylift
# nor jinja2
import hdl21 as h
import ihp_hdl21.primitives as ihp
import sky130_hdl21.primitives as sky130
from hdl21.prefix import MICRO, UNIT
from ihp_hdl21.pdk_data import IhpCapParams, IhpMosParams
from sky130_hdl21.pdk_data import MosParams as Sky130MosParams
from sky130_hdl21.pdk_data import Sky130MimParams

STAGE_PORTS = ("in", "out", "phi1", "phi2", "vss")
CHAIN_PORTS = ("vin", "vout", "phi1", "phi2", "vss")


class GeneratorError(Exception):
    """A generator that cannot give the netlist the sizes ask for."""


# Sizes, as netlist.py hands them over
@h.paramclass
class MosSize:
    device = h.Param(dtype=str, desc="kit device name, e.g. nfet_01v8")
    model = h.Param(dtype=str, desc="model subcircuit in the kit's ngspice library")
    width = h.Param(dtype=float, desc="width in um")
    length = h.Param(dtype=float, desc="length in um")
    fingers = h.Param(dtype=int, desc="gate fingers")


@h.paramclass
class MimSize:
    device = h.Param(dtype=str, desc="kit device name, e.g. cap_mim_m3_1")
    model = h.Param(dtype=str, desc="model subcircuit in the kit's ngspice library")
    unit = h.Param(dtype=float, desc="side of one square unit in um")
    count = h.Param(dtype=int, desc="units per plate")


@h.paramclass
class StageParams:
    kit = h.Param(dtype=str, desc="kit name, sky130 or ihp-sg13g2")
    cell = h.Param(dtype=str, desc="subcircuit name")
    nmos = h.Param(dtype=MosSize, desc="NMOS cross-coupled pair, from in to a and b")
    pmos = h.Param(dtype=MosSize, desc="PMOS cross-coupled pair, from a and b to out")
    mim = h.Param(dtype=MimSize, desc="pumping capacitor of each plate")
    raw = h.Param(dtype=bool, desc="keep the kit package's own units and parameters", default=False)


@h.paramclass
class ChainParams:
    stages = h.Param(dtype=int, desc="doubler stages in series")


# Parameters that each instance keeps in the netlist, by cell and instance name
Kept = dict[tuple[str, str], dict[str, tuple[str, ...]]]


@dataclass(frozen=True)
class KitPackage:
    """The devices of one kit package and how their parameters reach the netlist."""

    distribution: str
    devices: dict[str, h.ExternalModule]
    transistor: Callable[[MosSize, bool], tuple[Any, dict[str, tuple[str, ...]]]]
    capacitor: Callable[[MimSize, bool], tuple[Any, dict[str, tuple[str, ...]]]]
    notes: tuple[str, ...] = ()


def decimal(value: float) -> Decimal:
    return Decimal(format(value, ".6g"))


def checked(paramtype: type, values: dict[str, Any]) -> Any:
    """Build the device parameters and read every value back.

    sky130-hdl21's Sky130MimParams takes an unknown name such as mult without an error and keeps its
    own default, so a value given under a wrong name would vanish from the netlist.
    """
    params = paramtype(**values)
    for name, value in values.items():
        if getattr(params, name, None) != value:
            raise GeneratorError(f"{paramtype.__name__} dropped {name}={value}")
    return params


# Map the sizes onto each kit package's parameters
def sky130_junctions(size: MosSize) -> dict[str, float]:
    """Drain and source areas (um2) and perimeters (um) over 0.29 um of diffusion, as the kit's symbols give them."""
    diffusion = 0.29
    finger = size.width / size.fingers
    drains, sources = (size.fingers + 1) // 2, (size.fingers + 2) // 2
    return {"ad": drains * finger * diffusion, "As": sources * finger * diffusion,
            "pd": 2 * drains * (finger + diffusion), "ps": 2 * sources * (finger + diffusion)}


def sky130_transistor(size: MosSize, raw: bool) -> tuple[Any, dict[str, tuple[str, ...]]]:
    values = {"w": h.Prefixed(number=decimal(size.width), prefix=UNIT),
              "l": h.Prefixed(number=decimal(size.length), prefix=UNIT),
              "nf": h.Prefixed(number=Decimal(size.fingers), prefix=UNIT)}

    # Give the junctions as numbers, which the templates can be checked against, in place of
    # sky130-hdl21's defaults, expressions in w and nf
    if not raw:
        values |= {name: h.Prefixed(number=decimal(value), prefix=UNIT)
                   for name, value in sky130_junctions(size).items()}
    params = checked(Sky130MosParams, values)
    kept = ({"w": ("w",), "l": ("l",)} | ({"nf": ("nf",)} if size.fingers > 1 else {})
            | {"ad": ("ad",), "As": ("as",), "pd": ("pd",), "ps": ("ps",)})
    return params, kept


def sky130_capacitor(size: MimSize, raw: bool) -> tuple[Any, dict[str, tuple[str, ...]]]:
    params = checked(Sky130MimParams, {"w": h.Prefixed(number=decimal(size.unit), prefix=UNIT),
                                       "l": h.Prefixed(number=decimal(size.unit), prefix=UNIT),
                                       "mf": h.Prefixed(number=Decimal(size.count), prefix=UNIT)})

    # Write the count also as m, the multiplier that ngspice applies and netgen compares; mf alone
    # only scales the model's mismatch
    return params, {"w": ("w",), "l": ("l",), "mf": ("mf", "m")}


def sg13g2_transistor(size: MosSize, raw: bool) -> tuple[Any, dict[str, tuple[str, ...]]]:
    # Give sizes in metres: ihp-hdl21 documents um and writes the bare number (w='2'), while the
    # kit's ngspice models read metres and take such a line as a device 2 m wide without a warning
    prefix = UNIT if raw else MICRO
    params = checked(IhpMosParams, {"w": h.Prefixed(number=decimal(size.width), prefix=prefix),
                                    "l": h.Prefixed(number=decimal(size.length), prefix=prefix),
                                    "ng": h.Prefixed(number=Decimal(size.fingers), prefix=UNIT)})
    kept = {"w": ("w",), "l": ("l",)} | ({"ng": ("ng",)} if size.fingers > 1 else {})
    return params, kept


def sg13g2_capacitor(size: MimSize, raw: bool) -> tuple[Any, dict[str, tuple[str, ...]]]:
    prefix = UNIT if raw else MICRO
    params = checked(IhpCapParams, {"w": h.Prefixed(number=decimal(size.unit), prefix=prefix),
                                    "l": h.Prefixed(number=decimal(size.unit), prefix=prefix),
                                    "m": h.Prefixed(number=Decimal(size.count), prefix=UNIT)})
    return params, {"w": ("w",), "l": ("l",), "m": ("m",)}


PACKAGES = {
    "sky130": KitPackage(
        distribution="sky130-hdl21",
        devices={"nfet_01v8": sky130.NMOS_1p8V_STD, "pfet_01v8": sky130.PMOS_1p8V_STD, "cap_mim_m3_1": sky130.MIM_M3},
        transistor=sky130_transistor,
        capacitor=sky130_capacitor,
    ),
    "ihp-sg13g2": KitPackage(
        distribution="ihp-hdl21",
        devices={"sg13_lv_nmos": ihp.LV_NMOS, "sg13_lv_pmos": ihp.LV_PMOS, "cap_cmim": ihp.CAP_CMIM},
        transistor=sg13g2_transistor,
        capacitor=sg13g2_capacitor,
        notes=("sizes given in metres (w=2u), where ihp-hdl21 documents um and writes w='2'",),
    ),
}

def kit_package(kit: str) -> KitPackage:
    if kit not in PACKAGES:
        raise GeneratorError(f"no Hdl21 kit package for kit '{kit}' (known: {', '.join(PACKAGES)})")
    return PACKAGES[kit]


def kit_device(package: KitPackage, device: str, model: str) -> h.ExternalModule:
    if device not in package.devices:
        raise GeneratorError(f"{package.distribution} has no device '{device}' here "
                             f"(known: {', '.join(package.devices)})")
    module = package.devices[device]
    if module.name != model:
        raise GeneratorError(f"{package.distribution} writes {device} as {module.name}, the kit table as {model}")
    return module


def pump_stage(params: StageParams) -> tuple[h.Module, Kept]:
    """The stage, and the parameters that each of its instances keeps in the netlist."""
    package = kit_package(params.kit)
    kept: Kept = {}
    stage = h.Module(name=params.cell)

    # Ports and plate nodes
    for name in STAGE_PORTS:
        stage.add(h.Port(name=name))
    for name in ("a", "b"):
        stage.add(h.Signal(name=name))
    net = stage.ports | stage.signals

    # Cross-coupled pairs, bodies at their sources
    nmos = kit_device(package, params.nmos.device, params.nmos.model)
    pmos = kit_device(package, params.pmos.device, params.pmos.model)
    nmos_params, nmos_kept = package.transistor(params.nmos, params.raw)
    pmos_params, pmos_kept = package.transistor(params.pmos, params.raw)
    pairs = (
        ("MN1", nmos, nmos_params, nmos_kept, "a", "b", "in"),
        ("MN2", nmos, nmos_params, nmos_kept, "b", "a", "in"),
        ("MP1", pmos, pmos_params, pmos_kept, "a", "b", "out"),
        ("MP2", pmos, pmos_params, pmos_kept, "b", "a", "out"),
    )
    for name, device, device_params, names, drain, gate, source in pairs:
        call = device(device_params)(d=net[drain], g=net[gate], s=net[source], b=net[source])
        stage.add(call, name=name)
        kept[params.cell, name] = names

    # Capacitors, top plate first
    mim = kit_device(package, params.mim.device, params.mim.model)
    mim_params, mim_kept = package.capacitor(params.mim, params.raw)
    for name, top, bottom in (("C1", "a", "phi1"), ("C2", "b", "phi2")):
        stage.add(mim(mim_params)(p=net[top], n=net[bottom]), name=name)
        kept[params.cell, name] = mim_kept
    return stage, kept


# The chain refers to the stage by name, so that a bench can put the schematic or the extracted stage beside it
STAGE_REFERENCE = h.ExternalModule(
    name="pump_stage",
    port_list=[h.Port(name=name) for name in STAGE_PORTS],
    desc="doubler stage, from a stage netlist beside the chain",
)


def pump_chain(params: ChainParams) -> h.Module:
    chain = h.Module(name=f"pump_chain_n{params.stages}")
    for name in CHAIN_PORTS:
        chain.add(h.Port(name=name))
    for k in range(1, params.stages):
        chain.add(h.Signal(name=f"out_{k}"))
    net = chain.ports | chain.signals

    # Stages in series, every one on the same two phases
    nodes = ["vin", *(f"out_{k}" for k in range(1, params.stages)), "vout"]
    for k in range(1, params.stages + 1):
        call = STAGE_REFERENCE()(**{"in": net[nodes[k - 1]], "out": net[nodes[k]], "phi1": net["phi1"],
                                   "phi2": net["phi2"], "vss": net["vss"]})
        chain.add(call, name=f"s{k}")
    return chain


def instance_name(item: dict[str, Any]) -> str:
    """The name to give Hdl21, which writes every instance with an x in front of it.

    A sub-cell instance comes named as the templates write it (XS4), so its own X is taken off to give the
    same xS4 and the same ngspice node paths.
    """
    name = item["name"]
    if "cell" not in item:
        return name
    if name[:1] not in ("X", "x") or len(name) < 2:
        raise GeneratorError(f"sub-cell instance {name} does not begin with X")
    return name[1:]


def pump_cell(cell: dict[str, Any], package: KitPackage, built: dict[str, h.Module], raw: bool,
              kept: Kept) -> h.Module:
    """One cell of the pump, from its devices and the cells built before it."""
    name = cell["name"]
    module = h.Module(name=name)

    # Ports, then every other node as a signal
    ports = list(cell["ports"])
    for port in ports:
        module.add(h.Port(name=port))
    for item in cell["instances"]:
        for node in item["nodes"]:
            if node not in ports and node not in module.signals:
                module.add(h.Signal(name=node))
    net = module.ports | module.signals

    for item in cell["instances"]:
        nodes = [net[node] for node in item["nodes"]]
        label = f"cell {name}, instance {item['name']}"
        written = instance_name(item)

        # Transistors, nodes drain, gate, source and body
        if "mos" in item:
            if len(nodes) != 4:
                raise GeneratorError(f"{label}: a transistor needs 4 nodes, not {len(nodes)}")
            size = mos_size(item["mos"])
            device = kit_device(package, size.device, size.model)
            params, names = package.transistor(size, raw)
            call = device(params)(d=nodes[0], g=nodes[1], s=nodes[2], b=nodes[3])

        # Capacitors, top plate first
        elif "mim" in item:
            if len(nodes) != 2:
                raise GeneratorError(f"{label}: a capacitor needs 2 nodes, not {len(nodes)}")
            size = mim_size(item["mim"])
            device = kit_device(package, size.device, size.model)
            params, names = package.capacitor(size, raw)
            call = device(params)(p=nodes[0], n=nodes[1])

        # Sub-cells, connected port by port
        elif "cell" in item:
            child = built.get(item["cell"])
            if child is None:
                raise GeneratorError(f"{label}: cell {item['cell']} is not built before it")
            child_ports = list(child.ports)
            if len(nodes) != len(child_ports):
                raise GeneratorError(f"{label}: {len(nodes)} nodes for the {len(child_ports)} ports "
                                     f"of {item['cell']}")
            call = child()(**dict(zip(child_ports, nodes)))
            names = None
        else:
            raise GeneratorError(f"{label}: neither a transistor, a capacitor nor a sub-cell")

        module.add(call, name=written)
        if names is not None:
            kept[name, written] = names
    return module


def charge_pump(kit: str, pump: dict[str, Any], raw: bool) -> tuple[list[h.Module], Kept]:
    """Every cell of the whole pump, leaf cells first, each one built from the request alone."""
    package = kit_package(kit)
    built: dict[str, h.Module] = {}
    kept: Kept = {}
    modules = []
    for cell in pump["cells"]:
        if cell["name"] in built:
            raise GeneratorError(f"cell {cell['name']} is defined twice")
        built[cell["name"]] = pump_cell(cell, package, built, raw, kept)
        modules.append(built[cell["name"]])
    return modules, kept


def mend(package: Any, kept_by_instance: Kept) -> list[str]:
    """Keep only the parameters the netlist carries, under the names LVS and ngspice read."""
    mends: list[str] = []
    for module in package.modules:
        # Take the cell name as the netlister writes it, because Hdl21 qualifies it with the Python module
        # that built it
        cell = module.name.split(".")[-1]
        for instance in module.instances:
            kept = kept_by_instance.get((cell, instance.name))
            if kept is None:
                continue
            parameters = list(instance.parameters)
            dropped = [parameter.name for parameter in parameters if parameter.name not in kept]
            renamed = [f"{old} to {' and '.join(new)}" for old, new in kept.items() if old not in new]
            copied = [f"{old} to {' and '.join(name for name in new if name != old)}"
                      for old, new in kept.items() if old in new and len(new) > 1]

            # Write each kept parameter once under every name it carries
            del instance.parameters[:]
            for parameter in parameters:
                for name in kept.get(parameter.name, ()):
                    written = type(parameter)()
                    written.CopyFrom(parameter)
                    written.name = name
                    instance.parameters.append(written)
            model = instance.module.external.name
            if dropped:
                mends.append(f"{model}: dropped {', '.join(dropped)}")
            if renamed:
                mends.append(f"{model}: renamed {', '.join(renamed)}")
            if copied:
                mends.append(f"{model}: copied {', '.join(copied)}")
    return list(dict.fromkeys(mends))


def spice_text(modules: list[h.Module], kept: Kept, raw: bool) -> tuple[str, list[str]]:
    package = h.to_proto(modules)
    mends = [] if raw else mend(package, kept)
    buffer = io.StringIO()
    h.netlist(package, buffer, fmt="spice")

    # Drop vlsirtools' own header, since netlist.py writes the first line
    lines = buffer.getvalue().splitlines()
    while lines and (lines[0].startswith("*") or not lines[0].strip()):
        lines.pop(0)
    return "\n".join(lines) + "\n", mends


def mos_size(data: dict[str, Any]) -> MosSize:
    return MosSize(device=data["device"], model=data["model"], width=data["w_um"], length=data["l_um"],
                   fingers=data["fingers"])


def mim_size(data: dict[str, Any]) -> MimSize:
    return MimSize(device=data["device"], model=data["model"], unit=data["unit_um"], count=data["count"])


def generate(job: dict[str, Any]) -> dict[str, Any]:
    raw = bool(job.get("raw"))
    answer: dict[str, Any] = {"mends": []}
    if job.get("stage") is not None:
        stage = job["stage"]
        params = StageParams(
            kit=job["kit"],
            cell=stage["cell"],
            nmos=mos_size(stage["nmos"]),
            pmos=mos_size(stage["pmos"]),
            mim=mim_size(stage["mim"]),
            raw=raw,
        )
        stage_module, kept = pump_stage(params)
        answer["stage"], mends = spice_text([stage_module], kept, raw)
        answer["mends"] += [] if raw else [*kit_package(job["kit"]).notes, *mends]
    if job.get("chain") is not None:
        modules = [pump_chain(ChainParams(stages=n)) for n in range(1, job["chain"]["stages"] + 1)]
        answer["chain"], mends = spice_text(modules, {}, raw)
        answer["mends"] += mends
    if job.get("pump") is not None:
        modules, kept = charge_pump(job["kit"], job["pump"], raw)
        answer["pump"], mends = spice_text(modules, kept, raw)
        answer["mends"] += [] if raw else [*kit_package(job["kit"]).notes, *mends]
    answer["mends"] = list(dict.fromkeys(answer["mends"]))
    return answer


def main() -> int:
    """Read the jobs as JSON on stdin and answer with the netlists as JSON on stdout."""
    try:
        request = json.load(sys.stdin)
        versions = {name: version(name) for name in ("hdl21", "sky130-hdl21", "ihp-hdl21")}
        results = [generate(job) for job in request["jobs"]]
    except Exception as error:
        # Hand the reason back in one line, whatever failed
        print(f"{type(error).__name__}: {error}".splitlines()[0], file=sys.stderr)
        return 1
    json.dump({"versions": versions, "results": results}, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
