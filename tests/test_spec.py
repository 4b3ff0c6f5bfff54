"""Specification reader tests."""

from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.kits import SignoffCorner, find_kit
from taylift.spec import limits_path, read_spec

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("kit_name, low, high", [("sky130", "low", "high"), ("sg13g2", "bcs", "wcs")])
def test_real_limits_read(kit_name: str, low: str, high: str) -> None:
    kit = find_kit(kit_name)
    spec = read_spec(ROOT / limits_path(kit))
    print(f"{spec.path}: {len(spec.rows)} rows, corners {[corner.name for corner in spec.corners]}")
    assert spec.kit is kit and spec.kind == "analog"
    assert spec.corners == (
        SignoffCorner("tt", "tt", 1.2, 27),
        SignoffCorner("ss_cold", "ss", 1.2, -40, low, low),
        SignoffCorner("ff_hot", "ff", 1.2, 125, high, high),
    )
    assert [row.name for row in spec.rows] == ["vout_n4", "vout_n1", "efficiency_n4", "rise_time", "ripple_n4",
                                               "ripple_n1", "leakage_n4", "leakage_n1", "area", "nonoverlap_mc"]

    # Check a few rows field by field
    vout = spec.row("vout_n4")
    assert (vout.figure, vout.minimum, vout.maximum, vout.unit, vout.stretch) == ("n4.vout", 3.8, None, "V", False)
    assert spec.row("rise_time").bounds() == [("min", 0.0), ("max", 200.0)]
    assert spec.row("leakage_n1").at == {"temp": (27.0,)}
    assert spec.row("area").stretch and spec.row("area").figure == "charge_pump.area_um2"
    assert spec.row("nonoverlap_mc").samples == 40 and spec.row("nonoverlap_mc").bench == "phases"


def test_fuse_limits_read() -> None:
    spec = read_spec(ROOT / "signoff" / "fuse_sg13g2.limits.toml")
    assert spec.kit.name == "ihp-sg13g2"
    assert spec.row("read_correct").bounds() == [("min", 0.0), ("max", 0.0)]
    assert spec.row("read_mc").stretch and spec.row("read_mc").samples == 40


def test_unknown_names_fail() -> None:
    spec = read_spec(ROOT / "signoff" / "pump_sky130.limits.toml")
    with pytest.raises(TayliftError, match="no row 'vout_n5'"):
        spec.row("vout_n5")
    with pytest.raises(TayliftError, match="no corner 'ss_hot'"):
        spec.corner("ss_hot")


@pytest.mark.parametrize(
    "case, words",
    [
        ("spec_garbled.limits.toml", ["not TOML", "line 6"]),
        ("spec_no_figure.limits.toml", ["spec row vout_n4", "missing key figure"]),
        ("spec_no_bound.limits.toml", ["spec row vout_n4", "neither min nor max"]),
        ("spec_unknown_key.limits.toml", ["spec row vout_n4", "unknown key statistic"]),
        ("spec_text_bound.limits.toml", ["spec row vout_n4", "key min must be a number", "'3.8'"]),
        ("spec_nokit.limits.toml", ["key kit", "unknown kit 'nokit'"]),
        ("no_such.limits.toml", ["cannot read"]),
    ],
)
def test_bad_limits_fail_clearly(cases: Path, case: str, words: list[str], fails_in_one_line) -> None:
    fails_in_one_line(read_spec, cases / case, words)


@pytest.mark.parametrize(
    "change, words",
    [
        (("[[corner]]\nname = \"tt\"", "[[corner]]\nname = \"tt\"\nhbt = \"wcs\""), ["corner tt", "unknown key hbt"]),
        (("min = 3.8", "min = true"), ["key min must be a number", "True"]),
        (("max = 200", "max = -1"), ["spec row rise_time", "min 0 is above max -1"]),
        (("samples = 40", "samples = 0"), ["key samples", "1 or more"]),
        (("stretch = true", "stretch = \"yes\""), ["key stretch must be true or false"]),
        (("at = {temp = [27]}", "at = {temp = []}"), ["key at.temp"]),
        (("name = \"vout_n1\"", "name = \"vout_n4\""), ["row name vout_n4 appears more than once"]),
        (("figure = \"n4.vout\"", "figure = \"n4vout\""), ["figure 'n4vout' must be BENCH.NAME"]),
        (("kind = \"analog\"\n", ""), ["missing key kind"]),
        (("kit = \"sky130\"\n", "kit = \"sky130\"\nversion = 2\n"), ["unknown key version"]),
    ],
)
def test_changed_limits_fail(tmp_path: Path, change: tuple[str, str], words: list[str]) -> None:
    text = (ROOT / "signoff" / "pump_sky130.limits.toml").read_text()
    old, new = change
    assert old in text
    path = tmp_path / "pump_sky130.limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(TayliftError) as caught:
        read_spec(path)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_file_without_rows_fails(tmp_path: Path) -> None:
    path = tmp_path / "empty.limits.toml"
    path.write_text("kind = \"analog\"\nkit = \"sky130\"\n\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n"
                    "vdd = 1.2\ntemp = 27\n")
    with pytest.raises(TayliftError, match=r"needs one or more \[\[spec\]\] tables"):
        read_spec(path)
