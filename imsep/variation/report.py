"""reports/separation.md from the summaries of every flavour that imsep population has run."""

import json
import math
from pathlib import Path

from imsep import config, pool
from imsep.variation import matching, population
from imsep.variation.matching import OBSERVABLES, POLARITIES, RESOLUTION
from imsep.variation.study import FIGURES, missed, require_seed, surface_form


def _kilo(value):
    return f"{value / 1e3:g} kOhm"


def _hysteresis_bias():
    bias = matching.HYSTERESIS
    text = (f"input pair N1 N2 on a {_kilo(bias['tail'])} tail, cross-coupled N3 N4 on {_kilo(bias['latch'])}, "
            f"{_kilo(bias['load'])} loads")
    for flavour, own in matching.HYSTERESIS_FLAVOUR.items():
        text += " (" + flavour + ": " + ", ".join(f"{name} {_kilo(value)}" for name, value in own.items()) + ")"
    return text + f", inputs about {bias['common']:g} V"


STRUCTURES = [
    ("Reference device", "one device at L = 20 nm and one at 40 nm, each diode-connected at Iin and 10 Iin, "
     "and at the linear bias", "Vgs at Iin, swing (Vgs at 10 Iin less Vgs at Iin), ln Idlin"),
    ("Cascode current source", "N1 over N3 diode-connected at Iin, 1 uA and 10 uA, N2 over N4 with the "
     "output at the supply", "Vin/2, ln(Iout/Iin) at each current"),
    ("Differential stage with hysteresis", _hysteresis_bias(), "trip points of the DC transfer, W = up - down, "
     "S = (up + down)/2"),
    ("Linear-region pair", "two devices at abs(Vgs) = 0.7 V, abs(Vds) = 0.05 V", "ln(I1/I2)"),
]

NAMED = {"population": "the population", "zero_within": "the population without within-die deltas"}


def _percent(value):
    return f"{100 * value:.1f}%"


