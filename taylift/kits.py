"""Process kit tables."""

import os
from dataclasses import dataclass, field
from pathlib import Path

from taylift.errors import TayliftError

# Stands for the kit's folder under PDK_ROOT in the table's lines, resolved at run time
KIT_ROOT = "{kit_root}"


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
    design_folder: str = ""
    mim_perimeter_farads: float = 0.0
    process_section: str = "{process}"
    res_lines: dict[str, tuple[str, ...]] = field(default_factory=dict)
    cap_lines: dict[str, tuple[str, ...]] = field(default_factory=dict)
    size_suffix: str = ""
    mim_bottom_plate_farads: dict[str, float] = field(default_factory=dict)


@dataclass(frozen=True)
class SignoffCorner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None = None
    cap: str | None = None


# The MIM model is C = ca * (w + dw) * (l + dw), with w and l in um, from
# parameters_cap_nom.spice (sw_cap_mim_ca, sw_cap_mim_dw) and models_capacitors.spice.
# Magic's MIM generator draws no unit above 30 um a side. The bottom plate is metal3, whose area
# capacitance to substrate is defaultareacap allm3 metal3 in the extract style ngspice of sky130A.tech,
# in aF/um2: 12.37 in variants (),(orig),(si), 10.2 in (hrlc),(lrlc) and 16.3 in (hrhc),(lrhc).
# The combined library has no section that pairs ss or ff transistors with low or high resistance and
# capacitance, so a corner loads the transistor section and then overrides the res and cap parameters.
SKY130 = Kit(
    name="sky130",
    folder="sky130A",
    design_folder="sky130",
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
    mim_bottom_plate_farads={"typical": 12.37e-18, "low": 10.2e-18, "high": 16.3e-18},
    res_lines={
        "typical": (),
        "low": (f".include {KIT_ROOT}/libs.tech/combined/continuous/parameters_res_low.spice",),
        "high": (f".include {KIT_ROOT}/libs.tech/combined/continuous/parameters_res_high.spice",),
    },
    cap_lines={
        "typical": (),
        "low": (f".include {KIT_ROOT}/libs.tech/combined/continuous/parameters_cap_low.spice",),
        "high": (f".include {KIT_ROOT}/libs.tech/combined/continuous/parameters_cap_high.spice",),
    },
)

