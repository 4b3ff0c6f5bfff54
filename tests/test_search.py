"""Size search tests."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from taylift.cli import main, parser
from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.search import (RANGES, Candidate, Margin, check_bound, inverter_count, mim_area, pump_sizes, read_margins,
                            worst_corner)
from taylift.sizes import read_pump_sizes, read_sizes
from taylift.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pump_sky130.limits.toml"
NO_MARGIN = Margin(0.0, False, "none")

# A short search keeps each command test near a second
TRIALS = "30"


def size(cases: Path, design: Path, *extra: str, kit: str = "sky130") -> int:
    folder = "sky130" if kit == "sky130" else "sg13g2"
    return main(["size", kit, "--devices", str(cases / f"search_devices_{folder}.json"), "--design-dir", str(design),
                 "--trials", TRIALS, "--no-startup", *extra])


@pytest.mark.parametrize("side, values, corner", [
    ("min", {"tt": 4.1, "ss_cold": 3.9, "ff_hot": 4.0}, "ss_cold"),
    ("min", {"tt": 3.9, "ss_cold": 4.1, "ff_hot": 4.0}, "tt"),
    ("max", {"tt": 120.0, "ss_cold": 180.0, "ff_hot": 90.0}, "ss_cold"),
    ("max", {"tt": 180.0, "ss_cold": 120.0, "ff_hot": 90.0}, "tt"),
])
def test_worst_corner_both_orders(side: str, values: dict[str, float], corner: str) -> None:
    picked = worst_corner(values, side)
    print(f"{side}: {values} -> {picked}")
    assert picked == (corner, values[corner])


@pytest.mark.parametrize("row, side, worst, holds", [
    ("vout_n4", "min", 3.799, False),
    ("vout_n4", "min", 3.8, True),
    ("rise_time", "max", 200.01, False),
    ("rise_time", "max", 200.0, True),
])
def test_row_just_past_limit(row: str, side: str, worst: float, holds: bool) -> None:
    spec_row = read_spec(LIMITS).row(row)
    limit = dict(spec_row.bounds())[side]
    check = check_bound(spec_row, side, limit, {"tt": worst}, NO_MARGIN)
    print(f"{row} {side} {limit:g}: worst {worst:g}, slack {check.slack:+.4g}, holds {check.holds}")
    assert check.holds is holds


def test_margin_taken_off_slack() -> None:
    # 10 % of the least output 5.0 V is 0.5 V, so the slack is 5.0 - 3.8 - 0.5 = 0.7 V, 0.7 / 3.8 relative
    row = read_spec(LIMITS).row("vout_n4")
    check = check_bound(row, "min", 3.8, {"tt": 5.2, "ss_cold": 5.0, "ff_hot": 5.1}, Margin(10.0, True, "case"))
    print(check)
    assert (check.corner, check.worst) == ("ss_cold", 5.0)
    assert check.margin == pytest.approx(0.5)
    assert check.slack == pytest.approx(0.7)
    assert check.relative == pytest.approx(0.7 / 3.8)

    # 180 us at the worst corner with 25 % is 45 us of margin: 200 - 180 - 45 = -25 us, a miss
    row = read_spec(LIMITS).row("rise_time")
    check = check_bound(row, "max", 200.0, {"tt": 120.0, "ss_cold": 180.0}, Margin(25.0, True, "case"))
    assert check.slack == pytest.approx(-25.0) and not check.holds


def test_inverter_count_from_taper() -> None:
    # 2 um at taper 2 from 0.42 um: 0.5, 1, 2 um; 2 um at taper 6 from 0.15 um: 0.33, 2 um
    assert inverter_count(2.0, 2.0, 0.42) == 3
    assert inverter_count(2.0, 6.0, 0.15) == 2
    assert inverter_count(0.5, 8.0, 0.42) == 1


def test_margins_from_measured_misses(cases: Path) -> None:
    spec = read_spec(LIMITS)
    margins, measured = read_margins(cases / "search_model_miss.json", spec)
    for name, margin in margins.items():
        print(f"{name}: {margin}")
    assert measured
    assert (margins["vout_n1"].value, margins["efficiency_n4"].value) == (4.0, 12.5)
    assert (margins["ripple_n4"].value, margins["rise_time"].value) == (30.0, 20.0)
    assert margins["leakage_n4"] == Margin(5.0, False, "idle budget")
    assert not margins["nonoverlap_mc"].percent and "area" not in margins


@pytest.mark.parametrize("miss, margin", [(6.9, 7.5), (7.5, 7.5), (7.6, 7.6)])
def test_measured_rise_miss_against_its_floor(cases: Path, tmp_path: Path, miss: float, margin: float) -> None:
    # The larger of the measured miss and the 7.5 % floor, on either side of it
    data = json.loads((cases / "search_model_miss.json").read_text())
    data["figures"]["rise_time"]["largest_miss_pct"] = miss
    path = tmp_path / "model_miss.json"
    path.write_text(json.dumps(data))
    margins, _ = read_margins(path, read_spec(LIMITS))
    print(f"miss {miss} %: margin {margins['rise_time']}")
    assert margins["rise_time"].value == margin
    assert ("floor" in margins["rise_time"].source) == (miss < 7.5)


def test_margins_without_misses_use_floors(tmp_path: Path) -> None:
    margins, measured = read_margins(tmp_path / "model_miss.json", read_spec(LIMITS))
    assert not measured
    assert margins["vout_n4"] == Margin(10.0, True, "floor, not measured")


def test_garbled_misses_fail(cases: Path) -> None:
    with pytest.raises(TayliftError, match="figures.vout.largest_miss_pct must be a number"):
        read_margins(cases / "search_garbled_miss.json", read_spec(LIMITS))


def test_search_writes_both_files(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert size(cases, tmp_path / "sky130") == 0
    output = capsys.readouterr().out
    print(output)
    assert "rise term is unfitted" in output and "margins are not measured yet" in output
    assert "binding row" in output

    # Read both back with the project's readers
    sizes = read_pump_sizes(tmp_path / "sky130" / "charge_pump.json")
    stage = read_sizes(tmp_path / "sky130" / "pump_stage.json")
    assert (stage.nmos, stage.pmos, stage.mim) == (sizes.nmos, sizes.pmos, sizes.mim)
    assert sizes.stages == 4 and sizes.mim.unit_um <= 30.0
    assert sizes.driver.pmos.length_um == 0.25
    assert sizes.driver.pmos.width_um == pytest.approx(3 * sizes.driver.nmos.width_um)
    assert "seed 1, 30 trials" in sizes.source

    # Check the search record against the sizes
    search = json.loads(sizes.path.read_text())["search"]
    assert search["area_um2"] == pytest.approx(mim_area(sizes), rel=1e-5)
    assert search["startup"] == "not run (--no-startup)"
    rows = {(row["row"], row["bound"]): row for row in search["rows"]}
    assert set(rows) >= {("vout_n4", "min"), ("rise_time", "max"), ("leakage_n1", "max"), ("area", "max")}
    binding = min((row for row in search["rows"] if not row["stretch"] and row["row"] != "nonoverlap_mc"),
                  key=lambda row: row["relative_slack"])
    assert search["binding"] == f"{binding['row']} {binding['bound']}"
    assert all(row["slack"] >= 0 for row in search["rows"])


def test_area_estimate_by_hand() -> None:
    # The first cut: 4 stages x 2 plates x 4 units x 29.5^2 um2 = 27848 um2
    candidate = Candidate(29.5, 4, 2.0, 0.15, 2.0, 0.15, 2.0, 2.0, 1.5)
    sizes = pump_sizes(candidate, find_kit("sky130"), RANGES["sky130"], Path("first_cut.json"), "case")
    print(f"area {candidate.area_um2:.1f} um2, driver of {sizes.driver.inverters} inverters")
    assert candidate.area_um2 == pytest.approx(27848.0)
    assert mim_area(sizes) == pytest.approx(27848.0)
    assert sizes.driver.inverters == 3 and sizes.driver.pmos.width_um == 6.0


def test_search_repeats(cases: Path, tmp_path: Path) -> None:
    design = tmp_path / "sg13g2"
    assert size(cases, design, kit="sg13g2") == 0
    first = (design / "charge_pump.json").read_bytes(), (design / "pump_stage.json").read_bytes()
    (design / "charge_pump.json").unlink()
    assert size(cases, design, kit="sg13g2") == 0
    second = (design / "charge_pump.json").read_bytes(), (design / "pump_stage.json").read_bytes()
    print(first[0].decode()[:600])
    assert first == second


def test_if_changed_skips_search(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    design = tmp_path / "sky130"
    assert size(cases, design) == 0
    written = (design / "charge_pump.json").stat().st_mtime_ns
    capsys.readouterr()

    # Nothing changed: no search, no write
    assert size(cases, design, "--if-changed") == 0
    output = capsys.readouterr().out
    print(output)
    assert "up to date" in output and "TPE search" not in output
    assert (design / "charge_pump.json").stat().st_mtime_ns == written

    # A changed input file searches again
    limits = tmp_path / "pump_sky130.limits.toml"
    limits.write_text(LIMITS.read_text().replace("0.04 mm2", "0.04 mm2 at most"))
    assert size(cases, design, "--if-changed", "--limits", str(limits)) == 0
    output = capsys.readouterr().out
    assert "made from other inputs" in output and "TPE search" in output

    # So does another seed
    assert size(cases, design, "--if-changed", "--limits", str(limits), "--seed", "2") == 0
    assert "TPE search, seed 2" in capsys.readouterr().out


def test_infeasible_spec_prints_misses(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    status = size(cases, tmp_path / "sky130", "--limits", str(cases / "search_infeasible.limits.toml"))
    captured = capsys.readouterr()
    print(captured.out)
    print(captured.err)
    assert status == 1
    assert captured.err.count("\n") == 1
    assert "no trial of 30 meets every row" in captured.err and "vout_n4 min 30 V" in captured.err
    assert "MISS" in captured.out
    assert not (tmp_path / "sky130" / "charge_pump.json").exists()


@pytest.mark.parametrize("arguments, words", [
    (["size", "nokit"], ["unknown kit 'nokit'"]),
    (["size", "sky130", "--limits", "tests/cases/spec_garbled.limits.toml"], ["not TOML"]),
    (["size", "sky130", "--limits", "tests/cases/no_such.limits.toml"], ["cannot read"]),
    (["size", "sg13g2", "--limits", "signoff/pump_sky130.limits.toml"], ["is for kit sky130, not ihp-sg13g2"]),
    (["size", "sky130", "--devices", "tests/cases/search_devices_sg13g2.json"], ["is for kit ihp-sg13g2"]),
    (["size", "sky130", "--devices", "tests/cases/garbled.json"], ["not JSON"]),
    (["size", "sky130", "--model-miss", "tests/cases/search_garbled_miss.json"], ["largest_miss_pct"]),
])
def test_bad_inputs_fail_in_one_line(arguments: list[str], words: list[str], tmp_path: Path,
                                     monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]) -> None:
    monkeypatch.chdir(ROOT)
    extra = ["--design-dir", str(tmp_path / "sky130"), "--trials", TRIALS, "--no-startup"]
    if "--devices" not in arguments and arguments[1] != "nokit":
        extra += ["--devices", f"tests/cases/search_devices_{arguments[1]}.json"]
    status = main(arguments + extra)
    error = capsys.readouterr().err
    print(error)
    assert status == 1
    assert error.count("\n") == 1 and error.startswith("taylift: ")
    for word in words:
        assert word in error


@pytest.mark.parametrize("change, words", [
    (("figure = \"n4.efficiency\"", "figure = \"n4.power_uw\""), ["cannot predict row efficiency_n4"]),
    (("unit = \"mV\"", "unit = \"V\""), ["row ripple_n4 is in V", "in mV"]),
    (("at = {temp = [27]}", "at = {temp = [125]}"), ["row leakage_n4 asks for at"]),
    (("samples = 40", "samples = 40\nstretch = false"), []),
    (("stretch = true", "stretch = false"), ["cannot predict row area"]),
])
def test_rows_the_model_cannot_give(cases: Path, tmp_path: Path, change: tuple[str, str], words: list[str],
                                    capsys: pytest.CaptureFixture[str]) -> None:
    old, new = change
    limits = tmp_path / "pump_sky130.limits.toml"
    limits.write_text(LIMITS.read_text().replace(old, new, 1))
    status = size(cases, tmp_path / "sky130", "--limits", str(limits))
    error = capsys.readouterr().err
    print(error)
    assert status == (1 if words else 0)
    for word in words:
        assert word in error


def test_unknown_stretch_row_is_printed(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    limits = tmp_path / "pump_sky130.limits.toml"
    limits.write_text(LIMITS.read_text() + "\n[[spec]]\nname = \"noise\"\nfigure = \"n4.noise_uv\"\nmax = 10\n"
                      "unit = \"uV\"\nstretch = true\n")
    assert size(cases, tmp_path / "sky130", "--limits", str(limits)) == 0
    assert "stretch row noise (n4.noise_uv) is not predicted" in capsys.readouterr().out


def test_startup_bench_is_never_skipped_silently(cases: Path, tmp_path: Path,
                                                  capsys: pytest.CaptureFixture[str]) -> None:
    # The inputs lie outside design/, so the start-up bench cannot run and the sizes must not be written
    design = tmp_path / "elsewhere"
    status = main(["size", "sky130", "--devices", str(cases / "search_devices_sky130.json"), "--design-dir",
                   str(design), "--trials", TRIALS, "--run-dir", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    print(error)
    assert status == 1 and "start-up bench" in error
    assert not (design / "charge_pump.json").exists()


@pytest.mark.parametrize("simulated_us, status", [(200.01, 1), (200.0, 0)])
def test_startup_bench_over_limit_is_a_miss(cases: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                            capsys: pytest.CaptureFixture[str], simulated_us: float,
                                            status: int) -> None:
    calls = []

    def bench(sizes_path: Path, corner: str, run_root: Path, report: object, design_root: Path) -> float:
        calls.append((read_pump_sizes(sizes_path).mim.count, corner, design_root))
        return simulated_us * 1e-6

    monkeypatch.setattr("taylift.search.startup_runner", lambda: bench)
    design = tmp_path / "sky130"
    result = main(["size", "sky130", "--devices", str(cases / "search_devices_sky130.json"), "--design-dir",
                   str(design), "--trials", TRIALS, "--run-dir", str(tmp_path / "runs")])
    captured = capsys.readouterr()
    print(captured.out[-400:])
    print(captured.err)
    assert result == status
    assert len(calls) == 1 and calls[0][1:] == ("ss_cold", tmp_path)
    assert f"simulated {simulated_us:.2f} us" in captured.out
    if status:
        assert "over the 200 us limit" in captured.err
        assert not (design / "charge_pump.json").exists()
    else:
        startup = json.loads((design / "charge_pump.json").read_text())["search"]["startup"]
        assert startup["simulated_us"] == 200.0 and startup["corner"] == "ss_cold"


def test_benchmark_is_a_subcommand_of_its_own() -> None:
    # The command line registers the benchmark, so the search never imports the module that imports it
    commands = parser()._subparsers._group_actions[0].choices
    names = list(commands)
    print(names)
    assert names.index("benchmark") == names.index("size") + 1
    assert commands["benchmark"].get_default("handler").__module__ == "taylift.benchmark"
    assert "--trials" in commands["benchmark"].format_help()
    probe = "import sys, taylift.search; print('taylift.benchmark' in sys.modules)"
    found = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True, cwd=ROOT)
    assert found.stdout.strip() == "False"