def write(path, summaries, seeds=()):
    """reports/separation.md from the summaries of every flavour run so far, and the seed study from the
    separations of other base seeds (seed_studies)."""
    if not summaries:
        raise population.PopulationError("no stage-2 summary to report")
    for summary in summaries:
        require_seed(summary, pool.BASE_SEED, f"the {summary.get('flavour')} summary")
    lines = ["# Stage 2: matching circuits and the virtual population", ""]
    lines += [f"Every figure below comes from `imsep population` runs on this machine's ngspice, one a flavour, "
              f"at TT and 25 C, from the fixed base seed {pool.BASE_SEED}:", ""]
    lines += ["| Flavour | Command | Commit | Date | ngspice seconds: sensitivities, Hessians, die response, "
              "populations |", "|---|---|---|---|---|"]
    for summary in summaries:
        run, spent = summary["run"], summary["ngspice_seconds"]
        lines.append(f"| {summary['flavour']} | `{run['command']}` | {run['commit']} | {run['date']} | "
                     f"{spent['sensitivities']:.0f}, {spent['hessians']:.0f}, {spent['die_response']:.0f}, "
                     f"{spent['population'] + spent['zero_within']:.0f} |")
    lines += ["", "The ngspice seconds are those of each deck's own run, also where a rerun found it in the cache."]

    lines += ["", "## Structures", "",
              "Every device has one fin. Each structure is built in an nfet and a pfet version, the pfet one "
              "mirrored below ground, and every transistor of a copy has a model card of its own.", "",
              "| Structure | Devices and bias | Observables |", "|---|---|---|"]
    lines += [f"| {name} | {bias} | {observed} |" for name, bias, observed in STRUCTURES]
    currents = ", ".join(f"{s['flavour']} {s['mirror_current'] * 1e9:g} nA" for s in summaries)
    lines += ["", f"Iin is {currents}. The die-level observables are the reference device's six figures, Vin/2 at "
              "each current and W.", ""]

    lines += ["## Operating points", "",
              "Leakage at Vgs = 0 must be at most Iin/10 and every saturated device's abs(Vds) at least 4 kT/q "
              "(102.8 mV at 25 C). The linear-region devices sit at 50 mV by definition.", "",
              "The same checks run on a die whose every transistor is three sigmas fast in PHIG (die-to-die "
              "and within-die together). A die moves every transistor alike, so it never applies the mismatch "
              "that sets a cascode's lower device, and each saturated device is also judged at its nominal "
              "abs(Vds) less three sds of its own Vds. That sd comes from the device's Vds sensitivities to every "
              "transistor of its copy, each with the planted within-die sigmas, and to the die delta, which moves "
              "them all alike, with the die-to-die leg on the side that lowers abs(Vds). A miss of that row does "
              "not stop the population, because the recovery rows decide whether a flavour's sigmas are written.",
              "", "| Flavour | Die | Checks | Failed | Least margin | Where |", "|---|---|---|---|---|---|"]
    outside_lines, drops = [], []
    for summary in summaries:
        if "worst_checks" not in summary:
            raise population.PopulationError(f"the {summary['flavour']} summary has no worst_checks; run imsep "
                                             f"population again")
        for die, checks in (("nominal", summary["checks"]),
                            (f"PHIG {1e3 * summary['fast_phig']:.0f} mV fast", summary["fast_checks"]),
                            ("three sds of its own Vds", summary["worst_checks"])):
            built = [matching.Check(check["name"], check["value"], check["limit"], check["kind"]) for check in checks]
            least = matching.least_margin(built)
            failed = [check for check in built if not check.passed]
            lines.append(f"| {summary['flavour']} | {die} | {len(built)} | {len(failed)} | "
                         f"{_percent(matching.margin(least))} | {least.name} |")
        # a drop that is not finite is named as the largest
        largest = max(summary["worst_checks"],
                      key=lambda check: check["drop"] if math.isfinite(check["drop"]) else math.inf)
        drops.append(f"In {summary['flavour']}, the largest three-sd drop is {1e3 * largest['drop']:.1f} mV "
                     f"({largest['name']}).")
        counts = ", ".join(f"{len(found)} in {NAMED[name]}" for name, found in summary["outside"].items())
        outside_lines.append(f"In {summary['flavour']}, diode and cascode devices of the simulated copies below "
                             f"4 kT/q: {counts}.")
    lines += [""] + drops + [""] + outside_lines
    lines += ["", "A die deck that fails its operating point is run again with each copy's structures of one "
              "type in decks of their own, and the die is kept.", "",
              "| Flavour | Population | Dies rerun | Decks rerun |", "|---|---|---|---|"]
    for summary in summaries:
        for name, found in summary["reruns"].items():
            dies = ", ".join(f"{rerun['die']} ({rerun['deck']})" for rerun in found) or "none"
            lines.append(f"| {summary['flavour']} | {NAMED[name]} | {dies} | "
                         f"{sum(rerun['decks'] for rerun in found)} |")

    lines += ["", "## Sensitivities", "",
              "Each transistor's parameter is moved both ways by a quarter of its planted within-die sigma "
              "(EOT by 0.5%), and the bias of that central difference is estimated from a run at half the "
              "step. Results are printed to twelve digits. The hand check "
              "is the reference device's Vgs at Iin, which in subthreshold moves about one for one with PHIG.", "",
              "| Flavour | dVgs/dPHIG, nfet L = 20 nm | Largest bias, share of the observable's "
              "largest entry |",
              "|---|---|---|"]
    for summary in summaries:
        lines.append(f"| {summary['flavour']} | {summary['hand_check']['vgs_per_phig']:.3f} | "
                     f"{_percent(max(summary['worst_bias'].values()))} |")

    lines += ["", "## Deck noise", "",
              "Results are printed to twelve digits. A copy's own convergence error is measured by solving "
              "every copy of the first twenty dies that solved whole once more, in a die of its own: the noise "
              "is the rms of the difference over the square root of 2. Copies that are alike in one deck share "
              "their Newton path, so the spread of the population without within-die deltas can not show it. "
              "The floor of each observable in the within-die fit (`matching.RESOLUTION`) is 1.5 times the "
              "largest noise of R, L and SL at the fixed seed and of R and L at four other seeds. The noise "
              "against the floor, the larger of the two types:",
              "", "| Structure | Observable | Floor | " + " | ".join(s["flavour"] for s in summaries) + " |",
              "|---|---|---|" + "---|" * len(summaries)]
    for structure, names in OBSERVABLES.items():
        for index, name in enumerate(names):
            cells = [f"{max(s['deck_noise'][f'{polarity} {structure}'][index] for polarity in POLARITIES):.2g}"
                     for s in summaries]
            lines.append(f"| {structure} | {name} | {RESOLUTION[structure][index]:.2g} | " + " | ".join(cells) + " |")

    lines += ["", "## Copies per die", "",
              "K is the smallest count at which three times every predicted spread of a recovered sigma, die-to-die "
              "legs included, stays below 20% of its planted value, and EOT's within-die sigma (planted at zero) "
              "stays below 10% of its smaller die-to-die leg at three predicted sigma. The prediction uses the "
              "Fisher information of the within-die and die-to-die likelihoods. The die legs are whitened, so "
              "their predicted spread is the part that the solve noise leaves.", "",
              "| Flavour | K needed | K used | Worst item | Three sd against its bound |", "|---|---|---|---|---|"]
    for summary in summaries:
        name, item = max(summary["predicted"].items(), key=lambda pair: pair[1]["figure"] / pair[1]["bound"])
        lines.append(f"| {summary['flavour']} | {summary['chosen_copies']} | {summary['copies']} | {name} | "
                     f"{item['figure']:.3g} against {item['bound']:.3g} |")

    first = summaries[0]
    lines += ["", f"Predicted spreads for {first['flavour']} at K = {first['copies']}:", "",
              "| Item | Planted | Predicted sd | Figure | Bound |", "|---|---|---|---|---|"]
    for name, item in first["predicted"].items():
        lines.append(f"| {name} | {item['planted']:.4g} | {item['sd']:.3g} | {item['figure']:.3g} | "
                     f"{item['bound']:.3g} |")
    lines += _separation_lines(summaries)
    lines += _seed_lines(summaries, seeds)
    lines.append("")
    config.write_whole(path, "\n".join(lines))


