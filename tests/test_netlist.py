"""Stage and chain netlist tests."""

from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.kits import SignoffCorner, corner_lines, mim_unit_farads
from taylift.netlist import chain_body, differences, parse_number, read_job, read_netlist, render_stage
from taylift.pump_netlist import junctions
from taylift.ngspice import echoed_number, prepare_run, run_deck
from taylift.devices import read_devices
from taylift.sizes import Transistor, read_pump_sizes, read_sizes

from netlist_runs import run_netlist, stand_in

ROOT = Path(__file__).resolve().parent.parent


def device_lines(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] == "X"}


# Jinja2 templates
def test_stage_netlist_shape(cases: Path, monkeypatch) -> None:
    monkeypatch.chdir(cases.parent.parent)
    text = render_stage(read_sizes(cases / "stage_first_cut.json"))
    lines = text.splitlines()
    print(text)

    # Header and ports
    assert lines[0].startswith("* Generated from tests/cases/stage_first_cut.json by taylift netlist")
    assert "with the Jinja2 templates; do not edit" in lines[0]
    assert lines[1] == ".subckt pump_stage in out phi1 phi2 vss"
    assert lines[-1] == ".ends pump_stage"

    # Cross-coupled pairs, with bodies at in and out and 0.29 um of diffusion: 2 x 0.29 um2, 2 x (2 + 0.29) um
    devices = device_lines(text)
    sizes = ["w=2", "l=0.15", "ad=0.58", "as=0.58", "pd=4.58", "ps=4.58"]
    assert devices["XMN1"] == ["a", "b", "in", "in", "sky130_fd_pr__nfet_01v8", *sizes]
    assert devices["XMN2"] == ["b", "a", "in", "in", "sky130_fd_pr__nfet_01v8", *sizes]
    assert devices["XMP1"] == ["a", "b", "out", "out", "sky130_fd_pr__pfet_01v8", *sizes]
    assert devices["XMP2"] == ["b", "a", "out", "out", "sky130_fd_pr__pfet_01v8", *sizes]

    # MIMs top plate first, the count as mf and m
    assert devices["XC1"] == ["a", "phi1", "sky130_fd_pr__cap_mim_m3_1", "w=29.5", "l=29.5", "mf=4", "m=4"]
    assert devices["XC2"] == ["b", "phi2", "sky130_fd_pr__cap_mim_m3_1", "w=29.5", "l=29.5", "mf=4", "m=4"]
    assert len(devices) == 6
    assert not any("vss" in nodes for nodes in devices.values())


def test_fingers_written_as_nf(cases: Path) -> None:
    devices = device_lines(render_stage(read_sizes(cases / "two_fingers.json")))
    print(devices)
    assert devices["XMN1"][7] == "nf=2" and devices["XMN2"][7] == "nf=2"
    assert not any(word.startswith("nf=") for word in devices["XMP1"])


def test_junctions_follow_fingers(cases: Path) -> None:
    # Two 0.75 um fingers share one drain between two sources
    devices = device_lines(render_stage(read_sizes(cases / "netlist_stage_sky130.json")))
    print(devices)
    assert devices["XMN1"][5:] == ["w=1.5", "l=0.15", "nf=2", "ad=0.2175", "as=0.435", "pd=2.08", "ps=4.16"]
    assert devices["XMP2"][5:] == ["w=3", "l=0.25", "ad=0.87", "as=0.87", "pd=6.58", "ps=6.58"]


@pytest.mark.parametrize(
    "fingers, drains, sources",
    [(1, 1, 1), (2, 1, 2), (3, 2, 2), (4, 2, 3)],
)
def test_junctions_by_symbol_formulas(fingers: int, drains: int, sources: int) -> None:
    # Count the diffusion regions on each side of the fingers by hand, 6 um wide in all
    finger = 6.0 / fingers
    found = junctions(Transistor("nfet_01v8", "sky130_fd_pr__nfet_01v8", 6.0, 0.15, fingers), 0.29)
    print(f"nf={fingers}: {found}")
    assert found == pytest.approx({"ad": drains * finger * 0.29, "as": sources * finger * 0.29,
                                   "pd": 2 * drains * (finger + 0.29), "ps": 2 * sources * (finger + 0.29)})


