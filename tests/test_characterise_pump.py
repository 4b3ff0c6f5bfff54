"""Pump characterisation tests."""

import json
import shutil
from dataclasses import dataclass
from pathlib import Path

import pytest

from taylift import characterise_pump
from taylift.characterise_pump import (CONFIG, LIMITS, SIGNOFF_CONFIG, Case, Difference, Miss, Outcome, document,
                                       limit_marks, load_models, load_rows, plan, predict_at_load, read_outcome,
                                       netlist_digest, reference_rows, run_fault, select, tolerance_verdicts,
                                       worst_miss)
from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.pump_model import read_rise_fit
from taylift.pump_prediction import predict_pump, read_built_parts
from taylift.sizes import read_pump_sizes
from taylift.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
N4_SS_HOT = Case("corners", "n4", "ss_hot")
N1_CROSSING = Case("crossings", "n1", "ss_cold_1v08")
LOAD_LOW = Case("load", "n4_load_100n", "tt", load_amps=0.1e-6)
LOAD_HIGH = Case("load", "n4_load_10u", "tt", load_amps=10e-6)


@dataclass(frozen=True)
class Model:
    """Stand-in for the model's figures at one load."""

    vout: float
    efficiency: float


@pytest.fixture
def spec():
    return read_spec(ROOT / LIMITS)


def keep_run(root: Path, case: Case, log: Path | None, status: str = "done", post: Path | None = None,
             **record) -> Path:
    """A kept run folder as --run leaves it, with the deck's log and the overstress check's log copied in."""
    folder = root / case.folder
    folder.mkdir(parents=True)
    data = {"bench": case.bench, "corner": case.corner, "command": "signoff sim", "commit": "0123456789abcdef",
            "dirty": False, "start": "2026-01-01T00:00:00+00:00", "status": status, "seconds": 90.0} | record
    (folder / "run.json").write_text(json.dumps(data))
    if log is not None:
        shutil.copy(log, folder / "run.log")
    if post is not None:
        shutil.copy(post, folder / "post.log")
    return folder


def settled_log(tmp_path: Path, vout: float, efficiency: float) -> Path:
    text = (ROOT / "tests/cases/characterise_pump_n4.txt").read_text()
    text = text.replace("vout = 5.63022", f"vout = {vout}")
    text = text.replace("efficiency = 80.2454", f"efficiency = {efficiency}")
    path = tmp_path / f"settled_{vout}_{efficiency}.log"
    path.write_text(text)
    return path


# Plan
def test_plan_covers_every_group() -> None:
    cases = plan(ROOT / CONFIG, ROOT / SIGNOFF_CONFIG, ROOT / LIMITS)
    folders = [case.folder for case in cases]
    print(f"{len(cases)} cases: {', '.join(folders)}")
    assert folders[:2] == ["startup/ss_hot", "startup/ff_cold"]
    for folder in ("idle/ss_hot_temp_27", "idle/ss_hot_temp_125", "idle/ff_cold_temp_-40", "n1/ff_hot_lowcap",
                   "idle/ss_cold_1v08_temp_27", "n4_load_10u/tt", "n1_load_100n/tt"):
        assert folder in folders
    assert len(folders) == len(set(folders))
    assert sum(case.group == "load" for case in cases) == 10

    # The settled mode changes at tt, and N=3 and N=2, which CI leaves out, at every sign-off corner and the two added
    assert [case.folder for case in cases if case.group == "settled"] == ["mode_settled/tt"]
    assert [case.folder for case in cases if case.group == "stages"] == [
        "n3/tt", "n3/ss_cold", "n3/ff_hot", "n2/tt", "n2/ss_cold", "n2/ff_hot"]
    assert "n3/ss_hot" in folders and "n2/ff_cold" in folders


def test_select_refuses_an_unknown_bench() -> None:
    cases = plan(ROOT / CONFIG, ROOT / SIGNOFF_CONFIG, ROOT / LIMITS)
    chosen = select(cases, "startup,idle", "ss_hot,ss_hot_temp_125")
    print(f"chosen: {[case.folder for case in chosen]}")
    assert [case.folder for case in chosen] == ["startup/ss_hot", "idle/ss_hot_temp_125"]
    with pytest.raises(TayliftError) as caught:
        select(cases, "n5", None)
    print(caught.value)
    assert "n5" in str(caught.value) and "\n" not in str(caught.value)


