"""Sign-off decks of the whole pump."""

import argparse
from dataclasses import dataclass
from pathlib import Path

from taylift.chain_bench import CYCLE_LIMIT, STARTUP_RELTOL, TIME_STEP, settle_values
from taylift.devices import KitData, read_devices
from taylift.errors import TayliftError
from taylift.kits import Kit
from taylift.measure import DRIFT_LIMIT
from taylift.netlist import Cell, logical_lines, read_netlist, shown_path, write_text
from taylift.pump_model import Operating, design_from_sizes, predict
from taylift.render import render
from taylift.report import report
from taylift.sizes import PumpSizes, read_pump_sizes

SETTLED_TEMPLATE = "bench_settled.spice.j2"
STARTUP_TEMPLATE = "bench_startup.spice.j2"
IDLE_TEMPLATE = "bench_idle.spice.j2"
BENCHES = ("n4", "n3", "n2", "n1", "startup", "idle")

# The pump cell as the decks instantiate it
TOP_CELL = "charge_pump"
TOP_PORTS = ("vdd", "vss", "clk", "n1", "n0", "dis", "vout")
INSTANCE = "xdut"
OUTPUT = "vout"
STAGES = 4

# Bench conditions in A, F and s
LOAD_AMPS = 1e-6
LOAD_FARADS = 100e-12
CLOCK_EDGE = 1e-9

# Run limits. The start-up limit lies past the 200 us row, and well inside signoff's 30 minutes per run.
STARTUP_CYCLE_LIMIT = 300
EFFICIENCY_WINDOW = 5
RISE_SHARE = 0.9

# A logic node counts as at its rail within this share of VDD
RAIL_SHARE = 0.1

# gmin of the leakage runs, in S. At 1e-15 the idle deck's operating point at ss_cold and 27 C was false (a NAND
# output at 1.25 V and 5.8 uA into the supply); at 1e-14 its supply currents balance to 5 pA, and gmin adds at most
# about 10 pA over the pump's junctions
IDLE_GMIN = 1e-14

# Largest imbalance of the supply currents that still counts as a converged operating point: 1 % of the supply
# current and 0.1 nA
BALANCE_SHARE = 0.01
BALANCE_FLOOR_NA = 0.1

# Precharge values come from the model at this corner of the device data
MODEL_CORNER = "tt"

# MOS devices of each kit, whose every terminal pair is checked, and their rating in V
MOS_DEVICES = {"sky130": ("nfet_01v8", "pfet_01v8"), "ihp-sg13g2": ("sg13_lv_nmos", "sg13_lv_pmos")}
RATINGS = {"sky130": 1.95, "ihp-sg13g2": 1.65}
TERMINALS = ("drain", "gate", "source", "body")
PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))
GROUND = ("0", "gnd")

# Sources, controlled sources and passives carry no rating of their own; an element of any other letter is not resolved
PLAIN_ELEMENTS = "bcefghilrv"

# The whole pump settles to the same output within 0.1 mV at reltol 1e-4 as at the chain benches' 1e-5 (the n3
# deck at tt: 4.52114 against 4.52121 V, 23 cycles each), in about 60 % of the time
PUMP_RELTOL = 1e-4


@dataclass(frozen=True)
class Device:
    """A MOS of the flattened pump, with its drain, gate, source and body nodes as the deck names them."""

    name: str
    model: str
    nodes: tuple[str, str, str, str]


@dataclass(frozen=True)
class Pair:
    """Two nodes that meet at the terminals of a MOS, with the first device where they meet."""

    device: str
    terminals: str
    first: str
    second: str

    @property
    def difference(self) -> str:
        if self.second == "0":
            return f"v({self.first})"
        if self.first == "0":
            return f"v({self.second})"
        return f"v({self.first}) - v({self.second})"

    @property
    def label(self) -> str:
        return f"{self.device} {self.terminals}, {self.first} to {self.second}"


@dataclass(frozen=True)
class Count:
    """A stage count, its latch bits and the bypass enable of each lower stage."""

    stages: int

    @property
    def bits(self) -> tuple[int, int]:
        code = self.stages - 1
        return code >> 1, code & 1

    @property
    def bypassed(self) -> int:
        return STAGES - self.stages

    def levels(self) -> list[tuple[str, int]]:
        """Each latch and decoder node with its expected rail, 1 for VDD."""
        n1, n0 = self.bits
        nodes = [("lat_1", n1), ("lat_0", n0), ("cnt_1", n1), ("cnt_0", n0)]
        nodes += [(f"byp_{k}", int(k <= self.bypassed)) for k in range(1, STAGES)]
        nodes.append(("hold", 0))
        return [(f"{INSTANCE}.{node}", level) for node, level in nodes]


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


