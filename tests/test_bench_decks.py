"""Sign-off deck tests."""

import argparse
import json
import re
import shutil
import subprocess
from collections.abc import Callable
from dataclasses import replace
from pathlib import Path

import pytest

from taylift.bench_decks import (COUNTER_FARADS, STATE_DELAY, Count, benches_command, precharge_lines,
                                 precharge_nodes, precharge_plan, render_decks, render_held, render_idle,
                                 render_settled, render_mode, render_startup, mode_runs, saved_nodes, settled_taps,
                                 stale_nodes, stale_states, state_selection, Change, ModeRun, LOAD_FARADS, MODE_PULSE)
from taylift.chain_bench import TIME_STEP
from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.render import render
from taylift.sizes import read_pump_sizes
from taylift.states import CountState, StoredState, read_run, read_states
from taylift.stress import read_raw, stress_lines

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


def wrapped(deck: str, *includes: Path, temp: float | None = None, vdd: float = 1.2) -> str:
    """A generated deck with the supply parameter, the temperature where given, and the cells that signoff would
    add."""
    title, rest = deck.split("\n", 1)
    lines = [title, f".param vdd={vdd:g}", *([] if temp is None else [f".temp {temp:g}"]),
             *(f".include {path}" for path in includes)]
    return "\n".join(lines) + "\n" + rest


def arguments(sizes: Path, netlist: Path, output: Path, design_root: Path, **fields: object) -> argparse.Namespace:
    """The benches command's arguments, with stored states taken from the design root given unless fields say
    otherwise."""
    values = dict(sizes=sizes, netlist=[netlist], devices=None, output=output, load=None, only=None, mode_window=None,
                  mode_runs=None, states=True, design=design_root, stale=None, reltol=None)
    return argparse.Namespace(**(values | fields))


def stored(cases: Path, root: Path, *corners: str) -> Path:
    """A design root whose sky130 state folder holds the state case files of the corners given."""
    folder = root / "sky130" / "states"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        shutil.copy(cases / f"states_{corner}.json", folder / f"{corner}.json")
    return root


def precharged(node: str, parameter: str, default: str, scale: str = "") -> list[str]:
    """The .param line of a precharged node's default and its .ic line through that parameter."""
    value = f"{scale} * {parameter}" if scale else parameter
    return [f".param {parameter}={default}", f".ic v({node})={{{value}}}"]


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
        return benches_command(arguments(path, cases / "bench_pump.spice", tmp_path, tmp_path / "design"))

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


def test_precharge_plan_of_three_stages() -> None:
    taps = (2.3, 3.4, 4.5)
    plan = precharge_plan(Count(3), taps)
    print([(entry.node, entry.parameter, entry.default, entry.pump) for entry in plan])

    # The latch at N=3, the hold latch released and the lowest stage bypassed, then the active stages' nodes
    assert [(entry.node, entry.parameter, entry.default, entry.pump) for entry in plan[:7]] == [
        ("xdut.lat_1", "pre_lat_1", "{vdd}", False), ("xdut.lat_0", "pre_lat_0", "0", False),
        ("xdut.hold", "pre_hold", "0", False), ("xdut.hold_b", "pre_hold_b", "{vdd}", False),
        ("xdut.byp_1", "pre_byp_1", "{vdd}", False), ("xdut.byp_2", "pre_byp_2", "0", False),
        ("xdut.byp_3", "pre_byp_3", "0", False)]
    assert [(entry.node, entry.default) for entry in plan[7:]] == [
        (node, "{vdd}" if volts is None else f"{volts:.4f}") for node, volts in precharge_nodes(3, taps)]
    assert all(entry.pump for entry in plan[7:])
    parameters = [entry.parameter for entry in plan]
    assert len(set(parameters)) == len(plan) and "pre_xs2_a" in parameters and "pre_vout" in parameters

    # Every .param ahead of every .ic, and only the pump nodes scaled
    lines = precharge_lines(plan)
    assert lines[:len(plan)] == [f".param {entry.parameter}={entry.default}" for entry in plan]
    assert lines[len(plan):] == [f".ic v({entry.node})={{{entry.parameter}}}" for entry in plan]
    scaled = precharge_lines(plan, "precharge")
    assert scaled[:len(plan)] == lines[:len(plan)]
    assert ".ic v(xdut.lat_1)={pre_lat_1}" in scaled and ".ic v(xdut.byp_1)={pre_byp_1}" in scaled
    assert ".ic v(vout)={precharge * pre_vout}" in scaled and ".ic v(xdut.xs2.a)={precharge * pre_xs2_a}" in scaled


# Stored states
def made_state(corner: str, temp: float, counts: dict[int, dict[str, float]], vdd: float = 1.2) -> StoredState:
    return StoredState("sky130", corner, temp, vdd, {stages: CountState(stages, nodes, 20, 50.0, 20.025e-6, "run.log")
                                                     for stages, nodes in counts.items()}, Path(f"{corner}.json"))


