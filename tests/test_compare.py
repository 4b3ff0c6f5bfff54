"""Bench figure tests."""

from pathlib import Path

import pytest

from taylift.measure import (Waveform, crossing_time, efficiency, peak_to_peak, read_traces, read_waveform,
                             stage_figures, window_mean)
from taylift.stage_bench import render_bench
from taylift.errors import TayliftError
from taylift.ngspice import echoed_number

PERIOD = 1e-6


def ramp(cycles: int, start: float, slope: float) -> Waveform:
    """A line of slope V per cycle, with a 2 mV saw in each cycle."""
    times = [k * PERIOD / 4 for k in range(4 * cycles + 1)]
    values = [start + slope * t / PERIOD + (0.002 if k % 4 == 1 else 0.0) for k, t in enumerate(times)]
    return Waveform(times, values)


def test_mean_and_ripple_of_one_window() -> None:
    samples = [(0.0, 1.0), (1.0, 3.0), (2.0, 1.0)]
    assert window_mean(samples) == pytest.approx(2.0)
    assert peak_to_peak(samples) == pytest.approx(2.0)


def test_ripple_in_both_orders() -> None:
    rising = [(0.0, 1.0), (1.0, 1.5), (2.0, 4.0)]
    falling = [(0.0, 4.0), (1.0, 1.5), (2.0, 1.0)]
    assert peak_to_peak(rising) == peak_to_peak(falling) == pytest.approx(3.0)


@pytest.mark.parametrize("slope", [+50e-6, -50e-6, +300e-6, -300e-6])
def test_drift_sign_and_settling(slope: float) -> None:
    figures = stage_figures(ramp(30, 2.3, slope), PERIOD, 30)
    print(f"slope {slope * 1e6:+.0f} uV: drift {figures.drift_uv:+.2f} uV, settled {figures.settled}")
    assert figures.drift_uv == pytest.approx(slope * 1e6, rel=1e-6)
    assert figures.settled == (abs(slope) <= 100e-6)
    assert figures.cycles == 30

    # Last cycle from its start: 0, s/4 + 2 mV, s/2, 3s/4, s; rising peaks at s/4 + 2 mV, falling dips to s
    spread = 0.25 * slope if slope > 0 else -0.75 * slope
    assert figures.ripple_mv == pytest.approx(2.0 + spread * 1e3, rel=1e-6)


def test_drift_just_past_limit_is_not_settled() -> None:
    assert not stage_figures(ramp(30, 2.3, 100.5e-6), PERIOD, 30).settled
    assert stage_figures(ramp(30, 2.3, 99.5e-6), PERIOD, 30).settled


def test_interpolated_window_ends() -> None:
    waveform = Waveform([0.0, 1.0, 3.0], [0.0, 1.0, 3.0])
    assert waveform.window(0.5, 2.0) == [(0.5, 0.5), (1.0, 1.0), (2.0, 2.0)]


def test_too_few_cycles_fail() -> None:
    with pytest.raises(TayliftError, match="fewer than the 11"):
        stage_figures(ramp(30, 2.3, 0.0), PERIOD, 10)


def test_waveform_short_of_cycles_fails() -> None:
    with pytest.raises(TayliftError, match="waveform covers"):
        stage_figures(ramp(20, 2.3, 0.0), PERIOD, 25)


def test_garbled_waveform_fails(cases: Path) -> None:
    with pytest.raises(TayliftError, match=r"garbled_vout.txt:3: cannot read"):
        read_waveform(cases / "garbled_vout.txt")


def test_missing_waveform_fails(tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="cannot read the waveform"):
        read_waveform(tmp_path / "vout.txt")


def test_empty_waveform_fails(tmp_path: Path) -> None:
    (tmp_path / "vout.txt").write_text("")
    with pytest.raises(TayliftError, match="no samples"):
        read_waveform(tmp_path / "vout.txt")


def test_missing_cycle_count_fails() -> None:
    output = "progress: cycle 11 mean 2.32 V drift -600 uV per cycle\n"
    with pytest.raises(TayliftError, match="no cycles_run line"):
        echoed_number(output, "cycles_run")
    with pytest.raises(TayliftError, match="garbled cycles_run"):
        echoed_number(output + "cycles_run 2.4.1\n", "cycles_run")
    assert echoed_number(output + "cycles_run 24\n", "cycles_run") == 24


def test_bench_deck(tmp_path: Path) -> None:
    deck = render_bench("pump_stage", tmp_path / "sky130.lib.spice", tmp_path / "pump_stage.spice", 2.32891, "vout.txt")
    lines = deck.splitlines()
    print(deck)
    assert lines[0] == "tran_pump_stage"
    assert lines[1] == f".lib {tmp_path / 'sky130.lib.spice'} tt"
    assert ".temp 27" in lines
    assert "vphi1 phi1 0 pulse(0 1.2 0 3n 3n 497n 1u)" in lines
    assert "vphi2 phi2 0 pulse(1.2 0 0 3n 3n 497n 1u)" in lines
    assert "iload out 0 dc 1u" in lines and "cload out 0 100p" in lines
    assert "xdut in out phi1 phi2 vss pump_stage" in lines
    assert ".ic v(out)=2.32891 v(xdut.a)=1.2 v(xdut.b)=2.32891" in lines
    assert "let limit = 300" in lines
    assert "meas tran mean_now avg v(out) from=$&now_start to=$&now_end" in [line.strip() for line in lines]
    assert "wrdata vout.txt v(out)" in lines
    assert lines[-1] == ".end"


