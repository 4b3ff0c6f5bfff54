"""Stored settled state tests."""

import argparse
import json
import shutil
from collections.abc import Callable
from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.measure import DRIFT_LIMIT
from taylift.states import CountState, read_run, read_state, read_states, states_command

ROOT = Path(__file__).resolve().parent.parent
SKY130 = find_kit("sky130")

# The output of each sign-off corner in the fake sim outputs, so that each written state shows where it came from
CORNER_VOUT = {"tt": 5.1, "ss_cold": 4.4, "ff_hot": 5.3}


def stored_nodes(cases: Path, corner: str, stages: int) -> dict[str, float]:
    return json.loads((cases / f"states_{corner}.json").read_text())["counts"][str(stages)]["nodes"]


def design_with(tmp_path: Path, files: dict[str, Path]) -> Path:
    """A design root whose sky130 state folder holds each file under the name given."""
    folder = tmp_path / "design" / "sky130" / "states"
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in files.items():
        shutil.copy(source, folder / name)
    return tmp_path / "design"


def renamed(tmp_path: Path, source: Path, corner: str, **fields: float) -> Path:
    """A copy of a state file with another corner name and the fields given."""
    data = json.loads(source.read_text()) | {"corner": corner} | fields
    path = tmp_path / f"{corner}.json"
    path.write_text(json.dumps(data, indent=2) + "\n")
    return path


# Run logs
@pytest.mark.parametrize("stages", [4, 1])
def test_settled_run_is_read_exactly(cases: Path, stages: int) -> None:
    path = cases / f"states_settled_n{stages}.txt"
    state = read_run(path, stages)
    print(state)
    cycles, drift, time_s = {4: (23, 81.6, 2.3025e-05), 1: (14, -37.2, 1.4025e-05)}[stages]
    assert state == CountState(stages, stored_nodes(cases, "tt", stages), cycles, drift, time_s, str(path))
    assert list(state.nodes)[:2] == ["xdut.lat_1", "xdut.lat_0"] and len(state.nodes) == {4: 30, 1: 12}[stages]


# The limit is 100 uV per cycle either way
@pytest.mark.parametrize("drift, settled", [(101, False), (-101, False), (99, True), (-99, True)])
def test_drift_limit_of_a_stored_run(cases: Path, tmp_path: Path, drift: float, settled: bool) -> None:
    assert DRIFT_LIMIT == pytest.approx(1e-4)
    text = (cases / "states_settled_n4.txt").read_text()
    assert "\ndrift_uv = 81.6\n" in text
    path = tmp_path / "run.log"
    path.write_text(text.replace("\ndrift_uv = 81.6\n", f"\ndrift_uv = {drift}\n"))
    if settled:
        assert read_run(path, 4).drift_uv == drift
    else:
        with pytest.raises(TayliftError) as caught:
            read_run(path, 4)
        print(caught.value)
        assert f"the run stopped at {drift:+.1f} uV per cycle after 23 cycles, not settled" in str(caught.value)


@pytest.mark.parametrize("name, stages, words", [
    ("states_twice.txt", 4, ["xdut.out_2 is printed twice"]),
    ("states_garbled.txt", 4, ["'state: xdut.out_2 3.04l8' does not end in one finite number"]),
    ("states_split_line.txt", 4, []),
    ("states_no_state.txt", 4, ["no 'state: count' line; the deck printed no state"]),
    ("states_settled_n1.txt", 4, ["the state is of another stage count than N=4"]),
    ("states_settled_n4.txt", 1, ["the state is of another stage count than N=1"]),
])
def test_wrong_run_logs_fail(cases: Path, fails_in_one_line: Callable, name: str, stages: int, words: list[str]
                             ) -> None:
    # A state line that ngspice's warning broke in two must fail too, since the node it names would go missing
    fails_in_one_line(lambda path: read_run(path, stages), cases / name, words)