def netlist_cells(paths: list[Path]) -> dict[str, tuple[Cell, str]]:
    """Every subcircuit of the netlists by its name in lower case, with the file that holds it."""
    cells: dict[str, tuple[Cell, str]] = {}
    for path in map(Path, paths):
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise TayliftError(f"{path}: cannot read the pump netlist ({error})") from None
        for name, cell in read_netlist(_kept_lines(text, str(path)), str(path)).items():
            if name.lower() in cells:
                raise TayliftError(f"{path}: subcircuit {name} is in {cells[name.lower()][1]} as well")
            cells[name.lower()] = (cell, str(path))
    return cells


def pump_devices(cells: dict[str, tuple[Cell, str]], kit: Kit) -> list[Device]:
    """Every MOS of the charge_pump cell, with its nodes named as inside the instance xdut."""
    if TOP_CELL not in cells:
        origins = sorted({origin for _, origin in cells.values()})
        raise TayliftError(f"{', '.join(origins)}: no subcircuit {TOP_CELL} (has {', '.join(cells)})")
    top, top_origin = cells[TOP_CELL]
    ports = tuple(port.lower() for port in top.ports)
    if ports != TOP_PORTS:
        raise TayliftError(f"{top_origin}: {TOP_CELL} has ports {' '.join(ports)}, not {' '.join(TOP_PORTS)}")
    if kit.name not in MOS_DEVICES:
        raise TayliftError(f"kit {kit.name} has no MOS devices in the overstress table")
    mos = {kit.devices[device].lower() for device in MOS_DEVICES[kit.name]}
    others = {model.lower() for model in kit.devices.values()} - mos
    devices: list[Device] = []

    # Walk the hierarchy, naming each net as ngspice does below xdut
    def walk(cell: str, path: str, nets: dict[str, str], parents: tuple[str, ...]) -> None:
        body, origin = cells[cell]
        for instance, entry in body.instances.items():
            name = f"{path}.{instance}"
            nodes = []
            for net in entry.nets:
                net = net.lower()
                nodes.append(nets.get(net) or ("0" if net in GROUND else f"{path}.{net}"))
            if entry.model in cells:
                if entry.model in parents:
                    raise TayliftError(f"{origin}: {name} instantiates {entry.model} inside itself")
                inner = [port.lower() for port in cells[entry.model][0].ports]
                if len(inner) != len(nodes):
                    raise TayliftError(f"{origin}: {name} has {len(nodes)} nets, but {entry.model} has "
                                       f"{len(inner)} ports")
                walk(entry.model, name, dict(zip(inner, nodes)), (*parents, entry.model))
            elif entry.model in mos:
                if len(nodes) != len(TERMINALS):
                    raise TayliftError(f"{origin}: {name} ({entry.model}) has {len(nodes)} nets, not drain, gate, "
                                       f"source and body")
                devices.append(Device(name, entry.model, (nodes[0], nodes[1], nodes[2], nodes[3])))
            elif entry.model not in others:
                raise TayliftError(f"{origin}: {name} names {entry.model}, which is neither a cell of the netlists "
                                   f"nor a {kit.name} device, so its terminals cannot be resolved")

    walk(TOP_CELL, INSTANCE, {port: port for port in TOP_PORTS}, (TOP_CELL,))
    if not devices:
        raise TayliftError(f"{top_origin}: {TOP_CELL} holds no {kit.name} MOS")
    return devices


def terminal_pairs(devices: list[Device]) -> list[Pair]:
    """Each distinct pair of nodes that two terminals of one MOS join, in netlist order."""
    seen: set[frozenset[str]] = set()
    pairs = []
    for device in devices:
        for first, second in PAIRS:
            nodes = frozenset((device.nodes[first], device.nodes[second]))
            if len(nodes) == 1 or nodes in seen:
                continue
            seen.add(nodes)
            pairs.append(Pair(device.name, f"{TERMINALS[first]}-{TERMINALS[second]}", device.nodes[first],
                              device.nodes[second]))
    return pairs


def read_pump_netlist(paths: list[Path], kit: Kit) -> list[Pair]:
    return terminal_pairs(pump_devices(netlist_cells(paths), kit))


# Precharge
def settled_taps(sizes: PumpSizes, devices: KitData, count: int) -> tuple[float, ...]:
    """The model's taps of the active stages at the model corner, lowest first."""
    if devices.kit != sizes.kit.name:
        raise TayliftError(f"{devices.path}: kit {devices.kit}, not {sizes.kit.name} as in {sizes.path}")
    corner = devices.corner(MODEL_CORNER)
    operating = Operating(vdd=devices.vdd, frequency=sizes.clock.frequency_hz, load_amps=LOAD_AMPS,
                          load_farads=LOAD_FARADS)
    return predict(design_from_sizes(sizes, corner), operating, corner, active=count).taps


