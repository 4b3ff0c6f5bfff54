"""Kit table tests."""

from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.kits import (KIT_ROOT, SignoffCorner, corner_lines, device_model, find_kit, mim_unit_farads, model_corner,
                          model_library, pdk_root, spiceinit_lines)

SKY130_CORNERS = {
    "tt": SignoffCorner("tt", "tt", 1.2, 27),
    "ss_cold": SignoffCorner("ss_cold", "ss", 1.2, -40, "low", "low"),
    "ff_hot": SignoffCorner("ff_hot", "ff", 1.2, 125, "high", "high"),
}
SG13G2_CORNERS = {
    "tt": SignoffCorner("tt", "tt", 1.2, 27),
    "ss_cold": SignoffCorner("ss_cold", "ss", 1.2, -40, "bcs", "bcs"),
    "ff_hot": SignoffCorner("ff_hot", "ff", 1.2, 125, "wcs", "wcs"),
}


def test_sky130_table() -> None:
    kit = find_kit("sky130")
    assert device_model(kit, "cap_mim_m3_1") == "sky130_fd_pr__cap_mim_m3_1"
    assert kit.mim_unit_limit_um == 30.0
    assert "set ngbehavior=hsa" in kit.init_lines and "set ng_nomodcheck" in kit.init_lines
    assert model_corner(kit, "tt") == "tt"

    # 2 fF/um2 * (29.5 + 0.15)^2 um2
    assert mim_unit_farads(kit, 29.5) == pytest.approx(2e-15 * 29.65**2, rel=1e-12)


def test_kit_found_by_design_folder() -> None:
    assert find_kit("sg13g2") is find_kit("ihp-sg13g2")
    assert find_kit("sky130").design_folder == "sky130"
    assert find_kit("ihp-sg13g2").design_folder == "sg13g2"


@pytest.mark.parametrize("name", ["nokit", "sky130A", ""])
def test_unknown_kit_fails(name: str) -> None:
    with pytest.raises(TayliftError, match=f"unknown kit '{name}'"):
        find_kit(name)


def test_unknown_device_and_corner_fail() -> None:
    kit = find_kit("sky130")
    with pytest.raises(TayliftError, match="no device 'nfet_99v9'"):
        device_model(kit, "nfet_99v9")
    with pytest.raises(TayliftError, match="no corner 'xx'"):
        model_corner(kit, "xx")


def test_sg13g2_table_complete() -> None:
    kit = find_kit("ihp-sg13g2")
    assert device_model(kit, "cap_cmim") == "cap_cmim"
    assert device_model(kit, "sg13_lv_nmos") == "sg13_lv_nmos"
    assert model_library(kit).name == "cornerMOSlv.lib"
    for process in ("tt", "ss", "ff"):
        assert model_corner(kit, f"mos_{process}") == f"mos_{process}"

    # 1.5 fF/um2 * 30^2 um2 + 40 aF/um * 4 * 30 um = 1350 fF + 4.8 fF
    assert mim_unit_farads(kit, 30.0) == pytest.approx(1354.8e-15, rel=1e-12)

    # Largest unit within the PCell's 8 pF, one grid step above is over it
    limit = kit.mim_unit_limit_um
    assert limit == 72.95
    assert mim_unit_farads(kit, limit) <= 8e-12 < mim_unit_farads(kit, limit + 0.05)
    assert limit**2 <= 5625.0


def test_sg13g2_spiceinit_resolved() -> None:
    root = pdk_root() / "ihp-sg13g2"
    lines = spiceinit_lines(find_kit("sg13g2"))
    for line in lines:
        print(line)
    assert f"osdi '{root}/libs.tech/ngspice/osdi/psp103.osdi'" in lines
    assert lines[-1] == f"setcs sourcepath = ( $sourcepath {root}/libs.tech/ngspice/models )"
    for line in lines:
        assert "{" not in line
        if line.startswith("osdi"):
            assert Path(line.split("'")[1]).is_file()


def test_table_has_no_absolute_path() -> None:
    for name in ("sky130", "sg13g2"):
        kit = find_kit(name)
        lines = [*kit.init_lines, *(line for table in (kit.res_lines, kit.cap_lines)
                                    for value in table.values() for line in value)]
        assert [line for line in lines if "libs.tech" in line] == [line for line in lines if KIT_ROOT in line]


