"""Kit table tests."""

from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.kits import device_model, find_kit, mim_unit_farads, model_corner, model_library


def test_sky130_table() -> None:
    kit = find_kit("sky130")
    assert device_model(kit, "cap_mim_m3_1") == "sky130_fd_pr__cap_mim_m3_1"
    assert kit.mim_unit_limit_um == 30.0
    assert "set ngbehavior=hsa" in kit.init_lines and "set ng_nomodcheck" in kit.init_lines
    assert model_corner(kit, "tt") == "tt"

    # 2 fF/um2 * (29.5 + 0.15)^2 um2
    assert mim_unit_farads(kit, 29.5) == pytest.approx(2e-15 * 29.65**2, rel=1e-12)


def test_unknown_kit_fails() -> None:
    with pytest.raises(TayliftError, match="unknown kit 'nokit'"):
        find_kit("nokit")


def test_unknown_device_and_corner_fail() -> None:
    kit = find_kit("sky130")
    with pytest.raises(TayliftError, match="no device 'nfet_99v9'"):
        device_model(kit, "nfet_99v9")
    with pytest.raises(TayliftError, match="no corner 'xx'"):
        model_corner(kit, "xx")


def test_sg13g2_table_is_partial() -> None:
    kit = find_kit("ihp-sg13g2")
    assert device_model(kit, "cap_cmim") == "cap_cmim"
    assert kit.mim_area_farads == 1.5e-15
    with pytest.raises(TayliftError, match="no MIM edge term"):
        mim_unit_farads(kit, 20.0)
    with pytest.raises(TayliftError, match="no ngspice model library"):
        model_library(kit)


def test_model_library_found() -> None:
    path = model_library(find_kit("sky130"))
    print(f"model library {path}")
    assert path.name == "sky130.lib.spice" and path.is_file()


def test_missing_pdk_root_fails(monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TayliftError, match="PDK_ROOT is not set"):
        model_library(find_kit("sky130"))


def test_missing_model_file_fails(monkeypatch: pytest.MonkeyPatch, tmp_path: Path) -> None:
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TayliftError, match="model library .* is missing"):
        model_library(find_kit("sky130"))
