"""Command line."""

import argparse
import sys

from taylift import (bench_decks, benchmark, characterise, characterise_pump, compare, compare_pump, costs,
                     model_command, netlist, pump_study, search, states, stress)
from taylift.errors import TayliftError

# Each module adds its own subcommands, with a handler that returns the exit status
MODULES = (netlist, compare, model_command, characterise, search, benchmark, bench_decks, compare_pump, pump_study,
           stress, characterise_pump, costs, states)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="taylift", description="Sizing of reconfigurable cross-coupled charge pumps")
    commands = top.add_subparsers(dest="command", required=True)
    for module in MODULES:
        module.register(commands)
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