def test_signoff_summary_tells_a_failed_run_from_a_missed_row() -> None:
    missed = ("n1 ss_hot: vout=1.8512, ripple_mv=4.1, drift_uv=88, cycles=30, vmax_v=1.2\n"
              "row vout_n1, failed on the schematic: 1.8512 V (at least 1.9) at ss_hot\n")
    unprinted = "n1 ss_hot: no line 'name = number' was printed\nrow vout_n1, failed: no value\n"
    failed = "n1 ss_hot: ngspice: timestep too small; see build/x/run.log\nrow vout_n1, failed: no value\n"
    for output, expected in ((missed, None), (unprinted, None), (failed, "ngspice: timestep too small")):
        found = run_fault(output, "n1")
        print(f"{output.splitlines()[0]!r}: {found}")
        assert found == expected if expected is None else expected in found
    assert "no summary" in run_fault("SIGNOFF ERROR: no bench\n", "n1")


# Run logs
def test_figures_are_read(cases: Path, tmp_path: Path) -> None:
    keep_run(tmp_path, N4_SS_HOT, cases / "characterise_pump_n4.txt", post=cases / "characterise_pump_post.txt")
    outcome = read_outcome(N4_SS_HOT, tmp_path)
    print(outcome)
    assert outcome.problem is None and not outcome.notes
    assert outcome.values == {"vout": 5.63022, "efficiency": 80.2454, "efficiency_integral": 80.9117,
                              "ripple_mv": 4.65321, "drift_uv": 97.6, "cycles": 17, "vmax_v": 1.62104,
                              "vmax_mim_v": 1.2219}
    assert outcome.commit == "0123456789" and outcome.minutes == 1.5


def test_figure_printed_twice_fails(cases: Path, tmp_path: Path) -> None:
    keep_run(tmp_path, N4_SS_HOT, cases / "characterise_pump_twice.txt", post=cases / "characterise_pump_post.txt")
    with pytest.raises(TayliftError) as caught:
        read_outcome(N4_SS_HOT, tmp_path)
    print(caught.value)
    assert "vout is printed 2 times (run.log:12, run.log:16)" in str(caught.value) and "\n" not in str(caught.value)


def test_figure_printed_by_deck_and_check_fails(cases: Path, tmp_path: Path) -> None:
    log = tmp_path / "both.log"
    log.write_text((cases / "characterise_pump_n4.txt").read_text() + "vmax_v = 1.6\n")
    keep_run(tmp_path, N4_SS_HOT, log, post=cases / "characterise_pump_post.txt")
    with pytest.raises(TayliftError) as caught:
        read_outcome(N4_SS_HOT, tmp_path)
    print(caught.value)
    assert "vmax_v is printed 2 times (run.log:19, post.log:1)" in str(caught.value)


def test_garbled_number_fails(cases: Path, tmp_path: Path) -> None:
    folder = keep_run(tmp_path, N4_SS_HOT, cases / "characterise_pump_garbled.txt",
                      post=cases / "characterise_pump_post.txt")
    with pytest.raises(TayliftError) as caught:
        read_outcome(N4_SS_HOT, tmp_path)
    print(caught.value)
    assert str(caught.value) == f"{folder / 'run.log'}:13: ripple_mv = '4.6x321' is not one finite number"


def test_missing_figure_is_a_row(cases: Path, tmp_path: Path, spec) -> None:
    keep_run(tmp_path, N4_SS_HOT, cases / "characterise_pump_unprinted.txt", post=cases / "characterise_pump_post.txt")
    outcome = read_outcome(N4_SS_HOT, tmp_path)
    print(outcome.notes)
    assert outcome.values == {"vmax_v": 1.62104, "vmax_mim_v": 1.2219}
    assert outcome.notes["vout"] == "not printed: the latch or decoder left N=4"
    assert set(outcome.notes) == {"vout", "ripple_mv", "drift_uv", "cycles", "efficiency", "efficiency_integral"}
    text, _ = document([N4_SS_HOT], tmp_path, spec, {}, "runs")
    assert "not printed: the latch or decoder left N=4" in text