# The cmim model is C = CJ * w * l + CJSW * 2 * (w + l), with w and l in um, from the model card
# cmim_core in capacitors_mod.lib (CJ = cap_carea, 1.5e-15 at cap_typ in cornerCAP.lib; CJSW = 40e-18,
# the same at every corner). Design rule MIM.g (sg13g2_maximal.drc) allows 5625 um2 per device, or 75 um
# a side, and the cmim PCell states Cmax = 8 pF (cmim_maxC in sg13g2_tech.json), so the unit stops at
# 72.95 um, the largest side on the 5 nm grid that stays within both. The bottom plate is Metal5, whose
# area capacitance to substrate is defaultareacap allm5 metal5 in the extract style ngspice of
# ihp-sg13g2-extract.tech, in aF/um2: 7.136 in variant (), 6.480 in (hrlc),(lrlc) and 7.782 in (hrhc),(lrhc).
# Device sizes are given in metres on this kit.
SG13G2 = Kit(
    name="ihp-sg13g2",
    folder="ihp-sg13g2",
    design_folder="sg13g2",
    devices={
        "sg13_lv_nmos": "sg13_lv_nmos",
        "sg13_lv_pmos": "sg13_lv_pmos",
        "cap_cmim": "cap_cmim",
    },
    mim_area_farads=1.5e-15,
    mim_edge_um=0.0,
    mim_perimeter_farads=40e-18,
    mim_unit_limit_um=72.95,
    mim_bottom_plate_farads={"typical": 7.136e-18, "bcs": 6.480e-18, "wcs": 7.782e-18},
    size_suffix="u",
    model_library="libs.tech/ngspice/models/cornerMOSlv.lib",
    corners=("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs", "mos_tt_mismatch", "mos_ss_mismatch",
             "mos_ff_mismatch", "mos_sf_mismatch", "mos_fs_mismatch", "mos_tt_stat"),
    process_section="mos_{process}",
    init_lines=(
        f"osdi '{KIT_ROOT}/libs.tech/ngspice/osdi/psp103.osdi'",
        f"osdi '{KIT_ROOT}/libs.tech/ngspice/osdi/psp103_nqs.osdi'",
        f"osdi '{KIT_ROOT}/libs.tech/ngspice/osdi/r3_cmc.osdi'",
        f"osdi '{KIT_ROOT}/libs.tech/ngspice/osdi/mosvar.osdi'",
        f"setcs sourcepath = ( $sourcepath {KIT_ROOT}/libs.tech/ngspice/models )",
    ),
    res_lines={
        "typical": (f".lib {KIT_ROOT}/libs.tech/ngspice/models/cornerRES.lib res_typ",),
        "bcs": (f".lib {KIT_ROOT}/libs.tech/ngspice/models/cornerRES.lib res_bcs",),
        "wcs": (f".lib {KIT_ROOT}/libs.tech/ngspice/models/cornerRES.lib res_wcs",),
    },
    cap_lines={
        "typical": (f".lib {KIT_ROOT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",),
        "bcs": (f".lib {KIT_ROOT}/libs.tech/ngspice/models/cornerCAP.lib cap_bcs",),
        "wcs": (f".lib {KIT_ROOT}/libs.tech/ngspice/models/cornerCAP.lib cap_wcs",),
    },
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


def find_kit(name: str) -> Kit:
    """The kit of this name or of this design folder."""
    for kit in KITS.values():
        if name in (kit.name, kit.design_folder):
            return kit
    raise TayliftError(f"unknown kit '{name}' (known: {', '.join(KITS)})")


def device_model(kit: Kit, device: str) -> str:
    if device not in kit.devices:
        raise TayliftError(f"kit {kit.name} has no device '{device}' (known: {', '.join(kit.devices)})")
    return kit.devices[device]


def mim_unit_farads(kit: Kit, side_um: float) -> float:
    """Typical capacitance of one square MIM unit."""
    if kit.mim_edge_um is None:
        raise TayliftError(f"kit {kit.name} has no MIM edge term in its table")
    return kit.mim_area_farads * (side_um + kit.mim_edge_um) ** 2 + kit.mim_perimeter_farads * 4 * side_um


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise TayliftError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    return Path(value)


def kit_root(kit: Kit) -> Path:
    path = pdk_root() / kit.folder
    if not path.is_dir():
        raise TayliftError(f"kit folder {path} is missing; check PDK_ROOT")
    return path


def resolve(kit: Kit, line: str) -> str:
    """A table line with the kit's folder filled in."""
    if KIT_ROOT not in line:
        return line
    return line.replace(KIT_ROOT, str(kit_root(kit)))


def spiceinit_lines(kit: Kit) -> list[str]:
    return [resolve(kit, line) for line in kit.init_lines]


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


def corner_lines(kit: Kit, corner: SignoffCorner, temp: float | None = None) -> list[str]:
    """Model library lines and temperature of a sign-off corner; temp overrides the corner's own."""
    section = model_corner(kit, kit.process_section.format(process=corner.process))
    lines = [f".lib {model_library(kit)} {section}"]

    # Add the resistor and capacitor corners, typical where the limits file gives none
    for kind, value, table in (("res", corner.res, kit.res_lines), ("cap", corner.cap, kit.cap_lines)):
        value = value or "typical"
        if value not in table:
            known = ", ".join(key for key in table if key != "typical")
            raise TayliftError(f"corner {corner.name}: kit {kit.name} has no {kind} corner '{value}' (known: {known})")
        lines.extend(resolve(kit, line) for line in table[value])

    lines.append(f".temp {corner.temp if temp is None else temp:g}")
    return lines
