"""Pump model as a calculator."""

import argparse
from dataclasses import replace
from pathlib import Path

from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.pump_model import Operating, Prediction, PumpDesign, RiseFit, design_from_sizes, predict, read_rise_fit
from taylift.report import report
from taylift.sizes import read_pump_sizes


def prediction_lines(prediction: Prediction) -> list[str]:
    currents = prediction.currents
    rows = [
        ("vout", f"{prediction.vout:.4f}", "V"),
        ("taps", " ".join(f"{tap:.4f}" for tap in prediction.taps), "V"),
        ("step", f"{prediction.step:.4f}", "V per stage, open load"),
        ("stage_resistance", f"{prediction.stage_ohms / 1e3:.2f}", "kOhm"),
        ("output_resistance", f"{prediction.output_ohms / 1e3:.2f}", "kOhm"),
        ("top_parasitic", f"{prediction.parasitic * 1e15:.2f}", "fF per stage"),
        ("reverse", f"{prediction.reverse_amps * 1e9:.2f}", "nA in the top stage"),
        ("tap_reverse", f"{prediction.tap_reverse_amps * 1e9:.3f}", "nA in each stage below it"),
        ("plate_edge", f"{prediction.edge_s * 1e9:.3f}", "ns, 10 to 90 %"),
        ("supply_current", f"{currents.total * 1e6:.4f}", "uA"),
        ("  input", f"{currents.input * 1e6:.4f}", "uA"),
        ("  pumping", f"{currents.pumping * 1e6:.4f}", "uA"),
        ("  reverse", f"{currents.reverse * 1e6:.4f}", "uA"),
        ("  top_plate", f"{currents.top_plate * 1e6:.4f}", "uA"),
        ("  bottom_plate", f"{currents.bottom_plate * 1e6:.4f}", "uA"),
        ("  driver_switching", f"{currents.driver_switching * 1e6:.4f}", "uA"),
        ("  shoot_through", f"{currents.shoot_through * 1e6:.4f}", "uA"),
        ("  driver_leakage", f"{currents.driver_leakage * 1e6:.4f}", "uA"),
        ("input_power", f"{prediction.input_power * 1e6:.4f}", "uW"),
        ("efficiency", f"{prediction.efficiency:.2f}", "%"),
        ("core_efficiency", f"{prediction.core_efficiency:.2f}", "%, input and plate clocks only"),
        ("ripple", f"{prediction.ripple * 1e3:.3f}", "mV peak to peak"),
        ("rise_time", f"{prediction.rise_time * 1e6:.2f}", "us to 90 %"),
        ("idle_current", f"{prediction.idle_amps * 1e9:.3f}", "nA, clock stopped, 27 C"),
    ]
    lines = [f"{name:<18} {value:>12} {unit}" for name, value, unit in rows]
    return lines + [f"note: {note}" for note in prediction.notes]


def model_command(arguments: argparse.Namespace) -> int:
    if arguments.load < 0:
        raise TayliftError(f"--load {arguments.load:g} A is negative; give 0 for an open load or a positive current")
    operating = Operating(vdd=arguments.vdd, frequency=arguments.freq, load_amps=arguments.load,
                          load_farads=arguments.cload, bypass_ohms=arguments.bypass)
    overrides = {key: value for key, value in (("stages", arguments.stages), ("capacitance", arguments.cap),
                                                ("gap_s", arguments.gap), ("edge_s", arguments.edge))
                 if value is not None}

    # Ideal-switch limit without a kit
    if arguments.kit is None:
        if arguments.stages is None or arguments.cap is None:
            raise TayliftError("without --kit the model needs --stages and --cap")
        design = PumpDesign(**overrides)
        report(f"model: {design.stages} stages, C {design.capacitance * 1e12:g} pF per stage, ideal switches and "
               f"plate clocks, VDD {operating.vdd:g} V, f {operating.frequency:g} Hz, Iload {operating.load_amps:g} A, "
               f"Cload {operating.load_farads:g} F")
        for line in prediction_lines(predict(design, operating, None, None, arguments.active)):
            report(line)
        return 0

    # Kit data: sizes, devices and the start-up fit of each corner
    kit = find_kit(arguments.kit)
    folder = Path("design") / kit.design_folder
    sizes = read_pump_sizes(arguments.sizes or folder / "charge_pump.json")
    if sizes.kit != kit:
        raise TayliftError(f"{sizes.path} is for kit {sizes.kit.name}, not {kit.name}")
    devices = read_devices(arguments.devices or folder / "devices.json")
    fit_path = arguments.fit or folder / "rise_fit.json"
    fits = read_rise_fit(fit_path) if Path(fit_path).is_file() else {}
    if not fits:
        report(f"model: no start-up fit at {fit_path}; rise time is the output resistance alone")
    corners = arguments.corner or list(devices.corners)
    for name in corners:
        corner = devices.corner(name)
        design = replace(design_from_sizes(sizes, corner, ideal_clocks=arguments.ideal_clocks), **overrides)
        report(f"model: {kit.name} {name} ({corner.process}, {corner.temp_c:g} C), {design.stages} stages, "
               f"C {design.capacitance * 1e12:.4g} pF per stage, sizes {sizes.path}, VDD {operating.vdd:g} V, "
               f"f {operating.frequency:g} Hz, Iload {operating.load_amps:g} A, Cload {operating.load_farads:g} F")
        prediction = predict(design, operating, corner, fits.get(name, RiseFit()), arguments.active)
        for line in prediction_lines(prediction):
            report(line)
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    model = commands.add_parser("model", help="print every figure the pump model predicts")
    model.add_argument("--stages", type=int, help="built stages (default: the sizes file's)")
    model.add_argument("--active", type=int, help="pumping stages, the rest bypassed (default: all)")
    model.add_argument("--vdd", type=float, default=1.2, help="supply in V (default 1.2)")
    model.add_argument("--freq", type=float, default=1e6, help="clock in Hz (default 1e6)")
    model.add_argument("--cap", type=float, help="pumping capacitance of one stage, both plates, in F")
    model.add_argument("--load", type=float, default=1e-6, help="load current in A (default 1e-6)")
    model.add_argument("--cload", type=float, default=100e-12, help="load capacitance in F (default 100e-12)")
    model.add_argument("--bypass", type=float, default=0.0, help="bypass switch resistance in Ohm (default 0)")
    model.add_argument("--gap", type=float, help="gap between the plate phases in s (default: the sizes file's)")
    model.add_argument("--edge", type=float, help="plate edge, 10 to 90 %%, in s (default: predicted from the driver)")
    model.add_argument("--kit", help="kit (sky130 or sg13g2); without it, the ideal-switch limit")
    model.add_argument("--corner", action="append", help="sign-off corner, may repeat (default: every corner)")
    model.add_argument("--sizes", type=Path, help="sizes JSON (default design/KIT/charge_pump.json)")
    model.add_argument("--devices", type=Path, help="device data (default design/KIT/devices.json)")
    model.add_argument("--fit", type=Path, help="start-up fit (default design/KIT/rise_fit.json)")
    model.add_argument("--ideal-clocks", action="store_true", help="ideal plate sources with the sizes' gap and edge")
    model.set_defaults(handler=model_command)
