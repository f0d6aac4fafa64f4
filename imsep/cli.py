"""Command line: imsep cells | energy-window | corners | replay | directions | population | separation."""

import argparse
import os
import sys
from pathlib import Path

from imsep import config, kit, pool, spice
from imsep.cells import commands as cell_commands
from imsep.cells import energy_window, logic, nldm
from imsep.config import ROOT
from imsep.corners import commands as corner_commands
from imsep.corners import devices, extraction
from imsep.variation import commands as variation_commands
from imsep.variation import matching, population, separation, sigmas


def whole_number(least, what):
    """An argparse type: a whole number of at least `least`, named `what` in its error."""
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
        if value < least:
            raise argparse.ArgumentTypeError(f"{value}: {what} must be at least {least}")
        return value
    return parse


workers = whole_number(1, "workers")
seed_number = whole_number(0, "a base seed")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imsep")
    cache = argparse.ArgumentParser(add_help=False)
    cache.add_argument("--no-cache", action="store_true",
                       help="read no result from build/cache; every deck runs and its entry is written afresh")
    commands = parser.add_subparsers(dest="command", required=True)

    run_cells = commands.add_parser("cells", parents=[cache], help="characterise a library group into Liberty")
    run_cells.add_argument("--group", required=True)
    run_cells.add_argument("--flavour", required=True, choices=sorted(kit.FLAVOURS))
    run_cells.add_argument("--corner", action="append", required=True)
    run_cells.add_argument("--cell", dest="cells", action="append", help="only these cells of the group")
    run_cells.add_argument("--out", default="build/lib")
    run_cells.add_argument("--library-config", type=Path, default=ROOT / "config" / "liberty.toml",
                           help="units, thresholds, index and corners")
    run_cells.add_argument("--cell-config", type=Path, default=ROOT / "config" / "cells.toml",
                           help="cells, their groups, ports and functions")
    run_cells.add_argument("--jobs", type=workers, default=None, help="ngspice workers (default: all cores)")
    run_cells.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_cells.set_defaults(func=cell_commands.cmd_cells)

    run_window = commands.add_parser("energy-window", parents=[cache],
                                     help="every edge's energy window against four times it, into a CSV file")
    run_window.add_argument("--group", required=True)
    run_window.add_argument("--flavour", required=True, choices=sorted(kit.FLAVOURS))
    run_window.add_argument("--corner", action="append", required=True)
    run_window.add_argument("--cell", dest="cells", action="append", help="only these cells of the group")
    run_window.add_argument("--csv", default="reports/energy_window.csv",
                            help="rows of these cells and corners are replaced, the others kept")
    run_window.add_argument("--library-config", type=Path, default=ROOT / "config" / "liberty.toml")
    run_window.add_argument("--cell-config", type=Path, default=ROOT / "config" / "cells.toml")
    run_window.add_argument("--jobs", type=workers, default=None, help="ngspice workers (default: all cores)")
    run_window.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_window.set_defaults(func=cell_commands.cmd_energy_window)

    run_corners = commands.add_parser("corners", parents=[cache], help="fit FF and SS deltas and write corner cards")
    run_corners.add_argument("--flavour", action="append", choices=sorted(kit.FLAVOURS),
                             help="only these flavours (default: all)")
    run_corners.add_argument("--temperature", action="append", type=float,
                             help="fit at these temperatures in C (default: -40, 25 and 125)")
    run_corners.add_argument("--out", default="build/models", help="folder for the corner cards")
    run_corners.add_argument("--report", help="write this Markdown report and its plot beside it")
    run_corners.add_argument("--jobs", type=workers, default=None, help="ngspice workers (default: all cores)")
    run_corners.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_corners.set_defaults(func=corner_commands.cmd_corners)

    run_replay = commands.add_parser("replay", parents=[cache],
                                     help="replay the 17 rows from corner cards and print the errors")
    run_replay.add_argument("--models", default="models", help="folder of the corner cards")
    run_replay.add_argument("--flavour", action="append", choices=sorted(kit.FLAVOURS))
    run_replay.add_argument("--temperature", action="append", type=float)
    run_replay.add_argument("--jobs", type=workers, default=None)
    run_replay.set_defaults(func=corner_commands.cmd_replay)

    run_directions = commands.add_parser("directions", parents=[cache],
                                         help="measure the fast direction of every parameter")
    run_directions.set_defaults(func=corner_commands.cmd_directions)

    run_population = commands.add_parser("population", parents=[cache],
                                         help="stage 2: matching benches, sensitivities and both populations")
    run_population.add_argument("--flavour", required=True, choices=sorted(kit.FLAVOURS))
    run_population.add_argument("--stats", default="build/stats", help="folder for the simulated observables")
    run_population.add_argument("--seed", type=seed_number, default=pool.BASE_SEED,
                                help=f"base seed of the draws (default {pool.BASE_SEED}); another seed writes "
                                     f"into a folder of its own and reaches no report or sigmas file")
    run_population.add_argument("--report", help="write reports/separation.md from every flavour in --stats")
    run_population.add_argument("--jobs", type=workers, default=None, help="ngspice workers (default: all cores)")
    run_population.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_population.set_defaults(func=variation_commands.cmd_population)

    run_separation = commands.add_parser("separation",
                                         help="stage 2: separate both populations and print the spec figures")
    run_separation.add_argument("--flavour", action="append", required=True, choices=sorted(kit.FLAVOURS))
    run_separation.add_argument("--stats", default="build/stats", help="folder that imsep population wrote")
    run_separation.add_argument("--sigmas", default="models/sigmas.toml",
                                help="the committed sigmas, compared with the fresh ones")
    run_separation.add_argument("--seed", type=seed_number, default=pool.BASE_SEED,
                                help=f"separate the populations of this base seed (default {pool.BASE_SEED})")
    run_separation.add_argument("--write", action="store_true",
                                help="write these flavours into --sigmas instead of comparing with it")
    run_separation.add_argument("--report", help="write reports/separation.md from every flavour in --stats")
    run_separation.set_defaults(func=variation_commands.cmd_separation)

    args = parser.parse_args(argv)
    # set before the first worker starts, because workers keep the environment they started with
    if getattr(args, "keep", False):
        os.environ["IMSEP_KEEP"] = "1"
    if getattr(args, "no_cache", False):
        os.environ["IMSEP_NO_CACHE"] = "1"
    try:
        args.func(args)
    except (spice.SimulationError, kit.KitError, logic.CellError, nldm.CharacterisationError,
            devices.ParameterError, extraction.FitError, config.ConfigError, energy_window.EnergyReportError,
            matching.OperatingPointError, population.PopulationError, separation.SeparationError,
            sigmas.SigmasError) as error:
        print(f"imsep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
