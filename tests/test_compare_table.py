"""Comparison table tests."""

import json
from pathlib import Path
from dataclasses import replace
from types import SimpleNamespace

import pytest

from taylift import compare
from taylift.errors import TayliftError
from taylift.model_table import Figure, Row, is_miss, largest_misses, model_miss, table_lines, write_json


def row(corner: str, variant: str, **figures: tuple[float, float]) -> Row:
    return Row("sky130", corner, variant, tuple(Figure(name, *pair) for name, pair in figures.items()))


@pytest.mark.parametrize(
    "predicted, simulated, flagged",
    [
        (1.0, 1.1001, True),    # +10.01 %
        (2.0, 2.2, False),      # +10 %, computed as 10.000000000000009
        (1.0, 0.8999, True),    # -10.01 %
        (2.0, 1.8, False),      # -10 %
        (5.0, 5.4, False),      # +8 %
    ],
)
def test_output_miss_flag(predicted: float, simulated: float, flagged: bool) -> None:
    entry = row("tt", "N=4", vout=(predicted, simulated))
    print(f"{predicted} V against {simulated} V: miss {entry.figures[0].miss:+.6f} %, flagged {entry.output_miss}")
    assert entry.output_miss == flagged
    assert is_miss(entry.figures[0].miss) == flagged


def test_only_the_output_is_flagged() -> None:
    entry = row("tt", "N=4", vout=(5.0, 5.1), efficiency=(80.0, 60.0), ripple=(0.005, 0.009))
    assert not entry.output_miss
    assert "MISS" not in table_lines([entry])[-1]
    assert table_lines([row("tt", "N=4", vout=(5.0, 4.4))])[-1].endswith("MISS")


