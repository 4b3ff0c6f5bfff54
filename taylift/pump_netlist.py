"""Whole-pump netlist."""

from dataclasses import dataclass
from pathlib import Path
from typing import Any

from taylift.errors import TayliftError
from taylift.jsonfile import read_object
from taylift.render import plain_number, render
from taylift.sizes import (
    Capacitor,
    PumpSizes,
    Transistor,
    read_count,
    read_group,
    read_pump_sizes,
    read_size,
    read_transistor,
)

TOP_PORTS = ("vdd", "vss", "clk", "n1", "n0", "dis", "vout")

# Finger parameter of each kit's transistor models
FINGERS = {"sky130": "nf", "ihp-sg13g2": "ng"}

# Give SKY130 transistors drain and source junctions over 0.29 um of diffusion, as the kit's xschem
# symbols do, because BSIM4 models no junction capacitance without ad and pd. The SG13G2 model
# subcircuits compute their own junctions when as is left at 0.
DIFFUSION_UM = {"sky130": 0.29}

# Write the MIM unit count under each name the kit's symbol writes. The SKY130 model divides its
# mismatch by sqrt(mf) and leaves the capacitance to m.
MIM_COUNTS = {"sky130": ("mf", "m"), "ihp-sg13g2": ("m",)}

# Least transistor width in um that the kit's models take; below it ngspice finds no model bin
LEAST_WIDTH_UM = {"sky130": 0.42}

# Sizes of the circuits that the search does not choose, by group and key
FIXED = {
    "logic": ("nmos", "pmos"),
    "clock_gate": ("nmos", "pmos"),
    "phase_buffer": ("nmos", "pmos"),
    "delay": ("nmos", "pmos"),
    "enable_buffer": ("nmos", "pmos"),
    "bypass": ("switch", "replica", "stack"),
    "discharge": ("switch", "lift", "holder", "clamp", "stack", "limit"),
    "detector": ("sense", "reference", "reference_sink", "read", "keeper", "clamp", "mirror", "load"),
}


@dataclass(frozen=True)
class Instance:
    """One device or subcircuit; MOS nodes are drain, gate, source, body, MIM nodes top and bottom plate."""

    name: str
    nodes: tuple[str, ...]
    device: Transistor | Capacitor | None = None
    cell: str | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    instances: tuple[Instance, ...]


@dataclass(frozen=True)
class CircuitSizes:
    """The pump's own sizes and those of its logic, bypass, discharge and detector."""

    pump: PumpSizes
    parts: dict[str, dict[str, Transistor]]
    delay_inverters: int
    load_ratio: float

    def part(self, group: str, key: str) -> Transistor:
        return self.parts[group][key]


def read_circuit_sizes(path: Path) -> CircuitSizes:
    path = Path(path)
    pump = read_pump_sizes(path)
    data = read_object(path)
    parts = {}
    for group, keys in FIXED.items():
        fields = read_group(path, data, group)
        parts[group] = {key: read_transistor(path, pump.kit, fields, key, f"{group}.") for key in keys}
    for group in ("logic", "clock_gate", "phase_buffer", "delay", "enable_buffer"):
        nmos, pmos = parts[group]["nmos"], parts[group]["pmos"]
        if nmos.model != pump.nmos.model or pmos.model != pump.pmos.model:
            raise TayliftError(f"{path}: key {group}: the inverters need the stage switches' NMOS and PMOS devices")
    delay = read_group(path, data, "delay")
    inverters = read_count(path, delay, "inverters", "delay")
    if inverters % 2:
        raise TayliftError(f"{path}: key delay.inverters must be even, so that each delay line keeps its phase's "
                           f"sense, not {inverters}")
    detector = read_group(path, data, "detector")
    return CircuitSizes(pump, parts, inverters, read_size(path, detector, "load_ratio", "detector"))


def mos(name: str, drain: str, gate: str, source: str, body: str, device: Transistor) -> Instance:
    return Instance(name, (drain, gate, source, body), device=device)


