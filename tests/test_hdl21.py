"""Hdl21 generator tests."""

import re
import subprocess
from pathlib import Path
from typing import Any

import pytest

from taylift.cli import main
from taylift.netlist import (HDL21_SCRIPT, differences, hdl21_generator, hdl21_request, header, jinja_bodies,
                             read_job, read_netlist, run_hdl21)

ROOT = Path(__file__).resolve().parent.parent
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
CASES = ROOT / "tests" / "cases"

# Sizes file, parts and raw flag of every job, run through the generators once
JOBS = {
    "sky130 stage": (ROOT / "design" / "sky130" / "pump_stage.json", ("stage",), False),
    "sky130 chain": (ROOT / "design" / "sky130" / "charge_pump.json", ("chain",), False),
    "sg13g2 pump": (ROOT / "design" / "sg13g2" / "charge_pump.json", ("stage", "chain"), False),
    "sky130 case": (CASES / "netlist_stage_sky130.json", ("stage",), False),
    "sg13g2 case": (CASES / "netlist_pump_sg13g2.json", ("stage", "chain"), False),
    "sky130 case raw": (CASES / "netlist_stage_sky130.json", ("stage",), True),
    "sg13g2 case raw": (CASES / "netlist_pump_sg13g2.json", ("stage",), True),
    "sky130 pump": (ROOT / "design" / "sky130" / "charge_pump.json", ("pump",), False),
    "sky130 pump case": (CASES / "pump_netlist_sizes.json", ("pump",), False),
}

# Committed netlists and the job that writes each
COMMITTED = {
    "design/sky130/pump_stage.spice": ("sky130 stage", "stage"),
    "design/sky130/pump_chain.spice": ("sky130 chain", "chain"),
    "design/sg13g2/pump_stage.spice": ("sg13g2 pump", "stage"),
    "design/sg13g2/pump_chain.spice": ("sg13g2 pump", "chain"),
    "design/sky130/charge_pump.spice": ("sky130 pump", "pump"),
}


def require_venv() -> None:
    if not HDL21_PYTHON.exists():
        pytest.fail(f"no Hdl21 venv at {HDL21_PYTHON.parent.parent}: run `make .venv-hdl21` (about a minute)")


@pytest.fixture(scope="module")
def generated() -> dict[str, Any]:
    require_venv()
    jobs = {label: read_job(path, parts) for label, (path, parts, _) in JOBS.items()}
    requests = [hdl21_request(jobs[label], parts, raw) for label, (_, parts, raw) in JOBS.items()]
    print(f"running the Hdl21 generators on {len(requests)} jobs", flush=True)
    answer = run_hdl21(HDL21_PYTHON, requests)
    print(f"versions: {answer['versions']}")
    results = dict(zip(JOBS, answer["results"]))
    return {"jobs": jobs, "results": results, "versions": answer["versions"]}


def device_table(text: str) -> list[str]:
    rows = []
    for cell, contents in read_netlist(text, "table").items():
        for name, instance in contents.instances.items():
            parameters = " ".join(f"{key}={value:.6g}" if isinstance(value, float) else f"{key}={value}"
                                  for key, value in sorted(instance.parameters.items()))
            rows.append(f"  {cell:14} {name:5} {' '.join(instance.nets):28} {instance.model:28} {parameters}")
    return rows


@pytest.mark.parametrize("label, part", [("sky130 stage", "stage"), ("sky130 chain", "chain"),
                                         ("sg13g2 pump", "stage"), ("sg13g2 pump", "chain"),
                                         ("sky130 case", "stage"), ("sg13g2 case", "stage"),
                                         ("sg13g2 case", "chain"), ("sky130 pump", "pump"),
                                         ("sky130 pump case", "pump")])
def test_hdl21_matches_templates(generated: dict[str, Any], label: str, part: str) -> None:
    job = generated["jobs"][label]
    ours = generated["results"][label][part]
    theirs = jinja_bodies(job, (part,))[part]

    # Print both sides device by device, then compare devices, nets, sizes and counts
    print(f"{label} {part}, Hdl21:")
    print("\n".join(device_table(ours)))
    print(f"{label} {part}, Jinja2 templates:")
    print("\n".join(device_table(theirs)))
    for mend in generated["results"][label]["mends"]:
        print(f"mended: {mend}")
    found = differences(read_netlist(theirs, "the templates"), read_netlist(ours, "Hdl21"))
    assert found == []
    assert len(device_table(ours)) == len(device_table(theirs)) > 0


