"""Charge pump model."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from taylift.devices import CornerData, TransistorData
from taylift.errors import TayliftError
from taylift.jsonfile import read_object
from taylift.kits import mim_unit_farads
from taylift.sizes import PumpSizes, StageSizes

LN10 = math.log(10)

# Conduction time of each reverse-biased switch per plate edge, as a share of the edge: the switch conducts while
# its gate is more than one threshold past its source, which the ramp holds for about 1 - Vth / VDD of the edge
EDGE_SHARE_BASE = 1.0

# Saturation current against gate drive, Id ~ (Vgs - Vth)^alpha, for velocity-saturated short channels
ALPHA = 1.3

# Passes over the reverse current and the loaded step that sets its gate drive, and halvings of the tap's fall
ITERATIONS = 8
BISECTIONS = 30


@dataclass(frozen=True)
class Operating:
    """Supply in V, clock in Hz, load in A and F, bypass switch in Ohm."""

    vdd: float = 1.2
    frequency: float = 1e6
    load_amps: float = 1e-6
    load_farads: float = 100e-12
    bypass_ohms: float = 0.0


@dataclass(frozen=True)
class Switches:
    """Stage switch sizes in um."""

    nmos_w_um: float
    nmos_l_um: float
    pmos_w_um: float
    pmos_l_um: float


@dataclass(frozen=True)
class DriverChain:
    """Last inverter of each plate's chain in um, taper between inverters, inverter count."""

    nmos_w_um: float
    nmos_l_um: float
    pmos_w_um: float
    pmos_l_um: float
    taper: float
    inverters: int

    def widths(self) -> list[tuple[float, float]]:
        """NMOS and PMOS width of each inverter, first to last."""
        return [(self.nmos_w_um / self.taper**step, self.pmos_w_um / self.taper**step)
                for step in range(self.inverters - 1, -1, -1)]


@dataclass(frozen=True)
class PumpDesign:
    """A pump of `stages` built stages, C over both plates of one stage in F, gap and edge at the plates in s.

    Without switches the switches are ideal, and without a driver the plate clocks are ideal sources. Without an
    edge the plate edge (10 to 90 %) is predicted from the driver.
    """

    stages: int
    capacitance: float
    switches: Switches | None = None
    driver: DriverChain | None = None
    gap_s: float = 0.0
    edge_s: float | None = None


@dataclass(frozen=True)
class RiseFit:
    """t90 = ln(10) * Cload * (scale * Rout + switch_factor * N * (Rn + Rp)), fitted per corner."""

    scale: float = 1.0
    switch_factor: float = 0.0
    fitted: bool = False


@dataclass(frozen=True)
class Currents:
    """Supply current by cause, in A."""

    input: float
    pumping: float
    reverse: float
    top_plate: float
    bottom_plate: float
    driver_switching: float
    shoot_through: float
    driver_leakage: float

    @property
    def core(self) -> float:
        """What ideal plate clocks and the input deliver."""
        return self.input + self.pumping + self.reverse + self.top_plate

    @property
    def total(self) -> float:
        return self.core + self.bottom_plate + self.driver_switching + self.shoot_through + self.driver_leakage


@dataclass(frozen=True)
class Prediction:
    active: int
    step: float
    stage_ohms: float
    output_ohms: float
    parasitic: float
    reverse_amps: float
    tap_reverse_amps: float
    edge_s: float
    taps: tuple[float, ...]
    currents: Currents
    efficiency: float
    core_efficiency: float
    ripple: float
    rise_time: float
    idle_amps: float
    supply: float
    notes: tuple[str, ...] = field(default=())

    @property
    def vout(self) -> float:
        return self.taps[-1]

    @property
    def input_power(self) -> float:
        return self.currents.total * self.supply


@dataclass(frozen=True)
class _Switch:
    ohms: float
    saturation_amps: float
    threshold: float
    capacitance: float
    junction: float
    off_amps: float