def scaled(device: Transistor, factor: float) -> Transistor:
    return Transistor(device.device, device.model, round(device.width_um * factor, 4), device.length_um,
                      device.fingers)


def inverter_cell(name: str, nmos: Transistor, pmos: Transistor) -> Cell:
    return Cell(name, ("a", "y", "vdd", "vss"), (
        mos("MP", "y", "a", "vdd", "vdd", pmos),
        mos("MN", "y", "a", "vss", "vss", nmos),
    ))


def nand_cell(name: str, nmos: Transistor, pmos: Transistor) -> Cell:
    # Double the series NMOS so that the gate switches at about the inverter's level
    return Cell(name, ("a", "b", "y", "vdd", "vss"), (
        mos("MPA", "y", "a", "vdd", "vdd", pmos),
        mos("MPB", "y", "b", "vdd", "vdd", pmos),
        mos("MNA", "y", "a", "x", "vss", scaled(nmos, 2)),
        mos("MNB", "x", "b", "vss", "vss", scaled(nmos, 2)),
    ))


def nor_cell(name: str, nmos: Transistor, pmos: Transistor) -> Cell:
    return Cell(name, ("a", "b", "y", "vdd", "vss"), (
        mos("MPA", "x", "a", "vdd", "vdd", scaled(pmos, 2)),
        mos("MPB", "y", "b", "x", "vdd", scaled(pmos, 2)),
        mos("MNA", "y", "a", "vss", "vss", nmos),
        mos("MNB", "y", "b", "vss", "vss", nmos),
    ))


def buffer_cell(name: str, first: tuple[Transistor, Transistor], second: tuple[Transistor, Transistor]) -> Cell:
    return Cell(name, ("a", "y", "vdd", "vss"), (
        mos("MP1", "x", "a", "vdd", "vdd", first[1]),
        mos("MN1", "x", "a", "vss", "vss", first[0]),
        mos("MP2", "y", "x", "vdd", "vdd", second[1]),
        mos("MN2", "y", "x", "vss", "vss", second[0]),
    ))


def driver_cell(sizes: PumpSizes) -> Cell:
    """The plate driver: inverters tapered down from the last, an even count so that the plate follows the input."""
    driver = sizes.driver
    if driver.inverters % 2:
        raise TayliftError(f"{sizes.path}: key driver.inverters must be even for a plate that follows its phase, "
                           f"not {driver.inverters}")
    instances = []
    node = "a"
    for index in range(driver.inverters):
        factor = driver.taper ** (index - driver.inverters + 1)
        output = "y" if index == driver.inverters - 1 else f"x{index + 1}"
        pmos, nmos = scaled(driver.pmos, factor), scaled(driver.nmos, factor)
        least = LEAST_WIDTH_UM.get(sizes.kit.name, 0.0)
        for kind, device in (("PMOS", pmos), ("NMOS", nmos)):
            if device.width_um < least:
                raise TayliftError(f"{sizes.path}: key driver: the taper of {driver.taper:g} leaves inverter "
                                   f"{index + 1}'s {kind} {device.width_um:g} um wide, below the {sizes.kit.name} "
                                   f"least width of {least:g} um")
        instances.append(mos(f"MP{index + 1}", output, node, "vdd", "vdd", pmos))
        instances.append(mos(f"MN{index + 1}", output, node, "vss", "vss", nmos))
        node = output
    return Cell("cp_driver", ("a", "y", "vdd", "vss"), tuple(instances))


