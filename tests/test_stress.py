"""Overstress check tests."""

import argparse
import shutil
from pathlib import Path

import numpy as np
import pytest

from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.stress import (netlist_cells, rated_devices, read_raw, stress_command, stress_lines, terminal_pairs,
                            top_instances)

SKY130 = find_kit("sky130")

# Samples of the hand-made waveforms, 1 us apart
POINTS = 11


def write_raw(path: Path, vectors: dict[str, list[float]], text: bool = False, plotname: str = "Transient Analysis"
              ) -> Path:
    """A raw file laid out as ngspice's write command lays it out, binary or ascii."""
    names = list(vectors)
    rows = list(zip(*vectors.values()))
    kinds = {"time": "time", "i": "current"}
    lines = ["Title: * overstress test", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
             f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}",
             "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{kinds.get(name, kinds.get(name[0], 'voltage'))}")
    if text:
        values = [f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n"
                  for index, row in enumerate(rows)]
        path.write_text("\n".join(lines) + "\nValues:\n" + "".join(values))
    else:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.array(rows, dtype=np.float64).tobytes())
    return path


def waveform(planted: dict[str, dict[int, float]] | None = None, op: bool = False) -> dict[str, list[float]]:
    """Every node of stress_pump.spice at rest (vout at 4 V, the rest at 0 V), with values planted by sample."""
    vectors = {} if op else {"time": [index * 1e-6 for index in range(POINTS)]}
    rest = {"vdd": 1.2, "vss": 0.0, "clk": 0.0, "vout": 4.0, "xdut.a1": 0.0, "xdut.b1": 0.0, "xdut.a2": 0.0,
            "xdut.b2": 0.0}
    for node, volts in rest.items():
        values = [volts] * (1 if op else POINTS)
        for index, value in (planted or {}).get(node, {}).items():
            values[index] = value
        vectors[f"v({node})"] = values
    vectors["i(vvdd)"] = [-1e-6] * (1 if op else POINTS)
    return vectors


