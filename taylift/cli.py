"""Command line."""

import argparse
import sys
from pathlib import Path

from taylift.compare import run_bench, summary
from taylift.errors import TayliftError
from taylift.netlist import write_stage
from taylift.sizes import read_sizes


def report(line: str) -> None:
    print(line, flush=True)


def netlist_command(arguments: argparse.Namespace) -> int:
    output = write_stage(arguments.sizes, arguments.output)
    report(f"netlist: wrote {output}")
    return 0


def compare_command(arguments: argparse.Namespace) -> int:
    netlist = Path(arguments.netlist)
    name = arguments.name or f"tran_{read_sizes(arguments.sizes).cell}_{netlist.resolve().parent.name}"
    report(f"compare: {arguments.sizes} on {netlist}")
    comparison = run_bench(arguments.sizes, netlist, arguments.run_dir, name, lambda line: report(f"compare: {line}"))
    for line in summary(comparison):
        report(line)
    if not comparison.within:
        print(f"taylift: simulated vout misses the prediction by {comparison.miss_percent:+.2f} %, over 2 %",
              file=sys.stderr)
        return 1
    return 0


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="taylift", description="Charge pump stage sizing")
    commands = top.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="render the stage netlist from its sizes")
    netlist.add_argument("sizes", type=Path, help="sizes JSON, e.g. design/sky130/pump_stage.json")
    netlist.add_argument("-o", "--output", type=Path, required=True, help="SPICE file to write")
    netlist.set_defaults(handler=netlist_command)

    compare = commands.add_parser("compare", help="simulate the stage bench and compare with the stage model")
    compare.add_argument("sizes", type=Path, help="sizes JSON")
    compare.add_argument("--netlist", type=Path, required=True, help="stage netlist, schematic or extracted")
    compare.add_argument("--run-dir", type=Path, default=Path("build/runs"), help="root of the run folders")
    compare.add_argument("--name", help="run folder name (default tran_CELL_FOLDER, FOLDER being the netlist's)")
    compare.set_defaults(handler=compare_command)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except TayliftError as error:
        print(f"taylift: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