def stage_cells(circuit: CircuitSizes) -> list[Cell]:
    """The doubler stages of the pump: the lower three with their bypass switch, the top one without.

    Each holds a small PMOS from its top plate a to the discharge switch's gate h, which lifts that gate to the
    stage's output once a cycle while the stage pumps, so that the discharge switch stays off as the taps rise.
    With the clocks stopped, plate a rests low and the PMOS is off. Two long PMOS, from b to the output and from a
    to the input with their gates at h, hold the top plates at the stage's output and input while the ladder
    discharges the stage. Without them b floated about a PMOS threshold over the output while the ladder pulled h
    about 1.7 V under it, and the mode bench measured 2.19 V from b to h on the lift PMOS at tt. With the lift's
    gate moved to the stage input instead, a floated 0.7 V over the input and the lift saw 2.13 V, and with that
    gate and both holders at the lift's 0.42/0.25 um the efficiency at N=4 and ff_hot was 74.47 %, against 79.96 %
    as built; which of the changes cost it was not run apart."""
    pump = circuit.pump
    bypass = circuit.parts["bypass"]
    lift, holder = circuit.part("discharge", "lift"), circuit.part("discharge", "holder")
    core = (
        mos("MN1", "a", "b", "in", "in", pump.nmos),
        mos("MN2", "b", "a", "in", "in", pump.nmos),
        mos("MP1", "a", "b", "out", "out", pump.pmos),
        mos("MP2", "b", "a", "out", "out", pump.pmos),
        Instance("C1", ("a", "phi1"), device=pump.mim),
        Instance("C2", ("b", "phi2"), device=pump.mim),
        mos("MH", "h", "b", "a", "out", lift),
        mos("MD", "b", "h", "out", "out", holder),
        mos("ME", "in", "h", "a", "out", holder),
    )
    return [
        Cell("cp_bypass_stage", ("in", "out", "phi1", "phi2", "g", "h", "vss"), core + (
            mos("MB", "in", "g", "out", "out", bypass["switch"]),
            mos("MR1", "g", "b", "a", "out", bypass["replica"]),
            mos("MR2", "g", "a", "b", "out", bypass["replica"]),
        )),
        Cell("cp_top_stage", ("in", "out", "phi1", "phi2", "h", "vss"), core),
    ]


def stack(prefix: str, top: str, gates: list[str], bottom: str, devices: list[Transistor],
          clamp: Transistor | None = None) -> list[Instance]:
    """NMOS in series from top to bottom, each in its own isolated well tied to its source.

    With a clamp, a diode-connected NMOS from each inner node to the gate above it keeps that node from
    floating more than a threshold over the gate while the stack is off, which leakage alone does not."""
    instances = []
    node = top
    for index, (gate, device) in enumerate(zip(gates, devices)):
        below = bottom if index == len(gates) - 1 else f"{prefix}_{index}"
        instances.append(mos(f"M{prefix.upper()}{index}", node, gate, below, below, device))
        if clamp is not None and below != bottom:
            instances.append(mos(f"M{prefix.upper()}{index}C", below, below, gate, gate, clamp))
        node = below
    return instances


def pump_cells(circuit: CircuitSizes) -> list[Cell]:
    """Every cell of the pump, leaf cells first."""
    pump = circuit.pump
    if pump.stages != 4:
        raise TayliftError(f"{pump.path}: the pump netlist is drawn for 4 stages, not {pump.stages}")
    part = circuit.part
    logic = (part("logic", "nmos"), part("logic", "pmos"))
    cells = [
        inverter_cell("cp_inv", *logic),
        nand_cell("cp_nand2", *logic),
        nor_cell("cp_nor2", *logic),
        inverter_cell("cp_delay_inv", part("delay", "nmos"), part("delay", "pmos")),
        nand_cell("cp_gate_nand2", part("clock_gate", "nmos"), part("clock_gate", "pmos")),
        nor_cell("cp_gate_nor2", part("clock_gate", "nmos"), part("clock_gate", "pmos")),
        buffer_cell("cp_buffer", logic, (part("phase_buffer", "nmos"), part("phase_buffer", "pmos"))),
        buffer_cell("cp_slow_buffer", logic, (part("enable_buffer", "nmos"), part("enable_buffer", "pmos"))),
        driver_cell(pump),
        *stage_cells(circuit),
    ]
    cells.append(Cell("charge_pump", TOP_PORTS, tuple(top_instances(circuit))))
    return cells


