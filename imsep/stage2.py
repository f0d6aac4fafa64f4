"""Stage 2 as one run: testbenches, sensitivities, the choice of K, both populations, and their report."""

import json
import time
from pathlib import Path

import numpy as np

from imsep import config, devices, matching, population, separation

POPULATIONS = {"population": True, "zero_within": False}


def run(flavour, stats, stamp, jobs=None, planted=None):
    """Build and simulate both populations of one flavour into stats/<flavour>; returns the summary."""
    settings = devices.settings()
    planted = planted or population.settings()
    folder = Path(stats) / flavour
    config.writable_folder(folder, "stats folder")
    started = time.perf_counter()

    # testbenches at their own operating point
    _, nominal, checks = matching.nominal(flavour, settings)
    spread = three_sigma_phig(planted)
    fast = matching.fast_die(flavour, settings, spread)

    # sensitivities and K
    found, bias, seconds = matching.measure_sensitivities(flavour, settings, jobs)
    spent = {"sensitivities": round(seconds, 1)}
    structures = matching.structures(found)
    die_observables = matching.die_observables()
    chosen = separation.choose_copies(structures, die_observables, planted, planted.dies)
    if planted.copies < chosen:
        raise population.PopulationError(f"{planted.path}: copies = {planted.copies}, but {flavour} needs "
                                         f"K = {chosen} to hold every predicted spread")
    predicted = separation.predict(structures, die_observables, planted, planted.copies, planted.dies)

    # both populations, with the same die deltas
    roles_drawn = population.roles(structures)
    simulated, outside = {}, {}
    for name, with_within in POPULATIONS.items():
        drawn = population.draw(planted, flavour, roles_drawn, with_within=with_within)
        per_copy, outside[name], seconds = population.simulate(flavour, drawn, structures, settings, jobs,
                                                               name.replace("_", " "))
        spent[name] = round(seconds, 1)
        np.savez(folder / f"{name}.npz", die=drawn.die, within=drawn.within,
                 **{structure: values for structure, values in per_copy.items()})
        simulated[name] = per_copy

    (folder / "sensitivities.json").write_text(json.dumps({
        "generated_by": f"{stamp['command']}, commit {stamp['commit']}, {stamp['date']}",
        "units": "change of each observable per V of PHIG, per unit fraction of U0 and EOT, per m of XL",
        "observables": {name: list(names) for name, names in matching.OBSERVABLES.items()},
        "sensitivities": {"/".join(key): value.tolist() for key, value in found.items()},
    }, indent=1) + "\n")
    summary = {
        "run": stamp,
        "flavour": flavour,
        "temperature": matching.TEMPERATURE,
        "mirror_current": matching.mirror_current(flavour),
        "dies": planted.dies,
        "copies": planted.copies,
        "chosen_copies": chosen,
        "checks": [{"name": check.name, "value": check.value, "limit": check.limit, "kind": check.kind,
                    "passed": check.passed} for check in checks],
        "fast_phig": spread,
        "fast_checks": [{"name": check.name, "value": check.value, "limit": check.limit, "kind": check.kind,
                         "passed": check.passed} for check in fast],
        "outside": outside,
        "nominal": {f"{polarity} {structure}": dict(zip(matching.OBSERVABLES[structure], map(float, observed)))
                    for polarity, by_structure in nominal.items() for structure, observed in by_structure.items()},
        "steps": matching.STEPS,
        "worst_bias": {f"{key[0]} {key[1]}": float(np.max(np.abs(value)))
                       for key, value in _by_structure(bias).items()},
        "hand_check": {"vgs_per_phig": float(found[("nfet", "reference", "short")][0, 0])},
        "predicted": {name: {"planted": item.planted, "sd": item.sd, "figure": item.figure, "bound": item.bound}
                      for name, item in predicted.items()},
        "seconds": round(time.perf_counter() - started, 1),
        "ngspice_seconds": spent,
    }
    (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def three_sigma_phig(planted):
    """Three sigmas of a transistor's PHIG, die-to-die fast leg and within-die together, worst type."""
    index = population.PARAMETERS.index("PHIG")
    return float(3 * np.max(np.hypot(planted.within[:, index], planted.fast[:, index])))


def _by_structure(bias):
    grouped = {}
    for (polarity, structure, _), value in bias.items():
        grouped.setdefault((polarity, structure), []).append(value)
    return {key: np.stack(values) for key, values in grouped.items()}


# report

STRUCTURES = [
    ("Reference device", "one device at L = 20 nm and one at 40 nm, each diode-connected at Iin and 10 Iin, "
     "and at the linear bias", "Vgs at Iin, swing (Vgs at 10 Iin less Vgs at Iin), ln Idlin"),
    ("Cascode current source", "N1 over N3 diode-connected at Iin, 1 uA and 10 uA, N2 over N4 with the "
     "output at the supply", "Vin/2, ln(Iout/Iin) at each current"),
    ("Differential stage with hysteresis", "input pair N1 N2 on a 150 kOhm tail, cross-coupled N3 N4 on "
     "600 kOhm, 200 kOhm loads, inputs about 0.45 V", "trip points of the DC transfer, W = up - down, "
     "S = (up + down)/2"),
    ("Linear-region pair", "two devices at abs(Vgs) = 0.7 V, abs(Vds) = 0.05 V", "ln(I1/I2)"),
]


def _percent(value):
    return f"{100 * value:.1f}%"


def write(path, summaries):
    """reports/separation.md from the summaries of every flavour run so far."""
    if not summaries:
        raise population.PopulationError("no stage-2 summary to report")
    lines = ["# Stage 2: matching circuits and the virtual population", ""]
    lines += ["Every figure below comes from `imsep population` runs on this machine's ngspice, one a flavour, "
              "at TT and 25 C:", ""]
    lines += ["| Flavour | Command | Commit | Date | ngspice seconds: sensitivities, populations |",
              "|---|---|---|---|---|"]
    for summary in summaries:
        run, spent = summary["run"], summary["ngspice_seconds"]
        lines.append(f"| {summary['flavour']} | `{run['command']}` | {run['commit']} | {run['date']} | "
                     f"{spent['sensitivities']:.0f}, {spent['population'] + spent['zero_within']:.0f} |")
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
              "(102.7 mV at 25 C). The linear-region devices sit at 50 mV by definition.", "",
              "The same checks run on a die whose every transistor is three sigmas fast in PHIG (die-to-die "
              "and within-die together), the worst copy that the planted population is expected to hold.", "",
              "| Flavour | Die | Checks | Failed | Least margin | Where |", "|---|---|---|---|---|---|"]
    outside_lines = []
    for summary in summaries:
        for die, checks in (("nominal", summary["checks"]),
                            (f"PHIG {1e3 * summary['fast_phig']:.0f} mV fast", summary["fast_checks"])):
            margins = [((check["value"] - check["limit"]) / check["limit"] if check["kind"] == "at least"
                        else (check["limit"] - check["value"]) / check["limit"], check["name"]) for check in checks]
            least = min(margins)
            failed = [check["name"] for check in checks if not check["passed"]]
            lines.append(f"| {summary['flavour']} | {die} | {len(checks)} | {len(failed)} | {_percent(least[0])} | "
                         f"{least[1]} |")
        named = {"population": "the population", "zero_within": "the population without within-die deltas"}
        counts = ", ".join(f"{len(found)} in {named[name]}" for name, found in summary["outside"].items())
        outside_lines.append(f"In {summary['flavour']}, diode and cascode devices of the simulated copies below "
                             f"4 kT/q: {counts}.")
    lines += [""] + outside_lines

    lines += ["", "## Sensitivities", "",
              "Each transistor's parameter is moved both ways by a quarter of its planted within-die sigma "
              "(EOT by 0.5%), and the bias of that central difference is estimated from a run at half the "
              "step, together with the rounding of the printed results (1 uV on a diode's Vgs). The hand check "
              "is the reference device's Vgs at Iin, which in subthreshold moves about one for one with PHIG.", "",
              "| Flavour | dVgs/dPHIG, nfet L = 20 nm | Largest bias and rounding, share of the observable's "
              "largest entry |",
              "|---|---|---|"]
    for summary in summaries:
        lines.append(f"| {summary['flavour']} | {summary['hand_check']['vgs_per_phig']:.3f} | "
                     f"{_percent(max(summary['worst_bias'].values()))} |")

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
    lines.append("")
    config.write_whole(path, "\n".join(lines))


def summaries(stats):
    found = []
    for path in sorted(Path(stats).glob("*/summary.json")):
        try:
            found.append(json.loads(path.read_text()))
        except (OSError, ValueError) as error:
            raise population.PopulationError(f"{path} does not read ({error})") from None
    order = {flavour: index for index, flavour in enumerate(("R", "L", "SL"))}
    return sorted(found, key=lambda summary: order.get(summary["flavour"], len(order)))
