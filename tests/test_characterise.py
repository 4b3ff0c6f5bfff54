"""Device characterisation tests."""

import json
import re
from pathlib import Path

import pytest

from taylift.characterise import (CHECK_GMIN, FULL_ANALYSES, GMIN, LEAKAGE_ANALYSES, MIM_SIDES_UM, SWITCHES, Deck,
                                  fit_mim, leakage_figure, plan_decks, read_figures, run_one, transistor_table)
from taylift.cli import main
from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.kits import SignoffCorner, corner_lines, find_kit, pdk_root
from taylift.ngspice import prepare_run, run_deck

ROOT = Path(__file__).resolve().parent.parent
LENGTHS = (0.15, 0.5)
TT = SignoffCorner("tt", "tt", 1.2, 27)
SS_COLD = SignoffCorner("ss_cold", "ss", 1.2, -40, "low", "low")


def deck_output(analyses: tuple[tuple[str, str], ...], figures: dict[tuple[str, int, str], float]) -> str:
    """Output in the deck's format: each analysis in a new plot, then its figures."""
    lines = ["Circuit: characterise_devices", "** ngspice-45"]
    for number, (name, kind) in enumerate(analyses, start=1):
        lines.append(f"analysis {name} {kind or 'op'}{number}")
        lines += [f"figure {key[0]} {key[1]} {key[2]} {value:.6g}" for key, value in figures.items()
                  if key[2] == name or (key[0], name) == ("mim", "cgate")]
    return "\n".join(lines) + "\n"


def transistor_figures(kind: str) -> dict[tuple[str, int, str], float]:
    """Figures of two lengths, the PMOS capacitances with the negative sign of its drive."""
    sign = 1 if kind == "nmos" else -1
    figures = {}
    for index in range(len(LENGTHS)):
        values = {"ion": 2e-4, "ron": 5e-5, "igate": 1e-12, "igate_check": 1e-12, "cgate": sign * 3e-15,
                  "ioff": 4e-11, "ioff_check": 4e-11, "cdrain": sign * 1.5e-15, "vth": 0.5 + 0.1 * index}
        figures.update({(kind, index, name): value for name, value in values.items()})
    return figures


def full_figures() -> dict[tuple[str, int, str], float]:
    figures = transistor_figures("nmos") | transistor_figures("pmos")
    figures.update({("mim", index, "c"): 2e-15 * side**2 for index, side in enumerate(MIM_SIDES_UM)})
    return figures


def table(figures: dict[tuple[str, int, str], float], kind: str = "nmos") -> dict[str, list[float]]:
    return transistor_table(kind, LENGTHS, figures, figures, 1.2, "corner tt")


def test_deck_output_read() -> None:
    figures = read_figures(deck_output(FULL_ANALYSES, full_figures()), FULL_ANALYSES)
    print(f"{len(figures)} figures read")
    assert figures[("pmos", 1, "vth")] == pytest.approx(0.6)
    assert figures[("mim", 2, "c")] == pytest.approx(1.8e-12)


def test_units_at_one_point() -> None:
    # 0.05 V / 50 uA * 2 um = 2000 Ohm um, 200 uA / 2 um = 100 uA/um, 3 fF / 2 um, 40 pA / 2 um = 0.02 nA/um
    for kind in ("nmos", "pmos"):
        columns = table(full_figures(), kind)
        print(kind, {key: values[0] for key, values in columns.items()})
        assert columns["l_um"] == list(LENGTHS)
        assert columns["ron_ohm_um"][0] == pytest.approx(2000.0)
        assert columns["ion_ua_per_um"][0] == pytest.approx(100.0)
        assert columns["cgate_ff_per_um"][0] == pytest.approx(1.5)
        assert columns["cdrain_ff_per_um"][0] == pytest.approx(0.75)
        assert columns["ioff_na_per_um"][0] == pytest.approx(0.02)
        assert columns["igate_27c_na_per_um"][0] == pytest.approx(5e-4)
        assert columns["vth_v"] == pytest.approx([0.5, 0.6])


@pytest.mark.parametrize(
    "line, words",
    [
        ("figure nmos 0 ion 1.2.3", ["garbled line", "1.2.3"]),
        ("figure nmos 0 ion", ["garbled line"]),
        ("figure nmos 0 ion nan", ["garbled line"]),
        ("analysis ion", ["garbled line"]),
        ("figure nmos 0 vth 0.5", ["repeats the figure nmos 0 vth"]),
        ("Warning: Dynamic gmin stepping failed", ["did not converge"]),
        ("Error: Transient op failed, timestep too small", ["did not converge"]),
    ],
)
def test_garbled_output_fails(line: str, words: list[str]) -> None:
    output = deck_output(FULL_ANALYSES, full_figures()) + line + "\n"
    with pytest.raises(TayliftError) as caught:
        read_figures(output, FULL_ANALYSES)
    print(caught.value)
    for word in words:
        assert word in str(caught.value)