def test_sg13g2_stage_in_metres_with_ng(cases: Path) -> None:
    text = render_stage(read_pump_sizes(cases / "netlist_pump_sg13g2.json").stage())
    print(text)
    devices = device_lines(text)
    assert devices["XMN1"] == ["a", "b", "in", "in", "sg13_lv_nmos", "w=1.2u", "l=0.13u"]
    assert devices["XMP2"] == ["b", "a", "out", "out", "sg13_lv_pmos", "w=2.5u", "l=0.2u", "ng=2"]
    assert devices["XC1"] == ["a", "phi1", "cap_cmim", "w=22.5u", "l=22.5u", "m=6"]
    assert devices["XC2"] == ["b", "phi2", "cap_cmim", "w=22.5u", "l=22.5u", "m=6"]


def test_chain_of_four() -> None:
    text = chain_body(4)
    print(text)
    cells = read_netlist(text, "chain")
    assert list(cells) == ["pump_chain_n1", "pump_chain_n2", "pump_chain_n3", "pump_chain_n4"]
    assert "pump_stage" not in cells
    for cell in cells.values():
        assert cell.ports == ("vin", "vout", "phi1", "phi2", "vss")
        assert all(instance.model == "pump_stage" for instance in cell.instances.values())

    # Stages in series through the taps, every one on both phases
    nets = {name: instance.nets for name, instance in cells["pump_chain_n4"].instances.items()}
    assert nets == {
        "xs1": ("vin", "out_1", "phi1", "phi2", "vss"),
        "xs2": ("out_1", "out_2", "phi1", "phi2", "vss"),
        "xs3": ("out_2", "out_3", "phi1", "phi2", "vss"),
        "xs4": ("out_3", "vout", "phi1", "phi2", "vss"),
    }
    assert cells["pump_chain_n1"].instances["xs1"].nets == ("vin", "vout", "phi1", "phi2", "vss")


def test_chain_follows_stage_count(cases: Path) -> None:
    job = read_job(cases / "netlist_pump_sg13g2.json", ("stage", "chain"))
    assert job.stages == 2
    assert list(read_netlist(chain_body(job.stages), "chain")) == ["pump_chain_n1", "pump_chain_n2"]


@pytest.mark.parametrize("part", ["chain", "pump"])
def test_chain_needs_pump_sizes(cases: Path, part: str) -> None:
    with pytest.raises(TayliftError, match="a chain or pump needs the stage count"):
        read_job(cases / "netlist_stage_sky130.json", (part,))


def test_pump_is_not_in_both(cases: Path, tmp_path: Path, capsys) -> None:
    stage, chain = tmp_path / "pump_stage.spice", tmp_path / "pump_chain.spice"
    status, lines, _ = run_netlist([str(cases / "netlist_pump_sg13g2.json"), "--write", "both", "-o", str(stage),
                                    "--chain-output", str(chain), "--pump-output", str(tmp_path / "charge_pump.spice"),
                                    "--generator", "jinja2"], capsys)
    assert status == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pump_chain.spice", "pump_stage.spice"]


@pytest.mark.parametrize(
    "case, words",
    [
        ("netlist_nokit.json", ["key kit", "unknown kit 'nokit'"]),
        ("netlist_garbled.json", ["not JSON"]),
        ("netlist_missing.json", ["cannot read"]),
    ],
)
def test_bad_sizes_fail_in_one_line(cases: Path, tmp_path: Path, capsys, case: str, words: list[str]) -> None:
    output = tmp_path / "pump_stage.spice"
    status, lines, error = run_netlist([str(cases / case), "-o", str(output)], capsys)
    assert status == 1
    assert lines == []
    assert len(error.splitlines()) == 1 and error.startswith("taylift: ")
    assert all(word in error for word in words)
    assert not output.exists()


