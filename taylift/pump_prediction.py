"""Whole-pump prediction."""

from dataclasses import dataclass, field

from taylift.devices import CornerData, KitData, TransistorData
from taylift.errors import TayliftError
from taylift.jsonfile import read_object
from taylift.kits import SignoffCorner
from taylift.pump_model import Operating, Prediction, RiseFit, design_from_sizes, predict
from taylift.sizes import PumpSizes, Transistor, _transistor

STAGE_COUNTS = (1, 2, 3, 4)

# Sizes in um taken while the sizes file has no bypass or logic key, on the devices of the stage switches: the
# bypass PMOS, and one gate of the clock generator and clock gates with the count that toggles every cycle
DEFAULT_BYPASS = {"w_um": 2.0, "l_um": 0.15, "fingers": 1}
DEFAULT_LOGIC_NMOS = {"w_um": 0.42, "l_um": 0.15, "fingers": 1}
DEFAULT_LOGIC_PMOS = {"w_um": 0.84, "l_um": 0.25, "fingers": 1}
DEFAULT_TOGGLING_GATES = 40


@dataclass(frozen=True)
class Logic:
    """One logic gate's NMOS and PMOS, and how many such gates toggle every clock cycle."""

    nmos: Transistor
    pmos: Transistor
    toggling_gates: int


@dataclass(frozen=True)
class BuiltParts:
    """Parts of the built pump that the stage model does not hold, with a note for each default taken."""

    bypass: Transistor
    logic: Logic
    notes: tuple[str, ...] = field(default=())


@dataclass(frozen=True)
class PumpFigures:
    """The model's figures for the pump as built, at one corner with `stages` pumping."""

    corner: str
    stages: int
    prediction: Prediction
    bypass_ohms: float
    logic_amps: float
    logic_idle_amps: float
    load_amps: float

    @property
    def vout(self) -> float:
        return self.prediction.vout

    @property
    def supply_amps(self) -> float:
        return self.prediction.currents.total + self.logic_amps

    @property
    def efficiency(self) -> float:
        """Load power over everything drawn from VDD, in %."""
        return 100 * self.vout * self.load_amps / (self.prediction.supply * self.supply_amps)

    @property
    def ripple(self) -> float:
        return self.prediction.ripple

    @property
    def rise_time(self) -> float:
        return self.prediction.rise_time

    @property
    def idle_amps(self) -> float:
        return self.prediction.idle_amps + self.logic_idle_amps


def read_built_parts(sizes: PumpSizes) -> BuiltParts:
    """The bypass switch and the logic of the sizes file, or the defaults where the file has no such key."""
    path = sizes.path
    data = read_object(path)
    notes = []

    # Take the bypass PMOS
    if "bypass" in data:
        group = data["bypass"]
        if not isinstance(group, dict):
            raise TayliftError(f"{path}: key bypass must be an object")
        bypass = _transistor(path, sizes.kit, group, "switch", "bypass.")
    else:
        default = DEFAULT_BYPASS | {"device": sizes.pmos.device}
        bypass = _transistor(path, sizes.kit, {"switch": default}, "switch", "bypass.")
        notes.append(f"no key bypass in {path}: bypass switch {_size_text(bypass)} taken")

    # Take the toggling logic
    if "logic" in data:
        group = data["logic"]
        if not isinstance(group, dict):
            raise TayliftError(f"{path}: key logic must be an object")
    else:
        group = {"nmos": DEFAULT_LOGIC_NMOS | {"device": sizes.nmos.device},
                 "pmos": DEFAULT_LOGIC_PMOS | {"device": sizes.pmos.device}, "toggling_gates": DEFAULT_TOGGLING_GATES}
    gates = group.get("toggling_gates")
    if isinstance(gates, bool) or not isinstance(gates, int) or gates < 0:
        raise TayliftError(f"{path}: key logic.toggling_gates must be a whole number of 0 or more, not {gates!r}")
    logic = Logic(_transistor(path, sizes.kit, group, "nmos", "logic."),
                  _transistor(path, sizes.kit, group, "pmos", "logic."), gates)
    if "logic" not in data:
        notes.append(f"no key logic in {path}: {gates} toggling gates of NMOS {_size_text(logic.nmos)} and PMOS "
                     f"{_size_text(logic.pmos)} taken")

    # Refuse a device that the kit's device data does not describe
    for key, device, expected in (("bypass.switch", bypass, sizes.pmos), ("logic.nmos", logic.nmos, sizes.nmos),
                                  ("logic.pmos", logic.pmos, sizes.pmos)):
        if device.device != expected.device:
            raise TayliftError(f"{path}: key {key}.device: {device.device} has no device data (devices.json "
                               f"holds {sizes.nmos.device} and {sizes.pmos.device})")
    return BuiltParts(bypass, logic, tuple(notes))