def precharge_nodes(count: int, taps: tuple[float, ...]) -> list[tuple[str, float | None]]:
    """Every node of the active stages with clk low; None stands for VDD.

    A running stage has plate a low and plate b high, so a sits at the stage input and b at its output. The bypassed
    stages are left to the operating point, which holds their taps at VDD through the bypass switches, because ngspice
    finds no operating point with their nodes forced as well.
    """
    if len(taps) != count:
        raise TayliftError(f"{len(taps)} tap values for {count} active stages")
    bypassed = STAGES - count
    outputs: list[float | None] = [None] * bypassed + list(taps)
    inputs = [None, *outputs[:-1]]
    nodes = []
    for k in range(bypassed + 1, STAGES + 1):
        nodes.append((f"{INSTANCE}.out_{k}" if k < STAGES else OUTPUT, outputs[k - 1]))
        nodes += [(f"{INSTANCE}.xs{k}.a", inputs[k - 1]), (f"{INSTANCE}.xs{k}.b", outputs[k - 1])]
        if k < STAGES:
            nodes.append((f"{INSTANCE}.g_{k}", outputs[k - 1]))
        nodes += [(f"{INSTANCE}.h_{k}", outputs[k - 1]), (f"{INSTANCE}.c_{k}", outputs[k - 1])]
    return nodes


def precharge_values(nodes: list[tuple[str, float | None]], scale: str = "") -> list[tuple[str, str]]:
    """Each node's .ic value as text: VDD as {vdd}, optionally times a parameter."""
    values = []
    for node, volts in nodes:
        term = "vdd" if volts is None else f"{volts:.4f}"
        if scale:
            values.append((node, f"{{{scale} * {term}}}"))
        else:
            values.append((node, f"{{{term}}}" if volts is None else term))
    return values


def latch_values(count: Count) -> list[tuple[str, str]]:
    """.ic or .nodeset values that hold the count in the latch and leave the hold latch released."""
    n1, n0 = count.bits
    return [(f"{INSTANCE}.lat_1", "{vdd}" if n1 else "0"), (f"{INSTANCE}.lat_0", "{vdd}" if n0 else "0"),
            (f"{INSTANCE}.hold", "0"), (f"{INSTANCE}.hold_b", "{vdd}")]


# Decks
def header(bench: str, description: str, sizes: PumpSizes, netlists: list[Path]) -> str:
    sources = [shown_path(path) for path in (sizes.path, *netlists)]
    return (f"* {bench}: {description}; generated from {', '.join(sources[:-1])} and {sources[-1]} by taylift "
            f"benches, do not edit")


def _common(sizes: PumpSizes, pairs: list[Pair], count: Count, suffix: str = "") -> dict[str, object]:
    period = 1 / sizes.clock.frequency_hz
    n1, n0 = count.bits
    return dict(
        count=count,
        n1="{vdd}" if n1 else "0",
        n0="{vdd}" if n0 else "0",
        latch=latch_values(count),
        edge=CLOCK_EDGE,
        clock_delay=period / 2,
        clock_width=period / 2 - CLOCK_EDGE,
        load_amps=LOAD_AMPS,
        load_farads=LOAD_FARADS,
        pairs=pairs,
        rating=RATINGS[sizes.kit.name],
        suffix=suffix,
        rail_share=RAIL_SHARE,
        step=TIME_STEP,
    )


def render_settled(sizes: PumpSizes, netlists: list[Path], pairs: list[Pair], count: Count, taps: tuple[float, ...]
                   ) -> str:
    period = 1 / sizes.clock.frequency_hz
    title = header(f"n{count.stages}", f"N={count.stages} into 1 uA and 100 pF, precharged and run until settled",
                   sizes, netlists)
    return render(
        SETTLED_TEMPLATE,
        title=title,
        precharge=precharge_values(precharge_nodes(count.stages, taps)),
        efficiency=count.stages == STAGES,
        efficiency_window=EFFICIENCY_WINDOW,
        reltol=PUMP_RELTOL,
        **_common(sizes, pairs, count),
        **settle_values(OUTPUT, (), period, CYCLE_LIMIT, DRIFT_LIMIT),
    )