def stage_capacitance(sizes: StageSizes) -> float:
    """Both plates of the stage, in F."""
    return 2 * sizes.mim.count * mim_unit_farads(sizes.kit, sizes.mim.unit_um)


def predicted_vout(vin: float, vdd: float, capacitance: float, parasitic: float,
                   frequency: float, load: float) -> float:
    """Vout = Vin + VDD * C / (C + Cpar) - Iload / (f * C), with C and Cpar over both branches."""
    if capacitance <= 0 or frequency <= 0 or parasitic < 0:
        raise TayliftError(f"stage model needs C > 0, f > 0 and Cpar >= 0 (C {capacitance:g}, f {frequency:g}, "
                           f"Cpar {parasitic:g})")
    return vin + vdd * capacitance / (capacitance + parasitic) - load / (frequency * capacitance)


def branch_ohms(frequency: float, branch: float, window: float, charge_ohms: float, discharge_ohms: float) -> float:
    """Switched-capacitor resistance of one branch: charged through one switch and emptied through the other.

    With a = T / (Rn Cb) and b = T / (Rp Cb) for a window T, R = (1 - e^-(a+b)) / (f Cb (1 - e^-a) (1 - e^-b)),
    which falls to 1 / (f Cb) for ideal switches.
    """
    ideal = 1 / (frequency * branch)
    factor = 1.0
    for ohms in (charge_ohms, discharge_ohms):
        if ohms > 0:
            factor /= -math.expm1(-window / (ohms * branch))
    if charge_ohms > 0 and discharge_ohms > 0:
        factor *= -math.expm1(-window / (charge_ohms * branch) - window / (discharge_ohms * branch))
    return ideal * factor


def settled_ripple(load: float, total_farads: float, half_period: float, transfer_tau: float) -> float:
    """Peak-to-peak output with a charge of load * T/2 handed over exponentially at the start of each half period.

    The output rises while the transfer current exceeds the load, which it does until t = tau ln(T / 2 tau); then it
    falls for the rest of the half period. For tau = 0 this is the droop load * T/2 / C.
    """
    if transfer_tau <= 0:
        return load * half_period / total_farads
    if transfer_tau >= half_period:
        return 0.0
    return load * (half_period - transfer_tau * (1 + math.log(half_period / transfer_tau))) / total_farads


def _switch(data: TransistorData, width: float, length: float, vdd: float, temperature_key: str) -> _Switch:
    return _Switch(
        ohms=data.at("ron_ohm_um", length) / width,
        saturation_amps=1e-6 * data.at("ion_ua_per_um", length) * width,
        threshold=data.at("vth_v", length),
        capacitance=1e-15 * (data.at("cgate_ff_per_um", length) + data.at("cdrain_ff_per_um", length)) * width,
        junction=1e-15 * data.at("cdrain_ff_per_um", length) * width,
        off_amps=1e-9 * data.at(temperature_key, length) * width,
    )


def _saturation(device: _Switch, drive: float, vdd: float) -> float:
    """Saturation current at a gate drive, scaled from the one at VDD."""
    return device.saturation_amps * (max(0.0, drive - device.threshold) / (vdd - device.threshold)) ** ALPHA


def _fed_current(reverse: _Switch, backing: _Switch, step: float, vdd: float) -> float:
    """Current of a reverse switch whose source tap falls by x, fed by a backing switch driven by that x."""
    low, high = backing.threshold, step - reverse.threshold
    if high <= low:
        return 0.0
    for _ in range(BISECTIONS):
        fall = (low + high) / 2
        if _saturation(reverse, step - fall, vdd) > _saturation(backing, fall, vdd):
            low = fall
        else:
            high = fall
    return _saturation(reverse, step - (low + high) / 2, vdd)


