"""Stage model tests."""

import json
import re
import tempfile
from pathlib import Path

import pytest

from taylift.cli import main
from taylift.devices import KitData, read_devices
from taylift.errors import TayliftError
from taylift.extracted import plate_capacitance, spice_value
from taylift.pump_model import (DriverChain, Operating, Prediction, PumpDesign, RiseFit, Switches, predict,
                                predicted_vout, read_rise_fit, stage_capacitance)
from taylift.sizes import read_sizes

ROOT = Path(__file__).resolve().parent.parent


def test_stage_capacitance(cases: Path) -> None:
    # C = 2 plates * 4 units * 2e-15 F/um2 * (29.5 + 0.15)^2 um2 = 14.06596 pF
    assert stage_capacitance(read_sizes(cases / "stage_first_cut.json")) == pytest.approx(14.06596e-12, rel=1e-9)


def test_predicted_vout_at_one_point() -> None:
    capacitance = 2 * 4 * 2e-15 * 29.65**2
    parasitic = 0.365e-12

    # Iload / (f * C)      = 1e-6 / (1e6 * 14.06596e-12)  = 0.0710936 V
    # VDD * C / (C + Cpar) = 1.2 * 14.06596 / 14.43096     = 1.1696486 V
    # Vout                 = 1.2 + 1.1696486 - 0.0710936   = 2.2985550 V
    vout = predicted_vout(1.2, 1.2, capacitance, parasitic, 1e6, 1e-6)
    print(f"predicted vout {vout:.7f} V")
    assert vout == pytest.approx(2.2985550, abs=1e-6)


def test_predicted_vout_without_parasitic() -> None:
    # 1.2 + 1.2 - 0.0710936 = 2.3289064 V
    assert predicted_vout(1.2, 1.2, 2 * 4 * 2e-15 * 29.65**2, 0.0, 1e6, 1e-6) == pytest.approx(2.3289064, abs=1e-6)


def test_predicted_vout_refuses_zero_capacitance() -> None:
    with pytest.raises(TayliftError, match="C > 0"):
        predicted_vout(1.2, 1.2, 0.0, 0.0, 1e6, 1e-6)


@pytest.mark.parametrize("text, value", [("100f", 100e-15), ("2.5e-13", 2.5e-13), ("1.5fF", 1.5e-15),
                                         ("3p", 3e-12), ("2meg", 2e6), ("7", 7.0), ("10q!", None), ("", None)])
def test_spice_value(text: str, value: float | None) -> None:
    assert spice_value(text) == (pytest.approx(value) if value is not None else None)


def test_parasitic_sum_on_top_plates(cases: Path) -> None:
    # a-vss 100f, b__n2-vss 250f, a-b 10f once, in-a 5f (continued line), b-phi1 3f;
    # not out, phi1-vss, ab or the other cell
    farads = plate_capacitance(cases / "extracted_stage.spice").parasitic
    print(f"Cpar {farads * 1e15:.3f} fF")
    assert farads == pytest.approx(368e-15, rel=1e-9)


def test_own_clock_adds_to_pumping_capacitance(cases: Path) -> None:
    # a-phi1 300f and phi2-b__n2 20f, written in both orders; b-phi1 is the other clock and loads b
    farads = plate_capacitance(cases / "extracted_stage.spice").clock
    print(f"plate to own clock {farads * 1e15:.3f} fF")
    assert farads == pytest.approx(320e-15, rel=1e-9)


def test_schematic_has_no_parasitic(design: Path) -> None:
    extracted = plate_capacitance(design / "pump_stage.spice")
    assert extracted.clock == 0.0
    assert extracted.parasitic == 0.0


def test_garbled_capacitor_fails(cases: Path) -> None:
    with pytest.raises(TayliftError, match=r"garbled_extracted.spice:\d+: cannot read the capacitor value"):
        plate_capacitance(cases / "garbled_extracted.spice")


def test_missing_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="cannot read the netlist"):
        plate_capacitance(tmp_path / "pump_stage.spice")


def test_netlist_without_cell_fails(cases: Path) -> None:
    with pytest.raises(TayliftError, match="no .subckt pump_array"):
        plate_capacitance(cases / "extracted_stage.spice", "pump_array")


def test_netlist_without_plate_fails(tmp_path: Path) -> None:
    path = tmp_path / "pump_stage.spice"
    path.write_text(".subckt pump_stage in out phi1 phi2 vss\nCw0 a vss 1f\n.ends\n")
    with pytest.raises(TayliftError, match="has no net b"):
        plate_capacitance(path)


