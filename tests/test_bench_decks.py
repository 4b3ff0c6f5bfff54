"""Sign-off deck tests."""

import argparse
import re
import subprocess
from collections.abc import Callable
from pathlib import Path

import pytest

from taylift.bench_decks import (Count, benches_command, precharge_nodes, render_decks, render_idle, render_settled,
                                 render_mode, render_startup, mode_runs, saved_nodes, settled_taps, Change, ModeRun,
                                 LOAD_FARADS, MODE_PULSE)
from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.render import render
from taylift.sizes import read_pump_sizes
from taylift.stress import stress_lines

SKY130 = find_kit("sky130")


def simulate(folder: Path, name: str, text: str) -> str:
    """Run a deck without the kit's models and return its output, printing the lines the deck echoes."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / name).write_text(text)
    finished = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=120)
    output = finished.stdout + finished.stderr
    for line in output.splitlines():
        if re.match(r"\w+ = |progress:|count check|mode check|vmax_at|.* not printed", line):
            print(line)
    return output


def figures(output: str) -> dict[str, float]:
    """The lines 'name = number' of a run, the last of each name."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", output)}


def checked(folder: Path, netlist: Path) -> dict[str, float]:
    """The overstress check's figures on the raw files that a deck run as run.sp wrote, as signoff's post runs it."""
    (folder / "cells.spice").write_text(netlist.read_text())
    lines = stress_lines(folder, SKY130, "charge_pump", [])
    for line in lines:
        print(line)
    return figures("\n".join(lines))


def wrapped(deck: str, *includes: Path) -> str:
    """A generated deck with the supply parameter and the cells that signoff would add."""
    title, rest = deck.split("\n", 1)
    lines = [title, ".param vdd=1.2", *(f".include {path}" for path in includes)]
    return "\n".join(lines) + "\n" + rest


@pytest.fixture
def sizes(design: Path):
    return read_pump_sizes(design / "charge_pump.json")


@pytest.fixture
def devices(design: Path):
    return read_devices(design / "devices.json")


# Saved nodes
def test_saved_nodes_of_the_flattened_pump(cases: Path) -> None:
    nodes = saved_nodes([cases / "bench_vmax_known.spice"], SKY130)
    print(nodes)

    # In netlist order, each once, ground left out; the MIM's plates are saved too, and then the nodes that the
    # decks' checks read
    watched = ["xdut.out_1", "xdut.out_2", "xdut.out_3", "xdut.lat_1", "xdut.lat_0", "xdut.cnt_1", "xdut.cnt_0",
               "xdut.byp_1", "xdut.byp_2", "xdut.byp_3", "xdut.hold"]
    assert nodes == ["xdut.high", "xdut.mid", "vss", "vdd", "vout", "clk", *watched]


@pytest.mark.parametrize("name, words", [
    ("bench_unresolved.spice", "xdut.xq1 names mystery_fet, which is neither a cell of the netlists nor a sky130 "
                               "device"),
    ("bench_mos_element.spice", "element M1 is neither an instance nor a source or passive"),
    ("bench_three_nets.spice", "xdut.xm1 (sky130_fd_pr__nfet_01v8) has 3 nets"),
    ("bench_other_ports.spice", "charge_pump has ports vdd vss clk n0 n1 dis vout"),
])
def test_unresolvable_netlists_fail(cases: Path, name: str, words: str) -> None:
    with pytest.raises(TayliftError) as caught:
        saved_nodes([cases / name], SKY130)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(str(cases / name))
    assert words in message


def test_cells_from_a_second_netlist(cases: Path) -> None:
    paths = [cases / "bench_split_pump.spice", cases / "bench_split_stage.spice"]
    nodes = saved_nodes(paths, SKY130)
    print(nodes)
    assert nodes[:4] == ["xdut.xs4.a", "clk", "vdd", "vout"]
    with pytest.raises(TayliftError, match="xdut.xs4 names bench_split_stage, which is neither a cell of the netlists"):
        saved_nodes(paths[:1], SKY130)
    with pytest.raises(TayliftError, match="subcircuit bench_split_stage is in .*bench_split_stage.spice as well"):
        saved_nodes([*paths, paths[1]], SKY130)


def test_missing_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="cannot read"):
        saved_nodes([tmp_path / "nowhere.spice"], SKY130)


def test_garbled_sizes_fail(cases: Path, tmp_path: Path, fails_in_one_line: Callable) -> None:
    def command(path: Path) -> int:
        return benches_command(argparse.Namespace(sizes=path, netlist=[cases / "bench_pump.spice"], devices=None,
                                                  output=tmp_path, load=None, only=None, mode_window=None,
                                                  mode_runs=None))

    fails_in_one_line(command, cases / "bench_garbled_sizes.json", ["not JSON"])
    assert not list(tmp_path.iterdir())