# Fallback to the templates
def test_missing_interpreter_falls_back(cases: Path, tmp_path: Path, capsys) -> None:
    python = tmp_path / "nowhere" / "python"
    stage, chain = tmp_path / "pump_stage.spice", tmp_path / "pump_chain.spice"
    status, lines, _ = run_netlist([str(cases / "netlist_pump_sg13g2.json"), "--write", "both", "-o", str(stage),
                                    "--chain-output", str(chain), "--hdl21-python", str(python)], capsys)
    assert status == 0
    assert lines[0] == (f"netlist: Jinja2 templates, not Hdl21, because no interpreter at {python} "
                        f"(make .venv-hdl21 builds it)")

    # Both files come from the templates and say so
    sizes = read_pump_sizes(cases / "netlist_pump_sg13g2.json")
    assert stage.read_text() == render_stage(sizes.stage())
    assert "with the Jinja2 templates" in chain.read_text().splitlines()[0]
    assert chain.read_text().splitlines()[1:] == chain_body(2).splitlines()


@pytest.mark.parametrize(
    "arguments, reason",
    [
        (["fails"], "the generator failed: ModuleNotFoundError: No module named 'hdl21'"),
        (["garbled"], "the generator's answer is not JSON"),
        (["answers", "netlist_lost_count_mf.spice"], "pump_stage xc1: m=3 is missing (and 1 more)"),
        (["answers", "netlist_lost_count_m.spice"], "pump_stage xc1: m=1, not 3 (and 1 more)"),
        (["answers", "netlist_lost_junctions.spice"], "pump_stage xmn1: ad=0.2175 is missing (and 15 more)"),
        (["answers", "netlist_swapped_junctions.spice"], "pump_stage xmn1: ad=0.435, not 0.2175 (and 3 more)"),
        (["answers", "netlist_unended_stage.spice"], "the Hdl21 stage cannot be read: Hdl21: .subckt pump_stage "
                                                      "has no .ends"),
    ],
)
def test_failed_generator_falls_back(cases: Path, tmp_path: Path, capsys, arguments: list[str], reason: str) -> None:
    words = [cases / word if word.endswith(".spice") else word for word in arguments]
    output = tmp_path / "pump_stage.spice"
    status, lines, _ = run_netlist([str(cases / "netlist_stage_sky130.json"), "-o", str(output),
                                    "--hdl21-python", str(stand_in(tmp_path, *words))], capsys)
    assert status == 0
    assert lines[0].startswith("netlist: Jinja2 templates, not Hdl21, because ")
    assert lines[0].endswith(reason)
    assert output.read_text() == render_stage(read_sizes(cases / "netlist_stage_sky130.json"))
    assert device_lines(output.read_text())["XC1"][-2:] == ["mf=3", "m=3"]


def test_good_answer_is_taken(cases: Path, tmp_path: Path, capsys) -> None:
    answer = cases / "netlist_hdl21_stage.spice"
    output = tmp_path / "pump_stage.spice"
    status, lines, _ = run_netlist([str(cases / "netlist_stage_sky130.json"), "-o", str(output),
                                    "--hdl21-python", str(stand_in(tmp_path, "answers", answer))], capsys)
    assert status == 0
    assert lines[0] == "netlist: Hdl21 generators (hdl21 stand-in and sky130-hdl21 stand-in)"
    assert lines[1] == "netlist: mended the Hdl21 output: stand-in answer"
    written = output.read_text().splitlines(keepends=True)
    assert "with hdl21 stand-in and sky130-hdl21 stand-in; do not edit" in written[0]
    assert "".join(written[1:]) == answer.read_text()


def test_templates_on_request(cases: Path, tmp_path: Path, capsys) -> None:
    output = tmp_path / "pump_stage.spice"
    status, lines, _ = run_netlist([str(cases / "netlist_stage_sky130.json"), "-o", str(output),
                                    "--generator", "jinja2"], capsys)
    assert status == 0
    assert lines[0] == "netlist: Jinja2 templates, not Hdl21, because --generator jinja2 asks for them"
    assert output.read_text() == render_stage(read_sizes(cases / "netlist_stage_sky130.json"))


# Device by device comparison
STAGE = """.subckt s in out
XM1 a b in in nch w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XC1 a out cap w=30u l=30u mf=4 m=4
.ends s
"""