def test_missing_analysis_and_reused_plot_fail() -> None:
    output = deck_output(FULL_ANALYSES, full_figures())
    with pytest.raises(TayliftError, match="no vth analysis"):
        read_figures(output.replace("analysis vth dc9\n", ""), FULL_ANALYSES)

    # A failed op leaves the last plot current, so its figures would repeat the one before
    with pytest.raises(TayliftError, match="analysis ioff made no op plot of its own"):
        read_figures(output.replace("analysis ioff op6", "analysis ioff op4"), FULL_ANALYSES)
    with pytest.raises(TayliftError, match="analysis cgate made no ac plot"):
        read_figures(output.replace("analysis cgate ac5", "analysis cgate op5"), FULL_ANALYSES)


def test_missing_figure_fails() -> None:
    figures = full_figures()
    del figures[("nmos", 1, "cdrain")]
    with pytest.raises(TayliftError, match="corner tt: deck output has no cdrain figure for nmos 1"):
        table(figures)


@pytest.mark.parametrize("kind, name", [("nmos", "cgate"), ("pmos", "cgate"), ("pmos", "cdrain")])
def test_capacitance_of_wrong_sign_fails(kind: str, name: str) -> None:
    figures = full_figures()
    figures[(kind, 0, name)] *= -1
    with pytest.raises(TayliftError, match=f"{kind} {name} at L 0.15 um is -.* F, not above 0"):
        table(figures, kind)


@pytest.mark.parametrize("vth, fails", [(1.1999, False), (1.2001, True), (0.0001, False), (-0.0001, True)])
def test_threshold_limits(vth: float, fails: bool) -> None:
    figures = full_figures()
    figures[("nmos", 0, "vth")] = vth
    if fails:
        with pytest.raises(TayliftError, match="threshold at L 0.15 um"):
            table(figures)
    else:
        assert table(figures)["vth_v"][0] == vth


@pytest.mark.parametrize("first, second", [(1.0, 1.0099), (1.0099, 1.0)])
def test_leakage_within_gmin_check_passes(first: float, second: float) -> None:
    figures = {("nmos", 0, "ioff"): first * 1e-12, ("nmos", 0, "ioff_check"): second * 1e-12}
    assert leakage_figure(figures, "nmos", 0, 0.15, "ioff", 1.2, "corner tt") == first * 1e-12


@pytest.mark.parametrize("first, second", [(1.0, 1.0102), (1.0102, 1.0)])
def test_leakage_that_moves_with_gmin_fails(first: float, second: float) -> None:
    figures = {("nmos", 0, "ioff"): first * 1e-12, ("nmos", 0, "ioff_check"): second * 1e-12}
    with pytest.raises(TayliftError) as caught:
        leakage_figure(figures, "nmos", 0, 0.15, "ioff", 1.2, "corner tt")
    print(caught.value)
    assert f"as gmin falls from {GMIN:g} to {CHECK_GMIN:g} S" in str(caught.value)


@pytest.mark.parametrize("sides", [(10.0, 20.0, 30.0), (30.0, 10.0, 20.0)])
def test_mim_fit_recovers_terms(sides: tuple[float, ...]) -> None:
    # 2 fF/um2 and 0.15 fF/um of edge: a 10 um unit is 200 + 6 fF
    farads = [1e-15 * (2.0 * side**2 + 0.15 * 4 * side) for side in sides]
    area, edge = fit_mim(sides, farads)
    print(f"area {area:.6f} fF/um2, edge {edge:.6f} fF/um")
    assert area == pytest.approx(2.0, rel=1e-9)
    assert edge == pytest.approx(0.15, rel=1e-9)


def test_mim_fit_refuses_bad_input() -> None:
    with pytest.raises(TayliftError, match="two or more unit sizes"):
        fit_mim((10.0, 10.0), [2e-13, 2e-13])
    with pytest.raises(TayliftError, match="not above 0"):
        fit_mim((10.0, 20.0), [2e-13, -8e-13])


def test_decks_planned_per_corner() -> None:
    decks = plan_decks((TT, SS_COLD))
    print([deck.name(find_kit("sky130")) for deck in decks])
    assert [(deck.corner.name, deck.temp, deck.full) for deck in decks] == [
        ("tt", 27, True), ("ss_cold", -40, True), ("ss_cold", 27, False)]
    assert decks[2].analyses == LEAKAGE_ANALYSES
    assert decks[2].name(find_kit("sg13g2")) == "characterise_sg13g2_ss_cold_27c"