def test_state_selection_under_its_temperature_and_supply() -> None:
    plan = precharge_plan(Count(4), (2.3, 3.4, 4.5, 5.6))
    states = [made_state("tt", 27, {4: {"vout": 5.1, "xdut.out_3": 4.0593, "xdut.lat_1": 1.19999}}),
              made_state("ss_cold", -40, {4: {"vout": 4.4, "xdut.out_3": 3.5526, "xdut.lat_1": 1.2}})]
    lines = state_selection(plan, Count(4), states)
    print("\n".join(lines))

    # In the plan's order, each state's values inside the test of its own temperature and supply
    assert lines == [
        "if abs(temperature - (27)) < 0.01", "  if abs(supply - (1.2)) < 1e-06", "    alterparam pre_lat_1=1.19999",
        "    alterparam pre_out_3=4.0593", "    alterparam pre_vout=5.1", "    let stored = 1",
        "    echo progress: precharge from the settled state stored for tt", "  end", "end",
        "if abs(temperature - (-40)) < 0.01", "  if abs(supply - (1.2)) < 1e-06", "    alterparam pre_lat_1=1.2",
        "    alterparam pre_out_3=3.5526", "    alterparam pre_vout=4.4", "    let stored = 1",
        "    echo progress: precharge from the settled state stored for ss_cold", "  end", "end"]


def test_stored_files_set_every_precharged_node(cases: Path, tmp_path: Path) -> None:
    states = read_states(SKY130, stored(cases, tmp_path / "design", "tt", "ss_cold"))
    for stages in (4, 1):
        plan = precharge_plan(Count(stages), (2.0,) * stages)
        lines = state_selection(plan, Count(stages), states)
        for state in states:
            start = lines.index(f"    echo progress: precharge from the settled state stored for {state.corner}")
            nodes = state.counts[stages].nodes
            assert lines[start - len(plan) - 1:start - 1] == [
                f"    alterparam {entry.parameter}={nodes[entry.node]:.6g}" for entry in plan]
        assert stale_nodes(plan, Count(stages), states) == []


def test_state_of_another_count_adds_nothing() -> None:
    plan = precharge_plan(Count(4), (2.3, 3.4, 4.5, 5.6))
    states = [made_state("tt", 27, {1: {"vout": 2.2, "xdut.lat_1": 0.0}})]
    assert state_selection(plan, Count(4), states) == []
    assert stale_nodes(plan, Count(4), states) == []


def test_state_that_lacks_a_node_leaves_its_default(cases: Path, sizes, devices, tmp_path: Path, capsys) -> None:
    tt, = read_states(SKY130, stored(cases, tmp_path / "design", "tt"))
    nodes = dict(tt.counts[4].nodes)
    del nodes["xdut.out_2"]
    partial = replace(tt, counts={4: replace(tt.counts[4], nodes=nodes)})
    taps = settled_taps(sizes, devices, 4)
    plan = precharge_plan(Count(4), taps)
    lines = state_selection(plan, Count(4), [partial])
    assert not [line for line in lines if "pre_out_2" in line] and "    alterparam pre_out_3=4.0593" in lines
    assert len([line for line in lines if "alterparam" in line]) == len(plan) - 1
    assert stale_nodes(plan, Count(4), [partial]) == [("tt", ["xdut.out_2"])]

    # The deck keeps the model's value as the node's default and says which node the state lacks
    netlist = cases / "bench_pump.spice"
    deck = render_settled(sizes, [netlist], saved_nodes([netlist], SKY130), Count(4), taps, states=[partial])
    assert set(precharged("xdut.out_2", "pre_out_2", f"{taps[1]:.4f}")) <= set(deck.splitlines())
    assert "benches: the state of tt at N=4 lacks xdut.out_2, which keep the model's values" in capsys.readouterr().out


def test_stale_state_takes_another_corner(cases: Path, tmp_path: Path) -> None:
    states = read_states(SKY130, stored(cases, tmp_path / "design", "tt", "ss_cold"))
    cold, tt = states
    stale = stale_states(states, "tt:ss_cold")
    print([(state.corner, state.temp, state.counts[4].nodes["vout"], state.path.name) for state in stale])

    # ss_cold keeps its temperature and supply, takes tt's values and says so; tt is left as it was
    assert [state.corner for state in stale] == ["ss_cold from tt", "tt"] and stale[1] == tt
    assert (stale[0].temp, stale[0].vdd, stale[0].counts, stale[0].path) == (cold.temp, cold.vdd, tt.counts, tt.path)
    assert stale_states(states, "ss_cold:tt")[1].counts == cold.counts

    # Either corner unknown, or no pair at all
    for pair, name in (("tt:nowhere", "nowhere"), ("nowhere:ss_cold", "nowhere"), ("tt", "(none)")):
        with pytest.raises(TayliftError) as caught:
            stale_states(states, pair)
        print(caught.value)
        assert str(caught.value) == f"--stale {pair}: no stored state of {name} (has ss_cold, tt)"


