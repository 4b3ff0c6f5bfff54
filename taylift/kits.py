"""Process kit tables."""

import os
from dataclasses import dataclass
from pathlib import Path

from taylift.errors import TayliftError


@dataclass(frozen=True)
class Kit:
    name: str
    folder: str
    devices: dict[str, str]
    mim_area_farads: float
    mim_edge_um: float | None = None
    mim_unit_limit_um: float | None = None
    model_library: str | None = None
    corners: tuple[str, ...] = ()
    init_lines: tuple[str, ...] = ()


# The MIM model is C = ca * (w + dw) * (l + dw), with w and l in um, from
# parameters_cap_nom.spice (sw_cap_mim_ca, sw_cap_mim_dw) and models_capacitors.spice.
# Magic's MIM generator draws no unit above 30 um a side.
SKY130 = Kit(
    name="sky130",
    folder="sky130A",
    devices={
        "nfet_01v8": "sky130_fd_pr__nfet_01v8",
        "pfet_01v8": "sky130_fd_pr__pfet_01v8",
        "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
    },
    mim_area_farads=2.0e-15,
    mim_edge_um=0.15,
    mim_unit_limit_um=30.0,
    model_library="libs.tech/combined/sky130.lib.spice",
    corners=("tt", "sf", "ff", "ss", "fs", "ll", "hh", "hl", "lh", "tt_mm", "sf_mm", "ff_mm",
             "ss_mm", "fs_mm", "ll_mm", "hh_mm", "hl_mm", "lh_mm", "mc"),
    init_lines=("set ngbehavior=hsa", "set ng_nomodcheck"),
)

# Only the device names and the MIM area term (cap_carea in cornerCAP.lib) are taken so far.
SG13G2 = Kit(
    name="ihp-sg13g2",
    folder="ihp-sg13g2",
    devices={
        "sg13_lv_nmos": "sg13_lv_nmos",
        "sg13_lv_pmos": "sg13_lv_pmos",
        "cap_cmim": "cap_cmim",
    },
    mim_area_farads=1.5e-15,
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def find_kit(name: str) -> Kit:
    if name not in KITS:
        raise TayliftError(f"unknown kit '{name}' (known: {', '.join(KITS)})")
    return KITS[name]


def device_model(kit: Kit, device: str) -> str:
    if device not in kit.devices:
        raise TayliftError(f"kit {kit.name} has no device '{device}' (known: {', '.join(kit.devices)})")
    return kit.devices[device]


def mim_unit_farads(kit: Kit, side_um: float) -> float:
    if kit.mim_edge_um is None:
        raise TayliftError(f"kit {kit.name} has no MIM edge term in its table")
    return kit.mim_area_farads * (side_um + kit.mim_edge_um) ** 2


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise TayliftError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(value)


def model_library(kit: Kit) -> Path:
    if kit.model_library is None:
        raise TayliftError(f"kit {kit.name} has no ngspice model library in its table")
    path = pdk_root() / kit.folder / kit.model_library
    if not path.is_file():
        raise TayliftError(f"model library {path} is missing; check PDK_ROOT")
    return path


def model_corner(kit: Kit, corner: str) -> str:
    if corner not in kit.corners:
        raise TayliftError(f"kit {kit.name} has no corner '{corner}' (known: {', '.join(kit.corners)})")
    return corner