def test_missing_and_failed_runs_are_rows(cases: Path, tmp_path: Path, spec) -> None:
    keep_run(tmp_path, N1_CROSSING, None, status="failed", reason="signoff exited with 2: no deck")
    text, summary = document([N4_SS_HOT, N1_CROSSING], tmp_path, spec, {}, "runs")
    for line in summary:
        print(line)
    assert "``n4/ss_hot``\n     -\n     - no run" in text
    assert "failed: signoff exited with 2: no deck" in text
    assert "n4/ss_hot: no run, no time" in summary


def test_record_without_status_fails(tmp_path: Path) -> None:
    folder = keep_run(tmp_path, N4_SS_HOT, None)
    (folder / "run.json").write_text(json.dumps({"commit": "0123", "dirty": True}))
    with pytest.raises(TayliftError) as caught:
        read_outcome(N4_SS_HOT, tmp_path)
    print(caught.value)
    assert "missing key status" in str(caught.value)


# Limits
def test_value_just_past_a_limit_is_marked(spec) -> None:
    for bench, name, inside, past, row in (("n4", "vout", 3.8001, 3.7999, "vout_n4"),
                                           ("n1", "ripple_mv", 49.999, 50.001, "ripple_n1"),
                                           ("idle", "ivdd_n4_na", 9.999, 10.001, "leakage_n4"),
                                           ("startup", "rise_us", 199.99, 200.01, "rise_time")):
        marks = limit_marks(spec, bench, name, past)
        print(f"{bench}.{name} {past}: {marks}; {inside}: {limit_marks(spec, bench, name, inside)}")
        assert limit_marks(spec, bench, name, inside) == []
        assert len(marks) == 1 and marks[0].startswith(f"past {row} (")


def test_marked_figure_in_the_table(tmp_path: Path, spec) -> None:
    keep_run(tmp_path, N4_SS_HOT, settled_log(tmp_path, 3.7999, 39.99))
    text, summary = document([N4_SS_HOT], tmp_path, spec, {}, "runs")
    print(summary[0])
    assert "past vout_n4 (min 3.8 V)" in text and "past efficiency_n4 (min 40 %)" in text
    assert summary[0].endswith("figures past a limit: 2")


# Model at a load
def test_load_of_one_microamp_is_the_sign_off_model(design: Path, spec) -> None:
    sizes = read_pump_sizes(design / "charge_pump.json")
    devices = read_devices(design / "devices.json")
    fits = read_rise_fit(design / "rise_fit.json")
    parts = read_built_parts(sizes)
    corner = spec.corner("tt")
    for stages in (4, 1):
        signoff = predict_pump(sizes, parts, corner, devices.corner("tt"), fits["tt"], stages)
        loaded = predict_at_load(sizes, parts, corner, devices.corner("tt"), fits["tt"], stages, 1e-6)
        print(f"N={stages}: {signoff.vout:.4f} V {signoff.efficiency:.2f} %, at 1 uA {loaded.vout:.4f} V "
              f"{loaded.efficiency:.2f} %")
        assert loaded.vout == signoff.vout and loaded.efficiency == signoff.efficiency
    models = load_models([LOAD_LOW, LOAD_HIGH], corner, design / "charge_pump.json")
    print({bench: round(model.vout, 4) for bench, model in models.items()})
    assert models["n4_load_100n"].vout > models["n4_load_10u"].vout


def test_worst_miss_in_both_orders() -> None:
    small = Miss("n4_load_1u/tt", "vout", 5.0, 5.1)
    large = Miss("n4_load_10u/tt", "efficiency", 60.0, 54.0)
    for misses in ([small, large], [large, small]):
        worst = worst_miss(misses)
        print(f"{[miss.run for miss in misses]}: worst {worst.run} {worst.percent:+.2f} %")
        assert worst is large
    assert worst_miss([]) is None