def run_folder(cases: Path, folder: Path, cells: str = "stress_pump.spice") -> Path:
    """A run folder as signoff leaves it, without waveforms."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(cases / cells, folder / "cells.spice")
    shutil.copy(cases / "stress_run.sp", folder / "run.sp")
    return folder


def check(folder: Path, netlists: list[Path] | None = None) -> tuple[dict[str, str], list[str]]:
    """The figures and plain lines of the check on a folder, printed as they come."""
    lines = stress_lines(folder, SKY130, "charge_pump", netlists or [])
    for line in lines:
        print(line)
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return figures, [line for line in lines if " = " not in line]


def refused(folder: Path, words: list[str], netlists: list[Path] | None = None) -> None:
    with pytest.raises(TayliftError) as caught:
        stress_lines(folder, SKY130, "charge_pump", netlists or [])
    message = str(caught.value)
    print(message)
    assert "\n" not in message
    for word in words:
        assert word in message


# Flattening
def test_devices_of_the_flattened_pump(cases: Path) -> None:
    cells = netlist_cells([cases / "stress_stages.spice"])
    (instance, nets), = top_instances(cases / "stress_run.sp", "charge_pump")
    devices = rated_devices(cells, "charge_pump", instance, nets, SKY130, "run.sp")
    for device in devices:
        print(device)
    assert (instance, nets) == ("xdut", ("vdd", "vss", "clk", "n1", "n0", "dis", "vout"))
    assert [device.name for device in devices] == ["xdut.xs1.xmn1", "xdut.xs1.xmp1", "xdut.xs1.xc1", "xdut.xs2.xmn1",
                                                   "xdut.xs2.xmp1", "xdut.xs2.xc1"]
    assert devices[0].nodes == ("xdut.xs1.a", "clk", "vdd", "vss")
    assert devices[1].nodes == ("xdut.xs1.a", "vdd", "xdut.mid", "xdut.mid")
    assert devices[3].nodes == ("xdut.xs2.a", "clk", "xdut.mid", "0")
    assert devices[5].kind == "MIM" and devices[5].nodes == ("xdut.xs2.a", "clk")


def test_pairs_are_distinct_and_named_after_the_first_device(cases: Path) -> None:
    cells = netlist_cells([cases / "stress_stages.spice"])
    devices = rated_devices(cells, "charge_pump", "xdut", ("vdd", "vss", "clk", "n1", "n0", "dis", "vout"), SKY130,
                            "run.sp")
    mos, mim = terminal_pairs(devices, SKY130, "MOS"), terminal_pairs(devices, SKY130, "MIM")
    for pair in mos + mim:
        print(pair.label)

    # xs1.xmp1 repeats the a to vdd pair of xs1.xmn1 and ties source to body, and xs2.xmp1 repeats the a to mid pair
    assert len(mos) == 6 + 2 + 6 + 2
    assert mos[0].label == "xdut.xs1.xmn1 drain-gate, xdut.xs1.a to clk"
    assert mos[6].label == "xdut.xs1.xmp1 drain-source, xdut.xs1.a to xdut.mid"
    assert sum({pair.first, pair.second} == {"xdut.xs2.a", "xdut.mid"} for pair in mos) == 1
    assert [pair.label for pair in mim] == ["xdut.xs1.xc1 c0-c1, xdut.xs1.a to clk",
                                            "xdut.xs2.xc1 c0-c1, xdut.xs2.a to clk"]


def test_every_instance_of_the_cell_is_walked(cases: Path, tmp_path: Path) -> None:
    deck = tmp_path / "run.sp"
    deck.write_text("* two pumps\nxa vdd 0 clk n1 n0 dis va charge_pump\nxb vdd 0 clk n1 n0 dis vb Charge_Pump\n"
                    "xc vdd 0 stand_in\n.end\n")
    instances = top_instances(deck, "charge_pump")
    print(instances)
    assert [name for name, _ in instances] == ["xa", "xb"] and instances[0][1][1] == "0"
    cells = netlist_cells([cases / "stress_pump.spice"])
    devices = [device for name, nets in instances
               for device in rated_devices(cells, "charge_pump", name, nets, SKY130, str(deck))]
    assert [device.name for device in devices] == ["xa.xfirst", "xa.xsecond", "xa.xc1", "xb.xfirst", "xb.xsecond",
                                                   "xb.xc1"]
    assert devices[2].nodes == ("va", "0") and devices[5].nodes == ("vb", "0")


def test_cells_from_a_second_netlist(cases: Path, tmp_path: Path) -> None:
    folder = run_folder(cases, tmp_path, "stress_split_pump.spice")
    cells = netlist_cells([folder / "cells.spice", cases / "stress_split_stage.spice"])
    devices = rated_devices(cells, "charge_pump", "xdut", ("vdd", "vss", "clk", "n1", "n0", "dis", "vout"), SKY130,
                            "run.sp")
    print(devices)
    assert [(device.name, device.nodes) for device in devices] == [
        ("xdut.xs4.xmn1", ("xdut.xs4.a", "clk", "vdd", "vdd")), ("xdut.xs4.xc1", ("xdut.xs4.a", "clk"))]
    refused(folder, ["xdut.xs4 names stress_split_stage, which is neither a cell of the netlists nor a sky130 device"])
    refused(folder, ["subcircuit stress_split_stage is in", "as well"],
            [cases / "stress_split_stage.spice", cases / "stress_split_stage.spice"])


@pytest.mark.parametrize("cells, words", [
    ("stress_unknown_device.spice", ["xdut.xq1 names mystery_fet, which is neither a cell of the netlists nor a "
                                     "sky130 device"]),
    ("stress_missing_cell.spice", ["xdut.xs1 names stress_absent_stage, which is neither a cell"]),
    ("stress_split_stage.spice", ["no subcircuit charge_pump (has stress_split_stage)"]),
    ("stress_mos_element.spice", ["element M1 is neither an instance nor a source or passive"]),
    ("stress_three_nets.spice", ["xdut.xm1 (sky130_fd_pr__nfet_01v8) has 3 nets, not drain, gate, source, body"]),
])
def test_unresolvable_netlists_fail(cases: Path, tmp_path: Path, cells: str, words: list[str]) -> None:
    folder = run_folder(cases, tmp_path, cells)
    write_raw(folder / "stress.raw", waveform())
    refused(folder, [str(folder / "cells.spice"), *words])


def test_unresolvable_decks_fail(cases: Path, tmp_path: Path) -> None:
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "stress.raw", waveform())
    (folder / "run.sp").write_text("* short pump\nxdut vdd vss clk n1 n0 dis charge_pump\n.end\n")
    refused(folder, ["run.sp: xdut has 6 nets, but charge_pump has 7 ports"])
    (folder / "run.sp").write_text("* no pump\nxdut vdd vss stand_in\n.end\n")
    refused(folder, ["run.sp: no instance of charge_pump at the top level"])
    (folder / "run.sp").unlink()
    refused(folder, ["run.sp: cannot read the run deck"])


# Raw files
@pytest.mark.parametrize("text", [False, True], ids=["binary", "ascii"])
def test_raw_file_reads_back(tmp_path: Path, text: bool) -> None:
    vectors = waveform({"xdut.a1": {4: 1.5}})
    plot, = read_raw(write_raw(tmp_path / "stress.raw", vectors, text=text))
    print(plot.name, plot.columns, plot.samples.shape)
    assert plot.name == "Transient Analysis" and plot.time == 0 and plot.samples.shape == (POINTS, 10)
    assert "vvdd" not in plot.columns and plot.columns["xdut.a1"] == 5
    assert plot.samples[4, 5] == 1.5 and plot.samples[10, 0] == pytest.approx(10e-6, rel=1e-12)


def test_plots_one_after_another(tmp_path: Path) -> None:
    first = write_raw(tmp_path / "first.raw", waveform({"xdut.a1": {4: 1.5}}))
    second = write_raw(tmp_path / "second.raw", waveform(op=True), plotname="Operating Point")
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + second.read_bytes())
    plots = read_raw(both)
    print([(plot.name, plot.samples.shape) for plot in plots])
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    assert plots[1].time is None and plots[1].samples.shape == (1, 9)


# Violations
@pytest.mark.parametrize("text", [False, True], ids=["binary", "ascii"])
@pytest.mark.parametrize("drain, gate", [(1.5, -1.0), (-1.0, 1.5)], ids=["drain high", "gate high"])
def test_known_violation(cases: Path, tmp_path: Path, text: bool, drain: float, gate: float) -> None:
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "stress.raw", waveform({"xdut.a1": {4: drain}, "xdut.b1": {4: gate}}), text=text)
    figures, lines = check(folder)

    # 2.5 V from drain to gate at 4 us; the MIM holds vout, 4 V
    assert list(figures) == ["vmax_v", "vmax_over", "vmax_mim_v", "vmax_mim_over"]
    assert figures == {"vmax_v": "2.5", "vmax_over": "1", "vmax_mim_v": "4.0", "vmax_mim_over": "0"}
    assert lines[0] == "vmax_at xdut.xfirst drain-gate, xdut.a1 to xdut.b1, 2.5 V at 4 us in stress.raw"
    assert lines[1] == "vmax_mim_at xdut.xc1 c0-c1, vout to vss, 4 V at 0 us in stress.raw"
    assert lines[2].startswith("stress.raw: MOS 2.5 V at 4 us, 1 samples above 1.95 V; MIM 4 V")


@pytest.mark.parametrize("larger", ["xfirst", "xsecond"])
@pytest.mark.parametrize("files", [("stress.raw",), ("stress_a.raw", "stress_b.raw"), ("stress_b.raw", "stress_a.raw")],
                         ids=["one file", "larger in the first file", "larger in the second file"])
def test_larger_of_two_violations(cases: Path, tmp_path: Path, larger: str, files: tuple[str, ...]) -> None:
    folder = run_folder(cases, tmp_path)
    nodes = {"xfirst": ("xdut.a1", "xdut.b1"), "xsecond": ("xdut.a2", "xdut.b2")}
    smaller = "xsecond" if larger == "xfirst" else "xfirst"

    # 2.6 V on the larger at 3 us, 2.5 V on the smaller at 6 us
    large = {nodes[larger][0]: {3: 1.6}, nodes[larger][1]: {3: -1.0}}
    small = {nodes[smaller][0]: {6: 1.5}, nodes[smaller][1]: {6: -1.0}}
    if len(files) == 1:
        write_raw(folder / files[0], waveform({**large, **small}))
    else:
        write_raw(folder / files[0], waveform(large))
        write_raw(folder / files[1], waveform(small))
    figures, lines = check(folder)
    a, b = nodes[larger]
    assert figures["vmax_v"] == "2.6" and figures["vmax_over"] == "2"
    assert lines[0] == f"vmax_at xdut.{larger} drain-gate, {a} to {b}, 2.6 V at 3 us in {files[0]}"


@pytest.mark.parametrize("volts, over", [(1.95, "0"), (1.9501, "1")])
def test_rating_is_exceeded_only_past_it(cases: Path, tmp_path: Path, volts: float, over: str) -> None:
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "stress.raw", waveform({"xdut.a2": {7: volts}}))
    figures, _ = check(folder)
    assert figures["vmax_v"] == repr(volts) and figures["vmax_over"] == over


@pytest.mark.parametrize("volts, over", [(5.0, "0"), (5.0001, "1")])
def test_mim_against_its_range(cases: Path, tmp_path: Path, volts: float, over: str) -> None:
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "stress.raw", waveform({"vout": {9: volts}}))
    figures, lines = check(folder)
    assert figures["vmax_mim_v"] == repr(volts) and figures["vmax_mim_over"] == over
    assert figures["vmax_over"] == "0"
    assert lines[1] == f"vmax_mim_at xdut.xc1 c0-c1, vout to vss, {volts:g} V at 9 us in stress.raw"


def test_operating_points(cases: Path, tmp_path: Path) -> None:
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "stress_n1.raw", waveform({"xdut.a1": {0: 1.0}}, op=True), plotname="Operating Point")
    write_raw(folder / "stress_n4.raw", waveform({"xdut.a1": {0: 2.0}}, op=True), plotname="Operating Point")
    figures, lines = check(folder)
    assert figures["vmax_v"] == "2.0" and figures["vmax_over"] == "1"
    assert lines[0] == "vmax_at xdut.xfirst drain-gate, xdut.a1 to xdut.b1, 2 V at op in stress_n4.raw"
    assert lines[2].startswith("stress_n1.raw: MOS 1 V at op") and lines[3].startswith("stress_n4.raw: MOS 2 V at op")


def test_large_file_in_chunks(cases: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr("taylift.stress.CHUNK_VALUES", 12)
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "stress.raw", waveform({"xdut.a1": {2: 2.2, 9: 2.3}, "xdut.b2": {5: 2.25}}))
    figures, lines = check(folder)
    assert figures["vmax_v"] == "2.3" and figures["vmax_over"] == "3"
    assert lines[0].startswith("vmax_at xdut.xfirst drain-gate, xdut.a1 to xdut.b1, 2.3 V at 9 us")


def test_command_prints_the_figures_first(cases: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch,
                                          capsys: pytest.CaptureFixture) -> None:
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "stress.raw", waveform({"xdut.a1": {4: 1.5}, "xdut.b1": {4: -1.0}}))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = stress_command(argparse.Namespace(kit="sky130", cell="charge_pump", run=None, netlist=[]))
    printed = capsys.readouterr().out.splitlines()
    print("\n".join(printed))
    assert status == 0
    assert printed[:4] == ["vmax_v = 2.5", "vmax_over = 1", "vmax_mim_v = 4.0", "vmax_mim_over = 0"]
    assert not [line for line in printed[4:] if " = " in line]


# Inputs that stop the check
def garbled(path: Path, old: bytes, new: bytes) -> None:
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))


@pytest.mark.parametrize("spoil, words", [
    (lambda path: garbled(path, b"No. Points: 11", b"No. Points: many"), ["garbled raw file", "'many'"]),
    (lambda path: garbled(path, b"Plotname:", b"Plot name"), ["garbled raw file", "'Plot name"]),
    (lambda path: garbled(path, b"\t3\tv(clk)", b"\t4\tv(clk)"), ["garbled raw file, variable 3 reads"]),
    (lambda path: garbled(path, b"Binary:", b"Binaries"), ["garbled raw file", "Binary: or Values:"]),
    (lambda path: garbled(path, b"Flags: real", b"Flags: complex"), ["plot 'Transient Analysis' is complex, not real"]),
    (lambda path: path.write_bytes(path.read_bytes()[:-100]), ["truncated raw file", "11 points of 10 variables"]),
    (lambda path: path.write_bytes(path.read_bytes() + b"\x00" * 24), ["garbled raw file"]),
    (lambda path: path.write_text("not a raw file\n"), ["garbled raw file", "'not a raw file'"]),
    (lambda path: path.write_bytes(b""), ["the raw file holds no plot"]),
])
def test_garbled_binary_files_fail(cases: Path, tmp_path: Path, spoil, words: list[str]) -> None:
    folder = run_folder(cases, tmp_path)
    path = write_raw(folder / "stress.raw", waveform())
    spoil(path)
    refused(folder, [str(path), *words])


@pytest.mark.parametrize("spoil, words", [
    (lambda path: garbled(path, b"4.000000000000000e+00", b"four"), ["a value of point 0 is not a number"]),
    (lambda path: garbled(path, b"\n 5\t", b"\n 6\t"), ["garbled raw file, point 5 reads"]),
    (lambda path: path.write_bytes(path.read_bytes()[:-60]), ["truncated raw file, it ends at point 10 of 11"]),
])
def test_garbled_ascii_files_fail(cases: Path, tmp_path: Path, spoil, words: list[str]) -> None:
    folder = run_folder(cases, tmp_path)
    path = write_raw(folder / "stress.raw", waveform(), text=True)
    spoil(path)
    refused(folder, [str(path), *words])


def test_garbled_waveforms_fail(cases: Path, tmp_path: Path) -> None:
    folder = run_folder(cases, tmp_path)
    vectors = waveform()
    vectors["time"][5] = vectors["time"][4]
    write_raw(folder / "stress.raw", vectors)
    refused(folder, ["has time running backwards or standing at point 5"])

    vectors = waveform({"xdut.b2": {3: float("nan")}})
    write_raw(folder / "stress.raw", vectors)
    refused(folder, ["has a value that is not finite at point 3"])

    del vectors["time"]
    write_raw(folder / "stress.raw", vectors, plotname="DC transfer characteristic")
    refused(folder, ["plot 'DC transfer characteristic' has 11 points and no time vector"])


def test_missing_node_fails(cases: Path, tmp_path: Path) -> None:
    folder = run_folder(cases, tmp_path)
    vectors = waveform()
    del vectors["v(xdut.b2)"]
    write_raw(folder / "stress_b.raw", vectors)
    write_raw(folder / "stress_a.raw", waveform())
    refused(folder, [str(folder / "stress_b.raw"), "no vector v(xdut.b2), which xdut.xsecond needs (drain-gate)"])


def test_missing_waveform_or_folder_fails(cases: Path, tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    folder = run_folder(cases, tmp_path)
    write_raw(folder / "other.raw", waveform())
    refused(folder, [f"{folder}: no waveform stress*.raw"])

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(TayliftError, match="no run folder: give --run or set SIGNOFF_DIR"):
        stress_command(argparse.Namespace(kit="sky130", cell="charge_pump", run=None, netlist=[]))
    with pytest.raises(TayliftError, match="cannot read the netlist"):
        stress_command(argparse.Namespace(kit="sky130", cell="charge_pump", run=tmp_path / "nowhere", netlist=[]))
