"""Stage model tests."""

from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.pump_model import plate_capacitance, predicted_vout, spice_value, stage_capacitance
from taylift.sizes import read_sizes


def test_stage_capacitance(design: Path) -> None:
    # C = 2 plates * 4 units * 2e-15 F/um2 * (29.5 + 0.15)^2 um2 = 14.06596 pF
    assert stage_capacitance(read_sizes(design / "pump_stage.json")) == pytest.approx(14.06596e-12, rel=1e-9)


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