def test_missing_run_log_fails(tmp_path: Path, fails_in_one_line: Callable) -> None:
    fails_in_one_line(lambda path: read_run(path, 4), tmp_path / "run.log", ["cannot read"])


# State files
def test_state_file_is_read(cases: Path, tmp_path: Path) -> None:
    path = tmp_path / "tt.json"
    shutil.copy(cases / "states_tt.json", path)
    state = read_state(path)
    print(state.corner, state.temp, state.vdd, sorted(state.counts))
    assert (state.kit, state.corner, state.temp, state.vdd, state.path) == ("sky130", "tt", 27, 1.2, path)
    assert sorted(state.counts) == [1, 4]
    assert state.counts[4] == CountState(4, stored_nodes(cases, "tt", 4), 23, 81.6, 2.3025e-05,
                                         "sim/spec/n4/tt/run.log")
    assert state.counts[1].nodes["vout"] == 2.2012 and state.counts[1].cycles == 14


def test_state_file_of_another_corner_fails(cases: Path, tmp_path: Path, fails_in_one_line: Callable) -> None:
    fails_in_one_line(read_state, cases / "states_tt.json", ["holds corner tt, not states_tt as its name says"])
    shutil.copy(cases / "states_tt.json", tmp_path / "ss_cold.json")
    fails_in_one_line(read_state, tmp_path / "ss_cold.json", ["holds corner tt, not ss_cold as its name says"])


def test_garbled_state_file_fails(cases: Path, tmp_path: Path, fails_in_one_line: Callable) -> None:
    shutil.copy(cases / "states_garbled.json", tmp_path / "tt.json")
    fails_in_one_line(read_state, tmp_path / "tt.json", ["not a stored state", "3.04l8"])
    (tmp_path / "ss_cold.json").write_text('{"kit": "sky130", "corner": "ss_cold", "temp": -40, "vdd": 1.2}\n')
    fails_in_one_line(read_state, tmp_path / "ss_cold.json", ["not a stored state", "counts"])


def test_states_of_a_kit(cases: Path, tmp_path: Path) -> None:
    assert read_states(SKY130, tmp_path / "design") == []
    root = design_with(tmp_path, {"tt.json": cases / "states_tt.json", "ss_cold.json": cases / "states_ss_cold.json"})
    states = read_states(SKY130, root)
    print([(state.corner, state.temp, state.vdd) for state in states])
    assert [(state.corner, state.temp, state.vdd) for state in states] == [("ss_cold", -40, 1.2), ("tt", 27, 1.2)]
    assert states[0].counts[4].nodes["vout"] == 4.4 and states[1].counts[4].nodes["vout"] == 5.1


# A copy of ss_cold under a name that sorts before it and one that sorts after it, each with ss_cold's temperature
# and supply; then temperatures and supplies just inside and just past the tolerances of 0.01 C and 1 uV
@pytest.mark.parametrize("corner, fields, refused", [
    ("aa_cold", {}, True),
    ("zz_cold", {}, True),
    ("zz_cold", {"temp": -40.005}, True),
    ("zz_cold", {"temp": -40.02}, False),
    ("zz_cold", {"vdd": 1.2 + 0.5e-6}, True),
    ("zz_cold", {"vdd": 1.2 + 2e-6}, False),
])
def test_corners_that_a_deck_cannot_tell_apart(cases: Path, tmp_path: Path, corner: str, fields: dict,
                                               refused: bool) -> None:
    copy = renamed(tmp_path, cases / "states_ss_cold.json", corner, **fields)
    root = design_with(tmp_path, {"tt.json": cases / "states_tt.json", "ss_cold.json": cases / "states_ss_cold.json",
                                  copy.name: copy})
    if not refused:
        assert [state.corner for state in read_states(SKY130, root)] == sorted([corner, "ss_cold", "tt"])
        return
    with pytest.raises(TayliftError) as caught:
        read_states(SKY130, root)
    message = str(caught.value)
    print(message)
    first, second = sorted([corner, "ss_cold"])
    folder = root / "sky130" / "states"
    assert "\n" not in message and message.startswith(f"{folder / first}.json and {folder / second}.json: ")
    assert f"corners {first} and {second} have the same temperature and supply" in message


