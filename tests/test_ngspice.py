"""ngspice run tests."""

from pathlib import Path

import pytest

from taylift.chain_bench import kit_setup, run_chain, run_startup_chain
from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.netlist import render_stage
from taylift.ngspice import prepare_run, run_deck
from taylift.spec import limits_path, read_spec
from taylift.sizes import read_sizes
from taylift.stage_bench import TOLERANCE, run_bench

pytestmark = pytest.mark.ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = {"sky130": "compare_stage.json", "sg13g2": "compare_stage_sg13g2.json"}


def stage_netlist(sizes: Path, folder: Path) -> Path:
    """The stage of a sizes case, rendered as taylift netlist renders it."""
    path = folder / "pump_stage.spice"
    path.write_text(render_stage(read_sizes(sizes)))
    return path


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


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-20",
                                  "tran simulation(s) aborted"])
def test_aborted_transient_fails(tmp_path: Path, line: str) -> None:
    # The lines that ngspice prints when a transient gives up, echoed by a deck that otherwise runs
    folder = prepare_run(tmp_path, "aborted", find_kit("sky130"))
    (folder / "aborted.spice").write_text(f"aborted\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho {line}\n.endc\n.end\n")
    with pytest.raises(TayliftError, match="ngspice reported"):
        run_deck(folder, "aborted.spice")


def test_stage_bench_on_schematic(cases: Path, tmp_path: Path) -> None:
    sizes = cases / CASES["sky130"]
    lines: list[str] = []

    def report(line: str) -> None:
        print(line, flush=True)
        lines.append(line)

    comparison = run_bench(sizes, stage_netlist(sizes, tmp_path), tmp_path, "tran_pump_stage", report)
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


def test_stage_bench_stops_at_cycle_limit(cases: Path, tmp_path: Path) -> None:
    sizes = cases / CASES["sky130"]
    comparison = run_bench(sizes, stage_netlist(sizes, tmp_path), tmp_path, "tran_limit", print, limit=14,
                           drift_limit=1e-9)
    figures = comparison.figures
    print(f"stopped at {figures.cycles} cycles, drift {figures.drift_uv:+.1f} uV per cycle")
    assert figures.cycles == 14
    assert not figures.settled
    assert 2.28 < figures.vout < 2.34


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_short_chain_run(kit_name: str, cases: Path, tmp_path: Path) -> None:
    # One first-cut stage in the design's chain netlist at tt, precharged at 2.4 V less the load's
    # 1 uA / (1 MHz * 14 pF) = 0.07 V, run by the settling rule or to 80 cycles
    kit = find_kit(kit_name)
    chain = ROOT / "design" / kit.design_folder / "pump_chain.spice"
    corner = read_spec(ROOT / limits_path(kit)).corner("tt")
    setup = kit_setup(kit, corner, stage_netlist(cases / CASES[kit_name], tmp_path), chain, 1e6, 1.5e-9, 1e-9,
                      1e-6, 100e-12)
    lines: list[str] = []

    def report(line: str) -> None:
        print(line, flush=True)
        lines.append(line)

    result = run_chain(setup, 1, (2.33,), tmp_path, f"chain_{kit.design_folder}", report, limit=80)
    figures = result.figures
    print(f"{kit.name}: vout {figures.vout:.4f} V, ripple {figures.ripple_mv:.2f} mV, drift {figures.drift_uv:+.1f} uV "
          f"after {figures.cycles} cycles, efficiency {result.efficiency:.2f} %, {result.seconds:.1f} s")
    assert any(line.startswith(f"cycle {figures.cycles} ") for line in lines)
    assert 2.0 < figures.vout < 2.4
    assert 1.0 < figures.ripple_mv < 50.0

    # An ideal stage delivers vout * I from 2 * VDD * I, so the efficiency stays below vout / 2.4 V. The reverse
    # charge in the 1.5 ns gap takes more, most on SG13G2 with 2/0.13 um switches (43 % there in one run)
    assert 30.0 < result.efficiency < 100 * figures.vout / 2.4


def test_startup_never_reaching_target_fails(cases: Path, tmp_path: Path) -> None:
    kit = find_kit("sky130")
    chain = ROOT / "design" / kit.design_folder / "pump_chain.spice"
    corner = read_spec(ROOT / limits_path(kit)).corner("tt")
    setup = kit_setup(kit, corner, stage_netlist(cases / CASES["sky130"], tmp_path), chain, 1e6, 1.5e-9, 1e-9,
                      1e-6, 100e-12)
    with pytest.raises(TayliftError, match="never reaches 3.5 .* within 3 cycles"):
        run_startup_chain(setup, 1, 3.5, tmp_path, "startup_short", print, limit=3)