def test_miss_sign_and_reference() -> None:
    assert Figure("vout", 5.0, 5.5).miss == pytest.approx(10.0)
    assert Figure("vout", 5.0, 4.5).miss == pytest.approx(-10.0)
    with pytest.raises(TayliftError, match="predicted 0"):
        Figure("ripple", 0.0, 0.005)
    with pytest.raises(TayliftError, match="unknown figure"):
        Figure("gain", 1.0, 1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_miss_in_both_orders(order: int) -> None:
    small = row("tt", "N=1", vout=(2.0, 2.06), ripple=(0.010, 0.007))       # +3 %, -30 %
    large = row("ss_cold", "N=4", vout=(5.0, 4.75), ripple=(0.010, 0.011))  # -5 %, +10 %
    rows = [small, large] if order == 0 else [large, small]
    picked = largest_misses(rows)
    assert picked["vout"][1] is large and picked["vout"][0].miss == pytest.approx(-5.0)
    assert picked["ripple"][1] is small and picked["ripple"][0].miss == pytest.approx(-30.0)


def test_model_miss_file(tmp_path: Path) -> None:
    rows = [row("tt", "N=1", vout=(2.0, 2.06), efficiency=(90.0, 81.0)),
            row("ff_hot", "N=4", vout=(5.0, 4.75), efficiency=(80.0, 82.0)),
            row("ss_cold", "startup", rise_time=(100e-6, 130e-6)),
            Row("ihp-sg13g2", "tt", "N=4", (Figure("vout", 5.0, 3.0),))]
    data = model_miss(rows, "sky130", "taylift compare sky130 --jobs 2 --record")
    path = write_json(tmp_path / "model_miss.json", data)
    text = json.loads(path.read_text())
    print(json.dumps(text, indent=1))
    assert next(iter(text)) == "source"
    assert text["variants"] == 3
    assert text["figures"]["vout"]["largest_miss_pct"] == pytest.approx(5.0)
    assert text["figures"]["vout"]["miss_pct"] == pytest.approx(-5.0)
    assert text["figures"]["vout"]["variant"] == "sky130 ff_hot N=4"
    assert text["figures"]["efficiency"]["variant"] == "sky130 tt N=1"
    assert text["figures"]["rise_time"]["largest_miss_pct"] == pytest.approx(30.0)
    with pytest.raises(TayliftError, match="no rows of kit nokit"):
        model_miss(rows, "nokit", "taylift compare")


def test_table_has_every_row() -> None:
    lines = table_lines([row("tt", "N=1", vout=(2.245, 2.307), efficiency=(58.7, 73.6), ripple=(9.0e-3, 7.1e-3)),
                         row("tt", "startup", rise_time=(65.5e-6, 99.0e-6))])
    print("\n".join(lines))
    assert len(lines) == 4
    assert lines[2].startswith("sky130 tt N=1")
    assert "+2.76" in lines[2] and "9.000" not in lines[2] and "9" in lines[2]
    assert "65.5" in lines[3] and "+51.15" in lines[3]


def test_failed_chain_fails_its_startup(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    def refuse(*arguments: object, **keywords: object) -> None:
        raise TayliftError("ngspice exited with 1")

    monkeypatch.setattr(compare, "run_chain", refuse)
    corner = compare.SignoffCorner("tt", "tt", 1.2, 27)
    case = compare.KitCase(compare.find_kit("sky130"), None, None, {}, (corner,), tmp_path, tmp_path, ())
    prediction = SimpleNamespace(taps=(2.3, 3.4, 4.5, 5.6))
    planned = [compare.Variant(case, corner, 4, False, None, prediction),
               compare.Variant(case, corner, 4, True, None, prediction)]
    rows, failures = compare.Runner(tmp_path, 2, print).run(planned)
    print(failures)
    assert rows == []
    assert failures == [("sky130 tt N=4", "ngspice exited with 1"),
                        ("sky130 tt startup", "not run, since sky130 tt N=4 failed")]


def test_record_needs_every_run(tmp_path: Path) -> None:
    arguments = compare.argparse.Namespace(kits=["sky130"], corner=["tt"], stages=[1, 2, 3, 4], no_startup=False,
                                           jobs=2, record=True, design=tmp_path, run_dir=tmp_path, table=tmp_path)
    with pytest.raises(TayliftError, match="--record needs every corner"):
        compare.compare_command(arguments)


def test_missing_devices_fail(tmp_path: Path) -> None:
    folder = tmp_path / "sky130"
    folder.mkdir()
    sizes = Path(__file__).resolve().parent.parent / "design" / "sky130" / "charge_pump.json"
    (folder / "charge_pump.json").write_text(sizes.read_text())
    with pytest.raises(TayliftError, match="devices.json: cannot read"):
        compare.load_case(compare.find_kit("sky130"), tmp_path)


def test_stage_netlist_must_hold_the_sizes(design: Path, tmp_path: Path) -> None:
    sizes = compare.read_pump_sizes(design / "charge_pump.json")
    netlist = tmp_path / "pump_stage.spice"
    netlist.write_text(compare.render_stage(sizes.stage()))
    compare.check_stage_netlist(sizes, netlist)

    # One MIM unit more per plate is a different pump
    netlist.write_text(compare.render_stage(replace(sizes, mim=replace(sizes.mim, count=sizes.mim.count + 1)).stage()))
    with pytest.raises(TayliftError, match=r"does not hold the stage of .*charge_pump.json \(pump_stage xc1: m="):
        compare.check_stage_netlist(sizes, netlist)
    with pytest.raises(TayliftError, match="cannot read"):
        compare.check_stage_netlist(sizes, tmp_path / "absent.spice")


def design_copy(tmp_path: Path) -> Path:
    """A design folder whose stage netlist holds its sizes file, with no fit."""
    source = Path(__file__).resolve().parent.parent / "design" / "sky130"
    folder = tmp_path / "sky130"
    folder.mkdir()
    for name in ("charge_pump.json", "devices.json", "pump_chain.spice"):
        (folder / name).write_text((source / name).read_text())
    sizes = compare.read_pump_sizes(folder / "charge_pump.json")
    (folder / "pump_stage.spice").write_text(compare.render_stage(sizes.stage()))
    return folder


def test_fit_missing_or_made_elsewhere_is_noted(tmp_path: Path) -> None:
    folder = design_copy(tmp_path)
    case = compare.load_case(compare.find_kit("sky130"), tmp_path)
    print(case.notes)
    assert "missing" in case.notes[0]

    (folder / "rise_fit.json").write_text('{"kit": "sky130", "source": "case", "capacitance_pf": 99.0, '
                                          '"corners": {"tt": {"scale": 1.5, "switch_factor": 0.5}}}')
    case = compare.load_case(compare.find_kit("sky130"), tmp_path)
    print(case.notes)
    assert "fitted at 99.0 pF per stage" in case.notes[0]
    assert case.fits["tt"].scale == 1.5


def test_record_needs_a_current_fit(tmp_path: Path) -> None:
    design_copy(tmp_path)
    arguments = compare.argparse.Namespace(kits=["sky130"], corner=None, stages=[1, 2, 3, 4], no_startup=False,
                                           jobs=2, record=True, design=tmp_path, run_dir=tmp_path, table=tmp_path)
    with pytest.raises(TayliftError, match="--record needs a current rise fit"):
        compare.compare_command(arguments)
