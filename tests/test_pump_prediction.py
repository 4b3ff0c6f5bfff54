"""Whole-pump prediction tests."""

from pathlib import Path

import pytest

from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.pump_model import Operating, design_from_sizes, predict, read_rise_fit
from taylift.pump_prediction import predict_corners, predict_pump, read_built_parts
from taylift.sizes import read_pump_sizes
from taylift.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {corner.name: corner for corner in read_spec(ROOT / "signoff" / "pump_sky130.limits.toml").corners}
TT = CORNERS["tt"]


def inputs(cases: Path, sizes: str = "pump_sizes.json"):
    return (read_pump_sizes(cases / sizes), read_devices(cases / "pump_devices.json"),
            read_rise_fit(cases / "pump_rise_fit.json"))


def test_new_terms_by_hand(cases: Path) -> None:
    sizes, devices, fits = inputs(cases)
    data = devices.corner("tt")
    figures = predict_pump(sizes, read_built_parts(sizes), TT, data, fits["tt"], 1)

    # Bypass: 5000 Ohm um / (2.5 um x 2 fingers) = 1000 Ohm per switch, three in series = 3000 Ohm, 3 mV at 1 uA
    alone = predict(design_from_sizes(sizes, data), Operating(), data, fits["tt"], active=1)
    print(f"bypass {figures.bypass_ohms:.1f} Ohm, vout {figures.vout:.6f} V against {alone.vout:.6f} V unbypassed")
    assert figures.bypass_ohms == pytest.approx(3000.0, rel=1e-9)
    assert alone.vout - figures.vout == pytest.approx(3.000e-3, rel=1e-6)

    # Logic: 40 x (1.5 fF/um x 0.42 um + 2.0 fF/um x 0.84 um) = 92.4 fF; x 1.2 V x 1 MHz = 110.88 nA (133.056 nW)
    print(f"logic {figures.logic_amps * 1e9:.3f} nA, {figures.logic_amps * 1.2 * 1e9:.3f} nW")
    assert figures.logic_amps == pytest.approx(110.88e-9, rel=1e-9)

    # Logic leakage at 27 C: 40 / 2 x (0.1 x 0.42 + 0.01 x 0.42 + 0.05 x 0.84 + 0) nA = 1.764 nA, beside the drivers'
    print(f"idle {figures.idle_amps * 1e9:.4f} nA, of which logic {figures.logic_idle_amps * 1e9:.4f} nA")
    assert figures.logic_idle_amps == pytest.approx(1.764e-9, rel=1e-9)
    assert figures.idle_amps == pytest.approx(alone.idle_amps + 1.764e-9, rel=1e-9)

    # Efficiency: the model's supply current plus the logic's
    total = alone.currents.total + 110.88e-9
    print(f"efficiency {figures.efficiency:.4f} % against the model's {alone.efficiency:.4f} % without the logic")
    assert figures.efficiency == pytest.approx(100 * figures.vout * 1e-6 / (1.2 * total), rel=1e-9)
    assert figures.efficiency < alone.efficiency


@pytest.mark.parametrize("corner, stages, ohms", [("tt", 4, 0.0), ("tt", 3, 1000.0), ("tt", 2, 2000.0),
                                                  ("ss_cold", 1, 4500.0), ("ff_hot", 1, 2400.0)])
def test_bypassed_stages_in_series(cases: Path, corner: str, stages: int, ohms: float) -> None:
    sizes, devices, fits = inputs(cases)
    figures = predict_pump(sizes, read_built_parts(sizes), CORNERS[corner], devices.corner(corner), fits[corner],
                           stages)
    print(f"{corner} N={stages}: bypass {figures.bypass_ohms:.1f} Ohm")
    assert figures.bypass_ohms == pytest.approx(ohms, rel=1e-9)


def test_defaults_without_bypass_or_logic(cases: Path) -> None:
    sizes, devices, fits = inputs(cases, "pump_sizes_no_parts.json")
    parts = read_built_parts(sizes)
    print("\n".join(parts.notes))
    assert len(parts.notes) == 2
    assert (parts.bypass.width_um, parts.bypass.length_um, parts.bypass.device) == (2.0, 0.15, "pfet_01v8")
    assert parts.logic.toggling_gates == 40

    # 5000 Ohm um / 2 um x 3 = 7500 Ohm
    figures = predict_pump(sizes, parts, TT, devices.corner("tt"), fits["tt"], 1)
    assert figures.bypass_ohms == pytest.approx(7500.0, rel=1e-9)


@pytest.mark.parametrize("name, words", [
    ("pump_sizes_garbled_bypass.json", ["bypass.switch.w_um", "number"]),
    ("pump_sizes_nmos_bypass.json", ["bypass.switch.device", "nfet_01v8"]),
    ("pump_sizes_no_gate_count.json", ["logic.toggling_gates"]),
])
def test_garbled_parts_fail(cases: Path, fails_in_one_line, name: str, words: list[str]) -> None:
    fails_in_one_line(lambda path: read_built_parts(read_pump_sizes(path)), cases / name, words)


def test_bypass_beyond_device_data_fails(cases: Path) -> None:
    sizes, devices, fits = inputs(cases, "pump_sizes_long_bypass.json")
    with pytest.raises(TayliftError) as caught:
        predict_pump(sizes, read_built_parts(sizes), TT, devices.corner("tt"), fits["tt"], 1)
    print(caught.value)
    assert "bypass switch at tt" in str(caught.value) and "outside the characterised" in str(caught.value)


def test_stage_count_past_built_fails(cases: Path) -> None:
    sizes, devices, fits = inputs(cases)
    with pytest.raises(TayliftError, match="cannot pump with 5 of 4 stages"):
        predict_pump(sizes, read_built_parts(sizes), TT, devices.corner("tt"), fits["tt"], 5)


def test_corner_without_fit_fails(cases: Path) -> None:
    sizes, devices, fits = inputs(cases)
    with pytest.raises(TayliftError, match="no rise fit for corner ff_hot"):
        predict_corners(sizes, devices, {name: fit for name, fit in fits.items() if name != "ff_hot"},
                        tuple(CORNERS.values()))


def test_committed_sizes(design: Path) -> None:
    sizes = read_pump_sizes(design / "charge_pump.json")
    corners = tuple(CORNERS.values())
    figures = predict_corners(sizes, read_devices(design / "devices.json"), read_rise_fit(design / "rise_fit.json"),
                              corners)
    for (corner, stages), item in figures.items():
        print(f"{corner} N={stages}: vout {item.vout:.4f} V, efficiency {item.efficiency:.2f} %, "
              f"bypass {item.bypass_ohms:.0f} Ohm")
    for corner in corners:
        outputs = [figures[corner.name, stages].vout for stages in (1, 2, 3, 4)]
        assert outputs == sorted(outputs)
        assert figures[corner.name, 4].bypass_ohms == 0.0
        assert 0 < figures[corner.name, 4].efficiency < figures[corner.name, 4].prediction.efficiency
