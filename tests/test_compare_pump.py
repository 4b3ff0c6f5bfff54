"""Whole-pump comparison tests."""

import argparse
import re
import shutil
from pathlib import Path

import pytest

from taylift import compare_pump
from taylift.compare_pump import Comparison, Settling, largest_misses, largest_vmax, read_log, read_values
from taylift.errors import TayliftError

ROW_COUNT = 41
CORNER_LINES = ("tt ", "ss_cold ", "ff_hot ")

# Marked rows of both cases; the run logs add vout at N=3 and N=2, where ff_hot N=2 misses
VALUES_MARKED = {"tt 4 idle", "tt 1 idle", "ss_cold 4 idle", "ss_cold 1 idle", "ff_hot 4 efficiency",
                 "ff_hot 4 ripple", "ff_hot 4 idle", "ff_hot 1 idle"}
RUNS_MARKED = VALUES_MARKED | {"ff_hot 2 vout"}


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="taylift")
    compare_pump.register(top.add_subparsers(dest="command", required=True))
    return top


def run(cases: Path, values: Path | None = None, command: str = "compare-pump", runs: list[Path] | None = None,
        stages: str | None = None) -> int:
    words = [command, str(cases / "pump_sizes.json"), "--devices", str(cases / "pump_devices.json"),
             "--fit", str(cases / "pump_rise_fit.json")]
    if stages is not None:
        words += ["--stages", stages]
    if values is not None:
        words += ["--values", str(values)]
    if runs is not None:
        words += ["--runs", *(str(folder) for folder in runs)]
    arguments = parser().parse_args(words)
    return arguments.handler(arguments)


def table_rows(output: str) -> list[str]:
    return [line for line in output.splitlines() if line.startswith(CORNER_LINES) and len(line.split()) > 6]


def marked(rows: list[str]) -> set[str]:
    return {" ".join(line.split()[:3]) for line in rows if line.endswith("MISS")}


def edited(cases: Path, tmp_path: Path, edit) -> Path:
    """The case table with its lines changed by edit, written under tmp_path."""
    lines = (cases / "pump_values.csv").read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_values_table_is_read(cases: Path) -> None:
    values = read_values(cases / "pump_values.csv")
    print(f"{len(values)} values, first {values[0]}")
    assert len(values) == ROW_COUNT
    leakage = next(value for value in values if value.row == "leakage_n4" and value.corner == "ff_hot")
    assert leakage.conditions == (("temp", "27"),) and not leakage.sample
    assert leakage.value == pytest.approx(2.4528) and leakage.unit == "nA"
    assert all(value.sample for value in values if value.row == "nonoverlap_mc")


