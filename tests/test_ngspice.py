"""ngspice run tests."""

from pathlib import Path

import pytest

from taylift.compare import TOLERANCE, run_bench
from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.ngspice import prepare_run, run_deck

pytestmark = pytest.mark.ngspice


def test_run_folder_has_spiceinit(tmp_path: Path) -> None:
    folder = prepare_run(tmp_path, "tran_check", find_kit("sky130"))
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set rndseed=1"]


def test_bad_run_name_fails(tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="one plain folder name"):
        prepare_run(tmp_path, "../elsewhere", find_kit("sky130"))


def test_error_in_deck_fails(tmp_path: Path) -> None:
    folder = prepare_run(tmp_path, "broken", find_kit("sky130"))
    (folder / "broken.spice").write_text("broken\nr1 a 0 1k\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(TayliftError, match="ngspice (reported|exited)"):
        run_deck(folder, "broken.spice")
    assert (folder / "ngspice.log").is_file()


@pytest.mark.parametrize("line", ["let ghost = nowhere + 1", "print v(nowhere)"])
def test_error_with_exit_code_0_fails(tmp_path: Path, line: str) -> None:
    folder = prepare_run(tmp_path, "quiet", find_kit("sky130"))
    (folder / "quiet.spice").write_text(f"quiet\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{line}\necho done\n.endc\n.end\n")
    with pytest.raises(TayliftError, match="ngspice reported"):
        run_deck(folder, "quiet.spice")


def test_stage_bench_on_schematic(design: Path, tmp_path: Path) -> None:
    lines: list[str] = []

    def report(line: str) -> None:
        print(line, flush=True)
        lines.append(line)

    comparison = run_bench(design / "pump_stage.json", design / "pump_stage.spice", tmp_path, "tran_pump_stage", report)
    figures = comparison.figures
    print(f"predicted {comparison.predicted:.5f} V, simulated {figures.vout:.5f} V, miss {comparison.miss_percent:+.2f} %")
    assert any(line.strip().startswith("cycle ") for line in lines)
    assert comparison.parasitic == 0.0
    assert comparison.predicted == pytest.approx(2.3289064, abs=1e-6)
    assert 2.28 < figures.vout < 2.34
    assert abs(comparison.miss_percent) <= 100 * TOLERANCE
    assert figures.settled and 11 <= figures.cycles < 300

    # Ripple against the droop of the load and one plate over a half period:
    # 1e-6 A * 500e-9 s / (100e-12 + 7.033e-12) F = 4.671 mV.
    # The PMOS takes tens of ns to hand the charge over, so the simulated ripple sits somewhat below it.
    droop_mv = 1e3 * 1e-6 * 500e-9 / (100e-12 + 7.03298e-12)
    print(f"ripple {figures.ripple_mv:.3f} mV, half-period droop {droop_mv:.3f} mV")
    assert 0.6 * droop_mv < figures.ripple_mv < 1.1 * droop_mv


def test_stage_bench_stops_at_cycle_limit(design: Path, tmp_path: Path) -> None:
    comparison = run_bench(design / "pump_stage.json", design / "pump_stage.spice", tmp_path, "tran_limit", print,
                           limit=14, drift_limit=1e-9)
    figures = comparison.figures
    print(f"stopped at {figures.cycles} cycles, drift {figures.drift_uv:+.1f} uV per cycle")
    assert figures.cycles == 14
    assert not figures.settled
    assert 2.28 < figures.vout < 2.34