def seed_studies(stats):
    """[(flavour, seed, separation)] of every population drawn from another base seed, by flavour and seed.

    A seed folder whose populations have not been separated fails by name, because the study would
    otherwise leave a seed out without saying so.
    """
    found = []
    for path in sorted(Path(stats).glob("seed-*/*/summary.json")):
        try:
            summary = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise population.PopulationError(f"{path} does not read ({error})") from None
        seed = summary.get("seed") if isinstance(summary, dict) else None
        if path.parent.parent.name != f"seed-{seed}":
            raise population.PopulationError(f"{path} names base seed {seed!r}, not that of its folder")
        separated = path.with_name("separation.json")
        if not separated.exists():
            raise population.PopulationError(f"{path.parent} has no separation; run imsep separation --flavour "
                                             f"{summary.get('flavour')} --seed {seed}")
        try:
            separation = json.loads(separated.read_text())
        except (OSError, ValueError) as error:
            raise population.PopulationError(f"{separated} does not read ({error})") from None
        if separation.get("run", {}).get("seed") != seed:
            raise population.PopulationError(f"{separated} was not separated from base seed {seed}")
        if separation.get("surface") != surface_form():
            raise population.PopulationError(f"{separated} was separated on another die response "
                                             f"({separation.get('surface')}); run imsep population and "
                                             f"imsep separation --seed {seed} again")
        found.append((summary["flavour"], seed, separation))
    order = {flavour: index for index, flavour in enumerate(("R", "L", "SL"))}
    return sorted(found, key=lambda item: (order.get(item[0], len(order)), item[1]))


def _leg_errors(separation):
    """{leg name: relative error} of the population's legs in one separation.json."""
    errors = {}
    for row in separation["rows"]:
        for leg in ("fast", "slow"):
            errors[f"{row['variable']} {leg} leg"] = row["population"][leg] / row[f"planted_{leg}"] - 1
    return errors


