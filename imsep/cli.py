"""Command line: imsep cells | corners | replay | directions."""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from imsep import cells, corner_report, corners, devices, kit, liberty, nldm, pool, spice
from imsep.cells import ROOT


def _run_stamp(command):
    return {"command": command, "commit": source_commit(), "date": time.strftime("%Y-%m-%d")}


def source_commit():
    """The commit of the sources, marked when the package, decks or configuration differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD") or "uncommitted"
        if git("status", "--porcelain", "--", "imsep", "decks", "config"):
            commit += " with uncommitted changes"
    except OSError:
        commit = "unknown"
    return commit


def cmd_cells(args):
    config = nldm.settings()
    library = cells.load()
    chosen = [library[name] for name in args.cells] if args.cells else cells.group_cells(library, args.group)
    for cell in chosen:
        if cell.group != args.group:
            raise SystemExit(f"cell {cell.base} is in group {cell.group}, not {args.group}")
    command = ("imsep cells --group {} --flavour {} --corner {}{}".format(
        args.group, args.flavour, " --corner ".join(args.corner),
        "".join(f" --cell {name}" for name in args.cells or [])))
    for corner_name in args.corner:
        corner = nldm.corner(corner_name, config)
        if not -40 <= corner["temperature"] <= 125:
            print(f"note: {corner['temperature']} C lies outside -40 to 125 C and is extrapolated", file=sys.stderr)
        results = []
        for cell in chosen:
            started = time.time()
            result = nldm.characterise(cell, args.flavour, corner_name, jobs=args.jobs)
            print(f"{result.setting.name} {corner_name}: {result.transients} transients, "
                  f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
            results.append(result)
        name = liberty.library_name(args.group, args.flavour, corner)
        path = liberty.write(Path(args.out) / f"{name}.lib", results, config, args.group, args.flavour,
                             corner, command)
        run = dict(_run_stamp(command), workers=args.jobs or pool.cores(), cores=pool.cores())
        summary = {"library": path.name, "run": run, "cells": [_summary(r) for r in results]}
        path.with_suffix(".json").write_text(json.dumps(summary, indent=1))
        print(f"wrote {path}", file=sys.stderr)


def _temperatures(args):
    temperatures = tuple(args.temperature) if args.temperature else devices.TEMPERATURES
    outside = devices.extrapolated(temperatures)
    if outside:
        print(f"note: {', '.join(f'{t:g}' for t in outside)} C lies outside -40 to 125 C and is extrapolated",
              file=sys.stderr)
    return temperatures


def _flavours(args):
    return tuple(args.flavour) if args.flavour else tuple(kit.FLAVOURS)


def cmd_corners(args):
    settings = devices.settings()
    flavours = _flavours(args)
    temperatures = _temperatures(args)

    # every kit card before the first run
    for flavour in flavours:
        for polarity in devices.POLARITIES:
            for process in corners.KIT_CORNERS:
                devices.kit_card(devices.Device(polarity, flavour), process)
    command = "imsep corners" + "".join(f" --flavour {f}" for f in args.flavour or [])
    command += "".join(f" --temperature {t:g}" for t in args.temperature or [])
    started = time.time()
    fits, _ = corners.fit_all(settings, flavours, temperatures, jobs=args.jobs,
                              progress=lambda text: print(text, file=sys.stderr, flush=True))
    fitted = time.time() - started
    for path in corners.write_cards(fits, settings, args.out, command, temperatures):
        print(f"wrote {path}", file=sys.stderr)
    replays = corners.replay(settings, args.out, flavours, temperatures, jobs=args.jobs)
    figures = corners.replay_figures(replays)
    print(f"corners: replay of {args.out}: worst {figures['replay_error_pct']:.2f}% over Ion, Vth, gm and gds",
          file=sys.stderr)
    if args.report:
        run = dict(_run_stamp(command + f" --out {args.out}"), workers=args.jobs or pool.cores(),
                   cores=pool.cores(), seconds=round(time.time() - started), fit_seconds=round(fitted))
        for path in corner_report.write(args.report, fits, replays, settings, temperatures, run):
            print(f"wrote {path}", file=sys.stderr)


def cmd_replay(args):
    settings = devices.settings()
    temperatures = _temperatures(args)
    replays = corners.replay(settings, args.models, _flavours(args), temperatures, jobs=args.jobs)
    for name, value in corners.replay_figures(replays).items():
        print(f"{name} = {value:.4f}")


def cmd_directions(args):
    settings = devices.settings()
    found, changes = corners.directions(settings)
    print(f'run = "imsep directions, commit {source_commit()}, {time.strftime("%Y-%m-%d")}"')
    for polarity, signs in found.items():
        print(f"{polarity} = {{ {', '.join(f'{name} = {sign}' for name, sign in signs.items())} }}")
    for (polarity, name), change in changes.items():
        step = next(p for p in settings.parameters if p.name == name)
        print(f"# {polarity} R: Ion {100 * change:+.4f}% for {step.step:g} {step.unit} of {name}")


def _summary(result):
    return {
        "cell": result.setting.name,
        "corner": result.setting.corner["name"],
        "groups": len(result.groups),
        "side_states": len(result.setting.cell.side_states()),
        "inserted": [list(x) for x in result.inserted],
        "centre_misses": [list(x) for x in result.centre_misses],
        "transients": result.transients,
        "timed_transients": result.timed,
        "stretched": {str(stretch): count for stretch, count in result.stretched.items()},
        "seconds": round(result.seconds, 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imsep")
    commands = parser.add_subparsers(dest="command", required=True)

    run_cells = commands.add_parser("cells", help="characterise a library group into Liberty")
    run_cells.add_argument("--group", required=True)
    run_cells.add_argument("--flavour", required=True, choices=sorted(kit.FLAVOURS))
    run_cells.add_argument("--corner", action="append", required=True)
    run_cells.add_argument("--cell", dest="cells", action="append", help="only these cells of the group")
    run_cells.add_argument("--out", default="build/lib")
    run_cells.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: all cores)")
    run_cells.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_cells.set_defaults(func=cmd_cells)

    run_corners = commands.add_parser("corners", help="fit FF and SS deltas and write corner cards")
    run_corners.add_argument("--flavour", action="append", choices=sorted(kit.FLAVOURS),
                             help="only these flavours (default: all)")
    run_corners.add_argument("--temperature", action="append", type=float,
                             help="fit at these temperatures in C (default: -40, 25 and 125)")
    run_corners.add_argument("--out", default="build/models", help="folder for the corner cards")
    run_corners.add_argument("--report", help="write this Markdown report and its plot beside it")
    run_corners.add_argument("--jobs", type=int, default=None, help="ngspice workers (default: all cores)")
    run_corners.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_corners.set_defaults(func=cmd_corners)

    run_replay = commands.add_parser("replay", help="replay the 17 rows from corner cards and print the errors")
    run_replay.add_argument("--models", default="models", help="folder of the corner cards")
    run_replay.add_argument("--flavour", action="append", choices=sorted(kit.FLAVOURS))
    run_replay.add_argument("--temperature", action="append", type=float)
    run_replay.add_argument("--jobs", type=int, default=None)
    run_replay.set_defaults(func=cmd_replay)

    run_directions = commands.add_parser("directions", help="measure the fast direction of every parameter")
    run_directions.set_defaults(func=cmd_directions)

    args = parser.parse_args(argv)
    if getattr(args, "keep", False):
        os.environ["IMSEP_KEEP"] = "1"
    try:
        args.func(args)
    except (spice.SimulationError, kit.KitError, cells.CellError, nldm.CharacterisationError,
            devices.ParameterError, corners.FitError) as error:
        print(f"imsep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