# Counts and precharge
def test_counts_and_their_rails() -> None:
    levels = {stages: dict(Count(stages).levels()) for stages in (4, 3, 2, 1)}
    print(levels)
    assert [Count(stages).bits for stages in (4, 3, 2, 1)] == [(1, 1), (1, 0), (0, 1), (0, 0)]
    bypass = {stages: [levels[stages][f"xdut.byp_{k}"] for k in (1, 2, 3)] for stages in levels}
    assert bypass == {4: [0, 0, 0], 3: [1, 0, 0], 2: [1, 1, 0], 1: [1, 1, 1]}
    assert all(levels[stages]["xdut.hold"] == 0 for stages in levels)


def test_precharge_of_two_stages() -> None:
    nodes = dict(precharge_nodes(2, (2.3, 3.4)))
    print(nodes)
    assert nodes == {
        "xdut.out_3": 2.3, "xdut.xs3.a": None, "xdut.xs3.b": 2.3, "xdut.g_3": 2.3, "xdut.h_3": 2.3, "xdut.c_3": 2.3,
        "vout": 3.4, "xdut.xs4.a": 2.3, "xdut.xs4.b": 3.4, "xdut.h_4": 3.4, "xdut.c_4": 3.4,
    }
    with pytest.raises(TayliftError, match="1 tap values for 2 active stages"):
        precharge_nodes(2, (2.3,))


def test_precharge_of_four_stages() -> None:
    nodes = dict(precharge_nodes(4, (2.3, 3.4, 4.5, 5.6)))
    print(nodes)
    assert len(nodes) == 4 * 5 + 3
    assert nodes["xdut.xs1.a"] is None and nodes["xdut.xs1.b"] == 2.3 and nodes["xdut.g_1"] == 2.3
    assert nodes["xdut.xs4.a"] == 4.5 and nodes["vout"] == 5.6 and nodes["xdut.c_4"] == 5.6


# Rendered decks
def test_rendered_decks(cases: Path, sizes, devices) -> None:
    netlist = cases / "bench_pump.spice"
    decks = render_decks(sizes, devices, [netlist], saved_nodes([netlist], SKY130))
    assert list(decks) == ["n4", "n3", "n2", "n1", "startup", "idle", "mode", "phases"]
    for name, deck in decks.items():
        lines = deck.splitlines()
        print(name, lines[0])
        assert lines[0].startswith(f"* {name}: ") and "taylift benches" in lines[0]
        assert "charge_pump.json" in lines[0] and "bench_pump.spice" in lines[0]
        assert "xdut vdd vss clk n1 n0 dis vout charge_pump" in lines
        assert "vvdd vdd 0 dc {vdd}" in lines and "set num_threads=1" in lines and lines[-1] == ".end"
        assert not [line for line in lines if re.match(r"(?i)\.(lib|include|temp)\b", line)]

    # Settled benches: clock, load, count and precharge at the model's taps
    n3 = decks["n3"].splitlines()
    taps = settled_taps(sizes, devices, 3)
    print(taps)
    assert "vclk clk 0 pulse(0 {vdd} 500n 1n 1n 499n 1u)" in n3
    assert "iload vout 0 dc 1u" in n3 and "cload vout 0 100p" in n3 and ".options reltol=100u" in n3
    assert "vn1 n1 0 dc {vdd}" in n3 and "vn0 n0 0 dc 0" in n3
    assert ".ic v(xdut.lat_1)={vdd}" in n3 and ".ic v(xdut.lat_0)=0" in n3 and ".ic v(xdut.hold)=0" in n3
    assert ".ic v(xdut.xs2.a)={vdd}" in n3
    assert not [line for line in n3 if line.startswith(".ic") and ("g_1" in line or "out_1" in line)]
    assert f".ic v(xdut.out_2)={taps[0]:.4f}" in n3 and f".ic v(vout)={taps[2]:.4f}" in n3
    assert "let limit = 300" in n3 and "  echo drift_uv = $&drift_uv" in n3
    assert "efficiency" not in decks["n3"] and "  echo efficiency = $&efficiency_percent" in decks["n4"].splitlines()

    # Start-up: precharge scaled by a parameter, crossing at 90 % of the settled output
    startup = decks["startup"].splitlines()
    assert ".param precharge=1" in startup and "alterparam precharge=0" in startup
    assert f".ic v(vout)={{precharge * {settled_taps(sizes, devices, 4)[3]:.4f}}}" in startup
    assert "let target = 0.9 * mean_now" in startup and "stop when v(vout) > $target_volts" in startup
    assert "tran 10n 300.5u" in startup and "option reltol=100u" in startup

    # Idle: gmin, nodeset of the count and of the pump at VDD, both counts
    idle = decks["idle"].splitlines()
    assert ".options gmin=1e-14" in idle and "vclk clk 0 dc 0" in idle and "iload" not in decks["idle"]
    assert ".param count_n1=1 count_n0=1 bypass_1=0 bypass_2=0 bypass_3=0" in idle
    assert ".nodeset v(xdut.lat_1)={count_n1 * vdd}" in idle and ".nodeset v(xdut.g_2)={(1 - bypass_2) * vdd}" in idle
    assert "alterparam bypass_3=1" in idle and idle.count("op") == 2


