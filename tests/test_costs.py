"""Sign-off run cost tests."""

import json
import os
import shutil
import subprocess
from collections.abc import Callable
from pathlib import Path

import pytest

from taylift.cli import main
from taylift.costs import Cost, cost_lines, costliest, read_costs
from taylift.errors import TayliftError
from taylift.stress import read_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
START_NS = 1_800_000_000 * 10**9
RUN = Path("build/signoff/costs_pump")

# Wall seconds of each run of the small folder in the printed order: deck runs as (run, post)
WALLS = {"idle/ss_cold_temp_27": (3.0, None), "idle/tt_temp_27": (2.0, None), "model/ss_cold": 35.5,
         "model/tt": 40.0, "phases/tt_sample_1": (9.0, None), "phases/tt_sample_2": (7.0, None),
         "pump/ss_cold": (60.0, 1.5), "pump/tt": (18.0, 0.5)}

EXPECTED = [
    "bench   point            wall s    cycles  time points  points/cycle   s/cycle  note",
    "idle    ss_cold_temp_27     3.0         0            0          none      none  no transient",
    "idle    tt_temp_27          2.0         0            0          none      none  no transient",
    "model   ss_cold            35.5  not read     not read      not read  not read  command bench, cycles and time "
    "points are not read",
    "model   tt                 40.0  not read     not read      not read  not read  command bench, cycles and time "
    "points are not read",
    "phases  tt_sample_1         9.0       3.0         4653        1551.0     3.000",
    "phases  tt_sample_2         7.0       3.0         4653        1551.0     2.333",
    "pump    ss_cold            61.5      30.5         4100         134.4     2.016",
    "pump    tt                 18.5      15.0         4653         310.2     1.233",
    "",
    "bench   runs  wall s  CPU-minutes",
    "idle       2     5.0         0.08",
    "model      2    75.5         1.26",
    "phases     2    16.0         0.27",
    "pump       2    80.0         1.33",
    "total      8   176.5         2.94",
    "",
    "costliest run: pump/ss_cold, 61.5 s",
    "costliest bench: pump, 2 runs, 80.0 s",
]


