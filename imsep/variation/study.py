"""Stage 2 as one run: testbenches, sensitivities, the choice of K, both populations and their separation."""

import json
import time
from pathlib import Path

import numpy as np

from imsep import config, pool
from imsep.corners import devices
from imsep.stamp import stamp_line
from imsep.variation import matching, population, separation

POPULATIONS = {"population": True, "zero_within": False}


def folder_of(stats, flavour, seed=pool.BASE_SEED):
    """stats/<flavour> for the fixed seed, stats/seed-<seed>/<flavour> for any other."""
    return Path(stats) / flavour if seed == pool.BASE_SEED else Path(stats) / f"seed-{seed}" / flavour


def run(flavour, stats, stamp, jobs=None, planted=None, seed=pool.BASE_SEED):
    """Build and simulate both populations of one flavour into its folder of stats; returns the summary."""
    settings = devices.settings()
    planted = planted or population.settings()
    folder = folder_of(stats, flavour, seed)
    config.writable_folder(folder, "stats folder")
    started = time.perf_counter()

    # testbenches at their own operating point
    values, nominal, checks = matching.nominal(flavour, settings)
    spread = three_sigma_phig(planted)
    fast = matching.fast_die(flavour, settings, spread)

    # sensitivities and K
    found, bias, vds, seconds = matching.measure_sensitivities(flavour, settings, jobs)
    worst = matching.worst_checks(matching.die_vds(values), vds, planted, population.directions(settings), flavour)
    hessians, hessian_seconds = matching.measure_hessians(flavour, settings, jobs)
    design, response, response_seconds = matching.measure_die_response(flavour, settings, jobs)
    spent = {"sensitivities": round(seconds, 1), "hessians": round(hessian_seconds, 1),
             "die_response": round(response_seconds, 1)}
    structures = matching.structures(found, hessians)
    die_observables = matching.die_observables()
    misfit = separation.die_model(structures, die_observables, np.zeros(separation.VARIABLES),
                                  surfaces_of(design, response)).misfit
    chosen = separation.choose_copies(structures, die_observables, planted, planted.dies, misfit=misfit)
    if planted.copies < chosen:
        raise population.PopulationError(f"{planted.path}: copies = {planted.copies}, but {flavour} needs "
                                         f"K = {chosen} to hold every predicted spread")
    predicted = separation.predict(structures, die_observables, planted, planted.copies, planted.dies, misfit)

    # both populations, with the same die deltas
    roles_drawn = population.roles(structures)
    simulated, outside, reruns = {}, {}, {}
    for name, with_within in POPULATIONS.items():
        drawn = population.draw(planted, flavour, roles_drawn, with_within=with_within, seed=seed)
        per_copy, outside[name], seconds, reruns[name] = population.simulate(flavour, drawn, structures, settings,
                                                                             jobs, name.replace("_", " "))
        spent[name] = round(seconds, 1)
        if with_within:
            noise, noise_dies = population.deck_noise(flavour, drawn, structures, settings, per_copy, reruns[name], jobs)
        np.savez(folder / f"{name}.npz", die=drawn.die, within=drawn.within,
                 **{structure: values for structure, values in per_copy.items()})
        simulated[name] = per_copy

    (folder / "sensitivities.json").write_text(json.dumps({
        "generated_by": stamp_line(stamp),
        "units": "change of each observable per V of PHIG, per unit fraction of U0 and EOT, per m of XL",
        "observables": {name: list(names) for name, names in matching.OBSERVABLES.items()},
        "sensitivities": {"/".join(key): value.tolist() for key, value in found.items()},
        "vds_units": "change of each saturated device's abs(Vds) in V per V of PHIG, per unit fraction of U0 and "
                     "EOT, per m of XL, a row for each transistor of its structure",
        "vds_sensitivities": {f"{polarity}/{name}": value.tolist() for (polarity, name), value in vds.items()},
        "hessian_units": "second derivative of each observable in the SI units of two parameters, over every "
                         "transistor's four parameters, transistor-major",
        "hessians": {"/".join(key): value.tolist() for key, value in hessians.items()},
        "die_response": {"design": design.tolist(), "observables": ["/".join(pair) for pair in matching.DIE_OBSERVABLES],
                         "values": {polarity: values.tolist() for polarity, values in response.items()}},
    }, indent=1) + "\n")
    summary = {
        "run": stamp,
        "flavour": flavour,
        "seed": seed,
        "temperature": matching.TEMPERATURE,
        "mirror_current": matching.mirror_current(flavour),
        "dies": planted.dies,
        "copies": planted.copies,
        "chosen_copies": chosen,
        "checks": [_check(check) for check in checks],
        "fast_phig": spread,
        "fast_checks": [_check(check) for check in fast],
        "worst_checks": [dict(_check(check), drop=check.drop) for check in worst],
        "outside": outside,
        "reruns": reruns,
        "deck_noise": noise,
        "deck_noise_dies": noise_dies,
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


def _check(check):
    return {"name": check.name, "value": check.value, "limit": check.limit, "kind": check.kind,
            "passed": check.passed}


# separation

def load_surfaces(folder):
    """{type: (ResponseSurface, {(structure, observable): column})} of one flavour's stats folder."""
    path = Path(folder) / "sensitivities.json"
    design, response = matching.read_die_response(path)
    expected = np.vstack([matching.die_design(), matching.die_checks()])
    if design.shape != expected.shape or not np.allclose(design, expected, rtol=1e-12, atol=0):
        raise population.PopulationError(f"{path}: the die response was simulated on another design of "
                                         f"{len(design)} points; run imsep population again")
    return surfaces_of(design, response)


def surface_form():
    """What a separation's die response was fitted on, for a report to tell old separations from new."""
    return {"points": len(matching.die_design()), "checks": matching.DIE_CHECKS,
            "terms": len(separation.ResponseSurface.POWERS)}


def surfaces_of(design, response):
    """load_surfaces() from the points of measure_die_response and their simulated response by type."""
    fit = len(matching.die_design())
    return {polarity: (separation.ResponseSurface(design[:fit], response[polarity][:fit], design[fit:],
                                                  response[polarity][fit:]),
                       {(f"{polarity} {structure}", name): column
                        for column, (structure, name) in enumerate(matching.DIE_OBSERVABLES)})
            for polarity in matching.POLARITIES}


def load_structures(folder):
    """The structures of one flavour's stats folder, with their Hessians."""
    path = Path(folder) / "sensitivities.json"
    return matching.structures(matching.read_sensitivities(path), matching.read_hessians(path))


def _summary_of(folder, seed):
    path = Path(folder) / "summary.json"
    try:
        summary = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise population.PopulationError(f"{path} does not read ({error}); run imsep population first") from None
    if not isinstance(summary, dict):
        raise population.PopulationError(f"{path} is not a summary of imsep population")
    require_seed(summary, seed, path)
    return summary


def require_seed(summary, seed, where):
    """A summary must name the base seed it was drawn from, and that seed must be seed."""
    found = summary.get("seed")
    if isinstance(found, bool) or not isinstance(found, int):
        raise population.PopulationError(f"{where} names no base seed; run imsep population again")
    if found != seed:
        raise population.PopulationError(f"{where} was drawn from base seed {found}, not {seed}")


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


def extract(flavour, stats, seed=pool.BASE_SEED, populations=tuple(POPULATIONS)):
    """separation.Separation of both populations of one flavour, from the files imsep population wrote."""
    folder = folder_of(stats, flavour, seed)
    summary = _summary_of(folder, seed)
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
    for name in populations:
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
                         "solve_noise": float(np.sqrt(np.mean(result.noise[:, index, index])))}
        rows.append(row)
    (Path(folder) / "separation.json").write_text(json.dumps({
        "run": stamp,
        "surface": surface_form(),
        "figures": {name: {"item": item, "value": value} for name, (item, value) in figures.items()},
        "rows": rows,
        "beyond_range": beyond_range(found),
    }, indent=1) + "\n")


