"""Whole-pump netlist tests."""

import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from taylift.errors import TayliftError
from taylift.kits import device_model
from taylift.netlist import JINJA2, header, read_job, read_netlist
from taylift.pump_netlist import (TOP_PORTS, CircuitSizes, Cell, Instance, pump_body, pump_cells,
                                  read_circuit_sizes)

from netlist_runs import run_netlist, stand_in

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "tests" / "cases" / "pump_netlist_sizes.json"
CELLS = ("cp_inv", "cp_nand2", "cp_nor2", "cp_delay_inv", "cp_gate_nand2", "cp_gate_nor2", "cp_buffer",
         "cp_slow_buffer", "cp_driver", "cp_bypass_stage", "cp_top_stage", "charge_pump")
NMOS, PMOS, MIM = "nmos", "pmos", "mim"

# Flatten the cells in memory, as a second count beside the rendered text
def flat_devices(cells: list[Cell], top: str = "charge_pump", prefix: str = "") -> list[tuple[str, Instance]]:
    """Every device under the top cell with its nodes named from the top, as ngspice names them."""
    by_name = {cell.name: cell for cell in cells}
    found: list[tuple[str, Instance]] = []

    def walk(cell: Cell, path: str, mapping: dict[str, str]) -> None:
        for item in cell.instances:
            nodes = tuple(mapping.get(node, f"{path}{node}") for node in item.nodes)
            if item.cell is None:
                found.append((f"{path}x{item.name}".lower(), Instance(item.name, nodes, device=item.device)))
            elif item.cell in by_name:
                child = by_name[item.cell]
                walk(child, f"{path}{item.name}.".lower(), dict(zip(child.ports, nodes)))
            else:
                raise TayliftError(f"cell {cell.name}: instance {item.name} names cell {item.cell}, "
                                   f"which is not in the netlist")

    if top not in by_name:
        raise TayliftError(f"no cell {top} in the netlist")
    root = by_name[top]
    walk(root, prefix, {port: port for port in root.ports})
    return found


# Devices and sub-cells of each cell, counted from the circuit description: two driver inverters and two delay
# inverters per phase. Every stage holds the cross-coupled pairs, two MIMs and the lift PMOS, and the lower
# three also the bypass switch and its replica pair. The top cell holds the count latch (3 NMOS, 3 PMOS per
# bit), the bypass stacks (3 + 4 + 5 NMOS), the discharge ladder (per tap k one PMOS, two clamps and k + 2
# stacked NMOS) and the detector (5 NMOS and 4 PMOS, then per tap k two clamps, two stacks of k + 2, k + 1 clamp
# diodes on the inner nodes of the gate stack and two mirrors, and 4 PMOS).
CELL_COUNTS = {
    "cp_inv": {NMOS: 1, PMOS: 1},
    "cp_nand2": {NMOS: 2, PMOS: 2},
    "cp_nor2": {NMOS: 2, PMOS: 2},
    "cp_delay_inv": {NMOS: 1, PMOS: 1},
    "cp_gate_nand2": {NMOS: 2, PMOS: 2},
    "cp_gate_nor2": {NMOS: 2, PMOS: 2},
    "cp_buffer": {NMOS: 2, PMOS: 2},
    "cp_slow_buffer": {NMOS: 2, PMOS: 2},
    "cp_driver": {NMOS: 2, PMOS: 2},
    "cp_bypass_stage": {NMOS: 2, PMOS: 8, MIM: 2},
    "cp_top_stage": {NMOS: 2, PMOS: 5, MIM: 2},
    "charge_pump": {NMOS: 6 + 12 + 26 + 71, PMOS: 6 + 4 + 24, "cp_inv": 22, "cp_nand2": 13, "cp_nor2": 6,
                    "cp_delay_inv": 4, "cp_gate_nand2": 4, "cp_gate_nor2": 4, "cp_buffer": 3, "cp_slow_buffer": 2,
                    "cp_driver": 8, "cp_bypass_stage": 3, "cp_top_stage": 1},
}

