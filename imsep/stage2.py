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
    hessians, hessian_seconds = matching.measure_hessians(flavour, settings, jobs)
    design, response, response_seconds = matching.measure_die_response(flavour, settings, jobs)
    spent = {"sensitivities": round(seconds, 1), "hessians": round(hessian_seconds, 1),
             "die_response": round(response_seconds, 1)}
    structures = matching.structures(found, hessians)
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
        "hessian_units": "second derivative of each observable in the SI units of two parameters, over every "
                         "transistor's four parameters, transistor-major",
        "hessians": {"/".join(key): value.tolist() for key, value in hessians.items()},
        "die_response": {"design": design.tolist(), "observables": ["/".join(pair) for pair in matching.DIE_OBSERVABLES],
                         "values": {polarity: values.tolist() for polarity, values in response.items()}},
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


# separation

def load_surfaces(folder):
    """{type: (ResponseSurface, {(structure, observable): column})} of one flavour's stats folder."""
    design, response = matching.read_die_response(Path(folder) / "sensitivities.json")
    return {polarity: (separation.ResponseSurface(design, response[polarity]),
                       {(f"{polarity} {structure}", name): column
                        for column, (structure, name) in enumerate(matching.DIE_OBSERVABLES)})
            for polarity in matching.POLARITIES}


def load_structures(folder):
    """The structures of one flavour's stats folder, with their Hessians."""
    path = Path(folder) / "sensitivities.json"
    return matching.structures(matching.read_sensitivities(path), matching.read_hessians(path))


def _summary_of(folder):
    path = Path(folder) / "summary.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise population.PopulationError(f"{path} does not read ({error}); run imsep population first") from None


def _observed(path, structures, dies, copies):
    """Each structure's observables from a population file; the drawn deltas it also holds are never read."""
    try:
        with np.load(path) as data:
            per_copy = {structure.name: np.array(data[structure.name]) for structure in structures}
    except (OSError, ValueError, KeyError) as error:
        raise population.PopulationError(f"{path} does not read ({error!r})") from None
    for name, values in per_copy.items():
        if values.shape[:2] != (dies, copies):
            raise population.PopulationError(f"{path}: {name} holds {values.shape[:2]} dies and copies, the "
                                             f"summary {dies} and {copies}")
    return per_copy


def extract(flavour, stats):
    """separation.Separation of both populations of one flavour, from the files imsep population wrote."""
    folder = Path(stats) / flavour
    summary = _summary_of(folder)
    if summary.get("flavour") != flavour:
        raise population.PopulationError(f"{folder}/summary.json is of flavour {summary.get('flavour')!r}")
    structures = load_structures(folder)
    die_level = matching.die_observables()
    try:
        nominal = np.array([summary["nominal"][name][observable] for name, observable in die_level], dtype=float)
    except (KeyError, TypeError) as error:
        raise population.PopulationError(f"{folder}/summary.json has no nominal {error}") from None
    surfaces = load_surfaces(folder)
    found = {}
    for name in POPULATIONS:
        per_copy = _observed(folder / f"{name}.npz", structures, summary["dies"], summary["copies"])
        found[name] = separation.separate(per_copy, structures, die_level, population.directions(), nominal,
                                          surfaces=surfaces)
    return found


def figures(found, planted):
    """The three spec figures in percent, each with the item that sets it."""
    legs = {}
    for name, result in found.items():
        legs.update({f"{name}: {item}": error for item, error in separation.leg_errors(result.legs, planted).items()})
    within = separation.within_errors(found["population"].within.variances, planted)

    # within-die sigmas where none was planted, as a share of the smaller planted die-to-die leg
    shares = {}
    smaller = planted.legs().min(axis=1)
    for name, result in found.items():
        for index in range(separation.VARIABLES):
            if name == "zero_within" or planted.within.reshape(-1)[index] == 0:
                shares[f"{name}: {population.label(index)} within"] = float(result.within.sigmas[index]) / smaller[index]
    return {"d2d_error_pct": separation.worst(legs), "wid_error_pct": separation.worst(within),
            "zero_wid_pct": separation.worst(shares)}


def write_separation(folder, found, figures, planted, stamp):
    """separation.json beside the populations, for the report."""
    rows = []
    legs = planted.legs()
    for index in range(separation.VARIABLES):
        row = {"variable": population.label(index), "planted_within": float(planted.within.reshape(-1)[index]),
               "planted_fast": float(legs[index, 0]), "planted_slow": float(legs[index, 1])}
        for name, result in found.items():
            row[name] = {"within": float(result.within.sigmas[index]), "fast": float(result.legs[index, 0]),
                         "slow": float(result.legs[index, 1]),
                         "solve_noise": float(np.sqrt(result.noise[index, index]))}
        rows.append(row)
    (Path(folder) / "separation.json").write_text(json.dumps({
        "run": stamp,
        "figures": {name: {"item": item, "value": value} for name, (item, value) in figures.items()},
        "rows": rows,
    }, indent=1) + "\n")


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
    lines += _separation_lines(summaries)
    lines.append("")
    config.write_whole(path, "\n".join(lines))


FIGURES = {"d2d_error_pct": ("d2d_recovery", separation.RELATIVE_BOUND),
           "wid_error_pct": ("wid_recovery", separation.RELATIVE_BOUND),
           "zero_wid_pct": ("zero_wid", separation.ZERO_BOUND)}


def missed(figures):
    """Each figure of figures() past its bound, as a sentence."""
    return [f"{name} is {100 * value:.2f}% at {item}" for name, (item, value) in figures.items()
            if value > FIGURES[name][1]]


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
             "second-order terms of each structure's Hessian, die deltas from a weighted Gauss-Newton solve on "
             "a quadratic response surface of the die averages simulated over the range of the die deltas, and the "
             "legs from the split normal convolved with the solve noise.", "",
             "| Flavour | Command | Commit | Date | d2d_recovery | wid_recovery | zero_wid |", "|---|---|---|---|---|---|---|"]
    for summary in separated:
        run, figures = summary["separation"]["run"], summary["separation"]["figures"]
        cells = [f"{100 * figures[name]['value']:.2f}% ({figures[name]['item']})" for name in FIGURES]
        lines.append(f"| {summary['flavour']} | `{run['command']}` | {run['commit']} | {run['date']} | "
                     + " | ".join(cells) + " |")
    if left_out:
        lines += ["", f"{', '.join(left_out)} misses a bound, so its sigmas are left out of models/sigmas.toml and of "
                  f"this report, and it stands in signoff/pending with its figures."]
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