def beyond_range(found):
    """Each solved die delta past matching.DIE_RANGE, where the surface extrapolates, as a sentence."""
    limits = np.tile([matching.DIE_RANGE[parameter] for parameter in population.PARAMETERS],
                     len(population.POLARITIES))
    lines = []
    for name, result in found.items():
        shares = np.abs(result.deltas) / limits
        for die, index in zip(*np.nonzero(shares > 1)):
            lines.append(f"{name}: die {die} {population.label(index)} at {shares[die, index]:.3f} of the range")
    return lines


def above_floor(noise):
    """Each observable whose deck noise (population.deck_noise) is above its floor in matching.RESOLUTION."""
    found = []
    for name, values in noise.items():
        structure = name.split(" ", 1)[1]
        floors = matching.RESOLUTION[structure]
        if len(values) != len(floors):
            raise population.PopulationError(f"{name}: {len(values)} spreads for {len(floors)} observables")
        for observable, value, floor in zip(matching.OBSERVABLES[structure], values, floors):
            if not (isinstance(value, float) and value <= floor):
                found.append(f"{name} {observable} has a deck noise of {value}, above its floor {floor:.3g}")
    return found


def three_sigma_phig(planted):
    """Three sigmas of a transistor's PHIG, die-to-die fast leg and within-die together, worst type."""
    index = population.PARAMETERS.index("PHIG")
    return float(3 * np.max(np.hypot(planted.within[:, index], planted.fast[:, index])))


def _by_structure(bias):
    grouped = {}
    for (polarity, structure, _), value in bias.items():
        grouped.setdefault((polarity, structure), []).append(value)
    return {key: np.stack(values) for key, values in grouped.items()}


FIGURES = {"d2d_error_pct": ("d2d_recovery", separation.RELATIVE_BOUND),
           "wid_error_pct": ("wid_recovery", separation.RELATIVE_BOUND),
           "zero_wid_pct": ("zero_wid", separation.ZERO_BOUND)}


def missed(figures):
    """Each figure of figures() past its bound, as a sentence."""
    return [f"{name} is {100 * value:.2f}% at {item}" for name, (item, value) in figures.items()
            if value > FIGURES[name][1]]