@pytest.mark.parametrize(
    "arguments, words",
    [
        (["nokit"], ["unknown kit 'nokit'"]),
        (["sky130", "--limits", "tests/cases/no_such.limits.toml"], ["no_such.limits.toml", "cannot read"]),
        (["sky130", "--limits", "tests/cases/characterise_garbled.limits.toml"], ["not TOML", "line 4"]),
        (["sky130", "--limits", "tests/cases/characterise_nokit.limits.toml"], ["unknown kit 'nokit'"]),
        (["sg13g2", "--limits", "signoff/pump_sky130.limits.toml"], ["limits are for kit sky130, not ihp-sg13g2"]),
        (["sky130", "--limits", "tests/cases/characterise_bcs_on_sky130.limits.toml"],
         ["corner ss_cold", "no res corner 'bcs'"]),
        (["sg13g2", "--limits", "tests/cases/characterise_two_vdd.limits.toml"], ["different VDD (1.08, 1.2 V)"]),
        (["sg13g2", "--jobs", "0"], ["--jobs must be 1 or more"]),
    ],
)
def test_bad_command_fails_in_one_line(arguments: list[str], words: list[str], tmp_path: Path,
                                       capsys: pytest.CaptureFixture[str], monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    status = main(["characterise", *arguments, "-o", str(tmp_path / "devices.json"),
                   "--run-dir", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1
    assert error.count("\n") == 1 and error.startswith("taylift: ")
    for word in words:
        assert word in error
    assert not (tmp_path / "devices.json").exists()
    assert not (tmp_path / "runs").exists()


def cap_parameters(name: str) -> tuple[float, float]:
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) of a SKY130 capacitor parameter file, at corner_factor 1."""
    text = (pdk_root() / "sky130A/libs.tech/combined/continuous" / f"parameters_cap_{name}.spice").read_text()
    values = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\.param {key} = \{{([-\d.e]+)\+corner_factor\*([-\d.e]+)\}}", text)
        assert match, f"{key} not found in parameters_cap_{name}.spice"
        values[key] = float(match.group(1)) + float(match.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


@pytest.mark.parametrize("folder", ["sky130", "sg13g2"])
def test_committed_devices_read(folder: str) -> None:
    path = ROOT / "design" / folder / "devices.json"
    data = read_devices(path)
    first_key = next(iter(json.loads(path.read_text())))
    print(f"{path}: {data.source}")
    assert first_key == "source"
    assert data.source.startswith(f"taylift characterise {folder} (ngspice-")
    assert data.kit == find_kit(folder).name
    assert list(data.corners) == ["tt", "ss_cold", "ff_hot"]
    for corner in data.corners.values():
        assert corner.nmos.lengths_um == SWITCHES[data.kit].lengths_um


def test_committed_sky130_mim_follows_cap_corner() -> None:
    data = read_devices(ROOT / "design" / "sky130" / "devices.json")

    # The kit's formula C = ca * (w + dw) * (l + dw) at w = l = 25 um against the fitted terms
    for corner, cap in (("tt", "nom"), ("ss_cold", "low"), ("ff_hot", "high")):
        ca, dw = cap_parameters(cap)
        expected = ca * (25 + dw) ** 2
        fitted = data.corner(corner).mim.unit_farads(25.0)
        print(f"{corner}: kit formula {expected * 1e15:.2f} fF, fit {fitted * 1e15:.2f} fF at 25 um")
        assert fitted == pytest.approx(expected, rel=2e-3)
    assert data.corner("ss_cold").mim.area_ff_per_um2 < 0.95 * data.corner("tt").mim.area_ff_per_um2
    assert data.corner("ff_hot").mim.area_ff_per_um2 > 1.05 * data.corner("tt").mim.area_ff_per_um2


def test_committed_figures_plausible() -> None:
    sky130 = read_devices(ROOT / "design" / "sky130" / "devices.json")
    sg13g2 = read_devices(ROOT / "design" / "sg13g2" / "devices.json")
    ron = sky130.corner("tt").nmos.at("ron_ohm_um", 0.15)
    leak = sky130.corner("ff_hot").pmos.at("ioff_27c_na_per_um", 0.15)
    off = [sg13g2.corner("tt").nmos.at("ioff_na_per_um", length) for length in (0.13, 0.25, 0.5)]
    print(f"sky130 tt nfet Ron*W {ron:.0f} Ohm um, ff 27 C pfet Ioff {leak:.3f} nA/um, "
          f"sg13g2 tt nmos Ioff {', '.join(f'{1e3 * value:.1f}' for value in off)} pA/um")
    assert 1000 < ron < 3000
    assert 0.3 < leak < 1.0
    assert off[0] < off[1] < off[2]


@pytest.mark.ngspice
def test_sg13g2_command(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.chdir(ROOT)
    output = tmp_path / "devices.json"
    assert main(["characterise", "sg13g2", "-o", str(output), "--run-dir", str(tmp_path / "runs")]) == 0
    data = read_devices(output)

    # The MIM area term follows cornerCAP.lib: 1.5 fF/um2, 0.9 and 1.1 times it
    for corner, area in (("tt", 1.5), ("ss_cold", 1.35), ("ff_hot", 1.65)):
        mim = data.corner(corner).mim
        print(f"{corner}: {mim.area_ff_per_um2:.4f} fF/um2, edge {mim.edge_ff_per_um:.4f} fF/um")
        assert mim.area_ff_per_um2 == pytest.approx(area, rel=1e-3)
        assert mim.edge_ff_per_um == pytest.approx(0.04, rel=1e-2)
    assert data.corner("tt").mim.bottom_plate_ratio == pytest.approx(7.136e-3 / 1.5, rel=1e-3)


@pytest.mark.ngspice
def test_on_resistance_against_sweep(tmp_path: Path) -> None:
    kit = find_kit("sg13g2")
    figures, _, _ = run_one(kit, Deck(TT, 27, True), tmp_path)
    chord = transistor_table("nmos", SWITCHES[kit.name].lengths_um, figures, figures, 1.2, "corner tt")["ron_ohm_um"][0]

    # Take the mean slope of a Vds sweep from 0 to 50 mV at Vgs = VDD, a second measurement of the same device
    folder = prepare_run(tmp_path, "dc_ron_sweep", kit)
    lines = "\n".join(corner_lines(kit, TT))
    (folder / "sweep.spice").write_text(
        f"dc_ron_sweep\n{lines}\nvg g 0 1.2\nvd d 0 0\nxn d g 0 0 sg13_lv_nmos w=2u l=0.13u\n"
        ".control\ndc vd 0 0.05 0.001\nlet id = -i(vd)\nlet slope = mean(deriv(id))\necho slope $&slope\n"
        ".endc\n.end\n")
    output = run_deck(folder, "sweep.spice")
    found = re.search(r"^slope (\S+)", output, re.MULTILINE)
    assert found, "the sweep deck echoed no slope"
    swept = 2.0 / float(found.group(1))
    print(f"Ron*W at 50 mV {chord:.1f} Ohm um, from the mean sweep slope {swept:.1f} Ohm um")
    assert chord == pytest.approx(swept, rel=0.05)


@pytest.mark.ngspice
def test_sky130_low_cap_corner_deck(tmp_path: Path) -> None:
    # ss transistors with the low capacitor parameter file loaded after them
    figures, _, seconds = run_one(find_kit("sky130"), Deck(SS_COLD, -40, True), tmp_path)
    farads = [figures[("mim", index, "c")] for index in range(len(MIM_SIDES_UM))]
    area, edge = fit_mim(MIM_SIDES_UM, farads)
    ca, dw = cap_parameters("low")
    nominal, _ = cap_parameters("nom")
    print(f"deck in {seconds:.1f} s: {area:.4f} fF/um2 and {edge:.4f} fF/um, kit low {ca * 1e15:.4f} fF/um2 "
          f"and dw {dw:.3f} um, nominal {nominal * 1e15:.4f} fF/um2")
    for side, value in zip(MIM_SIDES_UM, farads):
        assert value == pytest.approx(ca * (side + dw) ** 2, rel=1e-3)
    assert area == pytest.approx(ca * 1e15, rel=2e-3)
    assert area < 0.95 * nominal * 1e15


def test_committed_gate_capacitance_against_oxide() -> None:
    # The gate capacitance added per um2 of gate between the two longest lengths against eps_ox / toxe
    models = (pdk_root() / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    found = re.search(r"^\.model nshort_model\.1 nmos$.*?toxe = ([\d.E-]+)", models, re.MULTILINE | re.DOTALL)
    assert found, "no toxe in the first nshort_model bin"
    oxide_ff_per_um2 = 3.9 * 8.854e-12 / float(found.group(1)) * 1e3
    nmos = read_devices(ROOT / "design" / "sky130" / "devices.json").corner("tt").nmos
    slope = (nmos.at("cgate_ff_per_um", 0.5) - nmos.at("cgate_ff_per_um", 0.35)) / 0.15
    print(f"eps_ox / toxe {oxide_ff_per_um2:.3f} fF/um2, gate capacitance slope {slope:.3f} fF/um2")
    assert 0.8 * oxide_ff_per_um2 < slope < 1.0 * oxide_ff_per_um2
