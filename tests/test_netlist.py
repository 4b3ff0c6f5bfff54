"""Stage netlist tests."""

from pathlib import Path

from taylift.cli import main
from taylift.netlist import render_stage
from taylift.sizes import read_sizes


def device_lines(text: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line[:1] == "X"}


def test_stage_netlist_shape(design: Path, monkeypatch) -> None:
    monkeypatch.chdir(design.parent.parent)
    text = render_stage(read_sizes(design / "pump_stage.json"))
    lines = text.splitlines()
    print(text)

    # Header and ports
    assert lines[0].startswith("* Generated from design/sky130/pump_stage.json by taylift netlist")
    assert "do not edit" in lines[0]
    assert lines[1] == ".subckt pump_stage in out phi1 phi2 vss"
    assert lines[-1] == ".ends pump_stage"

    # Cross-coupled pairs, with bodies at in and out
    devices = device_lines(text)
    assert devices["XMN1"] == ["a", "b", "in", "in", "sky130_fd_pr__nfet_01v8", "w=2", "l=0.15"]
    assert devices["XMN2"] == ["b", "a", "in", "in", "sky130_fd_pr__nfet_01v8", "w=2", "l=0.15"]
    assert devices["XMP1"] == ["a", "b", "out", "out", "sky130_fd_pr__pfet_01v8", "w=2", "l=0.15"]
    assert devices["XMP2"] == ["b", "a", "out", "out", "sky130_fd_pr__pfet_01v8", "w=2", "l=0.15"]

    # MIMs top plate first, the count as m
    assert devices["XC1"] == ["a", "phi1", "sky130_fd_pr__cap_mim_m3_1", "w=29.5", "l=29.5", "m=4"]
    assert devices["XC2"] == ["b", "phi2", "sky130_fd_pr__cap_mim_m3_1", "w=29.5", "l=29.5", "m=4"]
    assert len(devices) == 6
    assert not any("vss" in nodes for nodes in devices.values())


def test_fingers_written_as_nf(cases: Path) -> None:
    devices = device_lines(render_stage(read_sizes(cases / "two_fingers.json")))
    assert devices["XMN1"][-1] == "nf=2" and devices["XMN2"][-1] == "nf=2"
    assert "nf=2" not in devices["XMP1"]


def test_committed_netlist_is_current(design: Path, tmp_path: Path, monkeypatch) -> None:
    monkeypatch.chdir(design.parent.parent)
    output = tmp_path / "pump_stage.spice"
    assert main(["netlist", "design/sky130/pump_stage.json", "-o", str(output)]) == 0
    assert output.read_text() == (design / "pump_stage.spice").read_text()