def sub(name: str, cell: str, *nodes: str) -> Instance:
    return Instance(name, tuple(nodes), cell=cell)


def top_instances(circuit: CircuitSizes) -> list[Instance]:
    part = circuit.part
    logic_n, logic_p = part("logic", "nmos"), part("logic", "pmos")
    taps = ["vdd", "out_1", "out_2", "out_3", "vout"]
    items: list[Instance] = []
    add = items.append

    # Non-overlapping clock generator, held with clk low while the pump is held
    add(sub("XCG", "cp_nand2", "clk", "run", "clk_n", "vdd", "vss"))
    add(sub("XCI", "cp_inv", "clk_n", "clk_i", "vdd", "vss"))
    add(sub("XNA", "cp_nand2", "clk_i", "ph2_nd", "ph1_n", "vdd", "vss"))
    add(sub("XNB", "cp_nand2", "clk_n", "ph1_nd", "ph2_n", "vdd", "vss"))
    for phase in ("ph1", "ph2"):
        node = f"{phase}_n"
        for index in range(circuit.delay_inverters):
            output = f"{phase}_nd" if index == circuit.delay_inverters - 1 else f"{phase}_d{index + 1}"
            add(sub(f"XD{phase[-1]}{index + 1}", "cp_delay_inv", node, output, "vdd", "vss"))
            node = output
        add(sub(f"XB{phase[-1]}", "cp_buffer", f"{phase}_n", f"{phase}_nb", "vdd", "vss"))

    # Count latch, transparent while dis is high and the pump is held. It opens only once run has fallen, so a count
    # set before dis rises cannot reach the bypass enables in the gate delays before the hold latch masks them; with
    # the latch opened by dis itself, byp_3 rose for a moment at the rising edge of dis in a tt run.
    add(sub("XDI", "cp_inv", "dis", "dis_b", "vdd", "vss"))
    add(sub("XON", "cp_nor2", "dis_b", "run", "open", "vdd", "vss"))
    add(sub("XOI", "cp_inv", "open", "open_b", "vdd", "vss"))
    for bit in ("1", "0"):
        add(mos(f"MTN{bit}", f"lat_{bit}", "open", f"n{bit}", "vss", logic_n))
        add(mos(f"MTP{bit}", f"lat_{bit}", "open_b", f"n{bit}", "vdd", logic_p))
        add(sub(f"XL{bit}A", "cp_inv", f"lat_{bit}", f"latb_{bit}", "vdd", "vss"))
        add(sub(f"XL{bit}B", "cp_inv", f"latb_{bit}", f"cnt_{bit}", "vdd", "vss"))
        add(mos(f"MFP{bit}A", f"fbp_{bit}", "open", "vdd", "vdd", logic_p))
        add(mos(f"MFP{bit}B", f"lat_{bit}", f"latb_{bit}", f"fbp_{bit}", "vdd", logic_p))
        add(mos(f"MFN{bit}B", f"lat_{bit}", f"latb_{bit}", f"fbn_{bit}", "vss", logic_n))
        add(mos(f"MFN{bit}A", f"fbn_{bit}", "open_b", "vss", "vss", logic_n))

    # Hold latch: set by dis, cleared once dis is low and the detector reports the pump discharged. run falls with the
    # hold, and rises only after the discharge ladder's gates are lifted (below)
    add(sub("XDN", "cp_inv", "done_raw", "done_b", "vdd", "vss"))
    add(sub("XDL", "cp_inv", "done_b", "done", "vdd", "vss"))
    add(sub("XRN", "cp_nand2", "dis_b", "done", "clear_b", "vdd", "vss"))
    add(sub("XRI", "cp_inv", "clear_b", "clear", "vdd", "vss"))
    add(sub("XH1", "cp_nor2", "dis", "hold", "hold_b", "vdd", "vss"))
    add(sub("XH2", "cp_nor2", "clear", "hold_b", "hold", "vdd", "vss"))
    add(sub("XHR", "cp_nor2", "hold", "late", "run", "vdd", "vss"))

    # Thermometer decoder, its outputs held low while the pump is held
    add(sub("XC1", "cp_nand2", "cnt_1", "cnt_0", "sel_1", "vdd", "vss"))
    add(sub("XC2", "cp_inv", "cnt_1", "sel_2", "vdd", "vss"))
    add(sub("XC3", "cp_nor2", "cnt_1", "cnt_0", "sel_3", "vdd", "vss"))
    for k in (1, 2, 3):
        add(sub(f"XE{k}", "cp_nand2", f"sel_{k}", "run", f"bypb_{k}", "vdd", "vss"))
        add(sub(f"XY{k}", "cp_inv", f"bypb_{k}", f"byp_{k}", "vdd", "vss"))
        add(sub(f"XK{k}", "cp_nand2", "run", f"bypb_{k}", f"stopx_{k}", "vdd", "vss"))
        add(sub(f"XR{k}", "cp_inv", f"stopx_{k}", f"run_{k}", "vdd", "vss"))
        add(sub(f"XT{k}", "cp_inv", f"run_{k}", f"stop_{k}", "vdd", "vss"))
    add(sub("XR4", "cp_buffer", "run", "run_4", "vdd", "vss"))
    add(sub("XT4", "cp_inv", "run_4", "stop_4", "vdd", "vss"))

    # Clock gates and plate drivers; a stopped stage rests as the clock-low phase leaves it (plate a low, b high)
    for k in (1, 2, 3, 4):
        add(sub(f"XGA{k}", "cp_gate_nor2", "ph1_nb", f"stop_{k}", f"ga_{k}", "vdd", "vss"))
        add(sub(f"XGB{k}", "cp_gate_nand2", "ph2_nb", f"run_{k}", f"gb_{k}", "vdd", "vss"))
        add(sub(f"XPA{k}", "cp_driver", f"ga_{k}", f"pa_{k}", "vdd", "vss"))
        add(sub(f"XPB{k}", "cp_driver", f"gb_{k}", f"pb_{k}", "vdd", "vss"))

    # Stages, the top one without a bypass switch
    for k in (1, 2, 3):
        add(sub(f"XS{k}", "cp_bypass_stage", taps[k - 1], taps[k], f"pa_{k}", f"pb_{k}", f"g_{k}", f"h_{k}", "vss"))
    add(sub("XS4", "cp_top_stage", taps[3], taps[4], "pa_4", "pb_4", "h_4", "vss"))

    # Bypass pull-down stacks, gates from the tap down to vdd so that each device spans one stage step
    bypass_stack = part("bypass", "stack")
    for k in (1, 2, 3):
        gates = [taps[j] for j in range(k, 0, -1)] + ["vdd", f"byp_{k}"]
        items.extend(stack(f"ps{k}", f"g_{k}", gates, "vss", [bypass_stack] * len(gates)))

    # Discharge ladder: a PMOS across each stage whose gate a diode pair holds about 1.4 V below the tap, pulled down
    # by a current-limited stack while the pump is held. Once the hold clears, a PMOS lifts the stack's lowest inner
    # node to VDD, and the stack, its gates at the discharged taps, lifts each gate to about a threshold under VDD;
    # run, and with it the clocks and the bypass enables, follows a second slow buffer later. Left near 0 V, the gates
    # kept the ladder on at the restart, and the lift PMOS of stage 1 saw 2.08 V as its top plate rose in a tt run of
    # the mode bench.
    add(sub("XEN", "cp_slow_buffer", "hold", "dch", "vdd", "vss"))
    add(sub("XEL", "cp_slow_buffer", "dch", "late", "vdd", "vss"))
    switch, clamp = part("discharge", "switch"), part("discharge", "clamp")
    ladder_stack, limit = part("discharge", "stack"), part("discharge", "limit")
    for k in (1, 2, 3, 4):
        tap, below = taps[k], taps[k - 1]
        add(mos(f"MQ{k}", below, f"h_{k}", tap, tap, switch))
        add(mos(f"MQ{k}A", tap, tap, f"c_{k}", f"c_{k}", clamp))
        add(mos(f"MQ{k}B", f"c_{k}", f"c_{k}", f"h_{k}", f"h_{k}", clamp))
        gates = [taps[j] for j in range(k, 0, -1)] + ["vdd", "dch"]
        items.extend(stack(f"hs{k}", f"h_{k}", gates, "vss", [ladder_stack] * (len(gates) - 1) + [limit]))
        add(mos(f"MQ{k}R", f"hs{k}_{len(gates) - 2}", "dch", "vdd", "vdd", logic_p))

    # Detector: each tap's PMOS against a replica at vdd, both with their gates at the reference
    items.extend(detector_instances(circuit, taps))
    return items