# Made-up waveform of tests/cases/compare_efficiency.txt, over 0 to 2 us:
#   vout rises linearly from 5.000 to 5.002 V, 1 mV per 1 us cycle
#   vdd 1.2 V at -6 uA (7.2 uW drawn), phi1 1.2 V at -1 uA (1.2 uW), phi2 and vss at 0 V (nothing)
#   drawn     = (7.2 + 1.2) uW * 2 us                                        = 16.8 pJ
#   load      = 1 uA * 5.001 V (mean) * 2 us                                 = 10.002 pJ
#   stored    = 100 pF / 2 * (5.002^2 - 5.000^2) V^2 = 50 pF * 0.020004 V^2   = 1.0002 pJ
#   efficiency = (10.002 + 1.0002) / 16.8                                    = 65.4893 %
#   without the stored term it would be 10.002 / 16.8                        = 59.5357 %
SOURCES = [("v(vdd)", "i(vvdd)"), ("v(phi1)", "i(vphi1)"), ("v(phi2)", "i(vphi2)"), ("v(vss)", "i(vvss)")]
VECTORS = ("v(vout)", *(name for pair in SOURCES for name in pair))


def test_efficiency_with_known_drift(cases: Path) -> None:
    traces = read_traces(cases / "compare_efficiency.txt", VECTORS)
    percent = efficiency(traces, "v(vout)", SOURCES, 0.0, 2e-6, 1e-6, 100e-12)
    print(f"efficiency {percent:.4f} %, hand calculation 65.4893 %")
    assert percent == pytest.approx(65.4893, abs=1e-3)

    # The stored energy is what separates it from the load-only figure
    assert efficiency(traces, "v(vout)", SOURCES, 0.0, 2e-6, 1e-6, 1e-30) == pytest.approx(59.5357, abs=1e-3)


def test_efficiency_over_an_inner_window(cases: Path) -> None:
    # 0.5 to 1.5 us: (5.001 + 50 pF * (5.0015^2 - 5.0005^2) / 1 pJ) / 8.4 = 5.5011 / 8.4 = 65.4893 %
    traces = read_traces(cases / "compare_efficiency.txt", VECTORS)
    assert efficiency(traces, "v(vout)", SOURCES, 0.5e-6, 1.5e-6, 1e-6, 100e-12) == pytest.approx(65.4893, abs=1e-3)


def test_efficiency_without_drawn_energy_fails(cases: Path) -> None:
    traces = read_traces(cases / "compare_efficiency.txt", VECTORS)
    with pytest.raises(TayliftError, match="no efficiency"):
        efficiency(traces, "v(vout)", [("v(phi2)", "i(vphi2)")], 0.0, 2e-6, 1e-6, 100e-12)


def test_traces_by_name(cases: Path) -> None:
    traces = read_traces(cases / "compare_efficiency.txt", ("v(vout)", "i(vvdd)"))
    assert traces.times[-1] == pytest.approx(2e-6)
    assert traces.waveform("v(vout)").at(0.25e-6) == pytest.approx(5.00025)
    with pytest.raises(TayliftError, match=r"no vector v\(phi1\)"):
        traces.waveform("v(phi1)")


@pytest.mark.parametrize(
    "name, words",
    [
        ("compare_garbled_traces.txt", r"compare_garbled_traces.txt:3: cannot read"),
        ("compare_short_row.txt", r"compare_short_row.txt:3: 2 columns, not 3"),
        ("compare_efficiency.txt", r"no vector v\(nowhere\) in the header"),
        ("garbled_vout.txt", r"header must start with time"),
        ("absent.txt", r"absent.txt: cannot read the waveform"),
    ],
)
def test_bad_traces_fail(cases: Path, name: str, words: str) -> None:
    with pytest.raises(TayliftError, match=words):
        read_traces(cases / name, ("v(vout)", "v(vdd)", "v(nowhere)") if name == "compare_efficiency.txt"
                    else ("v(vout)", "v(vdd)"))


def test_mean_and_ripple_of_a_made_up_cycle() -> None:
    # One 1 us cycle of a saw: 5.0 V, up to 5.01 V at 0.1 us, down to 4.99 V at 0.9 us, back to 5.0 V at 1 us.
    # Mean: the rising and falling halves about 5.0 V cancel, so 5.0 V; pk-pk 20 mV.
    times = [0.0, 0.1e-6, 0.9e-6, 1e-6]
    values = [5.0, 5.01, 4.99, 5.0]
    samples = Waveform(times, values).window(0.0, 1e-6)
    assert window_mean(samples) == pytest.approx(5.0, abs=1e-9)
    assert peak_to_peak(samples) == pytest.approx(0.02, abs=1e-9)


def test_crossing_time_interpolates() -> None:
    # 0 V at 0 s to 5 V at 100 us: 4.5 V is crossed at 90 us
    waveform = Waveform([0.0, 50e-6, 100e-6], [0.0, 2.5, 5.0])
    assert crossing_time(waveform, 4.5) == pytest.approx(90e-6)


def test_crossing_never_reached_fails() -> None:
    with pytest.raises(TayliftError, match="never reaches 4.5"):
        crossing_time(Waveform([0.0, 50e-6, 100e-6], [0.0, 2.5, 4.4]), 4.5)
    with pytest.raises(TayliftError, match="already at or above"):
        crossing_time(Waveform([0.0, 1e-6], [4.6, 4.7]), 4.5)