@pytest.mark.parametrize(
    "changed, found",
    [
        (STAGE, []),
        (STAGE.replace("w=2 ", "w='2.0' "), []),
        (STAGE.replace("XC1 a out cap w=30u", "xc1\n+ a out cap w=3e-05"), []),
        (STAGE.replace("w=2 ", "w=2.00001 "), ["s xm1: w=2.00001, not 2"]),
        (STAGE.replace("w=30u", "w=30"), ["s xc1: w=30, not 3e-05"]),
        (STAGE.replace(" m=4", ""), ["s xc1: m=4 is missing"]),
        (STAGE.replace(" mf=4", ""), ["s xc1: mf=4 is missing"]),
        (STAGE.replace("mf=4", "mf=1"), ["s xc1: mf=1, not 4"]),
        (STAGE.replace("mf=4 m=4", "m=4 mult=4"), ["s xc1: mf=4 is missing", "s xc1: mult=4 is extra"]),
        (STAGE.replace("ad=0.29 as=0.58", "ad=0.58 as=0.29"),
         ["s xm1: ad=0.58, not 0.29", "s xm1: as=0.29, not 0.58"]),
        (STAGE.replace(" ad=0.29 as=0.58 pd=2.58 ps=5.16", ""),
         ["s xm1: ad=0.29 is missing", "s xm1: as=0.58 is missing", "s xm1: pd=2.58 is missing",
          "s xm1: ps=5.16 is missing"]),
        (STAGE.replace("ps=5.16", "ps=5.16e-6"), ["s xm1: ps=5.16e-06, not 5.16"]),
        (STAGE.replace("a b in in", "b a in in"), ["s xm1: nets b a in in, not a b in in"]),
        (STAGE.replace("nch", "pch"), ["s xm1: model pch, not nch"]),
        (STAGE.replace("in out", "out in", 1), ["s: ports out in, not in out"]),
        (STAGE.replace("XC1 a out cap w=30u l=30u mf=4 m=4\n", ""), ["s xc1: missing"]),
        (STAGE.replace(".subckt s", ".subckt t").replace(".ends s", ".ends t"),
         ["subcircuit s is missing", "subcircuit t is extra"]),
    ],
)
def test_differences(changed: str, found: list[str]) -> None:
    expected, actual = read_netlist(STAGE, "expected"), read_netlist(changed, "actual")
    print(differences(expected, actual))
    assert differences(expected, actual) == found


# Sub-cell instances, as the whole pump has them
TOP = """.subckt top vdd vss clk
XCG clk run clk_n vdd vss cp_nand2
XS4 out_3 vout pa_4 pb_4 vss pump_stage
.ends top
"""


@pytest.mark.parametrize(
    "changed, found",
    [
        (TOP, []),
        (TOP.replace("XS4 out_3 vout", "xS4\n+ out_3 vout"), []),
        (TOP.replace("pa_4 pb_4", "pb_4 pa_4"),
         ["top xs4: nets out_3 vout pb_4 pa_4 vss, not out_3 vout pa_4 pb_4 vss"]),
        (TOP.replace("vss cp_nand2", "vss cp_nor2"), ["top xcg: model cp_nor2, not cp_nand2"]),
        (TOP.replace("vss cp_nand2", "cp_nand2"), ["top xcg: nets clk run clk_n vdd, not clk run clk_n vdd vss"]),
        (TOP.replace("XS4", "XXS4"), ["top xs4: missing", "top xxs4: extra"]),
    ],
)
def test_subcell_differences(changed: str, found: list[str]) -> None:
    expected, actual = read_netlist(TOP, "expected"), read_netlist(changed, "actual")
    print(differences(expected, actual))
    assert differences(expected, actual) == found


def test_differences_in_both_orders() -> None:
    first = read_netlist(STAGE, "first")
    second = read_netlist(STAGE.replace(" m=4", " m=2").replace("ad=0.29", "ad=0.58")
                          .replace("XC1 a out", "XC2 b out cap\nXC1 a out"), "second")
    assert differences(first, second) == ["s xc2: extra", "s xc1: m=2, not 4", "s xm1: ad=0.58, not 0.29"]
    assert differences(second, first) == ["s xc2: missing", "s xc1: m=4, not 2", "s xm1: ad=0.29, not 0.58"]