def test_junk_line_fails(tmp_path: Path) -> None:
    path = tmp_path / "pump_stage.spice"
    path.write_text(".subckt pump_stage in out phi1 phi2 vss\n#!% a b\nCw0 a b 1f\n.ends\n")
    with pytest.raises(TayliftError, match=r":2: cannot read"):
        plate_capacitance(path)


# Pump model against hand calculations, on the round figures of tests/cases/model_devices.json (tt):
# switches 0.5/0.5 um, so Rn = 6000 / 0.5 = 12 kOhm and Rp = 15000 / 0.5 = 30 kOhm; C = 14 pF, Cb = 7 pF;
# gap 2 ns and edge 1 ns (10 to 90 %, a 1.25 ns ramp); 1 MHz, 1.2 V, 1 uA, 100 pF.
def pump(cases: Path, driver: DriverChain | None = None, edge: float | None = 1e-9) -> Prediction:
    corner = read_devices(cases / "model_devices.json").corner("tt")
    design = PumpDesign(stages=4, capacitance=14e-12, switches=Switches(0.5, 0.5, 0.5, 0.5), driver=driver,
                        gap_s=2e-9, edge_s=edge)
    return predict(design, Operating(), corner, RiseFit(1.3, 0.5, fitted=True))


def test_stage_resistance_by_hand(cases: Path) -> None:
    # window = 500 - 2 - 1.25 = 496.75 ns; a = 496.75n / (12k * 7p) = 5.9137, b = 496.75n / (30k * 7p) = 2.3655
    # (1 - e^-8.2792) / ((1 - e^-5.9137) (1 - e^-2.3655)) = 0.999746 / (0.997301 * 0.906101) = 1.10634
    # R = 1.10634 / (1e6 * 14p) = 79.024 kOhm
    prediction = pump(cases)
    print(f"stage resistance {prediction.stage_ohms:.1f} Ohm")
    assert prediction.stage_ohms == pytest.approx(79024, rel=1e-4)


def test_output_by_hand(cases: Path) -> None:
    # Cpar = 2 * ((4.0 + 1.0) * 0.5 + (4.0 + 1.0) * 0.5) fF = 10 fF; step = 1.2 * 14 / 14.01 = 1.199143 V
    # Top stage reverse: PMOS Isat = 50 uA/um * 0.5 um = 25 uA at a drive of VDD - Vth = 0.5 V, conduction
    # 2 ns + (1 - 0.7 / 1.2) * 1.25 ns = 2.52083 ns, off current (0.01 + 0.02) * 0.5 nA = 0.015 nA, and the drive
    # loses the step's drop and half the rise r = q / 7 pF that each device's charge q = (R - 0.015 nA) / 4 / 1 MHz
    # gives the node it enters, so R solves
    #   R = 4 * 25 uA * ((1.199143 - (1 uA + R / 2) * 79.0247 kOhm - r / 2 - 0.7) / 0.5)^1.3 * 2.52083 ns * 1 MHz
    #       + 0.015 nA
    def excess(amps: float) -> float:
        rise = (amps - 0.015e-9) / 4 / 1e6 / 7e-12
        drive = (1.199143 - (1e-6 + amps / 2) * 79024.7 - rise / 2 - 0.7) / 0.5
        return 4 * 25e-6 * drive**1.3 * 2.52083e-9 * 1e6 + 0.015e-9 - amps

    low, high = 0.0, 1e-6
    for _ in range(60):
        low, high = ((low + high) / 2, high) if excess((low + high) / 2) > 0 else (low, (low + high) / 2)
    assert low == pytest.approx(194.147e-9, rel=1e-5)

    # Taps below: the tap falls by 1.199143 - 0.079092 - 0.7 = 0.4201 V, under the NMOS threshold of 0.6 V, so it
    # is never fed and loses 4 * 0.4201 V * (1.0 + 1.0) fF/um * 0.5 um = 1.680 fC a period: 1.680 + 0.015 = 1.695 nA
    # top drop (1 + 0.097074) uA * 79.0247 kOhm = 0.086696 V, tap drop (1 + 0.000848) uA * 79.0247 kOhm = 0.079092 V
    # vout = 1.2 + 3 * (1.199143 - 0.079092) + 1.199143 - 0.086696 = 5.672600 V
    prediction = pump(cases)
    print(f"Cpar {prediction.parasitic * 1e15:.3f} fF, reverse {prediction.reverse_amps * 1e9:.3f} nA, "
          f"tap reverse {prediction.tap_reverse_amps * 1e9:.4f} nA, taps {prediction.taps}")
    assert prediction.parasitic == pytest.approx(10e-15, rel=1e-9)
    assert prediction.reverse_amps == pytest.approx(low, rel=1e-4)
    assert prediction.tap_reverse_amps == pytest.approx(1.695e-9, rel=1e-3)
    assert prediction.taps[0] == pytest.approx(1.2 + 1.199143 - 0.079092, abs=1e-5)
    assert prediction.vout == pytest.approx(5.672600, abs=2e-5)