# Raw files in ngspice's ascii layout
def plot_text(times: list[float] | None) -> str:
    """One plot: a transient over the times, or an operating point where times is None."""
    rows = [[time, 1.0] for time in times] if times is not None else [[0.5]]
    variables = ["\t0\ttime\ttime", "\t1\tv(vout)\tvoltage"] if times is not None else ["\t0\tv(vout)\tvoltage"]
    name = "Transient Analysis" if times is not None else "Operating Point"
    header = ["Title: * costs test", "Date: Thu Jan  1 00:00:00  1970", f"Plotname: {name}", "Flags: real",
              f"No. Variables: {len(variables)}", f"No. Points: {len(rows)}", "Variables:", *variables, "Values:"]
    values = [f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n" for index, row in enumerate(rows)]
    return "\n".join(header) + "\n" + "\n".join(values) + "\n"


def set_time(path: Path, seconds: float) -> None:
    stamp = START_NS + round(seconds * 1e9)
    os.utime(path, ns=(stamp, stamp))


def deck_run(folder: Path, output: str, raws: dict[str, str], run_s: float, post_s: float | None,
             deck: str = "tran 10n 15u") -> None:
    """A deck bench's run folder, with its logs dated as a run of run_s and a post script of post_s seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* costs test\n.control\n{deck}\n.endc\n.end\n")
    (folder / "run.log.cmd").write_text(f"cd {folder} && ngspice -b run.sp\n")
    (folder / "run.log").write_text((CASES / output).read_text())
    for name, text in raws.items():
        (folder / name).write_text(text)
    set_time(folder / "run.log.cmd", 0)
    set_time(folder / "run.log", run_s)
    if post_s is not None:
        (folder / "post.log.cmd").write_text("taylift stress --kit sky130 --cell charge_pump\n")
        (folder / "post.log").write_text("vmax_v = 1.6\n")
        set_time(folder / "post.log.cmd", run_s)
        set_time(folder / "post.log", run_s + post_s)


def command_run(folder: Path, seconds: float) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log.cmd").write_text("python3 model.py\n")
    (folder / "command.log").write_text("miss_pct = 3\n")
    set_time(folder / "command.log.cmd", 0)
    set_time(folder / "command.log", seconds)


@pytest.fixture
def project(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> Path:
    """A project root with the configuration, a sizes file clocked at 1 MHz and a small signoff run folder."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    for name in ("costs_pump.toml", "costs_pump.limits.toml"):
        shutil.copy(CASES / name, tmp_path / "signoff" / name)
    sizes = json.loads((ROOT / "design" / "sky130" / "charge_pump.json").read_text())
    sizes["clock"]["frequency_hz"] = 1e6
    (tmp_path / "sizes.json").write_text(json.dumps(sizes))

    run = tmp_path / RUN
    run.mkdir(parents=True)
    shutil.copy(CASES / "costs_report.json", run / "report.json")
    spec = run / "spec"
    command_run(spec / "model" / "tt", WALLS["model/tt"])
    command_run(spec / "model" / "ss_cold", WALLS["model/ss_cold"])
    deck_run(spec / "pump" / "tt", "costs_tran_output.txt", {"stress.raw": plot_text([0, 5e-6, 15e-6])},
             *WALLS["pump/tt"])
    deck_run(spec / "pump" / "ss_cold", "costs_two_tran_output.txt",
             {"stress_first.raw": plot_text([0, 10e-6]), "stress_second.raw": plot_text([0, 1e-6, 20.5e-6])},
             *WALLS["pump/ss_cold"])
    for point in ("tt_temp_27", "ss_cold_temp_27"):
        deck_run(spec / "idle" / point, "costs_op_output.txt", {"stress_n4.raw": plot_text(None)},
                 *WALLS[f"idle/{point}"], deck="op")
    for point in ("tt_sample_1", "tt_sample_2"):
        deck_run(spec / "phases" / point, "costs_tran_output.txt", {"stress.raw": plot_text([0, 3e-6])},
                 *WALLS[f"phases/{point}"])
    print(f"small run folder in {run}")
    return tmp_path


def costs(project: Path) -> list[Cost]:
    return read_costs(project / RUN, project / "sizes.json", None)


def fails(project: Path, words: str) -> None:
    with pytest.raises(TayliftError, match=words) as caught:
        costs(project)
    print(f"refused: {caught.value}")
    assert "\n" not in str(caught.value)
    assert main(["costs", str(project / RUN), "--sizes", str(project / "sizes.json")]) == 1


def test_small_folder_figures(project: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["costs", str(RUN), "--sizes", "sizes.json"]) == 0
    printed = capsys.readouterr().out.splitlines()
    with capsys.disabled():
        print("\n" + "\n".join(printed))
    assert printed == EXPECTED


def test_figures_of_each_run(project: Path) -> None:
    found = {cost.name: cost for cost in costs(project)}
    assert list(found) == list(WALLS)
    assert found["pump/ss_cold"].cycles == pytest.approx(30.5)
    assert found["pump/ss_cold"].points == 1200 + 2900
    assert found["pump/ss_cold"].wall_s == pytest.approx(61.5)
    assert found["idle/tt_temp_27"].cycles == 0
    assert found["phases/tt_sample_2"].wall_s == pytest.approx(7.0)


def test_rst_tables(project: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["costs", str(RUN), "--sizes", "sizes.json", "--rst"]) == 0
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed))
    border = "======  ===============  ======  ========  ===========  ============  ========  " + "=" * 50
    assert printed[:3] == [border, EXPECTED[0], border]
    assert printed[3:11] == EXPECTED[1:9]
    assert printed[11] == border
    assert printed[13:16] == ["======  ====  ======  ===========", EXPECTED[10], "======  ====  ======  ==========="]
    assert printed[-3:] == ["The costliest run is ``pump/ss_cold`` (61.5 s).", "",
                            "The costliest bench is ``pump`` (2 runs, 80.0 s)."]


def test_command_bench_row_says_not_read(project: Path) -> None:
    lines = cost_lines(costs(project))
    row = next(line for line in lines if line.startswith("model   tt "))
    print(row)
    assert row.split()[3:7] == ["not", "read", "not", "read"]
    assert "command bench, cycles and time points are not read" in row
    assert " 0 " not in row