@pytest.mark.parametrize("name", list(COMMITTED))
def test_committed_netlist_is_current(generated: dict[str, Any], monkeypatch, name: str) -> None:
    monkeypatch.chdir(ROOT)
    label, part = COMMITTED[name]
    job = generated["jobs"][label]
    text = header(job.sizes_path, hdl21_generator(generated["versions"], job.kit)) + generated["results"][label][part]
    print(text.splitlines()[0])
    assert "by taylift netlist with hdl21 7.0.0 and " in text.splitlines()[0]
    assert (ROOT / name).read_text() == text, f"{name} is stale: run make netlists"


def test_raw_output_needs_mending(generated: dict[str, Any]) -> None:
    raw = read_netlist(generated["results"]["sky130 case raw"]["stage"], "raw")["pump_stage"].instances
    mended = read_netlist(generated["results"]["sky130 case"]["stage"], "mended")["pump_stage"].instances
    print(f"sky130 raw xc1 {raw['xc1'].parameters}, mended {mended['xc1'].parameters}")

    # sky130-hdl21 writes the MIM count as mf alone, which neither ngspice nor LVS reads as a count
    assert raw["xc1"].parameters == {"w": 25.0, "l": 25.0, "mf": 3.0}
    assert mended["xc1"].parameters == {"w": 25.0, "l": 25.0, "mf": 3.0, "m": 3.0}

    # and gives the junctions as expressions in w and nf, which the mended netlist replaces by their values
    print(f"sky130 raw xmn1 {raw['xmn1'].parameters}, mended {mended['xmn1'].parameters}")
    assert raw["xmn1"].parameters["ad"] == "int((nf+1)/2) * w/nf * 0.29"
    assert {"nrd", "nrs", "sa", "mult"} <= raw["xmn1"].parameters.keys()
    assert mended["xmn1"].parameters == pytest.approx({"w": 1.5, "l": 0.15, "nf": 2.0, "ad": 0.2175, "as": 0.435,
                                                       "pd": 2.08, "ps": 4.16})
    assert mended["xmp1"].parameters == pytest.approx({"w": 3.0, "l": 0.25, "ad": 0.87, "as": 0.87, "pd": 6.58,
                                                       "ps": 6.58})

    # ihp-hdl21 writes um as bare numbers, which the SG13G2 models read as metres
    raw = read_netlist(generated["results"]["sg13g2 case raw"]["stage"], "raw")["pump_stage"].instances
    mended = read_netlist(generated["results"]["sg13g2 case"]["stage"], "mended")["pump_stage"].instances
    print(f"sg13g2 raw xmp1 {raw['xmp1'].parameters}, mended {mended['xmp1'].parameters}")
    assert raw["xmp1"].parameters["w"] == 2.5 and raw["xc1"].parameters["w"] == 22.5
    assert mended["xmp1"].parameters == pytest.approx({"w": 2.5e-6, "l": 0.2e-6, "ng": 2.0})
    assert mended["xc1"].parameters == pytest.approx({"w": 22.5e-6, "l": 22.5e-6, "m": 6.0})


def test_generator_guards() -> None:
    require_venv()

    # Sky130MimParams keeps mf at 1 when the count comes as mult, without an error of its own
    program = ("import hdl21_netlist as g\n"
               "for step in (lambda: g.checked(g.Sky130MimParams, {'w': 25, 'l': 25, 'mult': 3}),\n"
               "             lambda: g.kit_device(g.PACKAGES['sky130'], 'nfet_01v8', 'sky130_fd_pr__nfet_01v8_lvt'),\n"
               "             lambda: g.kit_device(g.PACKAGES['ihp-sg13g2'], 'nfet_01v8', 'sky130_fd_pr__nfet_01v8'),\n"
               "             lambda: g.kit_package('nokit')):\n"
               "    try:\n"
               "        step()\n"
               "    except g.GeneratorError as error:\n"
               "        print(error)\n")
    finished = subprocess.run([str(HDL21_PYTHON), "-c", program], cwd=HDL21_SCRIPT.parent, capture_output=True,
                              text=True, timeout=120)
    print(finished.stdout + finished.stderr)
    assert finished.returncode == 0
    assert finished.stdout.splitlines() == [
        "Sky130MimParams dropped mult=3",
        "sky130-hdl21 writes nfet_01v8 as sky130_fd_pr__nfet_01v8, the kit table as sky130_fd_pr__nfet_01v8_lvt",
        "ihp-hdl21 has no device 'nfet_01v8' here (known: sg13_lv_nmos, sg13_lv_pmos, cap_cmim)",
        "no Hdl21 kit package for kit 'nokit' (known: sky130, ihp-sg13g2)",
    ]


