"""Rise-time fit tests."""

import math
from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.pump_model import read_rise_fit
from taylift.rise_fit import FitPoint, fit_miss, fit_points, with_switches
from taylift.sizes import read_pump_sizes

CLOAD = 100e-12


def points(scale: float, factor: float, spread: list[float] | None = None) -> list[FitPoint]:
    """Made-up points: Rout 60 to 75 kOhm and Rn + Rp 4 to 40 kOhm, t90 from the formula times spread."""
    sizes = [(2.0, 0.15, 60e3, 4e3), (1.0, 0.15, 63e3, 9e3), (1.0, 0.35, 68e3, 20e3), (0.5, 0.5, 75e3, 40e3)]
    spread = spread or [1.0] * len(sizes)
    found = []
    for (width, length, rout, switch), share in zip(sizes, spread):
        t90 = math.log(10) * CLOAD * (scale * rout + factor * 4 * switch) * share
        found.append(FitPoint(width, length, t90, rout, switch, 4, CLOAD))
    return found


def test_fit_finds_a_known_answer() -> None:
    # t90 of the 2/0.15 um point: ln(10) * 100 pF * (1.3 * 60 kOhm + 0.4 * 4 * 4 kOhm) = 19.43 us
    made = points(1.3, 0.4)
    assert made[0].rise_time == pytest.approx(math.log(10) * 100e-12 * (78e3 + 6.4e3), rel=1e-12)
    scale, factor = fit_points(made)
    print(f"scale {scale:.6f}, switch factor {factor:.6f}")
    assert scale == pytest.approx(1.3, rel=1e-9)
    assert factor == pytest.approx(0.4, rel=1e-9)
    assert all(abs(fit_miss(point, scale, factor)) < 1e-9 for point in made)


def test_fit_in_either_order() -> None:
    made = points(0.9, 1.7, [1.05, 0.97, 1.02, 0.99])
    forward, backward = fit_points(made), fit_points(list(reversed(made)))
    print(forward, backward)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_fit_keeps_both_terms_at_zero_or_more() -> None:
    # t90 that falls as the switches weaken would need a negative switch factor; the fit holds it at 0
    made = points(1.0, 0.0, [1.2, 1.1, 1.0, 0.9])
    scale, factor = fit_points(made)
    print(f"scale {scale:.6f}, switch factor {factor:.6f}")
    assert factor == 0.0
    assert scale > 0
    for point in made:
        print(f"{point.width_um}/{point.length_um}: miss {fit_miss(point, scale, factor):+.2f} %")


def test_fit_miss_sign() -> None:
    point = FitPoint(1.0, 0.15, 110e-6, 50e3, 10e3, 4, CLOAD)
    fitted = point.fitted(1.0, 0.0)
    assert fit_miss(point, 1.0, 0.0) == pytest.approx(100 * (110e-6 - fitted) / fitted)
    assert fit_miss(point, 1.0, 0.0) > 0


def test_fit_needs_points() -> None:
    with pytest.raises(TayliftError, match="two or more points"):
        fit_points(points(1.0, 1.0)[:1])
    bad = FitPoint(1.0, 0.15, -1e-6, 50e3, 10e3, 4, CLOAD)
    with pytest.raises(TayliftError, match="must be positive"):
        fit_points([bad, *points(1.0, 1.0)])


def test_switch_variant(design: Path) -> None:
    original = read_pump_sizes(design / "charge_pump.json")
    sizes = with_switches(original, 0.5, 0.5)
    switches = (sizes.nmos.width_um, sizes.nmos.length_um, sizes.pmos.width_um, sizes.pmos.length_um)
    assert switches == (0.5, 0.5, 0.5, 0.5)
    assert sizes.nmos.model == "sky130_fd_pr__nfet_01v8"
    assert sizes.mim == original.mim and sizes.clock == original.clock


def test_missing_fit_file_fails(tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match="rise_fit.json: cannot read"):
        read_rise_fit(tmp_path / "rise_fit.json")


def test_garbled_fit_file_fails(cases: Path, tmp_path: Path) -> None:
    with pytest.raises(TayliftError, match=r"corners.tt.scale must be a number"):
        read_rise_fit(cases / "compare_garbled_fit.json")
    (tmp_path / "rise_fit.json").write_text('{"kit": "sky130", "corners": {"tt": {"scale": 1.0,')
    with pytest.raises(TayliftError, match="not JSON"):
        read_rise_fit(tmp_path / "rise_fit.json")


def test_fit_file_round_trip(tmp_path: Path) -> None:
    (tmp_path / "rise_fit.json").write_text('{"kit": "sky130", "source": "case", "corners": '
                                           '{"ss_cold": {"scale": 1.4, "switch_factor": 0.25, "points": []}}}')
    fits = read_rise_fit(tmp_path / "rise_fit.json")
    assert fits["ss_cold"].scale == 1.4 and fits["ss_cold"].switch_factor == 0.25 and fits["ss_cold"].fitted