def test_command_writes_every_deck(cases: Path, design: Path, tmp_path: Path) -> None:
    status = benches_command(argparse.Namespace(sizes=design / "charge_pump.json", netlist=[cases / "bench_pump.spice"],
                                                devices=None, output=tmp_path / "benches", load=None, only=None,
                                                mode_window=None, mode_runs=None))
    written = sorted(path.name for path in (tmp_path / "benches").iterdir())
    print(written)
    assert status == 0
    assert written == ["idle.sp", "mode.sp", "n1.sp", "n2.sp", "n3.sp", "n4.sp", "phases.sp", "startup.sp"]
    assert (tmp_path / "benches" / "n2.sp").read_text().startswith("* n2: N=2 into 1 uA and 100 pF")


def test_wrong_stage_count_fails(cases: Path, design: Path, devices, tmp_path: Path) -> None:
    text = (design / "charge_pump.json").read_text().replace('"stages": 4', '"stages": 3')
    (tmp_path / "charge_pump.json").write_text(text)
    three = read_pump_sizes(tmp_path / "charge_pump.json")
    with pytest.raises(TayliftError, match="written for 4 stages, not 3"):
        render_decks(three, devices, [cases / "bench_pump.spice"], [])


# Measures run in ngspice on hand-made circuits
def efficiency_deck(start: float, stop: float) -> str:
    block = render("bench_efficiency.spice.j2", efficiency_window=5, output="vout", load_amps=1e-6,
                   load_farads=100e-12)
    return "\n".join([
        "* efficiency measure on made-up waveforms",
        "vvdd vdd 0 dc 1.2",
        "isupply vdd 0 dc 6u",
        f"vvout vout 0 pwl(0 {start} 10u {stop})",
        ".control",
        "tran 10n 10.001u",
        "let cycles = 10",
        "let period = 1e-6",
        block,
        "echo efficiency = $&efficiency_percent",
        ".endc",
        ".end",
    ]) + "\n"


# Over the last 5 of 10 cycles, 5 to 10 us, with vout ramping by 1 mV per cycle and 7.2 uW drawn. The run goes 1 ns
# past the last cycle, as the settling loop does, so that the measure finds v(vout) at its end.
#   rising 5.000 to 5.010 V: load 1 uA * 5.0075 V * 5 us                   = 25.0375 pJ
#                            100 pF / 2 * (5.010^2 - 5.005^2)              =  2.50375 pJ
#                            (25.0375 + 2.50375) / (7.2 uW * 5 us = 36 pJ) = 76.5035 %
#   falling 5.010 to 5.000:  (1 uA * 5.0025 V * 5 us - 2.50125 pJ) / 36 pJ = 62.5313 %
@pytest.mark.parametrize("start, stop, percent", [(5.0, 5.01, 76.5035), (5.01, 5.0, 62.5313)])
def test_efficiency_with_known_drift(tmp_path: Path, start: float, stop: float, percent: float) -> None:
    output = simulate(tmp_path, "efficiency.sp", efficiency_deck(start, stop))
    found = figures(output)["efficiency"]
    print(f"efficiency {found} %, hand calculation {percent} %")
    assert found == pytest.approx(percent, abs=1e-3)


def stress_deck(netlist: Path, stand_ins: Path) -> str:
    """A deck that saves the nodes the decks save and writes the raw file that the overstress check reads."""
    block = render("bench_save.spice.j2", saved=saved_nodes([netlist], SKY130), sources=("vvdd",))
    return "\n".join([
        "* largest MOS voltage on a hand-made pump",
        f".include {netlist}",
        f".include {stand_ins}",
        "vvdd vdd 0 dc 1.2",
        "vvss vss 0 dc 0",
        "vclk clk 0 dc 0",
        "vvout vout 0 dc 0.5",
        "rn1 n1 0 1meg",
        "rn0 n0 0 1meg",
        "rdis dis 0 1meg",
        "xdut vdd vss clk n1 n0 dis vout charge_pump",
        block,
        ".control",
        "tran 10n 3u",
        "write stress.raw",
        ".endc",
        ".end",
    ]) + "\n"


