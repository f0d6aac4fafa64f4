"""The stage-2 commands: imsep population and separation."""

import sys
from pathlib import Path

from imsep import kit, spice
from imsep.stamp import run_stamp
from imsep.variation import population, report, sigmas, study


def cmd_population(args):
    command = f"imsep population --flavour {args.flavour}"
    spice.ngspice()
    kit.osdi_path()
    summary = study.run(args.flavour, args.stats, run_stamp(command), jobs=args.jobs)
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
        report.write(args.report, report.summaries(args.stats))
        print(f"wrote {args.report}", file=sys.stderr)


def cmd_separation(args):
    flavours = list(dict.fromkeys(args.flavour))
    planted = population.settings()
    command = f"imsep separation {' '.join(f'--flavour {flavour}' for flavour in flavours)}"
    stamp = run_stamp(command + (" --write" if args.write else ""))
    worst, tables, missed = {}, {}, {}
    for flavour in flavours:
        found = study.extract(flavour, args.stats)
        figures = study.figures(found, planted)
        study.write_separation(Path(args.stats) / flavour, found, figures, planted, stamp)
        result = found["population"]
        tables[flavour] = sigmas.table(result.within.sigmas, result.legs)
        missed[flavour] = study.missed(figures)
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
        report.write(args.report, report.summaries(args.stats))
        print(f"wrote {args.report}", file=sys.stderr)

    for name, (_, value) in worst.items():
        print(f"{name} = {100 * value:.3f}")
    if not args.write:
        print(f"stale_sigmas = {len(changed)}")
