"""Pump study tests."""

import json
from pathlib import Path

import pytest

from taylift import pump_study
from taylift.errors import TayliftError
from taylift.kits import SignoffCorner
from taylift.measure import Waveform, read_traces
from taylift.pump_study import (BALANCE_SHARE, EDGE_LIMIT_NS, GAP_RANGE_NS, IDLE_BUDGET_NA, RAIL_SHARE, Outcome, Run,
                                Transition, Variant, changed_sizes, count_held, edge_gaps, execute, idle_nodesets,
                                idle_point, least_gaps, parse_variant, plate_transitions, plate_vectors,
                                precharge_nodes, render_run, slowest_edge, target_misses, transitions, write_variant)

VDD = 1.2
PERIOD = 1e-6
NS = 1e-9
TT = SignoffCorner("tt", "tt", VDD, 27)
FF_HOT = SignoffCorner("ff_hot", "ff", VDD, 125, "high", "high")


def ramp_wave(corners: list[tuple[float, float]]) -> Waveform:
    """A piecewise-linear waveform from (ns, V) corners."""
    return Waveform([t * NS for t, _ in corners], [v for _, v in corners])


def pair(gap_ab_ns: float, gap_ba_ns: float) -> tuple[list[Transition], list[Transition]]:
    """Plates a and b of one stage with 1 ns ramps (0.8 ns edges) and the given gaps at 10 % of VDD.

    Plate a falls from 100 ns, so it passes 10 % at 100.9 ns; plate b rises from 100.8 ns + gap, so it passes 10 % at
    100.9 ns + gap. Plate b falls from 600 ns and plate a rises from 600.8 ns + gap the same way.
    """
    a = ramp_wave([(0, VDD), (100, VDD), (101, 0), (600.8 + gap_ba_ns, 0), (601.8 + gap_ba_ns, VDD), (900, VDD)])
    b = ramp_wave([(0, 0), (100.8 + gap_ab_ns, 0), (101.8 + gap_ab_ns, VDD), (600, VDD), (601, 0), (900, 0)])
    return transitions(a, 0.1 * VDD, 0.9 * VDD), transitions(b, 0.1 * VDD, 0.9 * VDD)


def stage_edges(gaps: dict[int, tuple[float, float]]) -> dict[str, list[Transition]]:
    edges = {}
    for stage, (gap_ab, gap_ba) in gaps.items():
        edges[f"xdut.pa_{stage}"], edges[f"xdut.pb_{stage}"] = pair(gap_ab, gap_ba)
    return edges


# Edges
def test_transitions_of_a_ramp() -> None:
    found = transitions(ramp_wave([(0, 0), (10, 0), (15, VDD), (30, VDD), (32, 0), (40, 0)]), 0.12, 1.08)
    for edge in found:
        print(edge, f"{edge.seconds / NS:.3f} ns")
    assert [edge.rising for edge in found] == [True, False]
    assert found[0].start == pytest.approx(10.5 * NS) and found[0].seconds == pytest.approx(4.0 * NS)
    assert found[1].end == pytest.approx(31.8 * NS) and found[1].seconds == pytest.approx(1.6 * NS)
    assert found[0].low_crossing == found[0].start and found[1].low_crossing == found[1].end


def test_bump_that_turns_back_is_no_edge() -> None:
    # From 0 V up to 0.9 V and back: past 10 %, short of 90 %
    found = transitions(ramp_wave([(0, 0), (10, 0.9), (20, 0), (30, 0), (31, VDD), (40, VDD)]), 0.12, 1.08)
    assert len(found) == 1 and found[0].rising
    assert found[0].start == pytest.approx(30.1 * NS)


def test_edge_cut_by_the_window_start_is_skipped() -> None:
    found = transitions(ramp_wave([(0, 0.6), (1, VDD), (10, VDD), (11, 0), (20, 0)]), 0.12, 1.08)
    assert [edge.rising for edge in found] == [False]


def test_levels_must_rise() -> None:
    with pytest.raises(TayliftError, match="must rise"):
        transitions(ramp_wave([(0, 0), (1, VDD)]), 1.08, 0.12)