def test_command_takes_the_stored_states(cases: Path, design: Path, tmp_path: Path) -> None:
    root = stored(cases, tmp_path / "design", "tt", "ss_cold")

    def n4(**fields: object) -> str:
        output = tmp_path / "benches"
        benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", output, root,
                                  only="n4", **fields))
        return (output / "n4.sp").read_text()

    # Every deck of a stored count picks its state; the files hold N=4 and N=1, and the idle and held decks set no
    # precharge
    benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", tmp_path / "every", root))
    for bench in ("n4", "n3", "n2", "n1", "startup", "idle", "mode", "phases", "held"):
        deck = (tmp_path / "every" / f"{bench}.sp").read_text()
        picked = "echo progress: precharge from the settled state stored for ss_cold" in deck
        print(bench, "picks a stored state" if picked else "has no stored state")
        assert picked is (bench not in ("n3", "n2", "idle", "held"))
        assert ("alterparam pre_" in deck) is picked

    # Both stored states, named in the title
    deck = n4()
    lines = deck.splitlines()
    assert "tt.json" in lines[0] and "ss_cold.json" in lines[0]
    assert lines.index("if abs(temperature - (-40)) < 0.01") < lines.index("    alterparam pre_vout=4.4")
    assert "    echo progress: precharge from the settled state stored for tt" in lines
    assert "    alterparam pre_vout=5.1" in lines

    # None with --no-states, and none at a characterisation load, whose settled state differs
    for fields in (dict(states=False), dict(load=2e-6)):
        deck = n4(**fields)
        assert "alterparam" not in deck and "tt.json" not in deck.splitlines()[0]

    # With --stale tt:ss_cold the -40 C test sets tt's values
    lines = n4(stale="tt:ss_cold").splitlines()
    cold = lines.index("if abs(temperature - (-40)) < 0.01")
    assert "    alterparam pre_vout=5.1" in lines[cold:] and "    alterparam pre_vout=4.4" not in lines


def test_command_sets_one_reltol_for_every_bench(cases: Path, design: Path, tmp_path: Path) -> None:
    output = tmp_path / "benches"
    benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", output, tmp_path / "design",
                              reltol=1e-5))
    for bench in ("n4", "n3", "n2", "n1", "startup", "idle", "mode", "phases", "held"):
        deck = (output / f"{bench}.sp").read_text().splitlines()
        assert ".options reltol=10u" in deck, bench
    assert "option reltol=10u" in (output / "startup.sp").read_text().splitlines()

    # Just past either end of the range fails, before any deck is written
    for reltol in (0.9e-6, 1.1e-3):
        with pytest.raises(TayliftError, match=f"reltol {reltol:g} is outside 1e-06 to 0.001"):
            benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", tmp_path / "refused",
                                      tmp_path / "design", reltol=reltol))
    assert not (tmp_path / "refused").exists()