def test_load_table_prints_the_worst_miss(tmp_path: Path, spec) -> None:
    models = {"n4_load_100n": Model(5.8, 70.0), "n4_load_10u": Model(3.0, 60.0)}
    for low, high, worst in (((5.9, 70.0), (3.0, 57.0), "-5.00 % in efficiency of ``n4_load_10u/tt``"),
                             ((5.8, 63.0), (3.03, 60.0), "-10.00 % in efficiency of ``n4_load_100n/tt``")):
        root = tmp_path / f"{low[0]}_{high[0]}"
        keep_run(root, LOAD_LOW, settled_log(tmp_path, *low))
        keep_run(root, LOAD_HIGH, settled_log(tmp_path, *high))
        text, summary = document([LOAD_LOW, LOAD_HIGH], root, spec, models, "runs")
        said = next(line for line in summary if line.startswith("worst"))
        print(said)
        assert f"The worst miss of the model is {worst}" in " ".join(text.split())
    rows, misses, marked = load_rows([read_outcome(LOAD_HIGH, root)], models, spec)
    print(rows[0])
    assert rows[0][2:5] == ["3.0300", "3.0000", "+1.00"] and marked == 1


def test_netlist_digest_ignores_the_bench_comment(tmp_path: Path) -> None:
    body = "xMH h b a out sky130_fd_pr__pfet_01v8 w='0.42' l='0.25'\n"
    texts = {"n4": f"* The cells of bench n4\n{body}", "idle": f"* The cells of bench idle\n{body}",
             "changed": "* The cells of bench n4\n" + body.replace(" b a ", " in a ")}
    digests = {}
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
        digests[name] = netlist_digest(tmp_path / name)
    print(digests)
    assert digests["n4"] == digests["idle"] != digests["changed"]
    assert netlist_digest(tmp_path / "absent") == ""


# Pool of cases
def test_case_that_raises_keeps_a_failed_record(monkeypatch: pytest.MonkeyPatch, tmp_path: Path,
                                                capsys: pytest.CaptureFixture[str]) -> None:
    def fake_run(case: Case, config: Path, root: Path, work_root: Path, say) -> dict:
        if case.corner == "ss_hot":
            raise OSError(28, "No space left on device")
        if case.corner == "ff_cold":
            raise TayliftError("cannot read the commit (git)")
        return {"bench": case.bench, "corner": case.corner, "status": "done", "reason": None, "seconds": 60.0}

    monkeypatch.setattr(characterise_pump, "run_case", fake_run)
    cases = [N4_SS_HOT, Case("corners", "n4", "ff_cold"), N1_CROSSING]
    records = characterise_pump.run_cases(cases, tmp_path / "config.toml", tmp_path, tmp_path / "work", 2)
    output = capsys.readouterr().out
    print(output)
    by_corner = {record["corner"]: record for record in records}
    assert by_corner["ss_cold_1v08"]["status"] == "done"
    assert by_corner["ss_hot"]["status"] == "failed" and "No space left on device" in by_corner["ss_hot"]["reason"]
    assert by_corner["ff_cold"]["reason"] == "cannot read the commit (git)"
    assert json.loads((tmp_path / "n4/ss_hot/run.json").read_text())["status"] == "failed"
    assert "n4/ss_hot: failed: [Errno 28] No space left on device in 0.0 min" in output
    assert "n1/ss_cold_1v08: done in 1.0 min" in output


def test_cases_need_a_job(tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="--jobs 0: need 1 or more"):
        characterise_pump.run_cases([N4_SS_HOT], tmp_path / "config.toml", tmp_path, tmp_path / "work", 0)
    assert not (tmp_path / "n4").exists()


# Tolerance study
def test_difference_keeps_its_limit() -> None:
    for figure, unit, loose, tight, expected in (
            ("vout", "V", 5.00099, 5.0, True), ("vout", "V", 5.00101, 5.0, False),
            ("vout", "V", 4.99901, 5.0, True), ("vout", "V", 4.99899, 5.0, False),
            ("ripple_mv", "mV", 4.0 * 1.0198, 4.0, True), ("ripple_mv", "mV", 4.0 * 1.0202, 4.0, False),
            ("ripple_mv", "mV", 4.0 * 0.9802, 4.0, True), ("ripple_mv", "mV", 4.0 * 0.9798, 4.0, False),
            ("errors", "", 0.0, 0.0, True), ("errors", "", 1.0, 0.0, False), ("errors", "", 0.0, 1.0, False),
            ("drift_uv", "uV", 97.6, 12.0, None), ("drift_uv", "uV", None, 12.0, None),
            ("vout", "V", None, 5.0, False), ("vout", "V", 5.0, None, False), ("vout", "V", None, None, False),
            ("ripple_mv", "mV", 0.0, 0.0, False), ("ripple_mv", "mV", 0.01, 0.0, False)):
        item = Difference("n4", "tt", figure, unit, loose, tight)
        print(f"{figure} {loose} against {tight}: {item.within}")
        assert item.within is expected