@pytest.mark.parametrize("slow", ["xdut.pa_1", "xdut.pb_1"])
@pytest.mark.parametrize("rising", [True, False])
def test_slowest_edge_in_either_plate_and_direction(slow: str, rising: bool) -> None:
    fast, slower = Transition(rising, 0.0, 0.5 * NS), Transition(rising, 0.0, 0.7 * NS)
    other = Transition(not rising, 0.0, 0.6 * NS)
    edges = {plate: [slower if plate == slow else fast, other] for plate in ("xdut.pa_1", "xdut.pb_1")}
    edge = slowest_edge(edges)
    print(edge.where, edge.seconds)
    assert edge.seconds == pytest.approx(0.7 * NS)
    assert edge.plate == slow and edge.rising == rising


def test_no_edges_fail() -> None:
    with pytest.raises(TayliftError, match="no plate edges"):
        slowest_edge({})


# Gaps
@pytest.mark.parametrize(("gap_ab", "gap_ba"), [(1.2, 2.5), (2.5, 1.2)])
def test_gaps_of_both_edges_in_either_order(gap_ab: float, gap_ba: float) -> None:
    first, second = least_gaps(stage_edges({1: (gap_ab, gap_ba)}), PERIOD, stages=1)
    print(first.where, first.seconds, "|", second.where, second.seconds)
    assert first.seconds == pytest.approx(gap_ab * NS)
    assert second.seconds == pytest.approx(gap_ba * NS)
    assert (first.falling, first.rising) == ("xdut.pa_1", "xdut.pb_1")
    assert (second.falling, second.rising) == ("xdut.pb_1", "xdut.pa_1")


@pytest.mark.parametrize("least_stage", [1, 2])
def test_least_gap_over_stages_in_either_order(least_stage: int) -> None:
    gaps = {stage: (1.1, 2.9) if stage == least_stage else (1.6, 1.4) for stage in (1, 2)}
    first, second = least_gaps(stage_edges(gaps), PERIOD, stages=2)
    print(first.where, first.seconds, "|", second.where, second.seconds)
    assert first.seconds == pytest.approx(1.1 * NS) and first.stage == least_stage
    assert second.seconds == pytest.approx(1.4 * NS) and second.stage == 3 - least_stage


def test_overlap_is_a_negative_gap() -> None:
    first, second = least_gaps(stage_edges({1: (-0.3, 1.0)}), PERIOD, stages=1)
    assert first.seconds == pytest.approx(-0.3 * NS)
    assert second.seconds == pytest.approx(1.0 * NS)


def test_least_gap_over_cycles() -> None:
    falls = [Transition(False, 100 * NS, 101 * NS), Transition(False, 1100 * NS, 1101 * NS)]
    rises = [Transition(True, 102.5 * NS, 103.5 * NS), Transition(True, 1101.9 * NS, 1102.9 * NS)]
    assert edge_gaps(falls, rises, PERIOD) == pytest.approx([1.5 * NS, 0.9 * NS])


def test_rise_without_a_nearby_fall_fails() -> None:
    falls = [Transition(False, 100 * NS, 101 * NS)]
    rises = [Transition(True, 400 * NS, 401 * NS)]
    with pytest.raises(TayliftError, match="no fall of the other plate within a quarter period"):
        edge_gaps(falls, rises, PERIOD)


def test_missing_plate_fails() -> None:
    edges = stage_edges({1: (1.0, 1.0)})
    del edges["xdut.pb_1"]
    with pytest.raises(TayliftError, match="no edges of plate xdut.pb_1"):
        least_gaps(edges, PERIOD, stages=1)


# Plate waveform file
# tests/cases/study_plates.txt holds two 1 us periods of eight piecewise-linear plates at VDD = 1.2 V, levels 0.12
# and 1.08 V. Plate a of each stage falls from 100 ns in 1 ns and plate b falls from 600 ns; the rises are placed
# for these gaps between the 10 % crossings:
#   stage  a falls, b rises  b falls, a rises  ramps (ns)
#   1      1.2 ns            2.2 ns            all 1
#   2      1.5 ns            1.9 ns            b rises in 2
#   3      0.8 ns (least)    3.0 ns            all 1
#   4      2.5 ns            0.6 ns (least)    b rises in 2, b falls in 1.5, a rises in 5
# The slowest edge is plate a of stage 4 rising, 0.8 * 5 ns = 4.0 ns. Plate a of stage 4 also has a bump to 0.5 V at
# 310 ns, which is no edge.
def test_plate_file(cases: Path) -> None:
    traces = read_traces(cases / "study_plates.txt", tuple(plate_vectors()))
    edges = plate_transitions(traces, VDD)
    for plate, found in edges.items():
        print(plate, " ".join(f"{'rise' if edge.rising else 'fall'} {edge.seconds / NS:.2f} ns" for edge in found))
    assert all(len(found) == 4 for found in edges.values())
    slowest = slowest_edge(edges)
    assert slowest.seconds == pytest.approx(4.0 * NS) and slowest.where == "xdut.pa_4 rising"
    first, second = least_gaps(edges, PERIOD)
    assert first.seconds == pytest.approx(0.8 * NS) and first.stage == 3
    assert second.seconds == pytest.approx(0.6 * NS) and second.stage == 4
    count_held(read_traces(cases / "study_plates.txt", ("v(xdut.lat_1)", "v(xdut.lat_0)")), VDD)