# Every device of the flattened pump
FLAT_COUNTS = {NMOS: 229, PMOS: 169, MIM: 8}


@pytest.fixture(scope="module")
def circuit() -> CircuitSizes:
    return read_circuit_sizes(SIZES)


@pytest.fixture(scope="module")
def text(circuit: CircuitSizes) -> str:
    return pump_body(circuit)


def kinds(circuit: CircuitSizes) -> dict[str, str]:
    kit = circuit.pump.kit
    return {device_model(kit, "nfet_01v8"): NMOS, device_model(kit, "pfet_01v8"): PMOS,
            device_model(kit, "cap_mim_m3_1"): MIM}


# Rendered netlist
def test_every_port_and_cell_once(circuit: CircuitSizes, text: str) -> None:
    defined = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]
    print(f"cells: {' '.join(defined)}")
    assert Counter(defined) == Counter(CELLS)
    assert defined[-1] == "charge_pump"

    # The top cell has the block's ports, each of them connected inside
    cells = read_netlist(text, "pump")
    top = cells["charge_pump"]
    assert top.ports == TOP_PORTS
    used = Counter(net for instance in top.instances.values() for net in instance.nets)
    print(f"top ports used {', '.join(f'{port} {used[port]}x' for port in TOP_PORTS)}")
    assert all(used[port] > 0 for port in TOP_PORTS)

    # Every cell but the top is used, and every cell used is defined here, none of them the drawn pump_stage
    referenced = {instance.model for cell in cells.values() for instance in cell.instances.values()}
    assert set(CELLS) - {"charge_pump"} <= referenced
    assert referenced - kinds(circuit).keys() <= cells.keys()
    assert "pump_stage" not in text


def test_device_count_by_kind(circuit: CircuitSizes, text: str) -> None:
    kind = kinds(circuit)
    for name, cell in read_netlist(text, "pump").items():
        found = Counter(kind.get(instance.model, instance.model) for instance in cell.instances.values())
        print(f"{name:16} {dict(found)}")
        assert found == Counter(CELL_COUNTS[name])

    # Flatten the pump's own cells, as ngspice sees them
    flat = flat_devices(pump_cells(circuit))
    found = Counter(kind[instance.device.model] for _, instance in flat)
    print(f"flat: {dict(found)}")
    assert found == Counter(FLAT_COUNTS)
    assert len({name for name, _ in flat}) == len(flat)


def test_every_mos_has_four_nodes_and_kit_model(circuit: CircuitSizes, text: str) -> None:
    kind = kinds(circuit)
    cells = read_netlist(text, "pump")
    checked = Counter()
    tied_to_vdd = []
    for name, cell in cells.items():
        for label, instance in cell.instances.items():
            where = f"{name} {label}"
            if instance.model in cells:
                continue
            assert instance.model in kind, f"{where}: model {instance.model} is not a {circuit.pump.kit.name} device"
            if kind[instance.model] == MIM:
                assert len(instance.nets) == 2, where
                assert instance.parameters["mf"] == instance.parameters["m"] == circuit.pump.mim.count, where
            else:
                assert len(instance.nets) == 4, where
                assert {"w", "l", "ad", "as", "pd", "ps"} <= instance.parameters.keys(), where

                # Keep NMOS bodies off vdd and PMOS bodies off vss. An NMOS in its own well tied to a source at
                # vdd is the exception: the detector's gate stacks clamp their node under the first vdd gate so
                body = instance.nets[3]
                if kind[instance.model] == NMOS and body == "vdd" and instance.nets[2] == "vdd":
                    tied_to_vdd.append(f"{name} {label}")
                else:
                    assert body != ("vdd" if kind[instance.model] == NMOS else "vss"), where
            checked[kind[instance.model]] += 1
    print(f"checked {dict(checked)}, NMOS wells tied to vdd: {tied_to_vdd}")
    assert sorted(tied_to_vdd) == [f"charge_pump xmgs{k}{k}c" for k in (1, 2, 3, 4)]
    assert sum(checked.values()) == sum(count for counts in CELL_COUNTS.values()
                                        for key, count in counts.items() if key in (NMOS, PMOS, MIM))


