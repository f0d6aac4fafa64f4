"""The stage-1 commands: imsep corners, replay and directions."""

import sys
import time
from pathlib import Path

from imsep import config, kit, pool
from imsep.corners import devices, extraction, report
from imsep.stamp import run_stamp, source_commit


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
            for process in extraction.KIT_CORNERS:
                devices.kit_card(devices.Device(polarity, flavour), process)
    command = "imsep corners" + "".join(f" --flavour {f}" for f in args.flavour or [])
    command += "".join(f" --temperature {t:g}" for t in args.temperature or [])
    started = time.time()
    fits, _ = extraction.fit_all(settings, flavours, temperatures, jobs=args.jobs,
                              progress=lambda text: print(text, file=sys.stderr, flush=True))
    fitted = time.time() - started
    card_command = "imsep corners --flavour {flavour}"
    card_command += "".join(f" --temperature {t:g}" for t in args.temperature or [])
    for path in extraction.write_cards(fits, settings, args.out, card_command, temperatures):
        print(f"wrote {path}", file=sys.stderr)
    replays = extraction.replay(settings, args.out, flavours, temperatures, jobs=args.jobs)
    figures = extraction.replay_figures(replays)
    print(f"corners: replay of {args.out}: worst {figures['replay_error_pct']:.2f}% over Ion, Vth, gm and gds",
          file=sys.stderr)
    if args.report:
        run = dict(run_stamp(command + f" --out {args.out}"), workers=args.jobs or pool.cores(),
                   cores=pool.cores(), seconds=round(time.time() - started), fit_seconds=round(fitted))
        for path in report.write(args.report, fits, replays, settings, temperatures, run):
            print(f"wrote {path}", file=sys.stderr)


def cmd_replay(args):
    settings = devices.settings()
    if not Path(args.models).is_dir():
        raise config.ConfigError(f"model folder {args.models} is missing")
    temperatures = _temperatures(args)
    replays = extraction.replay(settings, args.models, _flavours(args), temperatures, jobs=args.jobs)
    for name, value in extraction.replay_figures(replays).items():
        print(f"{name} = {value:.4f}")


def cmd_directions(args):
    settings = devices.settings()
    found, changes = extraction.directions(settings)
    print(f'run = "imsep directions, commit {source_commit()}, {time.strftime("%Y-%m-%d")}"')
    for polarity, signs in found.items():
        print(f"{polarity} = {{ {', '.join(f'{name} = {sign}' for name, sign in signs.items())} }}")
    for (polarity, name), change in changes.items():
        step = next(p for p in settings.parameters if p.name == name)
        print(f"# {polarity} R: Ion {100 * change:+.4f}% for {step.step:g} {step.unit} of {name}")