def _seed_lines(summaries, seeds):
    if not seeds:
        return []
    fixed = {summary["flavour"]: summary for summary in summaries if "separation" in summary}
    for flavour, summary in fixed.items():
        if summary["separation"].get("surface") != surface_form():
            raise population.PopulationError(f"the {flavour} separation of the fixed seed was made on another die "
                                             f"response ({summary['separation'].get('surface')})")
    flavours = [flavour for flavour in ("R", "L", "SL") if any(found == flavour for found, _, _ in seeds)]
    lines = ["", "## Seed study", "",
             f"The method is also scored on populations drawn from other base seeds (`imsep population --seed N`, "
             f"then `imsep separation --seed N`). This is a score read at each review. CI runs the fixed seed "
             f"{pool.BASE_SEED} alone, and no other seed reaches models/sigmas.toml.", "",
             "| Flavour | Base seed | Separation run | d2d_recovery | wid_recovery | zero_wid | Worst against its "
             "bound |", "|---|---|---|---|---|---|---|"]
    by_flavour = {}
    for flavour in flavours:
        runs = ([(pool.BASE_SEED, fixed[flavour]["separation"])] if flavour in fixed else []) + \
            [(seed, separation) for found, seed, separation in seeds if found == flavour]
        by_flavour[flavour] = runs
        for seed, separation in runs:
            figures, run = separation["figures"], separation["run"]
            cells = [f"{100 * figures[name]['value']:.2f}%" for name in FIGURES]
            name = max(FIGURES, key=lambda key: figures[key]["value"] / FIGURES[key][1])
            lines.append(f"| {flavour} | {seed} | {run['commit']}, {run['date']} | " + " | ".join(cells)
                         + f" | {FIGURES[name][0]}, {figures[name]['item']} |")

    lines += ["", "Each leg of the population over those seeds, as a relative error, beside the spread that the "
              "fixed seed's prediction gives one seed. A leg whose mean error lies beyond its predicted sd over "
              "the square root of the seed count shows a bias of the method rather than of a draw.", ""]
    for flavour, runs in by_flavour.items():
        predicted = fixed[flavour]["predicted"] if flavour in fixed else {}
        errors = [_leg_errors(separation) for _, separation in runs]
        lines += [f"{flavour}, {len(runs)} seeds:", "",
                  "| Leg | Mean error | RMS error | Largest error | Predicted sd |", "|---|---|---|---|---|"]
        for name in errors[0]:
            values = [found[name] for found in errors]
            mean = sum(values) / len(values)
            rms = (sum(value ** 2 for value in values) / len(values)) ** 0.5
            largest = max(values, key=abs)
            sd = (f"{100 * predicted[name]['sd'] / predicted[name]['planted']:.2f}%" if name in predicted
                  else "not predicted")
            lines.append(f"| {name} | {100 * mean:+.2f}% | {100 * rms:.2f}% | {100 * largest:+.2f}% | {sd} |")
        lines.append("")
    return lines[:-1]


def _sigma(value, variable):
    parameter = variable.split()[1]
    if parameter == "PHIG":
        return f"{1e3 * value:.2f} mV"
    if parameter == "XL":
        return f"{1e9 * value:.3f} nm"
    return f"{100 * value:.2f}%"


def _missed(summary):
    return missed({name: (found["item"], found["value"]) for name, found in summary["separation"]["figures"].items()})