def _driver_figures(driver: DriverChain, corner: CornerData, vdd: float, frequency: float, plate_load: float
                    ) -> tuple[float, float, float, float, float]:
    """Switching, shoot-through and leakage current of one chain at the corner, its 27 C idle current, plate edge."""
    nmos, pmos = corner.nmos, corner.pmos
    widths = driver.widths()
    gates = [1e-15 * (nmos.at("cgate_ff_per_um", driver.nmos_l_um) * wn
                      + pmos.at("cgate_ff_per_um", driver.pmos_l_um) * wp) for wn, wp in widths]
    drains = [1e-15 * (nmos.at("cdrain_ff_per_um", driver.nmos_l_um) * wn
                       + pmos.at("cdrain_ff_per_um", driver.pmos_l_um) * wp) for wn, wp in widths]
    switching = frequency * vdd * (sum(gates) + sum(drains))

    # Edge of each inverter's output, from its weaker side
    edges = []
    for index, (wn, wp) in enumerate(widths):
        ohms = max(nmos.at("ron_ohm_um", driver.nmos_l_um) / wn, pmos.at("ron_ohm_um", driver.pmos_l_um) / wp)
        load = drains[index] + (gates[index + 1] if index + 1 < len(widths) else plate_load)
        edges.append(2.2 * ohms * load)

    # Shoot-through after Veendrick: E = beta / 12 * (VDD - 2 Vth)^3 * input ramp, per period
    threshold = (nmos.at("vth_v", driver.nmos_l_um) + pmos.at("vth_v", driver.pmos_l_um)) / 2
    shoot = 0.0
    if vdd > 2 * threshold:
        for index, (wn, wp) in enumerate(widths):
            on = 1e-6 * min(nmos.at("ion_ua_per_um", driver.nmos_l_um) * wn,
                            pmos.at("ion_ua_per_um", driver.pmos_l_um) * wp)
            beta = 2 * on / (vdd - threshold) ** 2
            ramp = (edges[index - 1] if index else edges[0]) / 0.8
            shoot += frequency * beta / 12 * (vdd - 2 * threshold) ** 3 * ramp / vdd

    # Leakage with the clock running averages both states, and the idle pair of chains holds one of each
    def leakage(off_key: str, gate_key: str) -> float:
        return 1e-9 * sum(nmos.at(off_key, driver.nmos_l_um) * wn + pmos.at(off_key, driver.pmos_l_um) * wp
                          + nmos.at(gate_key, driver.nmos_l_um) * wn + pmos.at(gate_key, driver.pmos_l_um) * wp
                          for wn, wp in widths) / 2

    running = leakage("ioff_na_per_um", "igate_na_per_um")
    idle = leakage("ioff_27c_na_per_um", "igate_27c_na_per_um")
    return switching, shoot, running, idle, edges[-1]


