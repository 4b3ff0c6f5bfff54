"""Sizes reader tests."""

from pathlib import Path

import pytest

from taylift.cli import main
from taylift.sizes import read_pump_sizes, read_sizes


def test_first_cut_sizes_read(cases: Path) -> None:
    sizes = read_sizes(cases / "stage_first_cut.json")
    assert sizes.cell == "pump_stage"
    assert sizes.kit.name == "sky130"
    assert (sizes.nmos.model, sizes.nmos.width_um, sizes.nmos.length_um) == ("sky130_fd_pr__nfet_01v8", 2.0, 0.15)
    assert (sizes.mim.model, sizes.mim.unit_um, sizes.mim.count) == ("sky130_fd_pr__cap_mim_m3_1", 29.5, 4)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_stage_sizes_are_the_pumps(design: Path, kit: str) -> None:
    # The stage file is written by the search from the pump's sizes and must hold the same devices
    folder = design.parent / kit
    stage, pump = read_sizes(folder / "pump_stage.json"), read_pump_sizes(folder / "charge_pump.json")
    print(f"{kit}: {stage.nmos}, {stage.pmos}, {stage.mim}")
    assert stage.kit == pump.kit
    assert (stage.nmos, stage.pmos, stage.mim) == (pump.nmos, pump.pmos, pump.mim)


def test_mim_unit_at_limit_passes(cases: Path) -> None:
    assert read_sizes(cases / "mim_at_limit.json").mim.unit_um == 30.0


@pytest.mark.parametrize(
    "case, words",
    [
        ("missing_key.json", ["missing key nmos.w_um"]),
        ("garbled.json", ["not JSON", "line 3"]),
        ("mim_past_limit.json", ["key mim.unit_um", "30.01 um", "limit of 30 um"]),
        ("unknown_kit.json", ["key kit", "unknown kit 'nokit'"]),
        ("zero_length.json", ["key pmos.l_um", "above 0"]),
        ("negative_count.json", ["key mim.count", "-4"]),
        ("no_such_file.json", ["cannot read"]),
    ],
)
def test_bad_sizes_fail_clearly(cases: Path, case: str, words: list[str], fails_in_one_line) -> None:
    fails_in_one_line(read_sizes, cases / case, words)


def test_cli_prints_one_line_and_exits_1(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status = main(["netlist", str(cases / "mim_past_limit.json"), "-o", str(tmp_path / "stage.spice")])
    error = capsys.readouterr().err
    assert status == 1
    assert error.count("\n") == 1 and error.startswith("taylift: ") and "mim.unit_um" in error
    assert not (tmp_path / "stage.spice").exists()