def test_garbled_plate_file_fails(cases: Path) -> None:
    with pytest.raises(TayliftError, match=r"study_plates_garbled.txt:12: cannot read"):
        read_traces(cases / "study_plates_garbled.txt", tuple(plate_vectors()))


def test_plate_that_never_rises_fails(cases: Path, tmp_path: Path) -> None:
    lines = (cases / "study_plates.txt").read_text().splitlines()
    column = lines[0].split().index("v(xdut.pb_3)")
    flat = [lines[0]] + [" ".join("0" if i == column else word for i, word in enumerate(line.split()))
                         for line in lines[1:]]
    (tmp_path / "plates.txt").write_text("\n".join(flat) + "\n")
    traces = read_traces(tmp_path / "plates.txt", tuple(plate_vectors()))
    with pytest.raises(TayliftError, match="plate xdut.pb_3 never rises"):
        plate_transitions(traces, VDD)


@pytest.mark.parametrize(("level", "held"), [((1 - RAIL_SHARE) * VDD + 0.001, True),
                                              ((1 - RAIL_SHARE) * VDD - 0.001, False)])
def test_count_held_just_either_side_of_the_rail_share(tmp_path: Path, level: float, held: bool) -> None:
    (tmp_path / "count.txt").write_text(f"time v(xdut.lat_1) v(xdut.lat_0)\n0 1.2 1.2\n1e-6 1.2 {level}\n")
    traces = read_traces(tmp_path / "count.txt", ("v(xdut.lat_1)", "v(xdut.lat_0)"))
    if held:
        count_held(traces, VDD)
    else:
        with pytest.raises(TayliftError, match="xdut.lat_0 fell to .* so the pump left N=4"):
            count_held(traces, VDD)


# Idle current
def test_idle_current_is_the_drawn_current(cases: Path) -> None:
    four = idle_point((cases / "study_idle_n4.txt").read_text(), 4, VDD)
    one = idle_point((cases / "study_idle_n1.txt").read_text(), 1, VDD)
    print(f"N=4 {four.nanoamps:.6g} nA, N=1 {one.nanoamps:.6g} nA")
    assert four.nanoamps == pytest.approx(0.0524705)
    assert one.nanoamps == pytest.approx(0.0490548)


@pytest.mark.parametrize(("case", "stages", "words"), [
    ("study_idle_failed.txt", 4, "the operating point at N=4 did not converge"),
    ("study_idle_absorbs.txt", 1, "vvdd takes in 227.3 nA at N=1 rather than supplying it"),
    ("study_idle_unbalanced.txt", 4, "the sources' currents sum to -337.2 nA against 337.3 nA drawn from vvdd"),
    ("study_idle_mid_latch.txt", 4, "xdut.lat_0 sits at 0.621 V, not 1.2 V"),
    ("study_idle_n4.txt", 1, "xdut.lat_1 sits at 1.200 V, not 0 V, so the latches left N=1"),
    ("study_idle_garbled.txt", 4, "i(vvss) is '5.2500#7E-11', not a number"),
])
def test_idle_failures(cases: Path, case: str, stages: int, words: str) -> None:
    with pytest.raises(TayliftError) as caught:
        idle_point((cases / case).read_text(), stages, VDD, case)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(case) and words in message