def render_startup(sizes: PumpSizes, netlists: list[Path], pairs: list[Pair], taps: tuple[float, ...]) -> str:
    period = 1 / sizes.clock.frequency_hz
    count = Count(STAGES)
    title = header("startup", f"N={STAGES} into 1 uA and 100 pF from every pump node at 0 V, to 90 % of the settled "
                   "output", sizes, netlists)
    return render(
        STARTUP_TEMPLATE,
        title=title,
        precharge=precharge_values(precharge_nodes(STAGES, taps), "precharge"),
        reltol=PUMP_RELTOL,
        startup_reltol=STARTUP_RELTOL,
        rise_share=RISE_SHARE,
        startup_limit=STARTUP_CYCLE_LIMIT,
        startup_stop=STARTUP_CYCLE_LIMIT * period + period / 2,
        **_common(sizes, pairs, count, " in $run_plot"),
        **settle_values(OUTPUT, (), period, CYCLE_LIMIT, DRIFT_LIMIT),
    )


def idle_points() -> list[dict[str, object]]:
    """The two counts of the idle bench with their parameter values."""
    points = []
    for stages in (STAGES, 1):
        count = Count(stages)
        n1, n0 = count.bits
        parameters = [("count_n1", n1), ("count_n0", n0)]
        parameters += [(f"bypass_{k}", int(k <= count.bypassed)) for k in range(1, STAGES)]
        points.append(dict(count=count, parameters=parameters, figure=f"ivdd_n{stages}_na"))
    return points


def render_idle(sizes: PumpSizes, netlists: list[Path]) -> str:
    title = header("idle", f"supply current with clk low, dis low and no load, N={STAGES} and N=1", sizes, netlists)
    pump = [(f"{INSTANCE}.out_{k}", "{vdd}") for k in range(1, STAGES)] + [(OUTPUT, "{vdd}")]
    for k in range(1, STAGES + 1):
        pump += [(f"{INSTANCE}.xs{k}.a", "{vdd}"), (f"{INSTANCE}.xs{k}.b", "{vdd}")]
    pump += [(f"{INSTANCE}.g_{k}", f"{{(1 - bypass_{k}) * vdd}}") for k in range(1, STAGES)]
    for k in range(1, STAGES + 1):
        pump += [(f"{INSTANCE}.h_{k}", "{vdd}"), (f"{INSTANCE}.c_{k}", "{vdd}")]
    latch = [(f"{INSTANCE}.lat_1", "{count_n1 * vdd}"), (f"{INSTANCE}.lat_0", "{count_n0 * vdd}"),
             (f"{INSTANCE}.hold", "0"), (f"{INSTANCE}.hold_b", "{vdd}")]
    return render(IDLE_TEMPLATE, title=title, gmin=IDLE_GMIN, balance_share=BALANCE_SHARE,
                  balance_floor_na=BALANCE_FLOOR_NA, points=idle_points(), latch=latch, pump=pump,
                  rail_share=RAIL_SHARE, suffix="")


def render_decks(sizes: PumpSizes, devices: KitData, netlists: list[Path], pairs: list[Pair]) -> dict[str, str]:
    """Every deck by bench name."""
    if sizes.stages != STAGES:
        raise TayliftError(f"{sizes.path}: the benches are written for {STAGES} stages, not {sizes.stages}")
    decks = {}
    for stages in (4, 3, 2, 1):
        decks[f"n{stages}"] = render_settled(sizes, netlists, pairs, Count(stages),
                                             settled_taps(sizes, devices, stages))
    decks["startup"] = render_startup(sizes, netlists, pairs, settled_taps(sizes, devices, STAGES))
    decks["idle"] = render_idle(sizes, netlists)
    return decks


def benches_command(arguments: argparse.Namespace) -> int:
    sizes = read_pump_sizes(arguments.sizes)
    devices = read_devices(arguments.devices or Path(arguments.sizes).with_name("devices.json"))
    output = arguments.output or Path("benches") / sizes.kit.design_folder
    pairs = read_pump_netlist(arguments.netlist, sizes.kit)
    report(f"benches: {len(pairs)} node pairs across the MOS terminals of {', '.join(map(str, arguments.netlist))}, "
           f"rating {RATINGS[sizes.kit.name]:g} V")
    decks = render_decks(sizes, devices, arguments.netlist, pairs)
    for bench in BENCHES:
        written = write_text(Path(output) / f"{bench}.sp", decks[bench])
        report(f"benches: wrote {written}")
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    benches = commands.add_parser("benches", help="write the sign-off decks of the whole pump")
    benches.add_argument("sizes", type=Path, help="sizes JSON, design/KIT/charge_pump.json")
    benches.add_argument("--netlist", type=Path, action="append", required=True,
                         help="pump netlist that holds the charge_pump cell, and again for each netlist that holds "
                              "cells it instantiates")
    benches.add_argument("--devices", type=Path, help="device data (default devices.json beside the sizes)")
    benches.add_argument("-o", "--output", type=Path, help="folder of the decks (default benches/KIT)")
    benches.set_defaults(handler=benches_command)