def test_bench_within_every_limit_may_run_loose() -> None:
    differences = [Difference("n4", corner, figure, unit, loose, tight)
                   for corner in ("tt", "ss_cold", "ff_hot")
                   for figure, unit, loose, tight in (("vout", "V", 5.6305, 5.6300), ("efficiency", "%", 80.4, 80.2),
                                                      ("drift_uv", "uV", 90.0, 20.0))]
    verdicts = tolerance_verdicts(differences)
    print(verdicts)
    assert verdicts["n4"] == (True, "6 figures within their limits")


def test_one_figure_past_forbids_its_bench() -> None:
    differences = [Difference("n1", "tt", "vout", "V", 1.9, 1.9),
                   Difference("n1", "ss_cold", "vout", "V", 1.90101, 1.9),
                   Difference("n1", "ff_hot", "ripple_mv", "mV", 3.0, 3.0)]
    allowed, reason = tolerance_verdicts(differences)["n1"]
    print(reason)
    assert not allowed
    assert reason.startswith("vout at ss_cold moves +0.00101 V (limit 0.001 V)")
    assert reason.endswith("1 figure past")


def test_two_figures_past_are_counted_in_both_orders() -> None:
    tt = Difference("startup", "tt", "rise_us", "us", 103.0, 100.0)
    ff_hot = Difference("startup", "ff_hot", "vmax_v", "V", 1.64, 1.62)
    inside = Difference("startup", "ss_cold", "rise_us", "us", 150.0, 150.0)
    for differences in ([tt, inside, ff_hot], [ff_hot, inside, tt]):
        allowed, reason = tolerance_verdicts(differences)["startup"]
        print(f"{[item.corner for item in differences]}: {reason}")
        first = differences[0]
        assert not allowed and reason.endswith(", 2 figures past")
        assert reason.startswith(f"{first.figure} at {first.corner} moves")


def test_bench_without_a_judged_figure_is_not_allowed() -> None:
    differences = [Difference("idle", corner, "ivdd_n4_na", "nA", 2.0, 1.0) for corner in ("tt", "ss_cold", "ff_hot")]
    verdicts = tolerance_verdicts(differences)
    print(verdicts)
    assert verdicts["idle"] == (None, "no figure with a limit")
    assert verdicts["phases"] == (None, "no figure with a limit")


def reading(tolerance: str, efficiency: float | None, integral: float | None) -> Outcome:
    """An n4 run at tt at one reltol with its two efficiency readings."""
    values = {name: value for name, value in (("efficiency", efficiency), ("efficiency_integral", integral))
              if value is not None}
    group = "reference" if tolerance == "1u" else "tolerance"
    return Outcome(Case(group, f"n4_tol_{tolerance}", "tt"), values, {}, None, "0123456789", 10.0)


def test_closer_reading_in_both_orders() -> None:
    reference = reading("1u", 80.0, 80.6)
    for loose, tight, closer, counted, integral in (
            ((80.3, 80.1), (79.95, 80.2), "integral", 0.3, 0.2),
            ((80.05, 79.8), (80.1, 80.02), "counted", 0.1, 0.2)):
        runs = {"1m": reading("1m", *loose), "100u": reading("100u", *tight), "1u": reference}
        rows, sentence = reference_rows(runs)
        print(sentence)
        assert f"so the {closer} reading is the closer" in sentence
        assert f"by at most {counted:.3f} points and the integral by at most {integral:.3f} points" in sentence
        assert [row[0] for row in rows] == ["0.001", "0.0001", "1e-06"]
    assert rows[0][2:] == ["80.050", "+0.050", "79.800", "-0.200"]


def test_equal_misses_name_no_closer_reading() -> None:
    runs = {"1m": reading("1m", 80.25, 79.75), "100u": reading("100u", 80.0, 80.0), "1u": reading("1u", 80.0, 80.6)}
    _, sentence = reference_rows(runs)
    print(sentence)
    assert sentence.endswith("so both readings are equally close.")