def test_fingers_kept_per_cell(text: str) -> None:
    # Only the phase buffer's PMOS has two fingers in this case
    cells = read_netlist(text, "pump")
    fingered = sorted(f"{name} {label}" for name, cell in cells.items()
                      for label, instance in cell.instances.items() if "nf" in instance.parameters)
    print(f"nf on: {fingered}")
    assert fingered == ["cp_buffer xmp2"]
    assert cells["cp_buffer"].instances["xmp2"].parameters["nf"] == 2
    assert cells["cp_buffer"].instances["xmp2"].parameters["ad"] == pytest.approx(1.25 * 0.29)


# Flattening
def test_flat_names_from_the_top(circuit: CircuitSizes) -> None:
    cells = pump_cells(circuit)
    devices = dict(flat_devices(cells, prefix="xdut."))
    for name in ("xdut.xs1.xmn1", "xdut.xs2.xmb", "xdut.xs4.xmp1", "xdut.xpa1.xmn2", "xdut.xmtn1"):
        print(f"{name}: {' '.join(devices[name].nodes)}")

    # Top ports keep the bench's names, inner nodes carry every instance on the way down
    assert devices["xdut.xs1.xmn1"].nodes == ("xdut.xs1.a", "xdut.xs1.b", "vdd", "vdd")
    assert devices["xdut.xs2.xmb"].nodes == ("xdut.out_1", "xdut.g_2", "xdut.out_2", "xdut.out_2")
    assert devices["xdut.xs4.xmp1"].nodes == ("xdut.xs4.a", "xdut.xs4.b", "vout", "vout")
    assert devices["xdut.xpa1.xmn2"].nodes == ("xdut.pa_1", "xdut.xpa1.x1", "vss", "vss")
    assert devices["xdut.xmtn1"].nodes == ("xdut.lat_1", "xdut.open", "n1", "vss")
    assert devices["xdut.xs1.xc2"].device == circuit.pump.mim

    # Without a prefix the names start at the top cell's instances
    plain = dict(flat_devices(cells))
    assert plain["xs1.xmn1"].nodes == ("xs1.a", "xs1.b", "vdd", "vdd")
    assert len(plain) == len(devices) == sum(FLAT_COUNTS.values())


def test_flat_fails_on_unknown_cell(circuit: CircuitSizes) -> None:
    cases = [
        ([cell for cell in pump_cells(circuit) if cell.name != "cp_top_stage"], "charge_pump",
         "cell charge_pump: instance XS4 names cell cp_top_stage, which is not in the netlist"),
        ([Cell("top", ("a",), (Instance("X1", ("a", "b"), cell="cp_nokit"),))], "top",
         "cell top: instance X1 names cell cp_nokit, which is not in the netlist"),
        (pump_cells(circuit), "pump_top", "no cell pump_top in the netlist"),
    ]
    for cells, top, message in cases:
        with pytest.raises(TayliftError) as caught:
            flat_devices(cells, top=top)
        print(caught.value)
        assert str(caught.value) == message


# Sizes
BAD_SIZES = [
    ("pump_netlist_no_detector.json", ["missing key detector"]),
    ("pump_netlist_odd_driver.json", ["key driver.inverters must be even", "not 3"]),
    ("pump_netlist_odd_delay.json", ["key delay.inverters must be even", "not 3"]),
    ("pump_netlist_narrow_driver.json", ["inverter 1's NMOS 0.4 um wide", "least width of 0.42 um"]),
    ("pump_netlist_pmos_logic.json", ["key logic", "stage switches' NMOS and PMOS"]),
    ("pump_netlist_text_width.json", ["key bypass.switch.w_um must be a number", '"2u"']),
]