@pytest.mark.parametrize("walls, run, bench", [
    (((18.0, 0.5), (60.0, 1.5)), "pump/ss_cold, 61.5 s", "pump, 2 runs, 80.0 s"),
    (((60.0, 1.5), (9.5, 0.5)), "pump/tt, 61.5 s", "model, 2 runs, 75.5 s"),
])
def test_costliest_in_either_order(project: Path, walls: tuple, run: str, bench: str) -> None:
    for point, (run_s, post_s) in zip(("tt", "ss_cold"), walls):
        folder = project / RUN / "spec" / "pump" / point
        set_time(folder / "run.log", run_s)
        set_time(folder / "post.log.cmd", run_s)
        set_time(folder / "post.log", run_s + post_s)
    lines = cost_lines(costs(project))
    print("\n".join(lines[-2:]))
    assert lines[-2:] == [f"costliest run: {run}", f"costliest bench: {bench}"]


def test_costliest_tie_is_first() -> None:
    first, second = Cost("n4", "tt", 5.0, 1.0, 10), Cost("n1", "tt", 5.0, 1.0, 10)
    assert costliest([first, second]) is first
    assert costliest([second, first]) is second


@pytest.mark.parametrize("missing, words", [
    ("pump/ss_cold", "pump: 1 run folders, where row vout gave 2 values in report.json"),
    ("phases/tt_sample_2", "phases: 1 run folders, where row gap_mc gave 2 values"),
    ("model/ss_cold", "model: 1 run folders, where row model_miss gave 2 values"),
    ("idle", "idle: 0 run folders, where row leakage gave 2 values"),
    ("idle/tt_temp_27/run.log", "tt_temp_27: no run.log, so the run is unfinished"),
    ("pump/tt/post.log", "tt: no post.log, so the run is unfinished"),
    ("pump/tt/run.log.cmd", "tt: neither run.log.cmd nor command.log.cmd, so the run is missing or unfinished"),
    ("model/ss_cold/command.log", "ss_cold: no command.log, so the run is unfinished"),
])
def test_missing_run_fails(project: Path, missing: str, words: str) -> None:
    path = project / RUN / "spec" / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    fails(project, words)


def test_empty_run_folder_fails(project: Path) -> None:
    (project / RUN / "spec" / "pump" / "ff_hot").mkdir()
    fails(project, "ff_hot: neither run.log.cmd nor command.log.cmd")


def test_bench_named_in_report_is_taken(project: Path) -> None:
    limits = project / "signoff" / "costs_pump.limits.toml"
    limits.write_text(limits.read_text().replace('"phases.gap_ns"', '"nobench.gap_ns"'))
    assert len(costs(project)) == len(WALLS)
    shutil.rmtree(project / RUN / "spec" / "phases" / "tt_sample_1")
    fails(project, "phases: 1 run folders, where row gap_mc gave 2 values")


def test_row_without_bench_fails(project: Path) -> None:
    config = project / "signoff" / "costs_pump.toml"
    config.write_text(config.read_text().replace('figure = "model.miss_pct"', ""))
    fails(project, "row model_miss gave 2 values, and neither report.json nor the configuration names its bench")


def test_unreadable_configuration_fails(project: Path) -> None:
    (project / "signoff" / "costs_pump.limits.toml").unlink()
    fails(project, "costs_pump.limits.toml: cannot read the configuration")


def rewrite_items(project: Path, change: Callable[[list[dict]], list[dict]]) -> None:
    report = json.loads((project / RUN / "report.json").read_text())
    report["checks"]["spec"]["items"] = change(report["checks"]["spec"]["items"])
    (project / RUN / "report.json").write_text(json.dumps(report))


@pytest.mark.parametrize("counts", [(3, 2), (2, 3)])
def test_largest_count_of_a_row_is_taken(project: Path, counts: tuple[int, int]) -> None:
    texts = {name: f"5.6 V (at least 1.9) at ss_cold; {count} values from 5.6 to 5.63"
             for name, count in zip(("vout", "vout/schematic"), counts)}
    rewrite_items(project, lambda items: [item | {"text": texts.get(item["name"], item["text"])} for item in items])
    fails(project, "pump: 2 run folders, where row vout gave 3 values")


