"""The stage-2 commands: imsep population and separation."""

import sys
from pathlib import Path

from imsep import kit, pool, spice
from imsep.stamp import run_stamp
from imsep.variation import population, report, sigmas, study


def _fixed_seed_only(args, what):
    """The report's main section and the committed sigmas come from the fixed seed alone."""
    if args.seed != pool.BASE_SEED:
        raise population.PopulationError(f"{what} takes only the populations of the fixed base seed "
                                         f"{pool.BASE_SEED}, not {args.seed}")


def _seed_option(seed):
    return "" if seed == pool.BASE_SEED else f" --seed {seed}"


def cmd_population(args):
    if args.report:
        _fixed_seed_only(args, "--report")
    command = f"imsep population --flavour {args.flavour}{_seed_option(args.seed)}"
    spice.ngspice()
    kit.osdi_path()
    summary = study.run(args.flavour, args.stats, run_stamp(command, args.seed), jobs=args.jobs, seed=args.seed)
    for check in summary["fast_checks"]:
        if not check["passed"]:
            print(f"{args.flavour}: on the die {1e3 * summary['fast_phig']:.0f} mV fast in PHIG, {check['name']} is "
                  f"{check['value']:.4g}, {check['kind']} {check['limit']:.4g}", file=sys.stderr)
    for check in summary["worst_checks"]:
        if not check["passed"]:
            print(f"{args.flavour}: three sds of its own Vds ({1e3 * check['drop']:.1f} mV) below nominal, "
                  f"{check['name']} is {check['value']:.4g}, {check['kind']} {check['limit']:.4g}", file=sys.stderr)
    for name, found in summary["outside"].items():
        for where in found:
            print(f"{args.flavour} {name}: {where} below 4 kT/q", file=sys.stderr)
    for line in study.above_floor(summary["deck_noise"]):
        print(f"{args.flavour}: {line}", file=sys.stderr)
    for name, found in summary["reruns"].items():
        for rerun in found:
            print(f"{args.flavour} {name}: die {rerun['die']} {rerun['deck']} deck failed ({rerun['failure']}); "
                  f"its {rerun['decks']} cuts of one copy and structure each ran", file=sys.stderr)
    print(f"{args.flavour}: K = {summary['copies']} (needed {summary['chosen_copies']}), base seed {args.seed}, "
          f"{summary['seconds']:.0f} s; wrote {study.folder_of(args.stats, args.flavour, args.seed)}", file=sys.stderr)
    if args.report:
        report.write(args.report, report.summaries(args.stats), report.seed_studies(args.stats))
        print(f"wrote {args.report}", file=sys.stderr)


def cmd_separation(args):
    flavours = list(dict.fromkeys(args.flavour))
    if args.write:
        _fixed_seed_only(args, "--write")
    if args.report:
        _fixed_seed_only(args, "--report")
    planted = population.settings()
    command = f"imsep separation {' '.join(f'--flavour {flavour}' for flavour in flavours)}{_seed_option(args.seed)}"
    stamp = run_stamp(command + (" --write" if args.write else ""), args.seed)
    worst, tables, missed = {}, {}, {}
    for flavour in flavours:
        found = study.extract(flavour, args.stats, args.seed)
        figures = study.figures(found, planted)
        study.write_separation(study.folder_of(args.stats, flavour, args.seed), found, figures, planted, stamp)
        result = found["population"]
        tables[flavour] = sigmas.table(result.within.sigmas, result.legs)
        missed[flavour] = study.missed(figures)
        for name, (item, value) in figures.items():
            print(f"{flavour}: {name} {100 * value:.2f}% at {item}", file=sys.stderr)
            if name not in worst or value > worst[name][1]:
                worst[name] = (f"{flavour} {item}", value)

    if args.write:
        # a flavour whose figures miss their bounds is left out, or taken out, and stays on the open list
        passed = {flavour: table for flavour, table in tables.items() if not missed[flavour]}
        failed = [flavour for flavour, misses in missed.items() if misses]
        for flavour in failed:
            print(f"{flavour}: not written to {args.sigmas}, and taken out of it where it was, because "
                  f"{'; '.join(missed[flavour])}", file=sys.stderr)
        if passed or (failed and Path(args.sigmas).exists()):
            sigmas.write(args.sigmas, passed, stamp, removed=failed)
            print(f"wrote {', '.join(passed) or 'no flavour'} into {args.sigmas}", file=sys.stderr)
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
        report.write(args.report, report.summaries(args.stats), report.seed_studies(args.stats))
        print(f"wrote {args.report}", file=sys.stderr)

    for name, (_, value) in worst.items():
        print(f"{name} = {100 * value:.3f}")
    if not args.write:
        print(f"stale_sigmas = {len(changed)}")