# Whole pump
def test_pump_nodes_as_requested(generated: dict[str, Any]) -> None:
    cells = read_netlist(generated["results"]["sky130 pump case"]["pump"], "Hdl21")
    top, stage = cells["charge_pump"].instances, cells["cp_bypass_stage"].instances
    for label, instance in (("xmtn1", top["xmtn1"]), ("xmtp1", top["xmtp1"]), ("xmq1", top["xmq1"]),
                            ("xmr1", stage["xmr1"]), ("xmh", stage["xmh"]),
                            *((f"xs{k}", top[f"xs{k}"]) for k in (1, 2, 3, 4))):
        print(f"{label}: {' '.join(instance.nets)} {instance.model}")

    # Bodies off the source: the latch's pass gates at the rails, the replica, lift and ladder switch at the tap
    assert top["xmtn1"].nets == ("lat_1", "open", "n1", "vss")
    assert top["xmtp1"].nets == ("lat_1", "open_b", "n1", "vdd")
    assert stage["xmr1"].nets == ("g", "b", "a", "out")
    assert stage["xmh"].nets == ("h", "b", "a", "out")
    assert top["xmq1"].nets == ("vdd", "h_1", "out_1", "out_1")

    # Every stage is a cell of this netlist, each with its discharge gate on its own h net
    assert top["xs1"].nets == ("vdd", "out_1", "pa_1", "pb_1", "g_1", "h_1", "vss")
    assert top["xs2"].nets == ("out_1", "out_2", "pa_2", "pb_2", "g_2", "h_2", "vss")
    assert top["xs3"].nets == ("out_2", "out_3", "pa_3", "pb_3", "g_3", "h_3", "vss")
    assert top["xs4"].nets == ("out_3", "vout", "pa_4", "pb_4", "h_4", "vss")
    assert [top[f"xs{k}"].model for k in (1, 2, 3, 4)] == ["cp_bypass_stage"] * 3 + ["cp_top_stage"]
    referenced = {instance.model for cell in cells.values() for instance in cell.instances.values()}
    assert "pump_stage" not in cells and "pump_stage" not in referenced

    # Fingers and junctions follow each cell's own device, though cp_buffer and cp_slow_buffer share names
    print(f"cp_buffer xmp2 {cells['cp_buffer'].instances['xmp2'].parameters}")
    print(f"cp_slow_buffer xmp2 {cells['cp_slow_buffer'].instances['xmp2'].parameters}")
    assert cells["cp_buffer"].instances["xmp2"].parameters == pytest.approx(
        {"w": 2.5, "l": 0.25, "nf": 2.0, "ad": 0.3625, "as": 0.725, "pd": 3.08, "ps": 6.16})
    assert cells["cp_slow_buffer"].instances["xmp2"].parameters == pytest.approx(
        {"w": 0.42, "l": 4.0, "ad": 0.1218, "as": 0.1218, "pd": 1.42, "ps": 1.42})

    # The one-finger PMOS lose nf, the two-finger one keeps it
    assert generated["results"]["sky130 pump case"]["mends"] == [
        "sky130_fd_pr__pfet_01v8: dropped nf, nrd, nrs, sa, sb, sd, mult, m",
        "sky130_fd_pr__pfet_01v8: renamed As to as",
        "sky130_fd_pr__nfet_01v8: dropped nf, nrd, nrs, sa, sb, sd, mult, m",
        "sky130_fd_pr__nfet_01v8: renamed As to as",
        "sky130_fd_pr__pfet_01v8: dropped nrd, nrs, sa, sb, sd, mult, m",
        "sky130_fd_pr__cap_mim_m3_1: copied mf to m",
    ]


def plant(text: str, instance: str, old: str, new: str) -> str:
    """The text with old changed to new in the first lines of one instance."""
    pattern = re.compile(rf"^x{instance}\n(?:\+.*\n){{1,3}}", re.MULTILINE)
    match = pattern.search(text)
    assert match is not None and old in match.group(0)
    return text[:match.start()] + match.group(0).replace(old, new, 1) + text[match.end():]