def detector_instances(circuit: CircuitSizes, taps: list[str]) -> list[Instance]:
    part = circuit.part
    sense, reference, sink = part("detector", "sense"), part("detector", "reference"), part("detector", "reference_sink")
    read, mirror, load = part("detector", "read"), part("detector", "mirror"), part("detector", "load")
    keeper = part("detector", "keeper")
    clamp, ladder_stack, limit = part("discharge", "clamp"), part("discharge", "stack"), part("discharge", "limit")
    logic_p = part("logic", "pmos")
    items: list[Instance] = [
        sub("XENB", "cp_inv", "dch", "dch_b", "vdd", "vss"),
        mos("MVD", "vref", "vref", "vdd", "vdd", reference),
        mos("MVS", "vref", "dch", "vss", "vss", sink),
        mos("MPR", "rr", "vref", "vdd", "vdd", sense),
        mos("MKR", "rr", "rr", "vdd", "vdd", keeper),
        mos("MRR0", "rr", "vdd", "rr_0", "rr_0", read),
        mos("MRR1", "rr_0", "dch", "sense_r", "sense_r", read),
        mos("MSR", "sense_r", "sense_r", "vss", "vss", mirror),
        mos("MSL", "pref", "sense_r", "vss", "vss", mirror),
        mos("MLD", "pref", "pref", "vdd", "vdd", load),
    ]
    add = items.append
    for k in (1, 2, 3, 4):
        tap = taps[k]

        # Gate of the sensing PMOS: two diodes below the tap, or the reference once the tap is low. The stack
        # ends in two devices at vdd, because the reference falls by about 0.5 V when the detector starts
        add(mos(f"MG{k}A", tap, tap, f"e_{k}", f"e_{k}", clamp))
        add(mos(f"MG{k}B", f"e_{k}", f"e_{k}", f"gd_{k}", f"gd_{k}", clamp))
        gates = [taps[j] for j in range(k, 0, -1)] + ["vdd", "vdd"]
        items.extend(stack(f"gs{k}", f"gd_{k}", gates, "vref", [ladder_stack] * (len(gates) - 1) + [limit],
                           clamp=part("detector", "clamp")))

        # Sensing PMOS, read through a stack of the taps below into its own mirror. The keeper diode lifts the
        # stack's top after a discharge, because the stack's inner nodes would otherwise stay low under gates at
        # the taps as the pump starts again
        add(mos(f"MPD{k}", f"r_{k}", f"gd_{k}", tap, tap, sense))
        add(mos(f"MKD{k}", f"r_{k}", f"r_{k}", tap, tap, keeper))
        gates = [taps[j] for j in range(k, 0, -1)] + ["vdd", "dch"]
        items.extend(stack(f"rs{k}", f"r_{k}", gates, f"sense_{k}", [read] * len(gates)))
        add(mos(f"MSD{k}", f"sense_{k}", f"sense_{k}", "vss", "vss", mirror))
        add(mos(f"MSM{k}", f"done_{k}", f"sense_{k}", "vss", "vss", mirror))
        # done_k rises once the tap's sensing current falls below load_ratio times the replica's. The sensing and
        # replica PMOS are far above the minimum size, because at ff and -40 C the minimum size's threshold mismatch
        # matched the margin between a discharged tap and the release point, and done stayed low with every tap at
        # VDD. Their length of 0.5 um keeps the replica's current up at ss_cold, where longer devices released the
        # hold microseconds late
        add(mos(f"MLM{k}", f"done_{k}", "pref", "vdd", "vdd", scaled(load, circuit.load_ratio)))
        add(mos(f"MLK{k}", f"done_{k}", "dch", "vdd", "vdd", logic_p))

    # Every tap discharged
    add(sub("XDA", "cp_nand2", "done_1", "done_2", "done_12", "vdd", "vss"))
    add(sub("XDB", "cp_nand2", "done_3", "done_4", "done_34", "vdd", "vss"))
    add(sub("XDC", "cp_nor2", "done_12", "done_34", "done_raw", "vdd", "vss"))
    return items


