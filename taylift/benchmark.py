"""Search benchmark."""

import argparse
import time
from pathlib import Path

from taylift.chain_bench import kit_setup, run_chain
from taylift.errors import TayliftError
from taylift.netlist import render_stage
from taylift.pump_model import Operating, design_from_sizes, predict
from taylift.report import report
from taylift.search import (STAGES, add_input_options, final_sizes, inputs_from, json_text, prepare, run_search,
                             sizes_object)
from taylift.sizes import read_pump_sizes

BENCH_CORNER = "tt"


def chain_standin(stages: int) -> str:
    """A chain of stages as the chain netlist names its ports and taps, for when that netlist is not there yet."""
    lines = [f"* Stand-in chain of {stages} stages written by taylift benchmark",
             f".subckt pump_chain_n{stages} vin vout phi1 phi2 vss"]
    for stage in range(1, stages + 1):
        below = "vin" if stage == 1 else f"out_{stage - 1}"
        above = "vout" if stage == stages else f"out_{stage}"
        lines.append(f"xs{stage} {below} {above} phi1 phi2 vss pump_stage")
    lines.append(f".ends pump_chain_n{stages}")
    return "\n".join(lines) + "\n"


def benchmark_command(arguments: argparse.Namespace) -> int:
    inputs = inputs_from(arguments)

    def say(line: str) -> None:
        report(f"benchmark: {line}")

    setup, _, _ = prepare(inputs, say)

    # Time the search and the model calls inside it
    started = time.monotonic()
    result = run_search(setup, arguments.seed, arguments.trials, say)
    search_seconds = time.monotonic() - started
    if result.model_calls == 0 or result.model_seconds <= 0:
        raise TayliftError("the search made no model evaluation to time")
    rate = result.model_calls / result.model_seconds

    # Write the chosen sizes and the stage netlist into the run folder
    folder = Path(arguments.run_dir) / f"benchmark_{inputs.kit.design_folder}"
    folder.mkdir(parents=True, exist_ok=True)
    sizes_path = folder / "charge_pump.json"
    source = f"taylift benchmark {inputs.kit.design_folder}, seed {arguments.seed}, {arguments.trials} trials"
    sizes_path.write_text(json_text(sizes_object(final_sizes(setup, result.candidate, sizes_path, source)[0])) + "\n")
    sizes = read_pump_sizes(sizes_path)
    stage_netlist = folder / "pump_stage.spice"
    stage_netlist.write_text(render_stage(sizes.stage()))
    chain_netlist = inputs.design / "pump_chain.spice"
    if not chain_netlist.is_file():
        chain_netlist = folder / "pump_chain.spice"
        chain_netlist.write_text(chain_standin(STAGES))
        say(f"no {inputs.design / 'pump_chain.spice'}: the run uses a stand-in chain, {chain_netlist}")

    # Run the precharged four-stage chain at tt until settled
    corner = setup.spec.corner(BENCH_CORNER)
    data = setup.devices.corner(BENCH_CORNER)
    operating = Operating(vdd=corner.vdd, frequency=sizes.clock.frequency_hz)
    taps = predict(design_from_sizes(sizes, data, ideal_clocks=True), operating, data, active=STAGES).taps
    bench = kit_setup(sizes.kit, corner, stage_netlist, chain_netlist, operating.frequency,
                      sizes.clock.gap_ns * 1e-9, sizes.clock.edge_ns * 1e-9, operating.load_amps,
                      operating.load_farads)
    run = run_chain(bench, STAGES, taps, arguments.run_dir, f"benchmark_{inputs.kit.design_folder}_n4",
                    lambda line: say(f"  {line}"))
    figures = run.figures
    settled = "settled" if figures.settled else "not settled"

    # Print the figures
    per_evaluation = 1 / rate
    rows = [
        ("trials", f"{arguments.trials}", ""),
        ("model_evaluations", f"{result.model_calls}", "predict() calls"),
        ("evaluations_per_s", f"{rate:.0f}", "model alone"),
        ("trials_per_s", f"{arguments.trials / search_seconds:.1f}", "with the sampler"),
        ("search_time", f"{search_seconds:.2f}", "s"),
        ("n4_run_time", f"{run.seconds:.2f}", f"s, ngspice, {BENCH_CORNER}, {figures.cycles} cycles, {settled}"),
        ("n4_vout", f"{figures.vout:.4f}", f"V, predicted {taps[-1]:.4f} V"),
        ("run_over_search", f"{run.seconds / search_seconds:.3g}", ""),
        ("run_over_evaluation", f"{run.seconds / per_evaluation:.3g}", ""),
    ]
    for name, value, unit in rows:
        report(f"{name:<20} {value:>12} {unit}".rstrip())
    return 0


def register(commands: argparse._SubParsersAction) -> None:
    benchmark = commands.add_parser("benchmark", help="time the search against one ngspice n4 run")
    add_input_options(benchmark)
    benchmark.set_defaults(handler=benchmark_command)