def _size_text(device: Transistor) -> str:
    return f"{device.width_um * device.fingers:g}/{device.length_um:g} um"


def _figure(data: TransistorData, key: str, device: Transistor, where: str) -> float:
    try:
        return data.at(key, device.length_um)
    except TayliftError as error:
        raise TayliftError(f"{where}: {error}") from None


def bypass_ohms(switch: Transistor, corner: CornerData, bypassed: int) -> float:
    """On-resistance of the bypassed stages' PMOS in series, each at Vgs = -VDD with its body at its source."""
    per_um = _figure(corner.pmos, "ron_ohm_um", switch, f"bypass switch at {corner.name}")
    return bypassed * per_um / (switch.width_um * switch.fingers)


def logic_figures(logic: Logic, corner: CornerData, vdd: float, frequency: float) -> tuple[float, float]:
    """Supply current of the toggling logic while the clock runs, and its 27 C leakage with the clock stopped.

    Each toggling gate's input is charged from VDD once per cycle, so the current is C * VDD * f and the power
    C * VDD^2 * f. This leaves out the logic's drain junctions and wiring, its shoot-through, the long-channel
    delay-line gates beyond their share of the count, and the clock gates of bypassed stages, which stop.
    Half the gates hold their NMOS off and half their PMOS, as in the model's driver leakage.
    """
    where = f"logic at {corner.name}"
    nmos_um = logic.nmos.width_um * logic.nmos.fingers
    pmos_um = logic.pmos.width_um * logic.pmos.fingers
    gate_farads = 1e-15 * (_figure(corner.nmos, "cgate_ff_per_um", logic.nmos, where) * nmos_um
                           + _figure(corner.pmos, "cgate_ff_per_um", logic.pmos, where) * pmos_um)
    switching = logic.toggling_gates * gate_farads * vdd * frequency
    leakage_na = sum(_figure(data, key, device, where) * width
                     for data, device, width in ((corner.nmos, logic.nmos, nmos_um), (corner.pmos, logic.pmos, pmos_um))
                     for key in ("ioff_27c_na_per_um", "igate_27c_na_per_um"))
    return switching, 1e-9 * logic.toggling_gates * leakage_na / 2


def predict_pump(sizes: PumpSizes, parts: BuiltParts, corner: SignoffCorner, data: CornerData,
                 fit: RiseFit | None, stages: int) -> PumpFigures:
    """The pump as built: its drivers and gap, the bypass switches below the pumping stages, and the logic.

    The discharge legs, the detector, and the bypass replicas and stacks that load stages 1 to 3 are left out.
    """
    if stages not in STAGE_COUNTS or stages > sizes.stages:
        raise TayliftError(f"{sizes.path}: cannot pump with {stages} of {sizes.stages} stages")
    design = design_from_sizes(sizes, data)
    bypass = bypass_ohms(parts.bypass, data, sizes.stages - stages)
    operating = Operating(vdd=corner.vdd, frequency=sizes.clock.frequency_hz, bypass_ohms=bypass)
    prediction = predict(design, operating, data, fit, active=stages)
    switching, leakage = logic_figures(parts.logic, data, operating.vdd, operating.frequency)
    return PumpFigures(corner.name, stages, prediction, bypass, switching, leakage, operating.load_amps)


def predict_corners(sizes: PumpSizes, devices: KitData, fits: dict[str, RiseFit],
                    corners: tuple[SignoffCorner, ...]) -> dict[tuple[str, int], PumpFigures]:
    """Figures for every corner and stage count, keyed by corner name and N."""
    parts = read_built_parts(sizes)
    figures = {}
    for corner in corners:
        data = devices.corner(corner.name)
        if corner.name not in fits:
            raise TayliftError(f"no rise fit for corner {corner.name} (has {', '.join(fits) or 'none'})")
        for stages in STAGE_COUNTS:
            figures[corner.name, stages] = predict_pump(sizes, parts, corner, data, fits[corner.name], stages)
    return figures