def predict(design: PumpDesign, operating: Operating, corner: CornerData | None = None,
            fit: RiseFit | None = None, active: int | None = None) -> Prediction:
    """Settled figures of the pump with `active` of its stages pumping (all by default).

    Without corner data the switches are ideal, there is no parasitic, leakage or driver, and the result is the
    ideal-switch limit of the pump.
    """
    active = design.stages if active is None else active
    vdd, frequency, load = operating.vdd, operating.frequency, operating.load_amps
    if not 1 <= active <= design.stages:
        raise TayliftError(f"active stages {active} must be 1 to {design.stages}")
    if load < 0:
        raise TayliftError(f"load current {load:g} A is negative; give 0 for an open load or a positive current")
    if design.capacitance <= 0 or frequency <= 0 or vdd <= 0 or operating.load_farads <= 0:
        raise TayliftError(f"the model needs C > 0, f > 0, VDD > 0 and Cload > 0 (C {design.capacitance:g},"
                           f" f {frequency:g}, VDD {vdd:g}, Cload {operating.load_farads:g})")
    fit = fit or RiseFit()
    notes: list[str] = []
    capacitance, branch, half = design.capacitance, design.capacitance / 2, 1 / (2 * frequency)

    # Switches and their parasitic on the top plates
    if corner is not None and design.switches is not None:
        sizes = design.switches
        nmos = _switch(corner.nmos, sizes.nmos_w_um, sizes.nmos_l_um, vdd, "ioff_na_per_um")
        pmos = _switch(corner.pmos, sizes.pmos_w_um, sizes.pmos_l_um, vdd, "ioff_na_per_um")
        parasitic = 2 * (nmos.capacitance + pmos.capacitance)
    else:
        nmos = pmos = _Switch(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)
        parasitic = 0.0
        notes.append("ideal switches: no on-resistance, parasitic, reverse charge or leakage")

    # Plate edge and the drivers
    bottom_ratio = corner.mim.bottom_plate_ratio if corner is not None else 0.0
    plate_load = bottom_ratio * branch + parasitic / 2
    switching = shoot = running = idle = 0.0
    predicted_edge = 0.0
    if corner is not None and design.driver is not None:
        switching, shoot, running, idle, predicted_edge = _driver_figures(design.driver, corner, vdd, frequency,
                                                                          plate_load)
    else:
        notes.append("ideal plate clocks: no driver switching, shoot-through or leakage")
    edge = design.edge_s if design.edge_s is not None else predicted_edge

    # Transfer window of each half period
    window = half - abs(design.gap_s) - edge / 0.8
    if window <= 0:
        raise TayliftError(f"gap {design.gap_s * 1e9:g} ns and edge {edge * 1e9:g} ns leave no transfer window in "
                           f"a half period of {half * 1e9:g} ns")
    stage_ohms = branch_ohms(frequency, branch, window, nmos.ohms, pmos.ohms) / 2
    step = vdd * capacitance / (capacitance + parasitic)

    # Reverse charge: both PMOS conduct back from the stage output while both plates are low, both NMOS while both
    # are high. In the top stage each conducts in saturation with the loaded step as its gate drive, less half the
    # rise that the charge itself gives the nodes it enters, so iterate on both. Half of it enters the node whose
    # plate rises next and is pumped back out, so the step carries half.
    # A tap below the top stage holds only its junctions, so it falls within the gap until the switch turns off.
    device = pmos if design.gap_s >= 0 else nmos
    share = max(0.0, EDGE_SHARE_BASE - device.threshold / vdd)
    conduction = abs(design.gap_s) + share * edge / 0.8
    off_amps = nmos.off_amps + pmos.off_amps
    reverse_charge, reverse_amps, drop = 0.0, off_amps, 0.0
    for _ in range(ITERATIONS):
        drop = (load + reverse_amps / 2) * stage_ohms
        if nmos.ohms > 0:
            rise = reverse_charge / 4 / branch
            reverse_charge = 4 * min(_saturation(device, step - drop - rise / 2, vdd) * conduction, branch * step / 2)
        reverse_amps = frequency * reverse_charge + off_amps

    # A tap below the top stage holds only junctions, so it falls within the gap until the next stage's switches
    # of the other type turn on and feed it from that stage's low plate nodes. The reverse current then settles
    # where both pairs carry the same current, which a bisection on the tap's fall finds.
    backing = nmos if device is pmos else pmos
    tap_charge, tap_amps = 0.0, off_amps
    for _ in range(ITERATIONS if nmos.ohms > 0 else 0):
        tap_step = step - (load + tap_amps / 2) * stage_ohms
        held = 4 * min(max(0.0, tap_step - device.threshold), backing.threshold) * (nmos.junction + pmos.junction)
        tap_charge = min(held + 4 * _fed_current(device, backing, tap_step, vdd) * conduction, reverse_charge)
        tap_amps = frequency * tap_charge + off_amps

    # Settled taps, each stage carrying the load and half its own reverse current
    top_drop = (load + reverse_amps / 2) * stage_ohms
    tap_drop = (load + tap_amps / 2) * stage_ohms
    taps = [vdd + k * (step - tap_drop) for k in range(1, active)]
    taps.append((taps[-1] if taps else vdd) + step - top_drop)
    if active < design.stages:
        taps = [tap - load * operating.bypass_ohms for tap in taps]
    output_ohms = active * stage_ohms + (operating.bypass_ohms if active < design.stages else 0.0)

    # Supply current by cause
    chains = 2 * active
    currents = Currents(
        input=load,
        pumping=active * load,
        reverse=reverse_amps + (active - 1) * tap_amps,
        top_plate=active * frequency * vdd * capacitance * parasitic / (capacitance + parasitic),
        bottom_plate=active * bottom_ratio * capacitance * vdd * frequency,
        driver_switching=chains * switching,
        shoot_through=chains * shoot,
        driver_leakage=2 * design.stages * running,
    )
    # Nothing is delivered to an open load, and without switch losses nothing is drawn either
    delivered = taps[-1] * load
    efficiency = 100 * delivered / (vdd * currents.total) if load > 0 else 0.0
    core_efficiency = 100 * delivered / (vdd * currents.core) if load > 0 else 0.0

    # Ripple on the load and the flying capacitor that the top stage connects to it
    total_farads = operating.load_farads + branch
    tau = pmos.ohms * branch * operating.load_farads / total_farads
    ripple = settled_ripple(load, total_farads, half, tau) + reverse_charge / 2 / total_farads

    # Rise time from the output resistance, with the start-up term of the corner's fit
    if not fit.fitted:
        notes.append("rise time without a fitted start-up term")
    rise_time = LN10 * operating.load_farads * (fit.scale * output_ohms
                                                + fit.switch_factor * active * (nmos.ohms + pmos.ohms))

    return Prediction(
        active=active,
        step=step,
        stage_ohms=stage_ohms,
        output_ohms=output_ohms,
        parasitic=parasitic,
        reverse_amps=reverse_amps,
        tap_reverse_amps=tap_amps,
        edge_s=edge,
        taps=tuple(taps),
        currents=currents,
        efficiency=efficiency,
        core_efficiency=core_efficiency,
        ripple=ripple,
        rise_time=rise_time,
        idle_amps=2 * design.stages * idle,
        supply=vdd,
        notes=tuple(notes),
    )


