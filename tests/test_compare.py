"""Stage bench figure tests."""

from pathlib import Path

import pytest

from taylift.compare import Waveform, peak_to_peak, read_waveform, render_bench, stage_figures, window_mean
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
    assert lines[-1] == ".end"
