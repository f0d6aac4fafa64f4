"""Command line: imsep cells | energy-window | corners | replay | directions | population."""

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from imsep import (cells, config, corner_report, corners, devices, energy_report, kit, liberty, matching, nldm,
                   pool, population, separation, sigmas, spice, stage2)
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


def check_cells(args, output=True):
    """Everything a cells run reads or writes, checked before its first ngspice run."""
    settings = nldm.settings(args.library_config)
    chosen = cells.chosen_cells(cells.load(args.cell_config), args.group, args.cells, args.cell_config)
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
            raise cells.CellError(f"{args.cell_config}: cell {cell.base} has ports {' '.join(cell.ports)}, but "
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
        run = dict(_run_stamp(command), workers=args.jobs or pool.cores(), cores=pool.cores())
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
            rows += energy_report.measure(cell, args.flavour, corner_name, jobs=args.jobs, configuration=settings,
                                          stamp=stamp)
    merged = energy_report.merge(args.csv, rows)
    energy_report.write(args.csv, merged)
    fresh = {energy_report.key_of(row): row for row in rows}
    for key in energy_report.failures(fresh, settings["supply"]["vdd"]):
        row = fresh[key]
        print(f"note: {' '.join(key)} ({row['hold']}): {row['added_pct']}% more in four times the window, "
              f"held nodes off by up to {row['held_error_mv']} mV", file=sys.stderr)
    weak = sum(row["hold"] == "weak" for row in rows)
    print(f"wrote {len(rows)} rows ({weak} weakly held) to {args.csv}", file=sys.stderr)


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
    config.writable_folder(args.out, "output folder")
    if args.report:
        config.writable_folder(Path(args.report).parent, "report folder")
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
    card_command = "imsep corners --flavour {flavour}"
    card_command += "".join(f" --temperature {t:g}" for t in args.temperature or [])
    for path in corners.write_cards(fits, settings, args.out, card_command, temperatures):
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
    if not Path(args.models).is_dir():
        raise config.ConfigError(f"model folder {args.models} is missing")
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


def cmd_population(args):
    command = f"imsep population --flavour {args.flavour}"
    spice.ngspice()
    kit.osdi_path()
    summary = stage2.run(args.flavour, args.stats, _run_stamp(command), jobs=args.jobs)
    for check in summary["fast_checks"]:
        if not check["passed"]:
            print(f"{args.flavour}: on the die {1e3 * summary['fast_phig']:.0f} mV fast in PHIG, {check['name']} is "
                  f"{check['value']:.4g}, {check['kind']} {check['limit']:.4g}", file=sys.stderr)
    for name, found in summary["outside"].items():
        for where in found:
            print(f"{args.flavour} {name}: {where} below 4 kT/q", file=sys.stderr)
    print(f"{args.flavour}: K = {summary['copies']} (needed {summary['chosen_copies']}), "
          f"{summary['seconds']:.0f} s; wrote {Path(args.stats) / args.flavour}", file=sys.stderr)
    if args.report:
        stage2.write(args.report, stage2.summaries(args.stats))
        print(f"wrote {args.report}", file=sys.stderr)


def cmd_separation(args):
    flavours = list(dict.fromkeys(args.flavour))
    planted = population.settings()
    command = f"imsep separation {' '.join(f'--flavour {flavour}' for flavour in flavours)}"
    stamp = _run_stamp(command + (" --write" if args.write else ""))
    worst, tables, missed = {}, {}, {}
    for flavour in flavours:
        found = stage2.extract(flavour, args.stats)
        figures = stage2.figures(found, planted)
        stage2.write_separation(Path(args.stats) / flavour, found, figures, planted, stamp)
        result = found["population"]
        tables[flavour] = sigmas.table(result.within.sigmas, result.legs)
        missed[flavour] = stage2.missed(figures)
        for name, (item, value) in figures.items():
            print(f"{flavour}: {name} {100 * value:.2f}% at {item}", file=sys.stderr)
            if name not in worst or value > worst[name][1]:
                worst[name] = (f"{flavour} {item}", value)

    if args.write:
        # a flavour whose figures miss their bounds is left out, and stays on the open list
        passed = {flavour: table for flavour, table in tables.items() if not missed[flavour]}
        for flavour, misses in missed.items():
            if misses:
                print(f"{flavour}: not written to {args.sigmas}, because {'; '.join(misses)}", file=sys.stderr)
        if passed:
            sigmas.write(args.sigmas, passed, stamp)
            print(f"wrote {', '.join(passed)} into {args.sigmas}", file=sys.stderr)
    else:
        # a missing or unreadable file, or a flavour it lacks, counts that flavour's every sigma as stale, and
        # the spec figures are still printed
        try:
            committed = sigmas.read(args.sigmas)
        except sigmas.SigmasError as error:
            print(f"imsep: {error}", file=sys.stderr)
            committed = {}
        changed = []
        for flavour in flavours:
            try:
                changed += sigmas.differences(tables[flavour], committed, flavour)
            except sigmas.SigmasError as error:
                print(f"imsep: {error}", file=sys.stderr)
                changed += [f"{flavour} {name}" for name in sigmas.names()]
        for line in changed:
            print(f"{args.sigmas}: {line}", file=sys.stderr)
    if args.report:
        stage2.write(args.report, stage2.summaries(args.stats))
        print(f"wrote {args.report}", file=sys.stderr)

    for name, (_, value) in worst.items():
        print(f"{name} = {100 * value:.3f}")
    if not args.write:
        print(f"stale_sigmas = {len(changed)}")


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


def workers(text):
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} workers: at least 1 is needed")
    return count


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
    run_cells.set_defaults(func=cmd_cells)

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
    run_window.set_defaults(func=cmd_energy_window)

    run_corners = commands.add_parser("corners", parents=[cache], help="fit FF and SS deltas and write corner cards")
    run_corners.add_argument("--flavour", action="append", choices=sorted(kit.FLAVOURS),
                             help="only these flavours (default: all)")
    run_corners.add_argument("--temperature", action="append", type=float,
                             help="fit at these temperatures in C (default: -40, 25 and 125)")
    run_corners.add_argument("--out", default="build/models", help="folder for the corner cards")
    run_corners.add_argument("--report", help="write this Markdown report and its plot beside it")
    run_corners.add_argument("--jobs", type=workers, default=None, help="ngspice workers (default: all cores)")
    run_corners.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_corners.set_defaults(func=cmd_corners)

    run_replay = commands.add_parser("replay", parents=[cache],
                                     help="replay the 17 rows from corner cards and print the errors")
    run_replay.add_argument("--models", default="models", help="folder of the corner cards")
    run_replay.add_argument("--flavour", action="append", choices=sorted(kit.FLAVOURS))
    run_replay.add_argument("--temperature", action="append", type=float)
    run_replay.add_argument("--jobs", type=workers, default=None)
    run_replay.set_defaults(func=cmd_replay)

    run_directions = commands.add_parser("directions", parents=[cache],
                                         help="measure the fast direction of every parameter")
    run_directions.set_defaults(func=cmd_directions)

    run_population = commands.add_parser("population", parents=[cache],
                                         help="stage 2: matching benches, sensitivities and both populations")
    run_population.add_argument("--flavour", required=True, choices=sorted(kit.FLAVOURS))
    run_population.add_argument("--stats", default="build/stats", help="folder for the simulated observables")
    run_population.add_argument("--report", help="write reports/separation.md from every flavour in --stats")
    run_population.add_argument("--jobs", type=workers, default=None, help="ngspice workers (default: all cores)")
    run_population.add_argument("--keep", action="store_true", help="keep each run folder under build/runs")
    run_population.set_defaults(func=cmd_population)

    run_separation = commands.add_parser("separation",
                                         help="stage 2: separate both populations and print the spec figures")
    run_separation.add_argument("--flavour", action="append", required=True, choices=sorted(kit.FLAVOURS))
    run_separation.add_argument("--stats", default="build/stats", help="folder that imsep population wrote")
    run_separation.add_argument("--sigmas", default="models/sigmas.toml",
                                help="the committed sigmas, compared with the fresh ones")
    run_separation.add_argument("--write", action="store_true",
                                help="write these flavours into --sigmas instead of comparing with it")
    run_separation.add_argument("--report", help="write reports/separation.md from every flavour in --stats")
    run_separation.set_defaults(func=cmd_separation)

    args = parser.parse_args(argv)
    # set before the first worker starts, because workers keep the environment they started with
    if getattr(args, "keep", False):
        os.environ["IMSEP_KEEP"] = "1"
    if getattr(args, "no_cache", False):
        os.environ["IMSEP_NO_CACHE"] = "1"
    try:
        args.func(args)
    except (spice.SimulationError, kit.KitError, cells.CellError, nldm.CharacterisationError,
            devices.ParameterError, corners.FitError, config.ConfigError, energy_report.EnergyReportError,
            matching.OperatingPointError, population.PopulationError, separation.SeparationError,
            sigmas.SigmasError) as error:
        print(f"imsep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