def test_idle_output_cut_short_fails(cases: Path) -> None:
    text = (cases / "study_idle_n4.txt").read_text()
    with pytest.raises(TayliftError, match="no idle_converged line"):
        idle_point(text.split("idle_converged")[0], 4, VDD)
    with pytest.raises(TayliftError, match="no idle_v line for xdut.hold_b"):
        idle_point(text.replace("idle_v xdut.hold_b 1.2\n", ""), 4, VDD)
    with pytest.raises(TayliftError, match="no idle_i line for vvdd"):
        idle_point(text.split("idle_i")[0], 4, VDD)
    with pytest.raises(TayliftError, match="no idle_i line for vn0"):
        idle_point(text.replace("idle_i vn0 -1.84618E-15\n", ""), 4, VDD)
    with pytest.raises(TayliftError, match="garbled idle_v line"):
        idle_point(text.replace("idle_v xdut.hold_b 1.2", "idle_v xdut.hold_b"), 4, VDD)


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize(("share", "balanced"), [(BALANCE_SHARE * 0.99, True), (BALANCE_SHARE * 1.01, False)])
def test_balance_just_either_side_of_its_share(cases: Path, sign: int, share: float, balanced: bool) -> None:
    drawn, inputs = -5.24705e-11, 2 * -1.84618e-15
    returned = -drawn - inputs + sign * share * -drawn
    text = (cases / "study_idle_n4.txt").read_text().replace("idle_i vvss 5.25007E-11", f"idle_i vvss {returned:.9e}")
    if balanced:
        assert idle_point(text, 4, VDD).nanoamps == pytest.approx(0.0524705)
    else:
        with pytest.raises(TayliftError, match="so the operating point is no DC solution"):
            idle_point(text, 4, VDD)


@pytest.mark.parametrize(("level", "held"), [(RAIL_SHARE * VDD - 0.001, True), (RAIL_SHARE * VDD + 0.001, False)])
def test_latch_just_either_side_of_the_rail_share(cases: Path, level: float, held: bool) -> None:
    text = (cases / "study_idle_n4.txt").read_text()
    text = text.replace("idle_v xdut.hold 8.47902E-12", f"idle_v xdut.hold {level}")
    if held:
        assert idle_point(text, 4, VDD).levels["xdut.hold"] == pytest.approx(level)
    else:
        with pytest.raises(TayliftError, match="xdut.hold sits at"):
            idle_point(text, 4, VDD)


def test_idle_nodesets_hold_the_bypass_gates() -> None:
    four, one = dict(idle_nodesets(4, VDD)), dict(idle_nodesets(1, VDD))
    assert four["xdut.lat_1"] == four["xdut.lat_0"] == VDD and one["xdut.lat_1"] == one["xdut.lat_0"] == 0
    assert [four[f"xdut.g_{k}"] for k in (1, 2, 3)] == [VDD] * 3
    assert [one[f"xdut.g_{k}"] for k in (1, 2, 3)] == [0.0] * 3
    assert four["vout"] == one["xdut.xs4.b"] == VDD and four["xdut.hold"] == 0.0


# Targets
def edges_outcome(corner: SignoffCorner, edge: float, gap_ab: float, gap_ba: float) -> Outcome:
    return Outcome(Run("edges", corner), 1.0, {"edge_ns": edge, "edge_at": "xdut.pa_4 rising", "gap_ab_ns": gap_ab,
                                               "gap_ba_ns": gap_ba})


def outcomes(edge: float = 0.3, gap_ab: float = 1.5, gap_ba: float = 2.0, idle: float = 0.05,
             ff_edge: float = 0.3) -> tuple[list[Run], dict[str, Outcome]]:
    found = [edges_outcome(TT, edge, gap_ab, gap_ba), edges_outcome(FF_HOT, ff_edge, 0.9, 0.9),
             Outcome(Run("settled", TT), 1.0, {"efficiency": 80.0}),
             Outcome(Run("idle", FF_HOT, 4), 1.0, {"idle_na": idle}),
             Outcome(Run("idle", FF_HOT, 1), 1.0, {"idle_na": 0.05})]
    return [outcome.run for outcome in found], {outcome.run.name: outcome for outcome in found}


def test_every_target_met() -> None:
    expected, found = outcomes()
    assert target_misses(expected, found, {}) == []


@pytest.mark.parametrize(("changes", "words"), [
    ({"edge": EDGE_LIMIT_NS + 0.001}, "edges_tt: edge 5.001 ns (xdut.pa_4 rising) over 5 ns"),
    ({"ff_edge": EDGE_LIMIT_NS + 0.001}, "edges_ff_hot: edge 5.001 ns (xdut.pa_4 rising) over 5 ns"),
    ({"gap_ab": GAP_RANGE_NS[0] - 0.001}, "edges_tt: gap 0.999 ns under 1 ns"),
    ({"gap_ba": GAP_RANGE_NS[0] - 0.001}, "edges_tt: gap 0.999 ns under 1 ns"),
    ({"gap_ab": GAP_RANGE_NS[1] + 0.001}, "edges_tt: gap 3.001 ns over 3 ns"),
    ({"gap_ba": GAP_RANGE_NS[1] + 0.001, "gap_ab": 1.0}, "edges_tt: gap 3.001 ns over 3 ns"),
    ({"idle": IDLE_BUDGET_NA + 0.001}, "idle_ff_27c_n4: idle 5.001 nA over the 5 nA budget"),
])
def test_target_just_missed(changes: dict[str, float], words: str) -> None:
    expected, found = outcomes(**changes)
    misses = target_misses(expected, found, {})
    print(misses)
    assert misses == [words]