@pytest.mark.parametrize(
    "text, words",
    [
        ("XM1 a b nch\n", "expected a subcircuit instance inside a .subckt"),
        (".subckt s a\nXM1 a b nch\n", ".subckt s has no .ends"),
        ("+ a b\n", "continuation with no line before it"),
        (".subckt s a\nXM1 a b nch\nxm1 a b nch\n.ends\n", "instance xm1 appears twice"),
        (".subckt s a\nXM1 w=1 a b nch\n.ends\n", "with a parameter before them"),
        (".subckt s a\nXM1 a 'b nch\n.ends\n", "No closing quotation"),
        (".ends\n", ".ends with no .subckt open"),
        ("* nothing\n", "no subcircuit"),
    ],
)
def test_garbled_netlist_fails(text: str, words: str) -> None:
    with pytest.raises(TayliftError, match=words):
        read_netlist(text, "case")


@pytest.mark.parametrize("text, value", [("2u", 2e-6), ("0.13U", 0.13e-6), ("1meg", 1e6), ("3", 3.0),
                                         ("-1.5e-3", -1.5e-3), ("int(w)", "int(w)"), ("2um", "2um")])
def test_parse_number(text: str, value: float | str) -> None:
    assert parse_number(text) == (pytest.approx(value) if isinstance(value, float) else value)


# ngspice reads the committed netlists
READ_DECK = """read_{kit}
{setup}
.include {stage}
.include {chain}
.options reltol=1e-4

vvdd vdd 0 dc {vdd}
vphi1 phi1 0 pulse(0 {vdd} 0 3n 3n 497n 1u)
vphi2 phi2 0 pulse({vdd} 0 0 3n 3n 497n 1u)
vvss vss 0 dc 0

* Four stages from 0 V into 10 pF
xchain vdd vout phi1 phi2 vss pump_chain_n4
cout vout 0 10p

* One stage into 20 pF and a load, precharged at the hand value
xone vdd vone phi1 phi2 vss pump_chain_n1
ione vone 0 dc {load}
cone vone 0 20p
.ic v(vone)={hand}

.control
tran 5n 12u uic
meas tran vone_mean avg v(vone) from=11u to=12u
meas tran a_3_max max v(xchain.xs3.a) from=11u to=12u
echo vone_mean $&vone_mean
echo a_3_max $&a_3_max
{taps}
.endc
.end
"""


@pytest.mark.ngspice
@pytest.mark.parametrize("folder", ["sky130", "sg13g2"])
def test_ngspice_reads_generated_netlists(tmp_path: Path, folder: str) -> None:
    sizes = read_pump_sizes(ROOT / "design" / folder / "charge_pump.json")
    kit, vdd, frequency = sizes.kit, 1.2, 1e6

    # Load the one stage so that its hand value falls a quarter of VDD below 2 VDD:
    # vout = 2 VDD - I / (f C), plate parasitics and ripple left out.
    capacitance = 2 * sizes.mim.count * mim_unit_farads(kit, sizes.mim.unit_um)
    load = 0.25 * vdd * frequency * capacitance
    hand = 2 * vdd - load / (frequency * capacitance)
    taps = "\n".join(f"meas tran {node}_end find v({path}) at=12u\necho {node}_end $&{node}_end"
                     for node, path in (("out_1", "xchain.out_1"), ("out_2", "xchain.out_2"),
                                        ("out_3", "xchain.out_3"), ("vout", "vout")))

    folder_path = prepare_run(tmp_path, f"read_{folder}", kit)
    deck = READ_DECK.format(kit=folder, setup="\n".join(corner_lines(kit, SignoffCorner("tt", "tt", vdd, 27.0))),
                            stage=ROOT / "design" / folder / "pump_stage.spice",
                            chain=ROOT / "design" / folder / "pump_chain.spice",
                            vdd=vdd, load=f"{load:.4g}", hand=f"{hand:.4f}", taps=taps)
    (folder_path / "read.spice").write_text(deck)
    output = run_deck(folder_path, "read.spice")

    taps_end = [echoed_number(output, f"{node}_end") for node in ("out_1", "out_2", "out_3", "vout")]
    a_3_max = echoed_number(output, "a_3_max")
    vone = echoed_number(output, "vone_mean")
    print(f"{folder}: out_1 to vout after 12 cycles {', '.join(f'{volts:.3f}' for volts in taps_end)} V, "
          f"a_3 up to {a_3_max:.3f} V")
    print(f"{folder}: one stage, C {capacitance * 1e12:.3f} pF, {load * 1e6:.3f} uA, hand {hand:.4f} V, "
          f"simulated {vone:.4f} V ({100 * (vone / hand - 1):+.2f} %)")

    # The chain pumps up stage by stage, and stage 3's plate rises above its input
    assert taps_end[0] < taps_end[1] < taps_end[2] < taps_end[3] and taps_end[3] > vdd
    assert a_3_max > taps_end[1] + 0.5 * vdd

    # A lost or halved MIM count moves the mean by 0.3 V or more (12 % or more)
    assert vone == pytest.approx(hand, rel=0.05)