def test_saved_nodes_let_the_check_find_the_known_worst_pair(cases: Path, tmp_path: Path) -> None:
    netlist = cases / "bench_vmax_known.spice"
    simulate(tmp_path, "run.sp", stress_deck(netlist, cases / "bench_stand_in_devices.spice"))
    (tmp_path / "cells.spice").write_text(netlist.read_text())
    lines = "\n".join(stress_lines(tmp_path, SKY130, "charge_pump", []))
    assert figures(lines)["vmax_v"] == pytest.approx(2.5, abs=1e-6)
    assert "vmax_at xdut.xa.xm1 drain-source, xdut.high to vss, 2.5 V at 1 us in stress.raw" in lines


@pytest.mark.parametrize("name, device", [("bench_vmax_larger_first.spice", "xdut.xfirst"),
                                          ("bench_vmax_larger_second.spice", "xdut.xsecond")])
def test_check_picks_the_larger_of_two_violations(cases: Path, tmp_path: Path, name: str, device: str) -> None:
    simulate(tmp_path, "run.sp", stress_deck(cases / name, cases / "bench_stand_in_devices.spice"))
    (tmp_path / "cells.spice").write_text((cases / name).read_text())
    lines = "\n".join(stress_lines(tmp_path, SKY130, "charge_pump", []))
    assert figures(lines)["vmax_v"] == pytest.approx(2.6, abs=1e-6)
    assert f"vmax_at {device} drain-gate" in lines