# Rendered decks
def test_rendered_decks(cases: Path, sizes, devices) -> None:
    netlist = cases / "bench_pump.spice"
    decks = render_decks(sizes, devices, [netlist], saved_nodes([netlist], SKY130))
    assert list(decks) == ["n4", "n3", "n2", "n1", "startup", "idle", "mode", "phases", "held"]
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
    for lines in (precharged("xdut.lat_1", "pre_lat_1", "{vdd}"), precharged("xdut.lat_0", "pre_lat_0", "0"),
                  precharged("xdut.hold", "pre_hold", "0"), precharged("xdut.hold_b", "pre_hold_b", "{vdd}"),
                  precharged("xdut.byp_1", "pre_byp_1", "{vdd}"), precharged("xdut.byp_2", "pre_byp_2", "0"),
                  precharged("xdut.xs2.a", "pre_xs2_a", "{vdd}"),
                  precharged("xdut.out_2", "pre_out_2", f"{taps[0]:.4f}"),
                  precharged("vout", "pre_vout", f"{taps[2]:.4f}")):
        assert set(lines) <= set(n3)
    assert not [line for line in n3 if line.startswith((".ic", ".param")) and ("g_1" in line or "out_1" in line)]
    assert "let limit = 300" in n3 and "  echo drift_uv = $&drift_uv" in n3
    assert "efficiency" not in decks["n3"] and "  echo efficiency = $&efficiency_percent" in decks["n4"].splitlines()
    assert "  echo efficiency_integral = $&efficiency_integral" in decks["n4"].splitlines()

    # The settling loop stops 25 ns past each whole cycle, with the step held to 100 ns, and reports its effort
    assert "let margin = 2.5e-08" in n3 and "tran 10n 300.25u 0 100n" in n3
    assert n3[n3.index("while cycles le limit"):].index("end") + 1 == n3[n3.index("while cycles le limit"):].index(
        "rusage tranpoints traniter trantime")

    # The n4 deck alone counts the supply charge, on a 1 nF capacitor that starts empty
    n4 = decks["n4"].splitlines()
    counter = ["fcount qcount 0 vvdd 1", "ccount qcount 0 1n", "rcount qcount 0 1e18", ".ic v(qcount)=0",
               ".save v(qcount)"]
    assert n4[n4.index(counter[0]):n4.index(counter[0]) + 5] == counter and "qcount" not in decks["n3"]
    assert "let supply_counted = vecmin(v(vdd)) * 1e-09 * (charge_stop - charge_start)" in n4

    # Each settled deck prints its count, the time and every precharged node, with no stored state to pick
    assert ["  echo state: count 3", "  echo state: time $&state_time"] == [
        line for line in n3 if line.startswith("  echo state: ")][:2]
    printed = [line.split()[-2] for line in n3 if line.startswith("  echo state: ")][2:]
    assert printed == [entry.node for entry in precharge_plan(Count(3), taps)]
    assert "  echo progress: precharge from the model at tt" in n3 and "alterparam" not in decks["n3"]

    # Start-up: the pump nodes' precharge scaled by a parameter, crossing at 90 % of the settled output
    startup = decks["startup"].splitlines()
    assert ".param precharge=1" in startup and "alterparam precharge=0" in startup
    assert set(precharged("vout", "pre_vout", f"{settled_taps(sizes, devices, 4)[3]:.4f}", "precharge")) <= set(startup)
    assert set(precharged("xdut.xs1.a", "pre_xs1_a", "{vdd}", "precharge")) <= set(startup)
    assert set(precharged("xdut.lat_1", "pre_lat_1", "{vdd}")) <= set(startup)
    assert set(precharged("xdut.hold_b", "pre_hold_b", "{vdd}")) <= set(startup)
    assert "let target = 0.9 * mean_now" in startup and "stop when v(vout) > $target_volts" in startup
    assert "tran 10n 300.5u 0 100n" in startup and "option reltol=100u" in startup
    assert startup[startup.index("tran 10n 300.5u 0 100n") + 1] == "rusage tranpoints traniter trantime"

    # Idle: gmin, nodeset of the count and of the pump at VDD, both counts
    idle = decks["idle"].splitlines()
    assert ".options gmin=1e-14" in idle and "vclk clk 0 dc 0" in idle and "iload" not in decks["idle"]
    assert ".options reltol=1m" in idle
    assert ".param count_n1=1 count_n0=1 bypass_1=0 bypass_2=0 bypass_3=0" in idle
    assert ".nodeset v(xdut.lat_1)={count_n1 * vdd}" in idle and ".nodeset v(xdut.g_2)={(1 - bypass_2) * vdd}" in idle
    assert "alterparam bypass_3=1" in idle and idle.count("op") == 2

    # Held: dis high with the clock stopped, the taps tied to vdd through 1e15 Ohm while the pump discharges itself,
    # with no load and then 1 uA, and through 1 Ohm when forced; an operating point and a raw file per case
    held = decks["held"].splitlines()
    assert "vdis dis 0 dc {vdd}" in held and "vclk clk 0 dc 0" in held and ".options reltol=1m" in held
    assert "vn1 n1 0 dc {vdd}" in held and "vn0 n0 0 dc {vdd}" in held
    assert "iload vout vss dc {load_amps}" in held and "vforce force 0 dc {vdd}" in held
    assert [line for line in held if line.startswith("rforce")] == [
        "rforce1 xdut.out_1 force {force_ohms}", "rforce2 xdut.out_2 force {force_ohms}",
        "rforce3 xdut.out_3 force {force_ohms}", "rforce4 vout force {force_ohms}"]
    assert ".param load_amps=0 force_ohms=1e+15" in held
    commands = [line for line in held if not line.startswith(("* Operating point", "* values that are no DC state",
                                                               "* trial of the detector"))]
    loaded = commands.index("* The pump discharged by its own ladder, 1 uA from vout")
    assert commands[loaded + 1:loaded + 6] == ["alterparam load_amps=1e-06", "alterparam force_ohms=1e+15", "reset",
                                               "optran 1 1 1 0 1u 0", "op"]
    forced = commands.index("* Every tap forced to VDD by the bench, no load")
    assert commands[forced + 1:forced + 6] == ["alterparam load_amps=0", "alterparam force_ohms=1", "reset",
                                               "optran 1 1 1 0 1u 0", "op"]
    assert held.count("op") == 3 and [line for line in held if line.startswith("  write ")] == [
        "  write stress_unloaded.raw", "  write stress_loaded.raw", "  write stress_forced.raw"]
    assert ".nodeset v(xdut.hold)={vdd}" in held and ".nodeset v(xdut.hold_b)=0" in held
    assert ".nodeset v(vout)={vdd}" in held
    assert (".save i(vforce) v(force) v(xdut.hold) v(xdut.run) v(xdut.byp_1) v(xdut.byp_2) v(xdut.byp_3) v(xdut.lat_1) "
            "v(xdut.lat_0) v(xdut.cnt_1) v(xdut.cnt_0) v(xdut.done)") in held