# Jinja2 rendering
def junctions(device: Transistor, diffusion_um: float) -> dict[str, float]:
    """Drain and source areas (um2) and perimeters (um), by the formulas of the SKY130 xschem symbols."""
    finger_um = device.width_um / device.fingers
    drains, sources = (device.fingers + 1) // 2, (device.fingers + 2) // 2
    return {"ad": drains * finger_um * diffusion_um, "as": sources * finger_um * diffusion_um,
            "pd": 2 * drains * (finger_um + diffusion_um), "ps": 2 * sources * (finger_um + diffusion_um)}


def instance_line(instance: Instance, circuit: CircuitSizes) -> str:
    kit = circuit.pump.kit
    nodes = " ".join(instance.nodes)
    if instance.cell is not None:
        return f"{instance.name} {nodes} {instance.cell}"
    device = instance.device
    unit = kit.size_suffix
    if isinstance(device, Capacitor):
        side = f"{plain_number(device.unit_um)}{unit}"
        counts = " ".join(f"{name}={device.count}" for name in MIM_COUNTS[kit.name])
        return f"X{instance.name} {nodes} {device.model} w={side} l={side} {counts}"
    assert isinstance(device, Transistor)
    line = (f"X{instance.name} {nodes} {device.model} w={plain_number(device.width_um)}{unit} "
            f"l={plain_number(device.length_um)}{unit}")
    if device.fingers > 1:
        line += f" {FINGERS[kit.name]}={device.fingers}"
    diffusion = DIFFUSION_UM.get(kit.name)
    if diffusion is not None:
        line += "".join(f" {key}={plain_number(value)}" for key, value in junctions(device, diffusion).items())
    return line


def pump_body(circuit: CircuitSizes) -> str:
    cells = [(cell.name, cell.ports, [instance_line(item, circuit) for item in cell.instances])
             for cell in pump_cells(circuit)]
    return render("charge_pump.spice.j2", cells=cells)



def pump_request(circuit: CircuitSizes) -> dict[str, Any]:
    """The cells as the Hdl21 generator takes them."""
    def instance(item: Instance) -> dict[str, Any]:
        if item.cell is not None:
            return {"name": item.name, "nodes": list(item.nodes), "cell": item.cell}
        device = item.device
        if isinstance(device, Capacitor):
            return {"name": item.name, "nodes": list(item.nodes), "mim": {
                "device": device.device, "model": device.model, "unit_um": device.unit_um, "count": device.count}}
        assert isinstance(device, Transistor)
        return {"name": item.name, "nodes": list(item.nodes), "mos": {
            "device": device.device, "model": device.model, "w_um": device.width_um, "l_um": device.length_um,
            "fingers": device.fingers}}

    return {"cells": [
        {"name": cell.name, "ports": list(cell.ports), "instances": [instance(item) for item in cell.instances]}
        for cell in pump_cells(circuit)]}