def design_from_sizes(sizes: PumpSizes, corner: CornerData | None, ideal_clocks: bool = False) -> PumpDesign:
    """The pump of a sizes file, its capacitance from the corner's MIM terms where given.

    With ideal clocks the plates are driven by sources with the file's gap and edge, as in the comparison benches.
    """
    if corner is not None:
        unit = corner.mim.unit_farads(sizes.mim.unit_um)
    else:
        unit = mim_unit_farads(sizes.kit, sizes.mim.unit_um)
    driver = sizes.driver
    return PumpDesign(
        stages=sizes.stages,
        capacitance=2 * sizes.mim.count * unit,
        switches=Switches(sizes.nmos.width_um * sizes.nmos.fingers, sizes.nmos.length_um,
                          sizes.pmos.width_um * sizes.pmos.fingers, sizes.pmos.length_um),
        driver=None if ideal_clocks else DriverChain(driver.nmos.width_um * driver.nmos.fingers, driver.nmos.length_um,
                                                     driver.pmos.width_um * driver.pmos.fingers, driver.pmos.length_um,
                                                     driver.taper, driver.inverters),
        gap_s=sizes.clock.gap_ns * 1e-9,
        edge_s=sizes.clock.edge_ns * 1e-9 if ideal_clocks else None,
    )


def read_rise_fit(path: Path) -> dict[str, RiseFit]:
    """The start-up term of each corner, as `taylift fit-rise` writes it."""
    path = Path(path)
    corners = read_object(path).get("corners")
    if not isinstance(corners, dict) or not corners:
        raise TayliftError(f"{path}: missing key corners")
    fits = {}
    for name, group in corners.items():
        values = []
        for key in ("scale", "switch_factor"):
            value = group.get(key) if isinstance(group, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise TayliftError(f"{path}: key corners.{name}.{key} must be a number of 0 or more")
            values.append(float(value))
        fits[name] = RiseFit(values[0], values[1], fitted=True)
    return fits
