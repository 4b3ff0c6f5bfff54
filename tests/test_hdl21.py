"""Hdl21 generator tests."""

import subprocess
from pathlib import Path
from typing import Any

import pytest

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
}

# Committed netlists and the job that writes each
COMMITTED = {
    "design/sky130/pump_stage.spice": ("sky130 stage", "stage"),
    "design/sky130/pump_chain.spice": ("sky130 chain", "chain"),
    "design/sg13g2/pump_stage.spice": ("sg13g2 pump", "stage"),
    "design/sg13g2/pump_chain.spice": ("sg13g2 pump", "chain"),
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
                                         ("sg13g2 case", "chain")])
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