def _separation_lines(summaries):
    separated = [summary for summary in summaries if "separation" in summary and not _missed(summary)]
    left_out = [summary["flavour"] for summary in summaries if "separation" in summary and _missed(summary)]
    if not separated:
        return ["", "## Separation", "", "No flavour has been separated yet (imsep separation)."]
    lines = ["", "## Separation", "",
             "Both populations of each flavour are separated by `imsep separation`, which reads only the "
             "observables. Within-die variances come from the Wishart fit of the pooled covariances with the "
             "second-order terms of each structure's Hessian. Each die's deltas are solved by least squares on "
             "a quartic response surface of the die averages, simulated over the range of the die deltas, "
             "weighted by that die's own covariance of its averages with the surface's misfit added. The legs "
             "come from the split normal convolved with each die's own solve noise, and the solve noise below "
             "is the rms over the dies.", "",
             "| Flavour | Command | Commit | Date | d2d_recovery | wid_recovery | zero_wid |", "|---|---|---|---|---|---|---|"]
    for summary in separated:
        run, figures = summary["separation"]["run"], summary["separation"]["figures"]
        cells = [f"{100 * figures[name]['value']:.2f}% ({figures[name]['item']})" for name in FIGURES]
        lines.append(f"| {summary['flavour']} | `{run['command']}` | {run['commit']} | {run['date']} | "
                     + " | ".join(cells) + " |")
    if left_out:
        lines += ["", f"{', '.join(left_out)} misses a bound, so its sigmas are left out of models/sigmas.toml and of "
                  f"this report, and it stands in signoff/pending with its figures."]
    lines += ["", "A recovered item more than four of its predicted sds from the planted value shows a model that "
              "does not hold for that flavour's benches, even where the item is within its bound, and a solved die "
              "delta past the die response's range is extrapolated by the surface:", ""]
    for summary in separated:
        far = ", ".join(f"{name} ({score:+.1f} sd)" for name, score in far_items(summary)) or "none"
        beyond = "; ".join(summary["separation"]["beyond_range"]) or "none"
        lines.append(f"- {summary['flavour']}: past four sds, {far}. Past the range, {beyond}.")
    lines += ["", "The bounds are 20%, 20% and 10%. zero_wid is the within-die sigma where none was planted (every "
              "parameter of the population without within-die deltas, and EOT in the population) over the smaller "
              "planted die-to-die leg."]
    for summary in separated:
        lines += ["", f"{summary['flavour']}, planted and recovered:", "",
                  "| Variable | Within, planted | Within | Within, no within-die deltas | Fast leg, planted | "
                  "Fast leg | Slow leg, planted | Slow leg | Solve noise |", "|---|---|---|---|---|---|---|---|---|"]
        for row in summary["separation"]["rows"]:
            name, main, zero = row["variable"], row["population"], row["zero_within"]
            lines.append(f"| {name} | {_sigma(row['planted_within'], name)} | {_sigma(main['within'], name)} | "
                         f"{_sigma(zero['within'], name)} | {_sigma(row['planted_fast'], name)} | "
                         f"{_sigma(main['fast'], name)} | {_sigma(row['planted_slow'], name)} | "
                         f"{_sigma(main['slow'], name)} | {_sigma(main['solve_noise'], name)} |")
    return lines


def far_items(summary, limit=4.0):
    """[(item, error in predicted sds)] of the population's legs and within-die sigmas planted above zero
    that lie past limit predicted sds, a NaN and then the largest first."""
    found = []
    for row in summary["separation"]["rows"]:
        for item, key, planted in ((f"{row['variable']} within", "within", row["planted_within"]),
                                   (f"{row['variable']} fast leg", "fast", row["planted_fast"]),
                                   (f"{row['variable']} slow leg", "slow", row["planted_slow"])):
            if planted > 0:
                score = (row["population"][key] - planted) / summary["predicted"][item]["sd"]
                if not abs(score) <= limit:
                    found.append((item, score))
    return sorted(found, key=lambda pair: (not math.isnan(pair[1]), -abs(pair[1]) if not math.isnan(pair[1]) else 0))


def summaries(stats):
    found = []
    for path in sorted(Path(stats).glob("*/summary.json")):
        try:
            found.append(json.loads(path.read_text()))
            separated = path.with_name("separation.json")
            if separated.exists():
                found[-1]["separation"] = json.loads(separated.read_text())
        except (OSError, ValueError) as error:
            raise population.PopulationError(f"{path} does not read ({error})") from None
    order = {flavour: index for index, flavour in enumerate(("R", "L", "SL"))}
    return sorted(found, key=lambda summary: order.get(summary["flavour"], len(order)))