@pytest.mark.parametrize("text", [
    "5.6 V (at least 1.9) at ss_cold; 2 values from 5.6",
    "5.6 V (at least 1.9) at ss_cold; two values from 5.6 to 5.63",
    "5.6 V (at least 1.9) at ss_cold; 2 values from 5.6 to 5.63 V",
    "5.6 V (at least 1.9) at ss_cold; 2 values from five to 5.63",
])
def test_garbled_spread_fails(project: Path, text: str) -> None:
    rewrite_items(project, lambda items: [item | {"text": text} if item["name"] == "vout/schematic" else item
                                          for item in items])
    fails(project, "spec item vout/schematic mentions values, and its text does not end in")


def test_garbled_item_fails(project: Path) -> None:
    rewrite_items(project, lambda items: [*items, {"status": "pass", "text": "1 V"}])
    fails(project, "garbled item of the spec check")


def test_no_run_folders_fails(project: Path) -> None:
    rewrite_items(project, lambda items: [item for item in items if "values" not in item["text"]])
    shutil.rmtree(project / RUN / "spec")
    (project / RUN / "spec").mkdir()
    fails(project, "spec: no run folders")


def test_log_without_time_points_fails(project: Path) -> None:
    shutil.copy(CASES / "costs_no_points_output.txt", project / RUN / "spec" / "pump" / "tt" / "run.log")
    set_time(project / RUN / "spec" / "pump" / "tt" / "run.log", 18.0)
    fails(project, "no 'Transient timepoints = N' line, though the run ran a transient")


def test_garbled_time_points_fail(project: Path) -> None:
    shutil.copy(CASES / "costs_garbled_output.txt", project / RUN / "spec" / "pump" / "tt" / "run.log")
    fails(project, "run.log, line 8: garbled time point line")


def test_refused_raw_fails(project: Path) -> None:
    (project / RUN / "spec" / "phases" / "tt_sample_1" / "stress.raw").write_text("Title: * costs test\nnonsense\n")
    fails(project, "garbled raw file")


def test_transient_without_raw_fails(project: Path) -> None:
    (project / RUN / "spec" / "pump" / "tt" / "stress.raw").unlink()
    fails(project, "no stress\\*.raw holds a time vector")


def test_logs_older_than_start_fail(project: Path) -> None:
    set_time(project / RUN / "spec" / "idle" / "tt_temp_27" / "run.log", -0.001)
    fails(project, "the logs are older than run.log.cmd")


def test_spec_not_run_fails(project: Path) -> None:
    report = json.loads((project / RUN / "report.json").read_text())
    report["not_run"] = ["spec"]
    (project / RUN / "report.json").write_text(json.dumps(report))
    fails(project, "the spec check was not run")


@pytest.mark.parametrize("removed", ["report.json", "spec"])
def test_not_a_signoff_folder_fails(project: Path, removed: str) -> None:
    path = project / RUN / removed
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    fails(project, "not a signoff run folder")


@pytest.mark.ngspice
def test_ngspice_run_is_read(project: Path) -> None:
    folder = project / RUN / "spec" / "pump" / "tt"
    for path in folder.iterdir():
        path.unlink()
    (folder / "run.sp").write_text("* costs probe\nv1 clk 0 pulse(0 1 0 1n 1n 0.5u 1u)\nr1 clk out 1k\n"
                                   "c1 out 0 1n\n.control\ntran 10n 4u\nwrite stress.raw\n"
                                   "rusage tranpoints traniter trantime\n.endc\n.end\n")
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with (folder / "run.log").open("w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True,
                       stdin=subprocess.DEVNULL)
    (folder / "post.log.cmd").write_text("taylift stress\n")
    (folder / "post.log").write_text("vmax_v = 1\n")
    for name, seconds in (("run.log.cmd", 0), ("run.log", 1.0), ("post.log.cmd", 1.0), ("post.log", 1.25)):
        set_time(folder / name, seconds)

    found = {cost.name: cost for cost in costs(project)}["pump/tt"]
    samples = read_raw(folder / "stress.raw")[0].samples
    print(f"ngspice run: {found.points} time points, {found.cycles:.4f} cycles")
    assert found.points == samples.shape[0]
    assert found.cycles == pytest.approx(samples[-1, 0] / 1e-6)
    assert found.cycles == pytest.approx(4.0)
    assert found.wall_s == pytest.approx(1.25)