def test_fed_tap_by_hand(cases: Path) -> None:
    # With NMOS thresholds at 0.2 V the tap is fed: it falls by x where both pairs carry the same current,
    # 25 uA * ((s - x - 0.7) / 0.5)^1.3 = 75 uA * ((x - 0.2) / 1.0)^1.3 (NMOS Isat 150 uA/um * 0.5 um), with the
    # tap's step s = 1.199143 - (1 uA + T / 2) * 79.0247 kOhm and T its own reverse current. Both sides share the
    # power 1.3, so (s - x - 0.7) / 0.5 = 3^(1 / 1.3) (x - 0.2) = 2.32817 (x - 0.2), x = (s - 0.467183) / 2.164085.
    # The tap also loses its junction charge down to the NMOS threshold, 4 * 0.2 V * 1 fF = 0.8 fC a period.
    # Two passes from T = 39.2 nA: s = 1.118569 V, x = 0.300998 V, 75 uA * 0.100998^1.3 = 3.80833 uA,
    # 4 * 3.80833 uA * 2.52083 ns = 38.401 fC, T = (38.401 + 0.8) nA + 0.015 nA = 39.216 nA
    data = json.loads((cases / "model_devices.json").read_text())
    data["corners"]["tt"]["nmos"]["vth_v"] = [0.2, 0.2]
    corner = read_devices_from(data).corner("tt")
    design = PumpDesign(4, 14e-12, Switches(0.5, 0.5, 0.5, 0.5), None, 2e-9, 1e-9)
    prediction = predict(design, Operating(), corner)
    print(f"tap reverse {prediction.tap_reverse_amps * 1e9:.3f} nA")
    assert prediction.tap_reverse_amps == pytest.approx(39.216e-9, rel=1e-3)


def test_output_falls_with_gap(cases: Path) -> None:
    corner = read_devices(cases / "model_devices.json").corner("tt")
    figures = []
    for gap in (1e-9, 3e-9):
        design = PumpDesign(4, 14e-12, Switches(0.5, 0.5, 0.5, 0.5), None, gap, 1e-9)
        figures.append(predict(design, Operating(), corner))
    assert figures[1].vout < figures[0].vout
    assert figures[1].core_efficiency < figures[0].core_efficiency


def test_core_efficiency_by_hand(cases: Path) -> None:
    # supply = 1 (input) + 4 * 1 (pumping) + 0.194147 + 3 * 0.001695 (reverse, top stage and taps)
    #          + 4 * 1.2 * 1 MHz * 14p * 10f / 14.01p (top plate) = 5.0 + 0.199232 + 0.047966 = 5.247198 uA
    # efficiency = 5.672600 * 1 uA / (1.2 V * 5.247198 uA) = 90.089 %
    prediction = pump(cases)
    print(f"core efficiency {prediction.core_efficiency:.3f} %")
    assert prediction.currents.core == pytest.approx(5.247198e-6, rel=1e-5)
    assert prediction.core_efficiency == pytest.approx(90.089, abs=0.01)

    # The bottom plate adds 0.01 * 14p * 1.2 * 1 MHz = 0.168 uA per stage to the total only
    assert prediction.currents.bottom_plate == pytest.approx(4 * 0.168e-6, rel=1e-9)
    assert prediction.efficiency < prediction.core_efficiency


def test_ripple_by_hand(cases: Path) -> None:
    # tau = 30k * 7p * 100 / 107 = 196.26 ns; 500 - 196.26 * (1 + ln(500 / 196.26)) = 120.20 ns
    # 1 uA * 120.20 ns / 107 pF = 1.1234 mV, and one gap's reverse charge (194.147 - 0.015) fC / 2 / 107 pF = 0.9072 mV
    prediction = pump(cases)
    print(f"ripple {prediction.ripple * 1e3:.4f} mV")
    assert prediction.ripple == pytest.approx(2.0306e-3, rel=1e-3)


