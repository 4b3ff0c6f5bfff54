"""Phases deck tests."""

import re
import subprocess
from pathlib import Path

import pytest

from taylift.bench_decks import PHASES_LEAD, PHASES_STOP_MARGIN, check_plates, render_phases
from taylift.errors import TayliftError
from taylift.render import spice_number
from taylift.sizes import read_pump_sizes

VDD = 1.2
NS = 1e-9
TAPS = (2.3, 3.4, 4.5, 5.6)

# The clock of the design's pump. The deck measures the a-b edge at the clock's first fall and the b-a edge at its
# second rise, each within half a period around its edge cut at the stop, PHASES_STOP_MARGIN after the second rise.
PERIOD = 1 / read_pump_sizes(Path(__file__).resolve().parent.parent / "design" / "sky130"
                             / "charge_pump.json").clock.frequency_hz
CLOCK_RISE = PHASES_LEAD
CLOCK_FALL = PHASES_LEAD + PERIOD / 2
SECOND_RISE = PHASES_LEAD + PERIOD
STOP = SECOND_RISE + PHASES_STOP_MARGIN
WINDOW_AB = (CLOCK_FALL - PERIOD / 4, min(STOP, CLOCK_FALL + PERIOD / 4))
WINDOW_BA = (SECOND_RISE - PERIOD / 4, min(STOP, SECOND_RISE + PERIOD / 4))

# Hand-made plates: 1 ns ramps, each edge starting this long after its clock edge, repeating every period
RAMP = 1 * NS
DELAY = 2 * NS

# Gaps in ns that put a plate's rising crossing 0.6 ns inside or 0.4 ns past the end of its edge's window. Each
# falling plate crosses 10 % of VDD 0.9 ns into its ramp, and the rising one 0.1 ns into its own.
AB_INSIDE, AB_PAST = ((WINDOW_AB[1] - CLOCK_FALL - DELAY - 0.9 * RAMP) / NS + shift for shift in (-0.6, 0.4))
BA_INSIDE, BA_PAST = ((WINDOW_BA[1] - SECOND_RISE - DELAY - 0.9 * RAMP) / NS + shift for shift in (-0.6, 0.4))

# Gaps of the four stages in ns, a falls and b rises then b falls and a rises
EVEN = {1: (1.5, 1.9), 2: (1.5, 1.9), 3: (1.5, 1.9), 4: (1.5, 1.9)}


@pytest.fixture
def sizes(design: Path):
    return read_pump_sizes(design / "charge_pump.json")


def plate_parameters(gaps: dict[int, tuple[float, float]], lows: dict[str, float] | None = None,
                     latch_level: float = 1.0) -> list[str]:
    """.param lines that give each stage's plates the gaps between their 10 % crossings.

    Plate b falls from each clock rise, and a crosses 10 % upward the b-a gap after b crosses it downward. Plate a falls
    from each clock fall, and b crosses 10 % upward the a-b gap after a crosses it downward.
    """
    lows = lows or {}
    lines = [f".param latch_level={latch_level:g} plate_period={PERIOD:.6e}"]
    for k, (gap_ab, gap_ba) in gaps.items():
        a_start = CLOCK_RISE + DELAY + 0.8 * RAMP + gap_ba * NS
        a_width = CLOCK_FALL + DELAY - a_start - RAMP
        b_start = CLOCK_RISE + DELAY
        b_width = CLOCK_FALL + DELAY + 0.8 * RAMP + gap_ab * NS - b_start - RAMP
        lines += [f".param a{k}_initial={lows.get(f'a{k}', 0.0):g} a{k}_pulsed={VDD:g} a{k}_start={a_start:.6e} "
                  f"a{k}_width={a_width:.6e}",
                  f".param b{k}_initial={VDD:g} b{k}_pulsed={lows.get(f'b{k}', 0.0):g} b{k}_start={b_start:.6e} "
                  f"b{k}_width={b_width:.6e}"]
    return lines