@pytest.mark.parametrize(
    "instance, old, new, found",
    [
        ("MB", "w='2'", "w='2.1'", ["cp_bypass_stage xmb: w=2.1, not 2"]),
        ("MR1", "g b a out", "g b a a", ["cp_bypass_stage xmr1: nets g b a a, not g b a out"]),
        ("S4", "pa_4 pb_4", "pb_4 pa_4", ["charge_pump xs4: nets out_3 vout pb_4 pa_4 h_4 vss, "
                                          "not out_3 vout pa_4 pb_4 h_4 vss"]),
        ("PA4", "cp_driver", "cp_buffer", ["charge_pump xpa4: model cp_buffer, not cp_driver"]),
    ],
)
def test_planted_pump_difference_is_found(generated: dict[str, Any], instance: str, old: str, new: str,
                                          found: list[str]) -> None:
    job = generated["jobs"]["sky130 pump case"]
    ours = generated["results"]["sky130 pump case"]["pump"]
    theirs = read_netlist(jinja_bodies(job, ("pump",))["pump"], "the templates")
    planted = plant(ours, instance, old, new)
    print(f"planted x{instance}: {old} to {new}: {differences(theirs, read_netlist(planted, 'planted'))}")
    assert differences(theirs, read_netlist(ours, "Hdl21")) == []
    assert differences(theirs, read_netlist(planted, "planted")) == found


def test_pump_command_takes_hdl21(generated: dict[str, Any], tmp_path: Path, capsys, monkeypatch) -> None:
    monkeypatch.chdir(ROOT)
    output = tmp_path / "charge_pump.spice"
    status = main(["netlist", "design/sky130/charge_pump.json", "--write", "pump", "--pump-output", str(output),
                   "--hdl21-python", str(HDL21_PYTHON)])
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert status == 0
    assert lines[0] == "netlist: Hdl21 generators (hdl21 7.0.0 and sky130-hdl21 7.0.0)"
    assert lines[-1] == f"netlist: wrote {output}"
    job = generated["jobs"]["sky130 pump"]
    assert output.read_text() == (header(job.sizes_path, hdl21_generator(generated["versions"], job.kit))
                                  + generated["results"]["sky130 pump"]["pump"])


def test_pump_generator_guards() -> None:
    require_venv()

    # Feed the generator one short cell list after another, each with one fault
    program = '''import hdl21_netlist as g
nmos = {"device": "nfet_01v8", "model": "sky130_fd_pr__nfet_01v8", "w_um": 1.0, "l_um": 0.15, "fingers": 1}
inverter = {"name": "inv", "ports": ["a", "y", "vdd", "vss"], "instances": [
    {"name": "MN", "nodes": ["y", "a", "vss", "vss"], "mos": nmos}]}
def top(*instances):
    return {"name": "top", "ports": ["a", "y", "vdd", "vss"], "instances": list(instances)}
use = {"name": "XI", "nodes": ["a", "y", "vdd", "vss"], "cell": "inv"}
for cells in (
    [inverter, top(dict(use, name="I1"))],
    [top(use), inverter],
    [inverter, top(dict(use, nodes=["a", "y", "vdd"]))],
    [inverter, top({"name": "MN", "nodes": ["y", "a", "vss"], "mos": nmos})],
    [inverter, inverter],
    [inverter, top({"name": "R1", "nodes": ["a", "y"], "res": {}})],
    [inverter, top({"name": "XS4", "nodes": ["a", "y", "a", "y", "vdd"], "cell": "pump_stage"})],
):
    try:
        g.charge_pump("sky130", {"cells": cells}, False)
        print("built")
    except g.GeneratorError as error:
        print(error)
'''
    finished = subprocess.run([str(HDL21_PYTHON), "-c", program], cwd=HDL21_SCRIPT.parent, capture_output=True,
                              text=True, timeout=120)
    print(finished.stdout + finished.stderr)
    assert finished.returncode == 0
    assert finished.stdout.splitlines() == [
        "sub-cell instance I1 does not begin with X",
        "cell top, instance XI: cell inv is not built before it",
        "cell top, instance XI: 3 nodes for the 4 ports of inv",
        "cell top, instance MN: a transistor needs 4 nodes, not 3",
        "cell inv is defined twice",
        "cell top, instance R1: neither a transistor, a capacitor nor a sub-cell",
        "cell top, instance XS4: cell pump_stage is not built before it",
    ]