def test_ripple_without_switch_resistance_is_the_droop() -> None:
    # 1 uA * 500 ns / (100 pF + 7 pF) = 4.6729 mV
    prediction = predict(PumpDesign(1, 14e-12), Operating())
    assert prediction.ripple == pytest.approx(4.6729e-3, rel=1e-4)


def test_rise_time_by_hand(cases: Path) -> None:
    # ln(10) * 100 pF * (1.3 * 4 * 79.024 kOhm + 0.5 * 4 * (12 + 30) kOhm) = 2.302585 * 100p * 494925 = 113.96 us
    prediction = pump(cases)
    print(f"rise time {prediction.rise_time * 1e6:.3f} us")
    assert prediction.rise_time == pytest.approx(113.96e-6, rel=1e-4)


def test_ideal_limit_by_hand() -> None:
    # (N + 1) VDD - N Iload / (f C) = 6.0 - 4 * 1 uA / (1 MHz * 14 pF) = 5.714286 V; efficiency 5.714286 / 6 = 95.238 %
    # t90 = ln(10) * 4 / (1 MHz * 14 pF) * 100 pF = 65.79 us
    prediction = predict(PumpDesign(4, 14e-12), Operating())
    assert prediction.vout == pytest.approx(5.714286, abs=1e-6)
    assert prediction.efficiency == pytest.approx(95.238, abs=1e-3)
    assert prediction.rise_time == pytest.approx(65.79e-6, rel=1e-3)
    assert prediction.idle_amps == 0.0


def test_driver_and_idle_by_hand(cases: Path) -> None:
    # Chain of 3 at taper 2 ending in 2/0.15 NMOS and 6/0.5 PMOS: widths 0.5/1.5, 1/3, 2/6 um (3.5 and 10.5 um in all)
    # switching: gates 1.5 * 3.5 + 4.0 * 10.5 = 47.25 fF, drains 1.0 * 14 = 14 fF; 1.2 V * 1 MHz * 61.25 fF = 73.5 nA
    # a chain, 8 chains = 588 nA
    # plate edge: max(2000 / 2, 15000 / 6) = 2.5 kOhm into 8 fF + 0.01 * 7 pF + 10 fF / 2 = 83 fF: 2.2 * 2.5k * 83f
    # idle at 27 C per stage: (0.1 + 0.01) * 3.5 + 0.005 * 10.5 = 0.4375 nA, 4 stages = 1.75 nA
    prediction = pump(cases, DriverChain(2.0, 0.15, 6.0, 0.5, 2.0, 3), edge=None)
    print(f"edge {prediction.edge_s * 1e9:.4f} ns, driver {prediction.currents.driver_switching * 1e9:.2f} nA, "
          f"idle {prediction.idle_amps * 1e9:.4f} nA")
    assert prediction.currents.driver_switching == pytest.approx(588e-9, rel=1e-9)
    assert prediction.edge_s == pytest.approx(0.4565e-9, rel=1e-9)
    assert prediction.idle_amps == pytest.approx(1.75e-9, rel=1e-9)

    # Running leakage at the corner: (1.0 * 3.5 + 0.02 * 10.5) nA / 2 a chain, 8 chains = 14.84 nA
    assert prediction.currents.driver_leakage == pytest.approx(14.84e-9, rel=1e-9)


def test_shoot_through_by_hand(cases: Path) -> None:
    # Driver PMOS at 0.15 um: Vth (0.5 + 0.6) / 2 = 0.55 V, so VDD - 2 Vth = 0.1 V. Widths 0.5/1.5, 1/3, 2/6 um.
    # Weaker side: NMOS 400 uA/um * Wn against PMOS 150 uA/um * 3 Wn, so Ion = 400 uA/um * Wn and
    # beta = 2 * Ion / 0.65^2 = 1.8935e-3 A/V2 per um of Wn.
    # Edges: 2.2 * max(2000 / Wn, 5000 / Wp) * (own drains + next gates)
    #   first:  2.2 * 4 kOhm * (2 fF + 6 fF) = 70.4 ps,  second: 2.2 * 2 kOhm * (4 fF + 12 fF) = 70.4 ps
    # Ramps are the previous inverter's edge over 0.8 (the first inverter takes its own): 88 ps each
    # E = beta / 12 * 0.1^3 * 88 ps = 1.3886e-17 J per um of Wn, times 3.5 um = 4.860e-17 J a chain and period
    # current = 1 MHz * 4.860e-17 / 1.2 = 4.050e-11 A a chain, 8 chains = 3.240e-10 A
    corner = read_devices(cases / "model_devices.json").corner("tt")
    design = PumpDesign(4, 14e-12, Switches(0.5, 0.5, 0.5, 0.5), DriverChain(2.0, 0.15, 6.0, 0.15, 2.0, 3), 2e-9)
    prediction = predict(design, Operating(), corner)
    print(f"shoot-through {prediction.currents.shoot_through:.4e} A")
    assert prediction.currents.shoot_through == pytest.approx(3.240e-10, rel=1e-3)