def simulate(folder: Path, deck: str, netlist: Path, parameters: list[str]) -> dict[str, float]:
    """Run the deck on the hand-made pump as signoff would, print its echo lines and return its figures."""
    title, rest = deck.split("\n", 1)
    text = "\n".join([title, f".param vdd={VDD:g}", *parameters, f".include {netlist}"]) + "\n" + rest
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "phases.sp").write_text(text)
    finished = subprocess.run(["ngspice", "-b", "phases.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = finished.stdout + finished.stderr
    for line in output.splitlines():
        if re.match(r"gap_\w+ = |progress:|phase check|count check|.* not printed", line):
            print(line)
    (folder / "output.txt").write_text(output)
    return {name: float(value) for name, value in re.findall(r"(?m)^(gap_\w+) = (\S+)\s*$", output)}


# Rendered deck
def test_deck_names_every_plate_and_pairs_the_edges(cases: Path, sizes) -> None:
    deck = render_phases(sizes, [cases / "phases_pump.spice"], TAPS)
    lines = deck.splitlines()
    print(lines[0])
    assert lines[0].startswith("* phases: ") and "charge_pump.json" in lines[0] and "phases_pump.spice" in lines[0]
    assert "xdut vdd vss clk n1 n0 dis vout charge_pump" in lines and lines[-1] == ".end"
    assert not [line for line in lines if re.match(r"(?i)\.(lib|include|temp)\b", line)]

    # Count, precharge, load and clock as the n4 deck has them, each precharge through its parameter
    assert "vn1 n1 0 dc {vdd}" in lines and "vn0 n0 0 dc {vdd}" in lines
    for node, parameter, value in [("xdut.lat_1", "pre_lat_1", "{vdd}"), ("xdut.lat_0", "pre_lat_0", "{vdd}"),
                                   ("xdut.hold", "pre_hold", "0"), ("xdut.hold_b", "pre_hold_b", "{vdd}"),
                                   ("xdut.byp_3", "pre_byp_3", "0"), ("xdut.xs1.a", "pre_xs1_a", "{vdd}"),
                                   ("xdut.out_1", "pre_out_1", "2.3000"), ("xdut.xs4.a", "pre_xs4_a", "4.5000"),
                                   ("vout", "pre_vout", "5.6000"), ("xdut.c_4", "pre_c_4", "5.6000")]:
        assert f".param {parameter}={value}" in lines and f".ic v({node})={{{parameter}}}" in lines
    assert "iload vout 0 dc 1u" in lines and "cload vout 0 100p" in lines
    clock = f"{spice_number(CLOCK_RISE)} 1n 1n {spice_number(PERIOD / 2 - NS)} {spice_number(PERIOD)}"
    assert f"vclk clk 0 pulse(0 {{vdd}} {clock})" in lines
    assert ".options reltol=50u" in lines and f"tran 10n {spice_number(STOP)} 0 100n" in lines
    assert lines[lines.index(f"tran 10n {spice_number(STOP)} 0 100n") + 1] == "rusage tranpoints traniter trantime"

    # Each stage's a-b edge at the clock's first fall and b-a edge at its second rise, each pair within one stage
    ab = f"from={spice_number(WINDOW_AB[0])} to={spice_number(WINDOW_AB[1])}"
    ba = f"from={spice_number(WINDOW_BA[0])} to={spice_number(WINDOW_BA[1])}"
    print(f"a-b window {ab}, b-a window {ba}")
    for k in range(1, 5):
        measures = [line for line in lines if line.startswith("meas tran") and f"_{k} when" in line]
        print("\n".join(measures))
        assert measures == [
            f"meas tran fall_ab_{k} when v(xdut.pa_{k})=$&level fall=1 {ab}",
            f"meas tran rise_ab_{k} when v(xdut.pb_{k})=$&level rise=1 {ab}",
            f"meas tran fall_ba_{k} when v(xdut.pb_{k})=$&level fall=1 {ba}",
            f"meas tran rise_ba_{k} when v(xdut.pa_{k})=$&level rise=1 {ba}",
        ]
        for edge in ("ab", "ba"):
            assert f"  let gap = 1e9 * (rise_{edge}_{k} - fall_{edge}_{k})" in lines
    assert "let level = 0.1 * vecmin(v(vdd))" in lines


def test_design_netlist_has_every_plate(design: Path) -> None:
    check_plates([design / "charge_pump.spice"])


@pytest.mark.parametrize("name, words", [
    ("phases_no_stage.spice", "charge_pump has no stage on plates pa_3 and pb_3"),
    ("phases_no_driver.spice", "plate pb_2 of charge_pump reaches its stage alone, with no driver"),
])
def test_missing_stage_or_plate_fails(cases: Path, sizes, name: str, words: str) -> None:
    with pytest.raises(TayliftError) as caught:
        render_phases(sizes, [cases / name], TAPS)
    message = str(caught.value)
    print(message)
    assert "\n" not in message and message.startswith(str(cases / name))
    assert words in message


def test_netlist_without_the_pump_fails(sizes, tmp_path: Path) -> None:
    stage_only = tmp_path / "stage_only.spice"
    stage_only.write_text("* stage alone\n.subckt phases_stage in out pa pb\nra a in 1meg\n.ends\n")
    with pytest.raises(TayliftError, match="stage_only.spice: no subcircuit charge_pump"):
        render_phases(sizes, [stage_only], TAPS)
    with pytest.raises(TayliftError, match="nowhere.spice: cannot read the netlist"):
        render_phases(sizes, [tmp_path / "nowhere.spice"], TAPS)


def test_wrong_stage_count_fails(cases: Path, design: Path, tmp_path: Path) -> None:
    text = (design / "charge_pump.json").read_text().replace('"stages": 4', '"stages": 3')
    (tmp_path / "charge_pump.json").write_text(text)
    three = read_pump_sizes(tmp_path / "charge_pump.json")
    with pytest.raises(TayliftError, match="the phases deck is written for 4 stages, not 3"):
        render_phases(three, [cases / "phases_pump.spice"], TAPS[:3])


# Measures run in ngspice on the hand-made pump
@pytest.mark.parametrize("gaps, expected", [
    # The least a-b gap at stage 2 and the least b-a gap at stage 3, then the other way round
    ({1: (1.5, 1.9), 2: (1.2, 1.9), 3: (1.5, 1.6), 4: (1.5, 1.9)}, (1.2, 2, 1.6, 3, 1.2)),
    ({1: (1.5, 1.9), 2: (1.5, 1.6), 3: (1.2, 1.9), 4: (1.5, 1.9)}, (1.2, 3, 1.6, 2, 1.2)),

    # The b-a edge the least of the two, at the first and at the last stage
    ({1: (1.5, 1.1), 2: (1.3, 1.9), 3: (1.5, 1.9), 4: (1.5, 1.9)}, (1.3, 2, 1.1, 1, 1.1)),
    ({1: (1.5, 1.9), 2: (1.5, 1.9), 3: (1.5, 1.9), 4: (1.4, 0.7)}, (1.4, 4, 0.7, 4, 0.7)),

    # Overlaps print negative
    ({1: (1.5, 1.9), 2: (1.5, 1.9), 3: (1.5, 1.9), 4: (-0.3, 1.9)}, (-0.3, 4, 1.9, 1, -0.3)),
])
def test_known_gaps(cases: Path, sizes, tmp_path: Path, gaps, expected) -> None:
    found = simulate(tmp_path, render_phases(sizes, [cases / "phases_pump.spice"], TAPS), cases / "phases_pump.spice",
                     plate_parameters(gaps))
    gap_ab, stage_ab, gap_ba, stage_ba, least = expected

    # The measures keep 7 digits, 1 ps at 1.5 us
    assert found["gap_ab_ns"] == pytest.approx(gap_ab, abs=2e-3) and found["gap_ab_stage"] == stage_ab
    assert found["gap_ba_ns"] == pytest.approx(gap_ba, abs=2e-3) and found["gap_ba_stage"] == stage_ba
    assert found["gap_ns"] == pytest.approx(least, abs=2e-3)


def test_stuck_plate_voids_the_run(cases: Path, sizes, tmp_path: Path) -> None:
    found = simulate(tmp_path, render_phases(sizes, [cases / "phases_pump.spice"], TAPS), cases / "phases_pump.spice",
                     plate_parameters(EVEN, {"a3": VDD}))
    output = (tmp_path / "output.txt").read_text()
    assert not found
    ab = f"from {spice_number(WINDOW_AB[0])}s to {spice_number(WINDOW_AB[1])}s"
    ba = f"from {spice_number(WINDOW_BA[0])}s to {spice_number(WINDOW_BA[1])}s"
    assert f"phase check: xdut.pa_3 does not fall through 10 % of VDD {ab}" in output
    assert f"phase check: xdut.pa_3 does not rise through 10 % of VDD {ba}" in output
    assert "gap_ns not printed: 2 of 16 plate crossings not found" in output


# Plate a of stage 1 bottoming out at 9 and 11 % of VDD, plate b of stage 2 crossing 10 % of VDD 0.6 ns before and
# 0.4 ns after the end of the a-b window, and plate a of stage 2 the same about the end of the b-a window, which is
# the stop. At 9 % plate a crosses 10 % 0.989 ns into its fall, (1.2 - 0.12) / (1.2 - 0.108), and 0.011 ns into its
# rise, so both of its gaps shrink by 0.089 ns.
@pytest.mark.parametrize("gaps, lows, least", [
    (EVEN, {"a1": 0.09 * VDD}, 1.411),
    (EVEN, {"a1": 0.11 * VDD}, None),
    (EVEN | {2: (AB_INSIDE, 1.9)}, {}, 1.5),
    (EVEN | {2: (AB_PAST, 1.9)}, {}, None),
    (EVEN | {2: (1.5, BA_INSIDE)}, {}, 1.5),
    (EVEN | {2: (1.5, BA_PAST)}, {}, None),
])
def test_edges_either_side_of_the_level_and_window(cases: Path, sizes, tmp_path: Path, gaps, lows, least) -> None:
    found = simulate(tmp_path, render_phases(sizes, [cases / "phases_pump.spice"], TAPS), cases / "phases_pump.spice",
                     plate_parameters(gaps, lows))
    if least is None:
        assert not found and "gap_ns not printed" in (tmp_path / "output.txt").read_text()
    else:
        assert found["gap_ns"] == pytest.approx(least, abs=2e-3)


def test_count_off_withholds_the_gap(cases: Path, sizes, tmp_path: Path) -> None:
    found = simulate(tmp_path, render_phases(sizes, [cases / "phases_pump.spice"], TAPS), cases / "phases_pump.spice",
                     plate_parameters(EVEN, latch_level=0.5))
    output = (tmp_path / "output.txt").read_text()
    assert not found
    assert "count check: xdut.lat_1 strays by 0.6 V from VDD" in output
    assert "gap_ns not printed: the latch or decoder left N=4" in output