# Whole decks on the hand-made pump
def test_settled_deck_runs_to_the_known_output(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump.spice"
    deck = render_settled(sizes, [netlist], saved_nodes([netlist], SKY130), Count(4),
                          settled_taps(sizes, devices, 4))
    output = simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    found = figures(output)

    # 5.7 V less 30 kOhm times 1 uA, drawn five times over from 1.2 V
    assert found["vout"] == pytest.approx(5.67, abs=1e-3)
    assert abs(found["drift_uv"]) <= 100 and 11 <= found["cycles"] < 300
    assert found["efficiency"] == pytest.approx(100 * 5.67 / 6.0, abs=0.1)
    assert found["ripple_mv"] < 1
    assert "vmax_v" not in found
    stress = checked(tmp_path, netlist)
    assert stress["vmax_v"] == pytest.approx(5.67, abs=0.05) and stress["vmax_over"] > 0


def test_settled_deck_withholds_figures_off_count(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump_stuck.spice"
    deck = render_settled(sizes, [netlist], saved_nodes([netlist], SKY130), Count(4),
                          settled_taps(sizes, devices, 4))
    output = simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    assert "vout" not in figures(output) and "vmax_v" in checked(tmp_path, netlist)
    assert "count check: xdut.byp_2 strays by 0.6 V from 0 V" in output


def test_idle_deck_measures_both_counts(cases: Path, sizes, tmp_path: Path) -> None:
    netlist = cases / "bench_pump.spice"
    deck = render_idle(sizes, [netlist], saved_nodes([netlist], SKY130))
    output = simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    found = figures(output)

    # An operating point per count, each written for the overstress check
    assert sorted(path.name for path in tmp_path.glob("stress*.raw")) == ["stress_n1.raw", "stress_n4.raw"]
    assert "vmax_v" in checked(tmp_path, netlist)

    # 1 nA, and 1 nA more for each count bit
    assert found["ivdd_n4_na"] == pytest.approx(3.0, abs=1e-3)
    assert found["ivdd_n1_na"] == pytest.approx(1.0, abs=1e-3)
    assert found["byp_3_n1_v"] == pytest.approx(1.2) and found["cnt_1_n4_v"] == pytest.approx(1.2)


@pytest.mark.parametrize("name, reasons", [
    ("bench_pump_stuck.spice", ["ivdd_n4_na not printed: the latch or decoder left N=4",
                                "ivdd_n1_na not printed: the latch or decoder left N=1"]),
    ("bench_pump_no_op.spice", ["ivdd_n4_na not printed: the operating point at N=4 did not converge",
                                "ivdd_n1_na not printed: the operating point at N=1 did not converge"]),
])
def test_idle_deck_withholds_figures(cases: Path, sizes, tmp_path: Path, name: str, reasons: list[str]) -> None:
    netlist = cases / name
    deck = render_idle(sizes, [netlist], saved_nodes([netlist], SKY130))
    output = simulate(tmp_path, "idle.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    assert "ivdd_n4_na" not in figures(output) and "ivdd_n1_na" not in figures(output)
    for reason in reasons:
        assert reason in output


@pytest.mark.parametrize("name, printed", [("bench_pump_ground_past.spice", False),
                                           ("bench_pump_ground_inside.spice", True)])
def test_balance_check_at_its_limit(cases: Path, sizes, tmp_path: Path, name: str, printed: bool) -> None:
    netlist = cases / name
    deck = render_idle(sizes, [netlist], saved_nodes([netlist], SKY130))
    output = simulate(tmp_path, "idle.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    found = figures(output)
    assert ("ivdd_n4_na" in found) is printed and ("ivdd_n1_na" in found) is printed
    if not printed:
        assert "ivdd_n4_na not printed: the supply currents miss balance by" in output


@pytest.mark.parametrize("name, printed", [("bench_pump_byp_past.spice", False), ("bench_pump_byp_inside.spice", True)])
def test_rail_check_at_its_limit(cases: Path, sizes, tmp_path: Path, name: str, printed: bool) -> None:
    netlist = cases / name
    deck = render_idle(sizes, [netlist], saved_nodes([netlist], SKY130))
    output = simulate(tmp_path, "idle.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    found = figures(output)
    assert ("ivdd_n4_na" in found) is printed and ("ivdd_n1_na" in found) is printed


def test_startup_deck_times_the_known_rise(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump.spice"
    deck = render_startup(sizes, [netlist], saved_nodes([netlist], SKY130), settled_taps(sizes, devices, 4))
    output = simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    found = figures(output)

    # From 0 V at t = 0 towards 5.67 V with 30 kOhm and 100 pF: 90 % at 3 us * ln 10, less the 0.5 us to the first edge
    assert found["rise_us"] == pytest.approx(3 * 2.302585 - 0.5, abs=0.02)

    # Both runs are written, and the settling run's precharged 5.67 V is the largest voltage
    assert sorted(path.name for path in tmp_path.glob("stress*.raw")) == ["stress_settling.raw", "stress_startup.raw"]
    assert checked(tmp_path, netlist)["vmax_v"] == pytest.approx(5.67, abs=0.05)


def test_startup_deck_fails_past_the_cycle_limit(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump_slow.spice"
    deck = render_startup(sizes, [netlist], saved_nodes([netlist], SKY130), settled_taps(sizes, devices, 4))
    output = simulate(tmp_path, "startup.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    assert "rise_us" not in figures(output)
    assert re.search(r"rise_us not printed: vout reached only \S+ V of the \S+ V target in 300 cycles", output)


def test_settled_deck_stops_without_operating_point(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump_no_op.spice"
    deck = render_settled(sizes, [netlist], saved_nodes([netlist], SKY130), Count(4),
                          settled_taps(sizes, devices, 4))
    output = simulate(tmp_path, "n4.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))
    assert "The operating point could not be simulated" in output
    assert not {"vout", "ripple_mv", "drift_uv", "cycles", "efficiency", "vmax_v"} & set(figures(output))


# Mode changes
def test_mode_runs_and_their_timeline() -> None:
    runs = {run.name: run for run in mode_runs()}
    for run in runs.values():
        print(run.name, run.stop, [(change.old, change.new, change.n_time, change.rise, change.fall, change.end)
                                   for change in run.changes])
    assert list(runs) == ["down1_early", "down1_late", "down3_early", "down3_late", "short_pulse", "load_200p"]
    assert [(c.old, c.new) for c in runs["down1_early"].changes] == [(4, 1), (1, 4)]
    assert [(c.old, c.new) for c in runs["down3_late"].changes] == [(4, 3)]

    # n set 2.5 us before dis rises, or 2 us before it falls; the second change starts after the first one's window
    early, back = runs["down1_early"].changes
    assert early.n_time == pytest.approx(2.75e-6) and early.rise == pytest.approx(5.25e-6)
    assert early.fall == pytest.approx(19.25e-6) and early.end == pytest.approx(29.25e-6)
    assert back.rise == pytest.approx(32.5e-6) and back.n_time == pytest.approx(30e-6) and back.n_time > early.end
    late = runs["down1_late"].changes[0]
    assert late.rise < late.n_time < late.fall and late.n_time == pytest.approx(17.25e-6)

    # A 1 us pulse and 200 pF, each held past dis by the detector for a longer window
    assert runs["short_pulse"].changes[0].pulse == pytest.approx(1e-6)
    assert runs["load_200p"].load_farads == pytest.approx(200e-12)
    assert runs["short_pulse"].changes[0].window > early.window

    # Only changes from a charged N=4 with the 100 pF pulse give the datasheet's discharge time
    counted = [(run.name, index) for run in runs.values() for index, change in enumerate(run.changes) if change.counted]
    assert counted == [("down1_early", 0), ("down1_late", 0), ("down3_early", 0), ("down3_late", 0), ("load_200p", 0)]

    # Nodes that the discharge brings down: every tap from N=4, vout alone from N=1
    assert early.charged == ["xdut.out_1", "xdut.out_2", "xdut.out_3", "vout"] and back.charged == ["vout"]


def test_mode_parameters_keep_each_waveform_in_order() -> None:
    for run in mode_runs():
        values = dict(run.parameters)
        print(run.name, values)
        times = [float(values[name]) for name in ("tr_1", "tf_1", "tr_2", "tf_2")]
        assert times == sorted(times) and len(set(times)) == 4
        assert float(values["tn_1"]) < float(values["tn_2"])
        if len(run.changes) == 1:
            assert float(values["tn_2"]) > run.stop and float(values["tr_2"]) > run.stop


def test_rendered_mode_deck(cases: Path, sizes, devices) -> None:
    netlist = cases / "bench_pump.spice"
    deck = render_decks(sizes, devices, [netlist], saved_nodes([netlist], SKY130))["mode"]
    lines = deck.splitlines()
    assert lines[0].startswith("* mode: count changes through dis") and ".options reltol=1m" in lines
    assert ".param load_farads=1e-10 tn_1=2.75e-06 hi_1=0 lo_1=0 tr_1=5.25e-06 tf_1=1.925e-05" in deck
    assert "cload vout 0 {load_farads}" in lines and ".ic v(vout)=" in deck and ".ic v(xdut.lat_1)={vdd}" in lines

    # Each run resets with its parameters, runs, and writes its own raw file for the overstress check
    for run in mode_runs():
        assert f"write stress_{run.name}.raw" in lines and f"tran 10n {run.stop * 1e6:g}u" in lines
    assert "alterparam load_farads=2e-10" in lines and lines.count("reset") == 5
    assert ".save v(xdut.byp_3)" in lines and ".save v(xdut.hold)" in lines

    # The checks: n with dis low, the discharge, the release and the new count, each counted as an error
    assert "meas tran discharged when highest=$&vlimit fall=1 from=5.25u" in lines
    assert "  echo down1_early_c2_vout_discharge_us = $&node_us" in lines
    assert "  echo down1_early_c2_out_1_discharge_us = $&node_us" not in lines
    assert "  meas tran held_max max v(xdut.byp_3) from=5.27u to=$&released" in lines

    # A crossing that a measure does not find counts as a failed check, never as an earlier change's value
    changes = sum(len(run.changes) for run in mode_runs())
    assert changes == 8 and lines.count("let discharged = -1") == lines.count("let released = -1") == changes
    assert "  echo mode check: the hold did not release in load_200p_c1" in lines
    assert "echo down3_late_c1_dis_low_shift_mv = $&shift_mv" not in lines
    assert "echo down3_early_c1_dis_low_shift_mv = $&shift_mv" in lines
    assert lines[-5:] == ["echo discharge_us = $discharge_text", "echo discharge_200p_us = $discharge_big_text",
                          "echo errors = $errors_text", ".endc", ".end"]


def test_loaded_decks_precharge_at_the_model_for_that_load(cases: Path, sizes, devices) -> None:
    netlist = cases / "bench_pump.spice"
    saved = saved_nodes([netlist], SKY130)
    light, heavy = (render_decks(sizes, devices, [netlist], saved, load)["n4"] for load in (0.1e-6, 10e-6))
    assert "iload vout 0 dc 100n" in light and "iload vout 0 dc 10u" in heavy
    assert "N=4 into 10 uA and 100 pF" in heavy.splitlines()[0]
    light_out = settled_taps(sizes, devices, 4, 0.1e-6)[3]
    heavy_out = settled_taps(sizes, devices, 4, 10e-6)[3]
    print(light_out, heavy_out)
    assert light_out > heavy_out + 2 and f".ic v(vout)={heavy_out:.4f}" in heavy

    # Just past either end of the sweep fails
    for load in (0.099e-6, 10.1e-6):
        with pytest.raises(TayliftError, match="outside 1e-07 to 1e-05 A"):
            render_decks(sizes, devices, [netlist], saved, load)


@pytest.mark.parametrize("load, only, words", [(None, "n4,nine", "no bench nine"),
                                               (2e-6, "n4,idle", "--load applies to n1, n2, n3, n4 alone")])
def test_command_refuses_wrong_choices(cases: Path, design: Path, tmp_path: Path, load, only: str, words: str
                                       ) -> None:
    with pytest.raises(TayliftError, match=words):
        benches_command(argparse.Namespace(sizes=design / "charge_pump.json", netlist=[cases / "bench_pump.spice"],
                                           devices=None, output=tmp_path, load=load, only=only, mode_window=None,
                                           mode_runs=None))
    assert not list(tmp_path.iterdir())


def test_mode_window_for_characterisation(cases: Path, sizes, devices, design: Path, tmp_path: Path) -> None:
    runs = {run.name: run for run in mode_runs(300e-6)}
    assert runs["down3_early"].changes[0].window == pytest.approx(300e-6)
    assert runs["short_pulse"].changes[0].window == pytest.approx(300e-6)
    with pytest.raises(TayliftError, match="mode window 9e-06 s is outside 1e-05 to 0.0005 s"):
        benches_command(argparse.Namespace(sizes=design / "charge_pump.json", netlist=[cases / "bench_pump.spice"],
                                           devices=None, output=tmp_path, load=None, only="mode", mode_window=9e-6,
                                           mode_runs=None))


# The mode bench's checks, run in ngspice on a hand-made pump whose nodes follow known waveforms
def mode_check_run(cases: Path, sizes, devices, tmp_path: Path, runs: list[ModeRun], **fields: float) -> str:
    """Run a mode deck of the runs given on the hand-made pump, whose output falls from its charged value at 1 V/us
    from dis rising (times in us) unless the fields say otherwise, and return ngspice's output."""
    taps = settled_taps(sizes, devices, 4)
    rise = runs[0].changes[0].rise * 1e6
    values = dict(out_1=taps[0], out_2=taps[1], out_3=taps[2], vout=taps[3], rise=f"{{tr_1}}",
                  rise_edge="{tr_1 + 1e-09}", vout_low_at=f"{{tr_1 + {(taps[3] - 1.2) * 1e-6}}}",
                  tap_low_at="{tr_1 + 2e-06}", release=f"{rise + 5.5}u", release_edge=f"{rise + 5.501}u", hi=0,
                  lo=0, byp_1=1.2, byp_2=1.2, byp_3=1.2, glitch_at=f"{rise + 1}u", glitch_top=f"{rise + 1.01}u",
                  glitch=0, glitch_end=f"{rise + 1.02}u")
    values.update(fields)
    values.setdefault("restart", f"{{{str(values['release']).strip('{}')} + 50e-09}}".replace("u + ", "e-6 + "))
    values.setdefault("restart_edge", f"{{{str(values['release']).strip('{}')} + 51e-09}}".replace("u + ", "e-6 + "))
    netlist = tmp_path / "pump.spice"
    netlist.write_text((cases / "bench_mode_pump.spice").read_text().format(**values))
    saved = saved_nodes([netlist], SKY130)
    deck = render_mode(sizes, [netlist], saved, taps, runs=runs)
    return simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))


def single_change(rise: float = 4e-6, window: float = 4e-6) -> ModeRun:
    return ModeRun("one", "4 to 1", (Change(4, 1, False, MODE_PULSE, rise, window),), LOAD_FARADS)


def test_mode_checks_pass_on_a_clean_change(cases: Path, sizes, devices, tmp_path: Path) -> None:
    output = mode_check_run(cases, sizes, devices, tmp_path, [single_change()], release="20u", release_edge="20.001u")
    found = figures(output)

    # vout falls at 1 V/us from its charged value once dis rises at 4 us, so it is 0.4 V over VDD after its charged
    # value less 1.6 V, in us; the taps reach VDD after 2 us, earlier; the hold clears 2 us after dis falls at 18 us
    charged = settled_taps(sizes, devices, 4)[3]
    assert found["one_c1_discharge_us"] == pytest.approx(charged - 1.6, abs=0.01)
    assert found["one_c1_vout_discharge_us"] == pytest.approx(charged - 1.6, abs=0.01)
    assert found["one_c1_out_3_discharge_us"] < 2
    assert found["one_c1_release_us"] == pytest.approx(2.0, abs=0.01)
    assert found["discharge_us"] == pytest.approx(charged - 1.6, abs=0.01) and found["errors"] == 0
    assert "mode check" not in output


@pytest.mark.parametrize("early, errors", [(True, 1), (False, 0)])
def test_mode_release_at_the_discharged_limit(cases: Path, sizes, devices, tmp_path: Path, early: bool,
                                              errors: int) -> None:
    # vout crosses VDD + 0.4 V at 4 us plus its charged value less 1.6 V: a release 10 ns before that is an error,
    # 10 ns after it is not
    crossing = 4 + settled_taps(sizes, devices, 4)[3] - 1.6
    release = crossing - 0.01 if early else crossing + 0.01
    output = mode_check_run(cases, sizes, devices, tmp_path, [single_change()], release=f"{release}u",
                            release_edge=f"{release + 0.001}u")
    assert figures(output)["errors"] == errors
    assert ("the hold released with vout or a tap at" in output) is bool(errors)


@pytest.mark.parametrize("glitch, errors", [(0.13, 1), (0.11, 0)])
def test_mode_bypass_enable_while_held(cases: Path, sizes, devices, tmp_path: Path, glitch: float, errors: int
                                       ) -> None:
    # byp_3 may not pass a tenth of VDD (0.12 V) while the pump is held
    output = mode_check_run(cases, sizes, devices, tmp_path, [single_change()], release="20u",
                            release_edge="20.001u", glitch=glitch)
    assert figures(output)["errors"] == errors
    assert ("mode check: xdut.byp_3 reached" in output) is bool(errors)


def test_mode_discharge_that_never_ends(cases: Path, sizes, devices, tmp_path: Path) -> None:
    # vout falls to VDD over 100 us and is still about 4.8 V at the run's end: the discharge and the release at 20 us
    # are failed checks, and no discharge time is printed, none from an earlier measure
    output = mode_check_run(cases, sizes, devices, tmp_path, [single_change()], release="20u",
                            release_edge="20.001u", vout_low_at="{tr_1 + 1e-04}")
    found = figures(output)
    assert "one_c1_discharge_us" not in found and "one_c1_vout_discharge_us" not in found
    assert "mode check: vout and the taps did not all come within 0.4 V of VDD in one_c1" in output
    assert "mode check: the hold released with vout or a tap at" in output
    assert found["errors"] == 2 and found["discharge_us"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_mode_discharge_worst_of_two_runs(cases: Path, sizes, devices, tmp_path: Path, order: int) -> None:
    # The output falls to VDD over 1.1 times the time at which dis rises, and crosses VDD + 0.4 V at 10/11 of that,
    # so the run whose dis rises at 5 us discharges in 5 us and the one at 4 us in 4 us; the summary is the longer,
    # in either order
    runs = [ModeRun(name, "4 to 1", (Change(4, 1, False, MODE_PULSE, rise, 4e-6),), LOAD_FARADS)
            for name, rise in (("early", 4e-6), ("later", 5e-6))]
    output = mode_check_run(cases, sizes, devices, tmp_path, runs if order == 0 else runs[::-1],
                            vout_low_at="{tr_1 + 1.1 * tr_1}", release="{tr_1 + 15e-06}",
                            release_edge="{tr_1 + 15.001e-06}")
    found = figures(output)
    print({name: value for name, value in found.items() if "discharge" in name})
    assert found["early_c1_discharge_us"] == pytest.approx(4.0, abs=0.02)
    assert found["later_c1_discharge_us"] == pytest.approx(5.0, abs=0.02)
    assert found["discharge_us"] == pytest.approx(5.0, abs=0.02)


def test_mode_change_that_keeps_the_old_count(cases: Path, sizes, devices, tmp_path: Path) -> None:
    # lat_1 and cnt_1 stay at VDD after the release, so the pump is not at N=1 at the end: two failed checks
    output = mode_check_run(cases, sizes, devices, tmp_path, [single_change()], release="20u", release_edge="20.001u",
                            hi=1.2)
    assert figures(output)["errors"] == 2
    assert "mode check: xdut.lat_1 strays by" in output and "mode check: xdut.cnt_1 strays by" in output


def test_mode_runs_chosen_for_characterisation(cases: Path, design: Path, tmp_path: Path) -> None:
    def write(names: str) -> str:
        benches_command(argparse.Namespace(sizes=design / "charge_pump.json", netlist=[cases / "bench_pump.spice"],
                                           devices=None, output=tmp_path, load=None, only="mode", mode_window=3e-4,
                                           mode_runs=names))
        return (tmp_path / "mode.sp").read_text()

    deck = write("down3_early,down1_early")
    assert deck.index("* Run down3_early:") < deck.index("* Run down1_early:")
    assert "* Run down1_late:" not in deck and "tran 10n 319.25u" in deck
    with pytest.raises(TayliftError, match="no mode run down2_early; the runs are down1_early, down1_late"):
        write("down1_early,down2_early")