def test_corner_moves_leakage(cases: Path) -> None:
    devices = read_devices(cases / "model_devices.json")
    design = PumpDesign(4, 14e-12, Switches(0.5, 0.5, 0.5, 0.5), DriverChain(2.0, 0.15, 6.0, 0.5, 2.0, 3), 2e-9)
    typical = predict(design, Operating(), devices.corner("tt"))
    hot = predict(design, Operating(), devices.corner("ff_hot"))
    assert hot.currents.driver_leakage > 10 * typical.currents.driver_leakage
    assert hot.idle_amps > typical.idle_amps


def test_no_window_fails() -> None:
    with pytest.raises(TayliftError, match="no transfer window"):
        predict(PumpDesign(4, 14e-12, gap_s=300e-9, edge_s=300e-9), Operating())


def test_active_past_built_fails() -> None:
    with pytest.raises(TayliftError, match="active stages 5 must be 1 to 4"):
        predict(PumpDesign(4, 14e-12), Operating(), active=5)


def test_length_outside_table_fails(cases: Path) -> None:
    corner = read_devices(cases / "model_devices.json").corner("tt")
    with pytest.raises(TayliftError, match="outside the characterised 0.15 to 0.5 um"):
        predict(PumpDesign(4, 14e-12, Switches(1.0, 0.13, 1.0, 0.15)), Operating(), corner)


def test_off_current_interpolates_on_a_log_scale(cases: Path) -> None:
    # Halfway in length between 1.0 and 0.01 nA/um is their geometric mean, 0.1 nA/um
    nmos = read_devices(cases / "model_devices.json").corner("tt").nmos
    assert nmos.at("ioff_na_per_um", 0.325) == pytest.approx(0.1, rel=1e-9)
    assert nmos.at("ron_ohm_um", 0.325) == pytest.approx(4000.0, rel=1e-9)


@pytest.mark.parametrize("edit, words", [
    (lambda data: data.pop("corners"), "missing key corners"),
    (lambda data: data["corners"]["tt"]["nmos"]["ron_ohm_um"].pop(), "has 1 entries, not one per length (2)"),
    (lambda data: data["corners"]["tt"]["pmos"].update(vth_v=["x", 0.7]), "not a finite number"),
    (lambda data: data["corners"]["tt"]["mim"].update(area_ff_per_um2=0), "must be above 0"),
])
def test_bad_device_data_fails(cases: Path, tmp_path: Path, edit, words: str) -> None:
    data = json.loads((cases / "model_devices.json").read_text())
    edit(data)
    path = tmp_path / "devices.json"
    path.write_text(json.dumps(data))
    with pytest.raises(TayliftError, match=re.escape(words)):
        read_devices(path)


def read_devices_from(data: dict) -> KitData:
    folder = Path(tempfile.mkdtemp())
    (folder / "devices.json").write_text(json.dumps(data))
    return read_devices(folder / "devices.json")


def test_garbled_and_missing_device_data_fail(cases: Path, tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="cannot read"):
        read_devices(tmp_path / "devices.json")
    with pytest.raises(TayliftError, match="not JSON"):
        read_devices(cases / "garbled.json")


def test_rise_fit_read_and_refused(tmp_path: Path) -> None:
    path = tmp_path / "rise_fit.json"
    path.write_text('{"corners": {"tt": {"scale": 1.2, "switch_factor": 0.4}}}')
    assert read_rise_fit(path)["tt"] == RiseFit(1.2, 0.4, fitted=True)
    path.write_text('{"corners": {"tt": {"scale": -1, "switch_factor": 0.4}}}')
    with pytest.raises(TayliftError, match="corners.tt.scale"):
        read_rise_fit(path)
    with pytest.raises(TayliftError, match="cannot read"):
        read_rise_fit(tmp_path / "none.json")