def test_command_writes_every_deck(cases: Path, design: Path, tmp_path: Path) -> None:
    status = benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", tmp_path / "benches",
                                       tmp_path / "design"))
    written = sorted(path.name for path in (tmp_path / "benches").iterdir())
    print(written)
    assert status == 0
    assert written == ["held.sp", "idle.sp", "mode.sp", "n1.sp", "n2.sp", "n3.sp", "n4.sp", "phases.sp",
                       "startup.sp"]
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
                   load_farads=100e-12, counter_farads=COUNTER_FARADS)
    return "\n".join([
        "* efficiency measure on made-up waveforms",
        "vvdd vdd 0 dc 1.2",
        "isupply vdd 0 dc 6u",
        f"vvout vout 0 pwl(0 {start} 10u {stop})",
        "fcount qcount 0 vvdd 1",
        f"ccount qcount 0 {COUNTER_FARADS:g}",
        "rcount qcount 0 1e18",
        ".ic v(qcount)=0",
        ".control",
        "tran 10n 10.001u",
        "let cycles = 10",
        "let period = 1e-6",
        block,
        "echo efficiency = $&efficiency_percent",
        "echo efficiency_integral = $&efficiency_integral",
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
    found = figures(output)
    print(f"efficiency {found['efficiency']} %, from the integral {found['efficiency_integral']} %, hand calculation "
          f"{percent} %")
    assert found["efficiency"] == pytest.approx(percent, abs=1e-3)
    assert found["efficiency_integral"] == pytest.approx(percent, abs=1e-3)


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


def bench_pump_settled() -> dict[str, float]:
    """The hand-made pump's settled nodes at N=4: the taps and stage nodes at VDD through their resistors, the gates at
    0 V, and vout with the top stage's output node at 5.7 V less 30 kOhm times 1 uA."""
    nodes = {"xdut.lat_1": 1.2, "xdut.lat_0": 1.2, "xdut.hold": 0.0, "xdut.hold_b": 1.2, "xdut.byp_1": 0.0,
             "xdut.byp_2": 0.0, "xdut.byp_3": 0.0, "vout": 5.67, "xdut.xs4.b": 5.67}
    for k in range(1, 5):
        nodes |= {f"xdut.xs{k}.a": 1.2, f"xdut.h_{k}": 1.2, f"xdut.c_{k}": 1.2}
        if k < 4:
            nodes |= {f"xdut.out_{k}": 1.2, f"xdut.xs{k}.b": 1.2, f"xdut.g_{k}": 0.0}
    return nodes


def test_settled_deck_prints_the_settled_state(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump.spice"
    deck = render_settled(sizes, [netlist], saved_nodes([netlist], SKY130), Count(4),
                          settled_taps(sizes, devices, 4))
    output = simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice", temp=27))
    (tmp_path / "run.log").write_text(output)
    state = read_run(tmp_path / "run.log", 4)
    print(state)

    # The first point past the state delay after the last whole cycle, and every precharged node at its settled value
    period = 1 / sizes.clock.frequency_hz
    assert state.cycles == figures(output)["cycles"] and state.drift_uv == figures(output)["drift_uv"]
    assert STATE_DELAY <= state.time_s - state.cycles * period < STATE_DELAY + TIME_STEP
    assert list(state.nodes) == [entry.node for entry in precharge_plan(Count(4), settled_taps(sizes, devices, 4))]
    settled = bench_pump_settled()
    wrong = {node: (volts, settled[node]) for node, volts in state.nodes.items() if abs(volts - settled[node]) > 1e-3}
    print("printed and settled values that differ:", wrong)
    assert not wrong


def state_run(cases: Path, sizes, devices, tmp_path: Path, temp: float, vdd: float) -> tuple[str, dict[str, float]]:
    """Run the n4 deck with the stored states of tt, ss_cold and a 27 C corner at 1.3 V on the hand-made pump at the
    temperature and supply given, and return its output and every saved node at time 0."""
    root = stored(cases, tmp_path / "design", "tt", "ss_cold")
    high = json.loads((cases / "states_tt.json").read_text()) | {"corner": "tt_high", "vdd": 1.3}
    high["counts"]["4"]["nodes"] |= {"vout": 5.3, "xdut.out_3": 4.2}
    (root / "sky130" / "states" / "tt_high.json").write_text(json.dumps(high))
    states = read_states(SKY130, root)
    assert [state.corner for state in states] == ["ss_cold", "tt", "tt_high"]
    netlist = cases / "bench_pump.spice"
    deck = render_settled(sizes, [netlist], saved_nodes([netlist], SKY130), Count(4), settled_taps(sizes, devices, 4),
                          states=states)
    run = tmp_path / f"temp_{temp:g}"
    output = simulate(run, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice", temp=temp,
                                             vdd=vdd))
    plot, = read_raw(run / "stress.raw")
    return output, {node: float(plot.samples[0, column]) for node, column in plot.columns.items()}


@pytest.mark.parametrize("temp, vdd, source, vout, out_3", [
    (-40, 1.2, "the settled state stored for ss_cold", 4.4, 3.5526),
    (27, 1.2, "the settled state stored for tt", 5.1, 4.0593),
    (27, 1.3, "the settled state stored for tt_high", 5.3, 4.2),
    (125, 1.2, "the model at tt", None, None),
])
def test_settled_deck_takes_the_state_of_its_corner(cases: Path, sizes, devices, tmp_path: Path, temp: float,
                                                    vdd: float, source: str, vout: float | None, out_3: float | None
                                                    ) -> None:
    output, start = state_run(cases, sizes, devices, tmp_path, temp, vdd)
    taps = settled_taps(sizes, devices, 4)
    vout = round(taps[3], 4) if vout is None else vout
    out_3 = round(taps[2], 4) if out_3 is None else out_3
    print(f"at {temp} C and {vdd} V: vout {start['vout']} V and out_3 {start['xdut.out_3']} V at 0 s")

    # One precharge source, and the run starts from its values, the latch at N=4 whichever it is
    assert re.findall(r"(?m)^progress: precharge from .*$", output) == [f"progress: precharge from {source}"]
    assert start["vout"] == pytest.approx(vout, abs=1e-6)
    assert start["xdut.out_3"] == pytest.approx(out_3, abs=1e-6)
    assert start["xdut.lat_1"] == pytest.approx(vdd, abs=1e-4) and start["xdut.byp_3"] == pytest.approx(0, abs=1e-4)
    assert figures(output)["vout"] == pytest.approx(5.67, abs=1e-3)


def test_efficiency_counts_the_known_supply_charge(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump_known_supply.spice"
    deck = render_settled(sizes, [netlist], saved_nodes([netlist], SKY130), Count(4),
                          settled_taps(sizes, devices, 4))
    output = simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice", temp=27))
    found = figures(output)

    # Over the last 5 periods of 1 us: 5 pulses of 20 uA for 0.5 us, 50 pC from 1.2 V, 60 pJ; the load takes 1 uA at
    # 5 V less 1 uV for 5 us, 25 pJ less 5 aJ, and the held output leaves the load capacitor's energy as it was
    assert 1 / sizes.clock.frequency_hz == pytest.approx(1e-6)
    supply = 1.2 * 5 * 20e-6 * 0.5e-6
    delivered = 1e-6 * (5 - 1e-6) * 5e-6
    percent = 100 * delivered / supply
    print(f"efficiency {found['efficiency']} %, from the integral {found['efficiency_integral']} %, hand calculation "
          f"{percent:.5f} %")
    assert found["vout"] == pytest.approx(5 - 1e-6, abs=1e-5)
    assert found["efficiency"] == pytest.approx(percent, rel=1e-3)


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


# The held bench on a hand-made pump whose hold latch, run, bypass enable and done the test sets
def held_run(cases: Path, sizes, tmp_path: Path, netlist: Path | None = None, **fields: str) -> str:
    """Run the held deck on the pump given, or on the held stand-in filled in with the fields, and return ngspice's
    output. By default the stand-in is held by dis, at N=4, with done at VDD and an operating point in every case."""
    if netlist is None:
        values = dict(hold="v(dis)", run="v(vdd) - v(dis)", byp_2="v(vdd) - v(n1)", done="v(vdd)", stall="0")
        netlist = tmp_path / "pump.spice"
        netlist.write_text((cases / "bench_held_pump.spice").read_text().format(**(values | fields)))
    deck = render_held(sizes, [netlist], saved_nodes([netlist], SKY130))
    return simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice"))


def parallel(*ohms: float) -> float:
    return 1 / sum(1 / value for value in ohms)


# The stand-in's taps over VDD in mV, by hand. Open, each tap's current into its resistance with 1e15 Ohm beside it:
# vout 3 uA * 100 kOhm = 300 mV over out_2's 5 uA * 30 kOhm = 150 mV; with the 1 uA load, vout (3 - 1) uA * 100 kOhm =
# 200 mV, still the highest. Forced, each resistance beside 1 Ohm: out_2 5 uA * (30 kOhm || 1 Ohm) = 4.99983 uV over
# vout's 3 uA * (100 kOhm || 1 Ohm) = 2.99997 uV
HELD_TAPS_MV = {"unloaded": 1e3 * 3e-6 * parallel(100e3, 1e15), "loaded": 1e3 * 2e-6 * parallel(100e3, 1e15),
                "forced": 1e3 * 5e-6 * parallel(30e3, 1)}
HELD_NAMES = ("unloaded", "loaded", "forced")


def test_held_deck_on_a_held_pump(cases: Path, sizes, tmp_path: Path) -> None:
    output = held_run(cases, sizes, tmp_path)
    found = figures(output)

    # done at VDD in every case: none stuck, and no held check fails
    assert found["stuck"] == 0 and "held check" not in output
    assert [found[f"done_{name}_v"] for name in HELD_NAMES] == pytest.approx([1.2] * 3)

    # The tap sources return 8.12 uA into vdd through the tap resistors, less the 1 uA that the load takes to vss, so
    # the supply current reads negative
    assert found["ivdd_unloaded_ua"] == pytest.approx(-8.12, abs=1e-4)
    assert found["ivdd_loaded_ua"] == pytest.approx(-7.12, abs=1e-4)

    # A raw file per case, each holding its own vout, and the overstress check reads them all: its largest voltage is
    # the unloaded vout against vss
    assert sorted(path.name for path in tmp_path.glob("stress*.raw")) == [
        "stress_forced.raw", "stress_loaded.raw", "stress_unloaded.raw"]
    vout = {}
    for name in HELD_NAMES:
        plot, = read_raw(tmp_path / f"stress_{name}.raw")
        vout[name] = float(plot.samples[0, plot.columns["vout"]])
    print(vout)
    assert vout == pytest.approx({"unloaded": 1.5, "loaded": 1.4, "forced": 1.2 + 3e-6 * parallel(100e3, 1)},
                                 abs=1e-9)
    assert checked(tmp_path, tmp_path / "pump.spice")["vmax_v"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("done, stuck", [(1.07, 3), (1.09, 0)])
def test_held_done_at_the_stuck_limit(cases: Path, sizes, tmp_path: Path, done: float, stuck: int) -> None:
    # done counts as stuck below 0.9 * VDD, 1.08 V at 1.2 V
    output = held_run(cases, sizes, tmp_path, done=f"{done}")
    found = figures(output)
    assert found["stuck"] == stuck and found["done_loaded_v"] == pytest.approx(done)
    assert ("unloaded: done at 1.07 V and the hold would never clear" in output.splitlines()) is bool(stuck)


@pytest.mark.parametrize("done, low", [
    # Low once the taps are forced to VDD, where vout is 3 uV over it, not 200 mV or more
    ("v(vout) - v(vdd) > 0.1 ? v(vdd) : 0", {"forced"}),
    # Low from the loaded case's 200 mV over VDD down, so loaded and forced
    ("v(vout) - v(vdd) > 0.25 ? v(vdd) : 0", {"loaded", "forced"}),
    # Low at the loaded case's 200 mV alone
    ("abs(v(vout) - v(vdd) - 0.2) < 0.05 ? 0 : v(vdd)", {"loaded"}),
])
def test_held_counts_the_cases_with_done_low(cases: Path, sizes, tmp_path: Path, done: str, low: set[str]) -> None:
    output = held_run(cases, sizes, tmp_path, done=done)
    found = figures(output)
    assert found["stuck"] == len(low)
    for name in HELD_NAMES:
        assert found[f"done_{name}_v"] == pytest.approx(0 if name in low else 1.2)
        assert (f"{name}: done at 0 V and the hold would never clear" in output.splitlines()) is (name in low)
        assert found[f"tap_{name}_mv"] == pytest.approx(HELD_TAPS_MV[name], rel=1e-5)


@pytest.mark.parametrize("fields, line", [
    (dict(hold="0"), "held check: xdut.hold strays by 1.2 V from VDD (unloaded): the pump is not held"),
    (dict(byp_2="v(vdd)"), "held check: xdut.byp_2 strays by 1.2 V from 0 V (loaded): the pump is not held"),
])
def test_held_withholds_stuck_when_not_held(cases: Path, sizes, tmp_path: Path, fields: dict[str, str], line: str
                                            ) -> None:
    output = held_run(cases, sizes, tmp_path, **fields)
    assert "stuck" not in figures(output) and line in output
    assert "stuck not printed: 3 held checks failed" in output


@pytest.mark.parametrize("run, printed", [(0.13, False), (0.11, True)])
def test_held_check_at_its_limit(cases: Path, sizes, tmp_path: Path, run: float, printed: bool) -> None:
    # run may sit up to a tenth of VDD, 0.12 V, over 0 V
    output = held_run(cases, sizes, tmp_path, run=f"{run}")
    assert ("stuck" in figures(output)) is printed
    assert ("held check: xdut.run strays by 0.13 V from 0 V (forced)" in output) is not printed


def test_held_withholds_stuck_without_operating_point(cases: Path, sizes, tmp_path: Path) -> None:
    output = held_run(cases, sizes, tmp_path, cases / "bench_pump_no_op.spice")
    assert "stuck" not in figures(output) and "stuck not printed: 3 held checks failed" in output
    for name in HELD_NAMES:
        assert f"held check: the operating point of the {name} case did not converge" in output
    assert not list(tmp_path.glob("stress*.raw"))


def test_held_case_without_operating_point_reads_no_other_case(cases: Path, sizes, tmp_path: Path) -> None:
    # No operating point with the load's 200 mV on vout: the loaded case fails alone, and reads nothing of the
    # unloaded case before it
    output = held_run(cases, sizes, tmp_path, stall="abs(v(vout) - v(vdd) - 0.2) < 0.05")
    found = figures(output)
    assert "stuck" not in found and "stuck not printed: 1 held checks failed" in output
    assert "held check: the operating point of the loaded case did not converge" in output
    assert "tap_loaded_mv" not in found and "done_loaded_v" not in found
    assert found["tap_unloaded_mv"] == pytest.approx(300) and found["done_forced_v"] == pytest.approx(1.2)
    assert sorted(path.name for path in tmp_path.glob("stress*.raw")) == ["stress_forced.raw", "stress_unloaded.raw"]


def test_held_never_counts_an_unread_done(cases: Path, sizes, tmp_path: Path) -> None:
    # run at VDD and done at 0 V, on nodes that reach no device, so that the saved nodes leave them out: the deck
    # checks and counts them all the same, or prints no stuck
    netlist = cases / "bench_held_pump_unsaved.spice"
    assert not {"xdut.run", "xdut.done"} & set(saved_nodes([netlist], SKY130))
    output = held_run(cases, sizes, tmp_path, netlist)
    found = figures(output)
    print("run and done read as", found.get("done_unloaded_v"), "and stuck printed as", found.get("stuck"))
    assert "stuck" not in found or found["stuck"] == 3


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


def test_startup_deck_settles_from_the_stored_state(cases: Path, sizes, devices, tmp_path: Path) -> None:
    netlist = cases / "bench_pump.spice"
    states = read_states(SKY130, stored(cases, tmp_path / "design", "tt", "ss_cold"))
    deck = render_startup(sizes, [netlist], saved_nodes([netlist], SKY130), settled_taps(sizes, devices, 4), states)
    output = simulate(tmp_path, "run.sp", wrapped(deck, netlist, cases / "bench_stand_in_devices.spice", temp=-40))
    assert "progress: precharge from the settled state stored for ss_cold" in output

    # The settling run starts from ss_cold's values and the start-up run from 0 V on every pump node, with the
    # latch at N=4 in both, so the rise is the one from the model's precharge
    starts = {}
    for name in ("stress_settling.raw", "stress_startup.raw"):
        plot, = read_raw(tmp_path / name)
        starts[name] = {node: float(plot.samples[0, plot.columns[node]]) for node in ("vout", "xdut.out_3",
                                                                                      "xdut.lat_1")}
    print(starts)
    assert starts["stress_settling.raw"] == pytest.approx({"vout": 4.4, "xdut.out_3": 3.5526, "xdut.lat_1": 1.2})
    assert starts["stress_startup.raw"] == pytest.approx({"vout": 0, "xdut.out_3": 0, "xdut.lat_1": 1.2}, abs=1e-9)
    assert figures(output)["rise_us"] == pytest.approx(3 * 2.302585 - 0.5, abs=0.02)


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
    assert lines[0].startswith("* mode: count changes through dis") and ".options reltol=100u" in lines
    assert ".param load_farads=1e-10 tn_1=2.75e-06 hi_1=0 lo_1=0 tr_1=5.25e-06 tf_1=1.925e-05" in deck
    vout = f"{settled_taps(sizes, devices, 4)[3]:.4f}"
    assert "cload vout 0 {load_farads}" in lines and set(precharged("vout", "pre_vout", vout)) <= set(lines)
    assert set(precharged("xdut.lat_1", "pre_lat_1", "{vdd}")) <= set(lines)
    assert set(precharged("xdut.byp_3", "pre_byp_3", "0")) <= set(lines)

    # Each run resets with its parameters, runs, and writes its own raw file for the overstress check
    for run in mode_runs():
        written = lines.index(f"write stress_{run.name}.raw")
        assert lines[written - 2:written] == [f"tran 10n {run.stop * 1e6:g}u 0 100n",
                                              "rusage tranpoints traniter trantime"]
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
    assert light_out > heavy_out + 2 and set(precharged("vout", "pre_vout", f"{heavy_out:.4f}")) <= set(
        heavy.splitlines())

    # Just past either end of the sweep fails
    for load in (0.099e-6, 10.1e-6):
        with pytest.raises(TayliftError, match="outside 1e-07 to 1e-05 A"):
            render_decks(sizes, devices, [netlist], saved, load)


@pytest.mark.parametrize("load, only, words", [(None, "n4,nine", "no bench nine"),
                                               (2e-6, "n4,idle", "--load applies to n1, n2, n3, n4 alone")])
def test_command_refuses_wrong_choices(cases: Path, design: Path, tmp_path: Path, load, only: str, words: str
                                       ) -> None:
    with pytest.raises(TayliftError, match=words):
        benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", tmp_path,
                                  tmp_path / "design", load=load, only=only))
    assert not list(tmp_path.iterdir())


def test_mode_window_for_characterisation(cases: Path, sizes, devices, design: Path, tmp_path: Path) -> None:
    runs = {run.name: run for run in mode_runs(300e-6)}
    assert runs["down3_early"].changes[0].window == pytest.approx(300e-6)
    assert runs["short_pulse"].changes[0].window == pytest.approx(300e-6)
    with pytest.raises(TayliftError, match="mode window 9e-06 s is outside 1e-05 to 0.0005 s"):
        benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", tmp_path,
                                  tmp_path / "design", only="mode", mode_window=9e-6))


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
        benches_command(arguments(design / "charge_pump.json", cases / "bench_pump.spice", tmp_path,
                                  tmp_path / "design", only="mode", mode_window=3e-4, mode_runs=names))
        return (tmp_path / "mode.sp").read_text()

    deck = write("down3_early,down1_early")
    assert deck.index("* Run down3_early:") < deck.index("* Run down1_early:")
    assert "* Run down1_late:" not in deck and "tran 10n 319.25u" in deck
    with pytest.raises(TayliftError, match="no mode run down2_early; the runs are down1_early, down1_late"):
        write("down1_early,down2_early")