def test_state_of_another_kit_fails(cases: Path, tmp_path: Path) -> None:
    root = design_with(tmp_path, {"tt.json": cases / "states_nokit.json"})
    with pytest.raises(TayliftError) as caught:
        read_states(SKY130, root)
    print(caught.value)
    assert str(caught.value) == f"{root / 'sky130' / 'states' / 'tt.json'}: kit nokit, not sky130"


# The states command on fake sign-off sim outputs
def fake_runs(cases: Path, folder: Path, corners: list[str], benches: tuple[str, ...] = ("n4", "n1")) -> Path:
    """A folder of signoff sim outputs with a settled run log of each bench at each corner, vout set per corner."""
    for corner in corners:
        for bench in benches:
            text = (cases / f"states_settled_{bench}.txt").read_text()
            vout = {"n4": "5.1", "n1": "2.2012"}[bench]
            assert f"\nstate: vout {vout}\n" in text
            if bench == "n4":
                text = text.replace(f"\nstate: vout {vout}\n", f"\nstate: vout {CORNER_VOUT[corner]}\n")
            path = folder / "spec" / bench / corner / "run.log"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
    return folder


def states_arguments(runs: Path, output: Path, benches: str = "n4,n1") -> argparse.Namespace:
    return argparse.Namespace(kit="sky130", runs=runs, benches=benches, output=output)


def test_command_stores_every_corner(cases: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    runs = fake_runs(cases, tmp_path / "sim", ["tt", "ss_cold", "ff_hot"])
    output = tmp_path / "design" / "sky130" / "states"
    assert states_command(states_arguments(runs, output)) == 0
    assert sorted(path.name for path in output.iterdir()) == ["ff_hot.json", "ss_cold.json", "tt.json"]

    # Each corner's temperature and supply from the limits file, and its own runs
    states = {state.corner: state for state in read_states(SKY130, tmp_path / "design")}
    for corner, temp in (("tt", 27), ("ss_cold", -40), ("ff_hot", 125)):
        state = states[corner]
        print(corner, state.temp, state.vdd, state.counts[4].nodes["vout"], state.counts[4].run)
        assert (state.temp, state.vdd, sorted(state.counts)) == (temp, 1.2, [1, 4])
        assert state.counts[4].nodes["vout"] == CORNER_VOUT[corner]
        assert state.counts[4].run == str(runs / "spec" / "n4" / corner / "run.log")
        assert state.counts[1].nodes == stored_nodes(cases, "tt", 1)
        assert state.counts[4].cycles == 23 and state.counts[4].time_s == 2.3025e-05
    assert "do not edit" in json.loads((output / "tt.json").read_text())["source"]


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_command_fails_on_a_missing_bench(cases: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                          corner: str) -> None:
    monkeypatch.chdir(ROOT)
    runs = fake_runs(cases, tmp_path / "sim", ["tt", "ss_cold", "ff_hot"])
    (runs / "spec" / "n1" / corner / "run.log").unlink()
    output = tmp_path / "states"
    with pytest.raises(TayliftError, match=f"no run of n1 at {corner}$"):
        states_command(states_arguments(runs, output))
    if corner == "tt":
        assert not output.exists()


def test_command_refuses_a_second_run_or_an_unknown_bench(cases: Path, tmp_path: Path,
                                                          monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    runs = fake_runs(cases, tmp_path / "sim", ["tt", "ss_cold", "ff_hot"])
    fake_runs(cases, runs / "again", ["tt"], ("n4",))
    with pytest.raises(TayliftError, match="2 runs of n4 at tt"):
        states_command(states_arguments(runs, tmp_path / "states"))
    with pytest.raises(TayliftError, match="--benches: no settled bench n5"):
        states_command(states_arguments(runs, tmp_path / "states", "n4,n5"))
    assert not (tmp_path / "states").exists()