def test_model_command_prints_the_ideal_limit(capsys: pytest.CaptureFixture[str]) -> None:
    # 9 VDD - 8 * 1 uA / (50 MHz * 2 pF) = 10.8 - 0.08 = 10.72 V
    status = main(["model", "--stages", "8", "--vdd", "1.2", "--freq", "50e6", "--cap", "2e-12", "--load", "1e-6"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert re.search(r"^vout\s+10\.7200 V$", output, re.MULTILINE)
    assert "ideal switches" in output


def test_model_command_with_a_kit(cases: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status = main(["model", "--kit", "sky130", "--devices", str(cases / "model_devices.json"),
                   "--sizes", str(ROOT / "design" / "sky130" / "charge_pump.json"), "--corner", "tt"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert "sky130 tt" in output and re.search(r"^efficiency\s+\d+\.\d\d %$", output, re.MULTILINE)


def test_model_command_kit_nokit_fails(capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["model", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


# Open and negative load
def test_open_load_ideal_limit() -> None:
    # (N + 1) VDD = 6.0 V with no supply current, so the efficiency is 0 rather than 0 / 0
    prediction = predict(PumpDesign(4, 14e-12), Operating(load_amps=0.0))
    print(f"open load: vout {prediction.vout:.4f} V, efficiency {prediction.efficiency:.2f} %")
    assert prediction.vout == pytest.approx(6.0, abs=1e-9)
    assert prediction.currents.total == 0.0
    assert prediction.efficiency == 0.0
    assert prediction.core_efficiency == 0.0


def test_load_just_past_open_has_an_efficiency() -> None:
    # vout = 6.0 - 4 * 1 pA / (1 MHz * 14 pF) = 6.0 V less 0.286 uV; efficiency vout * I / (1.2 V * 5 I) = 99.999995 %
    prediction = predict(PumpDesign(4, 14e-12), Operating(load_amps=1e-12))
    print(f"1 pA load: efficiency {prediction.efficiency:.6f} %")
    assert prediction.efficiency == pytest.approx(100 * (6.0 - 4e-12 / 14e-6) / 6.0, rel=1e-9)


def test_open_load_with_switches(cases: Path) -> None:
    # Reverse and plate currents still flow, so the supply current is above 0 and the efficiency is 0
    corner = read_devices(cases / "model_devices.json").corner("tt")
    design = PumpDesign(4, 14e-12, Switches(0.5, 0.5, 0.5, 0.5), None, 2e-9, 1e-9)
    loaded = predict(design, Operating(), corner)
    prediction = predict(design, Operating(load_amps=0.0), corner)
    print(f"open load: vout {prediction.vout:.4f} V, supply {prediction.currents.total * 1e6:.4f} uA")
    assert prediction.currents.total > 0
    assert prediction.efficiency == 0.0 and prediction.core_efficiency == 0.0
    assert prediction.vout > loaded.vout


@pytest.mark.parametrize("load", [-1e-6, -1e-15])
def test_negative_load_fails(load: float) -> None:
    with pytest.raises(TayliftError, match=f"load current {load:g} A is negative"):
        predict(PumpDesign(4, 14e-12), Operating(load_amps=load))


def test_model_command_open_load(capsys: pytest.CaptureFixture[str]) -> None:
    status = main(["model", "--stages", "4", "--cap", "14e-12", "--load", "0"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert re.search(r"^vout\s+6\.0000 V$", output, re.MULTILINE)
    assert re.search(r"^efficiency\s+0\.00 %$", output, re.MULTILINE)
    assert re.search(r"^core_efficiency\s+0\.00 %", output, re.MULTILINE)


def test_model_command_open_load_with_a_kit(cases: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status = main(["model", "--kit", "sky130", "--devices", str(cases / "model_devices.json"),
                   "--sizes", str(ROOT / "design" / "sky130" / "charge_pump.json"), "--corner", "tt",
                   "--stages", "4", "--cap", "14e-12", "--load", "0"])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert re.search(r"^efficiency\s+0\.00 %$", output, re.MULTILINE)
    assert not re.search(r"^supply_current\s+0\.0000 uA$", output, re.MULTILINE)


@pytest.mark.parametrize("kit", [[], ["--kit", "sky130", "--corner", "tt"]])
def test_model_command_negative_load_fails(kit: list[str], capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["model", *kit, "--stages", "4", "--cap", "14e-12", "--load=-1e-6"]) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert "--load -1e-06 A is negative" in captured.err
    assert captured.out == ""