# Capacitance of single devices from the committed SKY130 stage
CAPACITANCE_DECK = """capacitance_{name}
{setup}

vgate g 0 dc 0
{devices}

.control
ac lin 1 1meg 1meg
{measures}
.endc
.end
"""


def committed_line(name: str, nodes: str, drop: tuple[str, ...] = ()) -> str:
    """One device of the committed SKY130 stage on new nodes, less the parameters named in drop."""
    instance = read_netlist((ROOT / "design" / "sky130" / "pump_stage.spice").read_text(), "stage")
    device = instance["pump_stage"].instances[name]
    parameters = " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                          for key, value in device.parameters.items() if key not in drop)
    return f"{nodes} {device.model} {parameters}"


def ac_capacitances(tmp_path: Path, name: str, devices: dict[str, str], bias: float) -> dict[str, float]:
    """Capacitance at 1 MHz into the first node of each device line, every other node at 0 V."""
    kit = read_sizes(ROOT / "design" / "sky130" / "pump_stage.json").kit
    folder = prepare_run(tmp_path, name, kit)
    lines = [f"v{label} n{label} 0 dc {bias:g} ac 1\nx{label} n{label} {line}" for label, line in devices.items()]
    measures = [f"let c_{label} = -imag(i(v{label})) / (2 * pi * 1e6)\necho c_{label} $&c_{label}"
                for label in devices]
    deck = CAPACITANCE_DECK.format(name=name, setup="\n".join(corner_lines(kit, SignoffCorner("tt", "tt", 1.2, 27.0))),
                                   devices="\n".join(lines), measures="\n".join(measures))
    (folder / "capacitance.spice").write_text(deck)
    output = run_deck(folder, "capacitance.spice")
    return {label: echoed_number(output, f"c_{label}") for label in devices}


@pytest.mark.ngspice
def test_mim_mf_keeps_capacitance(tmp_path: Path) -> None:
    sizes = read_sizes(ROOT / "design" / "sky130" / "pump_stage.json")
    found = ac_capacitances(tmp_path, "mim_mf", {"with_mf": committed_line("xc1", "0"),
                                                 "without_mf": committed_line("xc1", "0", ("mf",))}, 0.0)
    hand = sizes.mim.count * mim_unit_farads(sizes.kit, sizes.mim.unit_um)
    print(f"XC1 with mf {found['with_mf'] * 1e12:.5f} pF, without {found['without_mf'] * 1e12:.5f} pF, "
          f"hand {hand * 1e12:.5f} pF")

    # mf only scales the mismatch, so the nominal capacitance stays m units
    assert found["with_mf"] == pytest.approx(found["without_mf"], rel=1e-6)
    assert found["with_mf"] == pytest.approx(hand, rel=0.02)


@pytest.mark.ngspice
def test_junctions_match_characterisation(tmp_path: Path) -> None:
    # Drain of an off NMOS at VDD / 2, as the characterisation measures it
    sizes = read_sizes(ROOT / "design" / "sky130" / "pump_stage.json")
    devices = read_devices(ROOT / "design" / "sky130" / "devices.json")
    junctions_named = ("ad", "as", "pd", "ps")
    found = ac_capacitances(tmp_path, "drain", {"with": committed_line("xmn1", "g 0 0"),
                                                "without": committed_line("xmn1", "g 0 0", junctions_named)}, 0.6)
    expected = devices.corner("tt").nmos.at("cdrain_ff_per_um", sizes.nmos.length_um)
    per_um = {label: 1e15 * value / sizes.nmos.width_um for label, value in found.items()}
    print(f"XMN1 drain {per_um['with']:.4f} fF/um, {per_um['without']:.4f} fF/um without junctions, "
          f"characterised {expected:.4f} fF/um")
    assert per_um["with"] == pytest.approx(expected, rel=0.02)
    assert per_um["without"] < 0.8 * expected