def test_target_just_met_at_each_limit() -> None:
    expected, found = outcomes(edge=EDGE_LIMIT_NS, ff_edge=EDGE_LIMIT_NS, gap_ab=GAP_RANGE_NS[0],
                               gap_ba=GAP_RANGE_NS[1], idle=IDLE_BUDGET_NA)
    assert target_misses(expected, found, {}) == []


def test_missing_and_failed_runs_are_misses() -> None:
    expected, found = outcomes()
    del found["idle_ff_27c_n1"]
    del found["edges_ff_hot"]
    misses = target_misses(expected, found, {"edges_ff_hot": "ngspice exited with 1"})
    assert misses == ["edges_ff_hot failed", "idle_ff_27c_n1 not run"]


# Variants
def test_variant_words() -> None:
    variant = parse_variant(["long", "delay.nmos.l_um=1.0", "delay.inverters=4", "driver.taper=4"])
    assert variant == Variant("long", (("delay.nmos.l_um", 1.0), ("delay.inverters", 4), ("driver.taper", 4.0)))
    assert variant.label == "delay.nmos.l_um=1 delay.inverters=4 driver.taper=4"
    assert parse_variant(["committed"]).label == "as committed"


@pytest.mark.parametrize(("words", "message"), [
    ([], "needs a name"),
    (["a/b"], "one plain folder name"),
    (["long", "delay.nmos.l_um"], "is not KEY=VALUE"),
    (["long", "clock.gap_ns=2"], "is not KEY=VALUE"),
    (["long", "delay.inverters=2.5"], "takes a whole number, not '2.5'"),
    (["long", "delay.nmos.l_um=x"], "takes a number, not 'x'"),
    (["long", "driver.taper=-2"], "must be above 0"),
    (["long", "driver.taper=2", "driver.taper=3"], "set twice"),
])
def test_garbled_variant_fails(words: list[str], message: str) -> None:
    with pytest.raises(TayliftError, match=message) as caught:
        parse_variant(words)
    assert "\n" not in str(caught.value)


def test_variant_changes_only_its_keys(design: Path) -> None:
    data = json.loads((design / "charge_pump.json").read_text())
    changed = changed_sizes(data, parse_variant(["long", "delay.pmos.l_um=1.2", "driver.inverters=4"]), Path("x.json"))
    assert changed["delay"]["pmos"]["l_um"] == 1.2 and changed["driver"]["inverters"] == 4
    assert data["delay"]["pmos"]["l_um"] == 0.7
    assert changed["variant"] == {"name": "long", "base": "x.json",
                                  "changes": {"delay.pmos.l_um": 1.2, "driver.inverters": 4}}
    for key in ("delay", "driver", "variant"):
        changed.pop(key), data.pop(key, None)
    assert changed == data


def test_variant_of_a_sizes_file_without_the_key_fails(cases: Path) -> None:
    with pytest.raises(TayliftError, match="no key delay.nmos.l_um to change"):
        changed_sizes({"delay": {}}, parse_variant(["long", "delay.nmos.l_um=1"]), cases / "x.json")