def test_missing_run_or_reading_leaves_the_comparison_incomplete() -> None:
    incomplete = "The comparison is incomplete: a run or a reading is missing."
    whole = {"1m": reading("1m", 80.3, 80.1), "100u": reading("100u", 80.1, 80.0), "1u": reading("1u", 80.0, 80.6)}
    for left_out, runs in (("reference run", {key: whole[key] for key in ("1m", "100u")}),
                           ("1e-4 run", {key: whole[key] for key in ("1m", "1u")}),
                           ("reference reading", whole | {"1u": reading("1u", None, 80.6)}),
                           ("counted reading", whole | {"1m": reading("1m", None, 80.1)}),
                           ("integral reading", whole | {"100u": reading("100u", 80.1, None)})):
        rows, sentence = reference_rows(runs)
        print(f"without the {left_out}: {sentence}")
        assert sentence == incomplete
    assert reference_rows(whole)[1] != incomplete


def test_plan_holds_the_tolerance_study() -> None:
    cases = plan(ROOT / CONFIG, ROOT / SIGNOFF_CONFIG, ROOT / LIMITS)
    study = [case.folder for case in cases if case.group == "tolerance"]
    print(f"{len(study)} tolerance cases: {', '.join(study)}")
    expected = {f"{bench}_tol_{tolerance}/{corner}{'_temp_27' if bench == 'idle' else ''}"
                for bench in ("startup", "mode", "n4", "n1", "phases", "idle")
                for corner in ("tt", "ss_cold", "ff_hot") for tolerance in ("1m", "100u")}
    assert len(study) == len(set(study)) == 36 and set(study) == expected
    assert all(case.temp == 27.0 for case in cases if case.group == "tolerance" and case.bench.startswith("idle"))
    assert [case.folder for case in cases if case.group == "reference"] == ["n4_tol_1u/tt"]
    assert [case.folder for case in cases if case.group == "stale"] == ["n4_stale/ss_cold", "n4/ss_cold"]


def test_base_bench_strips_the_study_suffixes() -> None:
    for bench, base in (("n4_tol_1m", "n4"), ("idle_tol_100u", "idle"), ("n4_tol_1u", "n4"), ("n4_stale", "n4"),
                        ("n1_load_3u", "n1"), ("mode_settled", "mode_settled"), ("startup", "startup")):
        print(f"{bench}: {Case('tolerance', bench, 'tt').base_bench}")
        assert Case("tolerance", bench, "tt").base_bench == base


def test_page_without_runs_holds_the_study(tmp_path: Path, spec) -> None:
    planned = [case for case in plan(ROOT / CONFIG, ROOT / SIGNOFF_CONFIG, ROOT / LIMITS)
               if case.group in ("tolerance", "reference", "stale")]
    for cases in ([], planned):
        text, summary = document(cases, tmp_path, spec, {}, "runs")
        flat = " ".join(text.split())
        print(f"{len(cases)} cases: {[line for line in summary if line.startswith(('tolerance', 'reference'))]}")
        for title in ("Tolerance study", "Efficiency reading against a tight tolerance", "A stale stored state"):
            assert f"\n{title}\n{'-' * len(title)}\n" in text
        assert "The comparison is incomplete: a run or a reading is missing." in flat
        assert "reference: The comparison is incomplete: a run or a reading is missing." in summary
        assert sum("may not run at 1e-3" in line for line in summary) == 5
        assert "tolerance: idle is not judged: no figure with a limit" in summary


def test_tolerance_runs_are_read_as_their_bench(tmp_path: Path, spec) -> None:
    loose, tight = Case("tolerance", "n4_tol_1m", "tt"), Case("tolerance", "n4_tol_100u", "tt")
    keep_run(tmp_path, loose, settled_log(tmp_path, 5.632, 80.2454))
    keep_run(tmp_path, tight, settled_log(tmp_path, 5.630, 80.2454))
    text, summary = document([loose, tight], tmp_path, spec, {}, "runs")
    said = next(line for line in summary if line.startswith("tolerance: n4 "))
    print(said)
    assert said.startswith("tolerance: n4 may not run at 1e-3: vout at tt moves +0.002 V (limit 0.001 V)")
    assert "``n4_tol_1m/tt``" in text