@pytest.mark.parametrize("case, words", BAD_SIZES)
def test_bad_sizes_fail_in_one_line(cases: Path, fails_in_one_line, case: str, words: list[str]) -> None:
    fails_in_one_line(lambda path: pump_cells(read_circuit_sizes(path)), cases / case, words)


@pytest.mark.parametrize("generator", ["jinja2", "hdl21"])
@pytest.mark.parametrize("case, words", BAD_SIZES)
def test_bad_sizes_write_nothing(cases: Path, tmp_path: Path, capsys, generator: str, case: str,
                                 words: list[str]) -> None:
    output = tmp_path / "charge_pump.spice"
    status, lines, error = run_netlist([str(cases / case), "--write", "pump", "--pump-output", str(output),
                                        "--generator", generator, "--hdl21-python", str(tmp_path / "python")],
                                       capsys)
    assert status == 1
    assert lines == []
    assert len(error.splitlines()) == 1 and error.startswith("taylift: ")
    assert all(word in error for word in words)
    assert not output.exists()


def test_pump_needs_pump_sizes(cases: Path) -> None:
    with pytest.raises(TayliftError, match="a chain or pump needs the stage count"):
        read_job(cases / "netlist_stage_sky130.json", ("pump",))


# Fallback to the templates
def test_missing_interpreter_falls_back(tmp_path: Path, capsys, circuit: CircuitSizes, monkeypatch) -> None:
    monkeypatch.chdir(ROOT)
    python = tmp_path / "nowhere" / "python"
    output = tmp_path / "charge_pump.spice"
    status, lines, _ = run_netlist([str(SIZES), "--write", "pump", "--pump-output", str(output),
                                    "--hdl21-python", str(python)], capsys)
    assert status == 0
    assert lines[0] == (f"netlist: Jinja2 templates, not Hdl21, because no interpreter at {python} "
                        f"(make .venv-hdl21 builds it)")
    assert output.read_text() == header(SIZES, JINJA2) + pump_body(circuit)


def test_answer_without_pump_falls_back(tmp_path: Path, capsys, circuit: CircuitSizes) -> None:
    # The stand-in answers every job with a stage alone
    output = tmp_path / "charge_pump.spice"
    python = stand_in(tmp_path, "answers", ROOT / "tests" / "cases" / "netlist_hdl21_stage.spice")
    status, lines, _ = run_netlist([str(SIZES), "--write", "pump", "--pump-output", str(output),
                                    "--hdl21-python", str(python)], capsys)
    assert status == 0
    assert lines[0] == "netlist: Jinja2 templates, not Hdl21, because the generator's answer lacks a pump netlist"
    assert output.read_text().splitlines()[1:] == pump_body(circuit).splitlines()


def test_driver_at_the_least_width_builds(cases: Path) -> None:
    cells = {cell.name: cell for cell in pump_cells(read_circuit_sizes(cases / "pump_netlist_least_driver.json"))}
    widths = [item.device.width_um for item in cells["cp_driver"].instances if item.name == "MN1"]
    print(f"first driver NMOS {widths} um")
    assert widths == [0.42]


def test_pump_netlist_does_not_import_the_stage_netlist() -> None:
    # The kit tables and junctions live here, and netlist.py takes them from here
    import taylift.netlist as netlist
    import taylift.pump_netlist as pump_netlist

    assert netlist.FINGERS is pump_netlist.FINGERS and netlist.junctions is pump_netlist.junctions
    found = subprocess.run([sys.executable, "-c", "import sys, taylift.pump_netlist; print('taylift.netlist' in "
                            "sys.modules)"], capture_output=True, text=True, check=True, cwd=ROOT)
    assert found.stdout.strip() == "False"