# Decks
def test_variant_files_and_decks(design: Path, tmp_path: Path) -> None:
    files = write_variant(design / "charge_pump.json", parse_variant(["long", "delay.nmos.l_um=1"]), tmp_path)
    assert (tmp_path / "long" / "charge_pump.json").is_file()
    pump = (tmp_path / "long" / "charge_pump.spice").read_text()
    assert "XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 " in pump
    assert files.sizes.path == tmp_path / "long" / "charge_pump.json"
    taps = (2.3, 3.4, 4.5, 5.6)

    idle = render_run(files, Run("idle", FF_HOT, 1), taps).splitlines()
    print("\n".join(idle[:8]))
    assert idle[0].startswith("* op_charge_pump_idle: variant long (delay.nmos.l_um=1), N=1, ff at 27 C")
    assert ".temp 27" in idle and ".options gmin=1e-15" in idle
    assert ".nodeset v(xdut.lat_1)=0" in idle and ".nodeset v(xdut.g_3)=0" in idle
    assert "optran 1 0 1 0 1u 0" in idle and "vn1 n1 0 dc 0" in idle
    assert "  echo idle_i vvss $&supply" in idle and "  echo idle_i vn0 $&supply" in idle
    assert Run("idle", FF_HOT, 1, 1e-18).name == "idle_ff_27c_n1_gmin1e-18"
    assert ".options gmin=1e-18" in render_run(files, Run("idle", FF_HOT, 1, 1e-18), taps).splitlines()

    edges = render_run(files, Run("edges", FF_HOT), taps).splitlines()
    assert ".temp 125" in edges and ".include ../charge_pump.spice" in edges
    assert "tran 10n 10u 1u" in edges
    assert ".ic v(xdut.xs2.a)=2.3" in edges and ".ic v(vout)=5.6" in edges and ".ic v(xdut.hold_b)=1.2" in edges
    assert any(line.startswith("wrdata traces.txt v(xdut.pa_1) v(xdut.pb_1)") for line in edges)

    settled = render_run(files, Run("settled", TT), taps)
    assert "let limit = 300" in settled and "wrdata traces.txt v(vout) v(vdd) i(vvdd)" in settled


def test_odd_driver_variant_fails(design: Path, tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="driver.inverters must be even"):
        write_variant(design / "charge_pump.json", parse_variant(["odd", "driver.inverters=3"]), tmp_path)


def test_precharge_with_clk_low() -> None:
    nodes = dict(precharge_nodes((2.3, 3.4, 4.5, 5.6), VDD))
    assert nodes["xdut.xs1.a"] == VDD and nodes["xdut.xs1.b"] == nodes["xdut.out_1"] == 2.3
    assert nodes["xdut.xs4.a"] == 4.5 and nodes["vout"] == 5.6 and nodes["xdut.g_3"] == 4.5
    with pytest.raises(TayliftError, match="3 tap values for 4 stages"):
        precharge_nodes((2.3, 3.4, 4.5), VDD)


@pytest.mark.ngspice
def test_idle_run_of_the_committed_pump(design: Path, tmp_path: Path) -> None:
    files = write_variant(design / "charge_pump.json", parse_variant(["committed"]), tmp_path)
    outcome = execute(files, Run("idle", FF_HOT, 4), (), print)
    print(f"idle at N=4, ff 27 C: {outcome.figures['idle_na']:.4f} nA in {outcome.seconds:.0f} s")
    assert 0 < outcome.figures["idle_na"] < IDLE_BUDGET_NA


# Pool of runs
def test_failed_run_is_kept_and_the_rest_run(monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str]
                                             ) -> None:
    def fake_execute(files, run: Run, taps, progress) -> Outcome:
        if run.corner is FF_HOT:
            raise TayliftError("ngspice exited with 1")
        return Outcome(run, 12.0, {"edge_ns": 0.1234, "edge_at": "xdut.xs1 a"})

    monkeypatch.setattr(pump_study, "execute", fake_execute)
    files = pump_study.VariantFiles(Variant("base"), Path("unused"), None, "")
    result = pump_study.VariantResult(files, (2.4, 3.6, 4.8, 6.0), {})
    runs = [Run("edges", TT), Run("edges", FF_HOT)]
    pump_study.run_study([result], runs, 2, print)
    output = capsys.readouterr().out
    assert set(result.outcomes) == {runs[0].name}
    assert result.failures == {runs[1].name: "ngspice exited with 1"}
    assert f"base {runs[1].name}: failed: ngspice exited with 1" in output
    assert f"base {runs[0].name}: done in 12 s: edge_ns 0.1234, edge_at xdut.xs1 a" in output


def test_run_that_raises_another_error_stops_the_study(monkeypatch: pytest.MonkeyPatch) -> None:
    def fake_execute(files, run: Run, taps, progress) -> Outcome:
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(pump_study, "execute", fake_execute)
    files = pump_study.VariantFiles(Variant("base"), Path("unused"), None, "")
    result = pump_study.VariantResult(files, (), {})
    with pytest.raises(OSError, match="No space left"):
        pump_study.run_study([result], [Run("edges", TT)], 1, print)
    with pytest.raises(TayliftError, match="--jobs 0: need 1 or more"):
        pump_study.run_study([result], [Run("edges", TT)], 0, print)