def test_sky130_corner_lines() -> None:
    kit = find_kit("sky130")
    library = pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"
    continuous = pdk_root() / "sky130A/libs.tech/combined/continuous"
    lines = corner_lines(kit, SKY130_CORNERS["ss_cold"])
    print("\n".join(lines))
    assert lines == [
        f".lib {library} ss",
        f".include {continuous}/parameters_res_low.spice",
        f".include {continuous}/parameters_cap_low.spice",
        ".temp -40",
    ]
    assert corner_lines(kit, SKY130_CORNERS["tt"]) == [f".lib {library} tt", ".temp 27"]
    lines = corner_lines(kit, SKY130_CORNERS["ff_hot"], temp=27)
    assert lines[0].endswith(" ff") and lines[-1] == ".temp 27"
    assert lines[1:3] == [f".include {continuous}/parameters_res_high.spice",
                          f".include {continuous}/parameters_cap_high.spice"]
    for line in lines[:3]:
        assert Path(line.split()[1]).is_file()


def test_sg13g2_corner_lines() -> None:
    kit = find_kit("sg13g2")
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    expected = {
        "tt": ("mos_tt", "res_typ", "cap_typ", "27"),
        "ss_cold": ("mos_ss", "res_bcs", "cap_bcs", "-40"),
        "ff_hot": ("mos_ff", "res_wcs", "cap_wcs", "125"),
    }
    for name, (mos, res, cap, temp) in expected.items():
        lines = corner_lines(kit, SG13G2_CORNERS[name])
        print(f"{name}: {lines}")
        assert lines == [f".lib {models}/cornerMOSlv.lib {mos}", f".lib {models}/cornerRES.lib {res}",
                         f".lib {models}/cornerCAP.lib {cap}", f".temp {temp}"]


@pytest.mark.parametrize(
    "kit_name, corner, words",
    [
        ("sky130", SignoffCorner("ss_cold", "ss", 1.2, -40, "bcs", "low"), ["no res corner 'bcs'", "low, high"]),
        ("sg13g2", SignoffCorner("ss_cold", "ss", 1.2, -40, "bcs", "low"), ["no cap corner 'low'", "bcs, wcs"]),
        ("sg13g2", SignoffCorner("xx", "xx", 1.2, 27), ["no corner 'mos_xx'"]),
    ],
)
def test_bad_corner_fails(kit_name: str, corner: SignoffCorner, words: list[str]) -> None:
    with pytest.raises(TayliftError) as caught:
        corner_lines(find_kit(kit_name), corner)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_model_library_found() -> None:
    path = model_library(find_kit("sky130"))
    print(f"model library {path}")
    assert path.name == "sky130.lib.spice" and path.is_file()


def test_missing_pdk_root_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TayliftError, match="PDK_ROOT is not set"):
        model_library(find_kit("sky130"))
    with pytest.raises(TayliftError, match="PDK_ROOT is not set"):
        spiceinit_lines(find_kit("sg13g2"))


def test_missing_model_file_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TayliftError, match="model library .* is missing"):
        model_library(find_kit("sky130"))
    with pytest.raises(TayliftError, match="kit folder .*ihp-sg13g2 is missing"):
        spiceinit_lines(find_kit("sg13g2"))


def area_caps(path: Path, layer: str) -> dict[str, float]:
    """defaultareacap of a layer in a Magic tech file's extract section, in F/um2, keyed by cap corner."""
    values = {}
    variants = ""
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["variants"]:
            variants = words[1]
        elif words[:3] == ["defaultareacap", f"all{layer}", f"metal{layer[1:]}"]:
            for name, mark in (("typical", "()"), ("low", "(hrlc)"), ("high", "(hrhc)")):
                if mark in variants.split(","):
                    values[name] = float(words[3]) * 1e-18
    return values


@pytest.mark.parametrize(
    "name, tech, layer, names",
    [
        ("sky130", "sky130A/libs.tech/magic/sky130A.tech", "m3", {"typical": "typical", "low": "low", "high": "high"}),
        ("sg13g2", "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech", "m5",
         {"typical": "typical", "bcs": "low", "wcs": "high"}),
    ],
)
def test_bottom_plate_table_matches_magic(name: str, tech: str, layer: str, names: dict[str, str]) -> None:
    kit = find_kit(name)
    found = area_caps(pdk_root() / tech, layer)
    print(f"{name}: {layer} area capacitance {found}, table {kit.mim_bottom_plate_farads}")
    assert set(kit.mim_bottom_plate_farads) == set(names)
    for corner, variant in names.items():
        assert kit.mim_bottom_plate_farads[corner] == pytest.approx(found[variant], rel=1e-9)