def test_table_and_misses(cases: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert run(cases, cases / "pump_values.csv") == 0
    output = capsys.readouterr().out
    print(output)

    # The specification's rows alone: vout at N=3 and N=2 stays out, and the first lines say so
    rows = table_rows(output)
    assert len(rows) == 24
    assert marked(rows) == VALUES_MARKED
    assert not [line for line in rows if line.split()[1:3] in (["3", "vout"], ["2", "vout"])]
    assert "has no row for vout at N=3 and N=2 (--runs compares them)" in output
    assert "misses over 10 %: 8" in output
    assert "largest vout miss: -3.00 % at ff_hot N=1" in output
    assert "largest rise_time miss: +7.00 % at ss_cold N=4" in output
    assert "settled benches" not in output


def test_prediction_table(cases: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert run(cases, command="predict-pump") == 0
    output = capsys.readouterr().out
    print(output)
    line = next(line for line in output.splitlines() if line.startswith("tt          1"))
    assert line.split() == ["tt", "1", "2.2627", "55.95", "8.511", "6.1320", "3000", "0.1109"]


def test_prediction_of_committed_sizes(design: Path, capsys: pytest.CaptureFixture[str]) -> None:
    arguments = parser().parse_args(["predict-pump", str(design / "charge_pump.json")])
    assert arguments.handler(arguments) == 0
    output = capsys.readouterr().out
    print(output)

    # The sizes file holds the bypass and logic keys, so no default is taken
    assert "note:" not in output
    rows = [line.split() for line in output.splitlines() if line.startswith(CORNER_LINES)]
    assert len(rows) == 12
    assert all(float(row[-2]) == 0 for row in rows if row[1] == "4")


@pytest.mark.parametrize("model, ngspice, over", [
    (2.0, 2.2001, True),     # +10.005 %
    (2.0, 2.2, False),       # +10 %, computed as 10.000000000000009
    (2.0, 1.7999, True),     # -10.005 %
    (2.0, 1.8, False),       # -10 %
    (6.0, 9.0, True),        # +50 %
])
def test_miss_limit(model: float, ngspice: float, over: bool) -> None:
    item = Comparison("tt", 4, "vout", "V", model, ngspice, "schematic")
    print(f"{model} against {ngspice}: {item.miss:+.6f} %, over {item.over}")
    assert item.over == over


def test_zero_prediction_fails() -> None:
    with pytest.raises(TayliftError, match="predicts 0 nA for idle at tt N=4"):
        Comparison("tt", 4, "idle", "nA", 0.0, 1.0, "schematic")


@pytest.mark.parametrize("order", [0, 1])
def test_largest_miss_in_both_orders(order: int) -> None:
    small = [Comparison("tt", 4, "vout", "V", 5.0, 4.9, "schematic"),            # -2 %
             Comparison("tt", 4, "ripple", "mV", 5.0, 7.0, "schematic")]         # +40 %
    large = [Comparison("ff_hot", 2, "vout", "V", 3.0, 3.3, "schematic"),        # +10 %
             Comparison("ff_hot", 4, "ripple", "mV", 5.0, 4.5, "schematic")]     # -10 %
    picked = largest_misses(small + large if order == 0 else large + small)
    print({name: item.name for name, item in picked.items()})
    assert picked["vout"].name == "ff_hot N=2 vout"
    assert picked["ripple"].name == "tt N=4 ripple"


@pytest.mark.parametrize("drop, words", [
    ("vout_n1,ss_cold,", ["vout_n1", "N=1", "ss_cold"]),
    ("rise_time,ff_hot,", ["rise_time", "ff_hot"]),
    ("ripple_n4,", ["ripple_n4", "tt"]),
])
def test_missing_figure_fails(cases: Path, tmp_path: Path, drop: str, words: list[str]) -> None:
    path = edited(cases, tmp_path, lambda lines: [line for line in lines if not line.startswith(drop)])
    with pytest.raises(TayliftError) as caught:
        run(cases, path)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(f"{path}: no value of")
    for word in words:
        assert word in message


def test_leakage_at_the_corner_temperature_is_not_taken(cases: Path, tmp_path: Path) -> None:
    path = edited(cases, tmp_path, lambda lines: [line.replace("ff_hot temp=27", "ff_hot") for line in lines])
    with pytest.raises(TayliftError) as caught:
        run(cases, path)
    print(caught.value)
    assert str(caught.value).endswith("no value of leakage_n4 (idle, N=4) at ff_hot, 27 C (has only ff_hot)")


@pytest.mark.parametrize("edit, words", [
    (lambda lines: ["row,corner,value,unit,netlist"] + lines[1:], ["not a values table", "first line row,corner"]),
    (lambda lines: [], ["not a values table", "an empty file"]),
    (lambda lines: lines[:3] + ["vout_n4,tt,5.5"] + lines[4:], [":4:", "3 fields, not 5"]),
    (lambda lines: [line.replace("5.5341", "5.5x41") for line in lines], [":2:", "'5.5x41'", "vout_n4"]),
    (lambda lines: [line.replace("5.5341", "nan") for line in lines], [":2:", "not a finite number"]),
    (lambda lines: [line.replace("8.9366,mV", "0.0089366,V") for line in lines], ["ripple_n4", "'V', not mV"]),
    (lambda lines: lines + ["vout_n4,tt,5.6,V,schematic"], ["2 values of vout_n4 at tt", "lines 2, 43"]),
    (lambda lines: lines + [",tt,5.6,V,schematic"], [":43:", "names no row"]),
])
def test_garbled_values_fail(cases: Path, tmp_path: Path, edit, words: list[str]) -> None:
    path = edited(cases, tmp_path, edit)
    with pytest.raises(TayliftError) as caught:
        run(cases, path)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(str(path))
    for word in words:
        assert word in message


def test_unreadable_values_fail(cases: Path, tmp_path: Path) -> None:
    binary = tmp_path / "values.csv"
    binary.write_bytes(b"row,where\xff\xfe")
    with pytest.raises(TayliftError, match="not UTF-8"):
        run(cases, binary)
    with pytest.raises(TayliftError, match="cannot read"):
        run(cases, tmp_path / "absent.csv")


def test_values_at_other_conditions_are_left_aside(cases: Path, tmp_path: Path,
                                                   capsys: pytest.CaptureFixture[str]) -> None:
    extra = ["vout_n4,tt vdd=1.08,4.9,V,schematic", "leakage_n4,ff_hot temp=125,40.0,nA,schematic",
             "vout_n1,ss_cold sample 3,2.1,V,schematic"]
    path = edited(cases, tmp_path, lambda lines: [line.replace("tt temp=27", "tt temp=27.0") for line in lines] + extra)
    assert run(cases, path) == 0
    output = capsys.readouterr().out
    assert "misses over 10 %: 8" in output
    assert "largest idle miss: -60.00 % at ff_hot N=4" in output


# Run logs
def copied_runs(cases: Path, tmp_path: Path, bench: str = "") -> Path:
    """The case's spec folder, or one bench of it, under tmp_path with each run.txt named run.log as signoff names it.

    The cases are stored as run.txt because the repository ignores every .log file."""
    folder = tmp_path / "spec"
    shutil.copytree(cases / "pump_runs_spec" / bench, folder / bench)
    for text in (folder / bench).rglob("run.txt"):
        text.rename(text.with_name("run.log"))
    return folder


def edit_log(path: Path, edit) -> None:
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")


def test_run_logs_table(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert run(cases, runs=[copied_runs(cases, tmp_path)]) == 0
    output = capsys.readouterr().out
    print(output)

    # Every figure of the values table, and vout at N=3 and N=2 from the logs alone
    rows = table_rows(output)
    assert len(rows) == 30
    assert marked(rows) == RUNS_MARKED
    assert all(line.split()[7:9] == ["run", "log"] for line in rows)
    assert "misses over 10 %: 9" in output
    assert "  ff_hot N=2 vout: model 3.362 V, ngspice 2.958 V, -12.00 %" in output
    assert "largest vout miss: -12.00 % at ff_hot N=2" in output
    assert "tt          3 vout        V         4.481      4.414     -1.50  run log" in output

    # Settling per corner and N, with the largest vmax_v of each corner in a different bench
    settled = [line for line in output.splitlines() if line.startswith(CORNER_LINES) and len(line.split()) in (5, 6)]
    assert len(settled) == 12
    assert [line.split()[:2] for line in settled if line.endswith("UNSETTLED")] == [["ff_hot", "2"]]
    assert "ff_hot      2    300    +250.40   1.6004  UNSETTLED" in output
    assert "largest vmax_v at tt: 1.7032 V in n3" in output
    assert "largest vmax_v at ss_cold: 1.8046 V in n1" in output
    assert "largest vmax_v at ff_hot: 1.7517 V in n4" in output


def test_run_logs_of_separate_sims(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    # Lay the benches out as signoff sim leaves them, one configuration folder per bench
    folders = [copied_runs(cases, tmp_path / f"pump_sky130.sim.{bench}", bench)
               for bench in ("n4", "n3", "n2", "n1", "startup", "idle")]
    assert run(cases, runs=folders) == 0
    output = capsys.readouterr().out
    print(output.splitlines()[1])
    assert marked(table_rows(output)) == RUNS_MARKED

    # A bench in none of the folders, or in two
    with pytest.raises(TayliftError) as caught:
        run(cases, runs=folders[:5])
    print(caught.value)
    assert str(caught.value).startswith("no runs of bench idle under ")
    shutil.copytree(folders[2] / "n2", folders[0] / "n2")
    with pytest.raises(TayliftError, match=f"runs of bench n2 at tt under both {folders[0]}/n2/tt and "
                                           f"{folders[2]}/n2/tt"):
        run(cases, runs=folders)

    # A bench split over two folders, each corner in one of them, as sign-off and characterisation leave it
    shutil.rmtree(folders[0] / "n2")
    (folders[0] / "n2").mkdir()
    shutil.move(folders[2] / "n2" / "ss_cold", folders[0] / "n2" / "ss_cold")
    assert run(cases, runs=folders) == 0
    shutil.rmtree(folders[2] / "n2" / "tt")
    with pytest.raises(TayliftError, match="n2/tt/run.log: no run log"):
        run(cases, runs=folders)


@pytest.mark.parametrize("log, edit, words", [
    ("n3/ss_cold/run.log", None, ["n3/ss_cold/run.log: no run log"]),
    ("n2/tt/run.log", lambda lines: [line for line in lines if not line.startswith("cycles")],
     ["n2/tt/run.log: cycles is not printed"]),
    ("n4/ff_hot/run.log", lambda lines: [line for line in lines if "=" not in line or line.startswith("mean_now")]
     + ["figures not printed: the latch or decoder left N=4"],
     ["vout is not printed (the log says: figures not printed: the latch or decoder left N=4)"]),
    ("startup/ss_cold/run.log", lambda lines: [line.replace("rise_us = 186.02", "rise_us not printed: vout reached "
                                                            "only 3.1 V of the 4.98 V target in 300 cycles")
                                              for line in lines],
     ["rise_us is not printed (the log says: rise_us not printed: vout reached only 3.1 V"]),
    ("idle/tt_temp_27/run.log", lambda lines: lines + ["ivdd_n1_na = 4.2924"],
     ["ivdd_n1_na is printed 2 times (", "run.log:20, ", "run.log:22), not once"]),
    ("n1/tt/run.log", lambda lines: lines + ["VMAX_V = 1.2"], ["vmax_v is printed 2 times"]),
    ("n4/tt/run.log", lambda lines: [line.replace("vout = 5.5341", "vout = 5.5x41") for line in lines],
     ["n4/tt/run.log:16: vout = '5.5x41' is not one finite number"]),
    ("n4/tt/run.log", lambda lines: [line.replace("vout = 5.5341", "vout = nan") for line in lines],
     ["vout = 'nan' is not one finite number"]),
    ("n3/tt/run.log", lambda lines: [line.replace("vout = 4.4137", "vout = 4.4137 4.4139") for line in lines],
     ["vout = '4.4137 4.4139' is not one finite number"]),
    ("n3/tt/run.log", lambda lines: [line.replace("drift_uv = 58.7", "drift_uv =") for line in lines],
     ["drift_uv = '' is not one finite number"]),
    ("n1/ff_hot/run.log", lambda lines: lines[:12] + ["Error: no such vector v(xdut.nokit)"] + lines[12:],
     ["n1/ff_hot/run.log:13: ngspice reported 'Error: no such vector v(xdut.nokit)'"]),
])
def test_bad_run_logs_fail(cases: Path, tmp_path: Path, log: str, edit, words: list[str]) -> None:
    folder = copied_runs(cases, tmp_path)
    path = folder / log
    if edit is None:
        path.unlink()
    else:
        edit_log(path, edit)
    with pytest.raises(TayliftError) as caught:
        run(cases, runs=[folder])
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(str(folder))
    for word in words:
        assert word in message


def test_printed_forms_that_are_read(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    # The words that meas writes after a value, a name in capitals and a temperature written as 27.0
    folder = copied_runs(cases, tmp_path)
    edit_log(folder / "n4/tt/run.log",
             lambda lines: [line.replace("vout = 5.5341", "vout = 5.5341 from= 1.3e-05 to= 1.4e-05") for line in lines])
    edit_log(folder / "n1/ss_cold/run.log", lambda lines: [line.replace("cycles =", "CYCLES =") for line in lines])
    (folder / "idle/ff_hot_temp_27").rename(folder / "idle/ff_hot_temp_27.0")
    assert run(cases, runs=[folder]) == 0
    output = capsys.readouterr().out
    assert "tt          4 vout        V         5.590      5.534     -1.00  run log" in output
    assert "ss_cold     1     13     +47.30   1.8046" in output
    assert "largest idle miss: -60.00 % at ff_hot N=4" in output


@pytest.mark.parametrize("names, words", [
    (["tt_temp_27"], ["no run of tt at 27 C (no folder tt_temp_27)"]),
    (["ss_cold_temp_27", "ss_cold_temp_27.0"], ["2 runs of ss_cold at 27 C (ss_cold_temp_27, ss_cold_temp_27.0)"]),
])
def test_idle_folder_at_27_c(cases: Path, tmp_path: Path, names: list[str], words: list[str]) -> None:
    folder = copied_runs(cases, tmp_path)
    idle = folder / "idle"
    if len(names) == 1:
        (idle / names[0]).rename(idle / names[0].replace("_temp_27", "_temp_125"))
    else:
        shutil.copytree(idle / names[0], idle / names[1])
    with pytest.raises(TayliftError) as caught:
        run(cases, runs=[folder])
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


@pytest.mark.parametrize("drift, settled", [(100.0, True), (100.01, False), (-100.01, False), (-99.9, True)])
def test_drift_limit(drift: float, settled: bool) -> None:
    item = Settling("tt", "n4", 4, 300, drift, 1.6)
    print(f"drift {drift:+.2f} uV per cycle: settled {item.settled}")
    assert item.settled == settled


@pytest.mark.parametrize("order", [0, 1])
def test_largest_vmax_in_both_orders(order: int) -> None:
    items = [Settling("tt", "n4", 4, 14, 60.0, 1.62), Settling("tt", "n2", 2, 12, 40.0, 1.71),
             Settling("ff_hot", "n1", 1, 12, 30.0, 1.44), Settling("ff_hot", "n3", 3, 18, 80.0, 1.43)]
    picked = largest_vmax(items if order == 0 else items[::-1])
    print({corner: item.bench for corner, item in picked.items()})
    assert picked["tt"].bench == "n2" and picked["ff_hot"].bench == "n1"

    # The first of equal ones
    equal = [Settling("tt", "n4", 4, 14, 60.0, 1.7), Settling("tt", "n3", 3, 13, 50.0, 1.7)]
    assert largest_vmax(equal)["tt"].bench == "n4" and largest_vmax(equal[::-1])["tt"].bench == "n3"


@pytest.mark.parametrize("words", [[], ["--runs", "spec", "--values", "values.csv"]])
def test_one_source_is_required(cases: Path, capsys: pytest.CaptureFixture[str], words: list[str]) -> None:
    with pytest.raises(SystemExit) as caught:
        parser().parse_args(["compare-pump", str(cases / "pump_sizes.json"), *words])
    error = capsys.readouterr().err
    print(error)
    assert caught.value.code == 2 and "--runs" in error and "--values" in error


def test_help_names_both_sources() -> None:
    commands = parser()._subparsers._group_actions[0].choices
    text = " ".join(commands["compare-pump"].format_help().split())
    print(text)
    assert "BENCH/CORNER/run.log" in text and "spec/values.csv" in text


def test_vmax_from_the_post_log(cases: Path, tmp_path: Path) -> None:
    # taylift stress prints vmax_v in the post script's log beside the run log, which is read with it
    folder = copied_runs(cases, tmp_path)
    log = folder / "n1" / "tt" / "run.log"
    lines = log.read_text().splitlines()
    vmax = [line for line in lines if line.lower().startswith("vmax_v")]
    log.write_text("\n".join(line for line in lines if line not in vmax) + "\n")
    (folder / "n1" / "tt" / "post.log").write_text("vmax_v = 1.4282539483704717\nvmax_at xdut.xnb.xmpb gate-source\n")
    assert read_log(log, ("vout", "vmax_v"))["vmax_v"] == pytest.approx(1.4282539483704717)

    # Printed in both logs is twice, and an error in the post's log refuses the run
    (folder / "n1" / "tt" / "post.log").write_text("vmax_v = 1.43\n" + vmax[0] + "\n")
    with pytest.raises(TayliftError, match="vmax_v is printed 2 times .*post.log:1, .*post.log:2"):
        read_log(log, ("vmax_v",))
    (folder / "n1" / "tt" / "post.log").write_text("Error: no such vector v(xdut.nokit)\nvmax_v = 1.43\n")
    with pytest.raises(TayliftError, match="post.log:1: ngspice reported"):
        read_log(log, ("vmax_v",))


def test_runs_of_some_stage_counts(cases: Path, tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    # With the n3 and n2 runs gone, --stages 4,1 compares the rest, and without it the missing bench fails
    folder = copied_runs(cases, tmp_path)
    for bench in ("n3", "n2"):
        shutil.rmtree(folder / bench)
    assert run(cases, runs=[folder], stages="4,1") == 0
    output = capsys.readouterr().out
    print(output)
    assert "run logs of n4, n1, startup, idle under" in output
    assert not re.search(r"(?m)^tt +3 vout", output) and re.search(r"(?m)^tt +4 vout", output)
    with pytest.raises(TayliftError, match="no runs of bench n3"):
        run(cases, runs=[folder])


@pytest.mark.parametrize("stages, words", [("4,5", "no settled bench for 5 stages"),
                                           ("4;1", "not stage counts with commas between them")])
def test_wrong_stage_counts_fail(cases: Path, tmp_path: Path, stages: str, words: str) -> None:
    with pytest.raises(TayliftError, match=words):
        run(cases, runs=[copied_runs(cases, tmp_path)], stages=stages)
