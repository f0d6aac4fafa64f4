"""The stage-3 commands: imsep cells and energy-window."""

import json
import sys
import time
from pathlib import Path

from imsep import config, kit, pool, spice
from imsep.cells import energy_window, liberty, logic, nldm
from imsep.config import ROOT
from imsep.stamp import run_stamp, source_commit


def check_cells(args, output=True):
    """Everything a cells run reads or writes, checked before its first ngspice run."""
    settings = nldm.settings(args.library_config)
    chosen = logic.chosen_cells(logic.load(args.cell_config), args.group, args.cells, args.cell_config)
    known = [corner["name"] for corner in settings["corner"]]
    for name in args.corner:
        if name not in known:
            raise config.ConfigError(f"unknown corner {name!r}: {args.library_config} has {', '.join(known)}")
        if args.corner.count(name) > 1:
            raise config.ConfigError(f"corner {name} is given twice")

    # one library a corner, and its model card
    names = {}
    for corner in (corner for corner in settings["corner"] if corner["name"] in args.corner):
        name = liberty.library_name(args.group, args.flavour, corner, settings["supply"]["vdd"])
        if name in names:
            raise config.ConfigError(f"corners {names[name]} and {corner['name']} of {args.library_config} "
                                     f"would both write {name}.lib")
        names[name] = corner["name"]
        kit.model_card(corner["process"])

    # tools and kit files
    spice.ngspice()
    kit.osdi_path()
    for cell in chosen:
        found = kit.ports(cell.base, args.flavour)
        if found != cell.ports:
            raise logic.CellError(f"{args.cell_config}: cell {cell.base} has ports {' '.join(cell.ports)}, but "
                                  f"{kit.netlist_path(args.flavour)} has {' '.join(found)}")
        kit.cell_size(cell.base, args.flavour)
    if output:
        config.writable_folder(args.out, "output folder")
    return settings, chosen


def cmd_cells(args):
    settings, chosen = check_cells(args)
    command = ("imsep cells --group {} --flavour {} --corner {}{}".format(
        args.group, args.flavour, " --corner ".join(args.corner),
        "".join(f" --cell {name}" for name in args.cells or [])))
    for option, default in (("library-config", "liberty.toml"), ("cell-config", "cells.toml")):
        path = getattr(args, option.replace("-", "_"))
        if Path(path).resolve() != ROOT / "config" / default:
            command += f" --{option} {path}"
    for corner_name in args.corner:
        corner = nldm.corner(corner_name, settings)
        if not -40 <= corner["temperature"] <= 125:
            print(f"note: {corner['temperature']} C lies outside -40 to 125 C and is extrapolated", file=sys.stderr)
        results = []
        for cell in chosen:
            started = time.time()
            result = nldm.characterise(cell, args.flavour, corner_name, jobs=args.jobs, config=settings)
            print(f"{result.setting.name} {corner_name}: {result.transients} transients, "
                  f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
            results.append(result)
        name = liberty.library_name(args.group, args.flavour, corner, settings["supply"]["vdd"])
        path = liberty.write(Path(args.out) / f"{name}.lib", results, settings, args.group, args.flavour,
                             corner, command)
        run = dict(run_stamp(command), workers=args.jobs or pool.cores(), cores=pool.cores())
        summary = {"library": path.name, "run": run, "cells": [_summary(r) for r in results]}
        config.write_whole(path.with_suffix(".json"), json.dumps(summary, indent=1))
        print(f"wrote {path}", file=sys.stderr)


def cmd_energy_window(args):
    settings, chosen = check_cells(args, output=False)
    config.writable_folder(Path(args.csv).parent, "report folder")
    stamp = {"commit": source_commit(), "date": time.strftime("%Y-%m-%d")}
    rows = []
    for corner_name in args.corner:
        for cell in chosen:
            rows += energy_window.measure(cell, args.flavour, corner_name, jobs=args.jobs, configuration=settings,
                                          stamp=stamp)
    merged = energy_window.merge(args.csv, rows)
    energy_window.write(args.csv, merged)
    fresh = {energy_window.key_of(row): row for row in rows}
    for key in energy_window.failures(fresh, settings["supply"]["vdd"]):
        row = fresh[key]
        print(f"note: {' '.join(key)} ({row['hold']}): {row['added_pct']}% more in four times the window, "
              f"held nodes off by up to {row['held_error_mv']} mV", file=sys.stderr)
    weak = sum(row["hold"] == "weak" for row in rows)
    print(f"wrote {len(rows)} rows ({weak} weakly held) to {args.csv}", file=sys.stderr)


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
