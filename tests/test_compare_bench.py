"""Chain bench deck tests."""

from pathlib import Path

import pytest

from taylift.chain_bench import ChainSetup, PlateClocks, precharge_nodes, render_chain, render_startup
from taylift.errors import TayliftError
from taylift.kits import find_kit


def pulse_value(text: str, moment: float) -> float:
    """An ngspice pulse(v1 v2 delay rise fall width period) at a time."""
    low, high, delay, rise, fall, width, period = (float(word) for word in text[6:-1].split())
    phase = (moment - delay) % period if moment >= delay else -1.0
    if phase < 0:
        return low
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high + (low - high) * (phase - rise - width) / fall
    return low


def crossings(text: str, level: float, stop: float, step: float = 0.1e-9) -> list[tuple[float, str]]:
    """Each time the pulse passes level up to stop, found on a coarse grid and bisected."""
    found, moment, before = [], 0.0, pulse_value(text, 0.0)
    while moment < stop:
        now = pulse_value(text, moment + step)
        if (before - level) * (now - level) < 0:
            low, high = moment, moment + step
            for _ in range(50):
                middle = (low + high) / 2
                if (pulse_value(text, middle) - level) * (before - level) > 0:
                    low = middle
                else:
                    high = middle
            found.append((high, "up" if now > before else "down"))
        moment, before = moment + step, now
    return found


def test_plate_clocks_meet_gap_and_edge() -> None:
    # Gap 1.5 ns from one plate below 10 % to the other above 10 %, edge 1 ns from 10 to 90 %
    phi1, phi2 = PlateClocks(1e-6, 1.5e-9, 1e-9).pulses(1.2)
    print(phi1, phi2, sep="\n")
    assert phi2.startswith("pulse(1.2 0 0 ") and phi1.startswith("pulse(0 1.2 ")
    low1, low2 = crossings(phi1, 0.12, 1.002e-6), crossings(phi2, 0.12, 1.002e-6)
    high1, high2 = crossings(phi1, 1.08, 1.002e-6), crossings(phi2, 1.08, 1.002e-6)
    print(low1, low2, high1, high2)

    # phi2 falls first, phi1 rises a gap later, falls half a period on, and phi2 rises a gap after that
    assert [kind for _, kind in low2] == ["down", "up", "down"] and [kind for _, kind in low1] == ["up", "down"]
    assert low1[0][0] - low2[0][0] == pytest.approx(1.5e-9, abs=2e-12)
    assert low2[1][0] - low1[1][0] == pytest.approx(1.5e-9, abs=2e-12)
    assert low2[2][0] - low2[0][0] == pytest.approx(1e-6, abs=2e-12)
    assert high1[0][0] - low1[0][0] == pytest.approx(1e-9, abs=2e-12)
    assert low2[0][0] - high2[0][0] == pytest.approx(1e-9, abs=2e-12)

    # At the 10 % level phi1 is high for half a period less one gap
    assert low1[1][0] - low1[0][0] == pytest.approx(0.5e-6 - 1.5e-9, abs=2e-12)


def test_plate_clocks_that_do_not_fit_fail() -> None:
    with pytest.raises(TayliftError, match="do not fit"):
        PlateClocks(1e-6, 1.5e-9, 400e-9).pulses(1.2)
    with pytest.raises(TayliftError, match="do not fit"):
        PlateClocks(1e-6, -2e-9, 1e-9).pulses(1.2)


def test_precharge_follows_the_plates() -> None:
    nodes = dict(precharge_nodes(3, (2.3, 3.4, 4.5), 1.2))
    print(nodes)
    assert nodes == {
        "vout": 4.5, "xdut.out_1": 2.3, "xdut.out_2": 3.4,
        "xdut.xs1.a": 1.2, "xdut.xs1.b": 2.3,
        "xdut.xs2.a": 2.3, "xdut.xs2.b": 3.4,
        "xdut.xs3.a": 3.4, "xdut.xs3.b": 4.5,
    }
    with pytest.raises(TayliftError, match="2 tap values for a chain of 3"):
        precharge_nodes(3, (2.3, 3.4), 1.2)


def setup(tmp_path: Path) -> ChainSetup:
    return ChainSetup(find_kit("sky130"), "tt", (".lib models.lib tt", ".temp 27"), tmp_path / "stage.spice",
                      tmp_path / "chain.spice", 1.2, PlateClocks(1e-6, 1.5e-9, 1e-9), 1e-6, 100e-12)


def test_chain_deck(tmp_path: Path) -> None:
    deck = render_chain(setup(tmp_path), 2, (2.3, 3.4))
    print(deck)
    lines = deck.splitlines()
    assert lines[:3] == ["tran_pump_chain_n2", ".lib models.lib tt", ".temp 27"]
    assert f".include {tmp_path / 'chain.spice'}" in lines
    assert "xdut vdd vout phi1 phi2 vss pump_chain_n2" in lines
    assert "iload vout 0 dc 1u" in lines and "cload vout 0 100p" in lines
    assert ".ic v(xdut.xs2.a)=2.3" in lines and ".ic v(vout)=3.4" in lines
    assert "wrdata traces.txt v(vout) v(vdd) i(vvdd) v(phi1) i(vphi1) v(phi2) i(vphi2) v(vss) i(vvss)" in lines
    assert lines[-1] == ".end"


def test_startup_deck(tmp_path: Path) -> None:
    deck = render_startup(setup(tmp_path), 4, 5.04)
    print(deck)
    lines = deck.splitlines()
    assert lines[0] == "startup_pump_chain_n4"
    assert ".ic v(vout)=0" in lines and ".ic v(xdut.xs1.a)=0" in lines and ".ic v(xdut.out_3)=0" in lines
    assert "let target = 5.04" in lines
    assert "stop when v(vout) > $&target" in lines
    assert "tran 10n 1m" in lines


