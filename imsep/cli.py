"""Command line: imsep cells | report."""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from imsep import cells, kit, liberty, nldm, pool, spice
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

    args = parser.parse_args(argv)
    if getattr(args, "keep", False):
        os.environ["IMSEP_KEEP"] = "1"
    try:
        args.func(args)
    except (spice.SimulationError, kit.KitError, cells.CellError, nldm.CharacterisationError) as error:
        print(f"imsep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
