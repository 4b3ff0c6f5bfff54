"""Model row: the model's output against the stage netlist in chains of 1 to 4 stages."""

import argparse
import os
import sys
import time
from pathlib import Path

from taylift.chain_bench import ChainSetup, PlateClocks, run_chain
from taylift.compare import DESIGN, STAGES, chain_prediction, check_stage_netlist, design_files, operating_point
from taylift.devices import read_devices
from taylift.errors import TayliftError
from taylift.kits import find_kit
from taylift.model_table import Figure
from taylift.sizes import read_pump_sizes
from taylift.spec import limits_path, read_spec


def environment(name: str) -> str:
    value = os.environ.get(name, "")
    if not value:
        raise TayliftError(f"${name} is not set; run this bench from signoff")
    return value


def main(kit_name: str, design_root: Path) -> int:
    kit = find_kit(kit_name)
    files = design_files(kit, design_root)
    corner = read_spec(limits_path(kit)).corner(environment("SIGNOFF_CORNER"))
    header, netlist, folder = (Path(environment(name)) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    sizes = read_pump_sizes(files["charge_pump.json"])
    data = read_devices(files["devices.json"]).corner(corner.name)

    # Hold the schematic to the sizes file, as LVS holds the layout to the schematic
    check_stage_netlist(sizes, files["pump_stage.spice"])

    # Chain the stage netlist that signoff hands over, with signoff's models for the corner
    operating = operating_point(sizes, corner)
    clocks = PlateClocks(1 / operating.frequency, sizes.clock.gap_ns * 1e-9, sizes.clock.edge_ns * 1e-9)
    setup = ChainSetup(kit, corner.name, (f".include {header.resolve()}",), netlist, files["pump_chain.spice"],
                       corner.vdd, clocks, operating.load_amps, operating.load_farads)

    # Run each chain length in turn, since signoff runs the corners side by side
    misses = []
    for stages in STAGES:
        prediction = chain_prediction(sizes, corner, data, None, stages)
        started = time.monotonic()
        result = run_chain(setup, stages, prediction.taps, folder, f"chain_n{stages}",
                           lambda line, stages=stages: print(f"N={stages}: {line}", flush=True))
        figure = Figure("vout", prediction.vout, result.figures.vout)
        misses.append(figure.miss)
        print(f"N={stages}: model {figure.predicted:.4f} V, ngspice {figure.simulated:.4f} V, "
              f"miss {figure.miss:+.2f} %,"
              f" drift {result.figures.drift_uv:+.1f} uV per cycle after {result.figures.cycles} cycles,"
              f" {time.monotonic() - started:.1f} s", flush=True)
    print(f"vout_miss_pct = {max(abs(miss) for miss in misses):.4f}")
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="model row of the pump's sign-off, at $SIGNOFF_CORNER")
    parser.add_argument("kit", help="kit name or design folder")
    parser.add_argument("--design", type=Path, default=DESIGN, help="folder of the KIT design folders")
    arguments = parser.parse_args()
    try:
        sys.exit(main(arguments.kit, arguments.design))
    except TayliftError as error:
        print(f"model_vout: {error}", file=sys.stderr)
        sys.exit(1)
