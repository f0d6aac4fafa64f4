"""The virtual population of stage 2: planted sigmas, die deltas and within-die deltas."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imsep import config, kit, pool
from imsep.corners import devices
from imsep.variation import matching
from imsep.variation.structures import PARAMETERS, POLARITIES, label

CONFIG = config.ROOT / "config" / "population.toml"

# legs this close to 2 to 1 count as the required pair
RATIO_TOLERANCE = 1e-9


class PopulationError(Exception):
    pass


@dataclass(frozen=True, eq=False)
class Planted:
    dies: int
    copies: int
    within: np.ndarray    # (2, 4) sigmas in SI, type-major
    fast: np.ndarray      # (2, 4) die-to-die legs in SI
    slow: np.ndarray
    path: Path = None

    def variances(self):
        return (self.within ** 2).reshape(-1)

    def legs(self):
        """(8, 2) of fast and slow legs, type-major."""
        return np.stack([self.fast.reshape(-1), self.slow.reshape(-1)], axis=1)


# configuration

def _unknown(data, known, path, where):
    for key in data:
        if key not in known:
            raise config.ConfigError(f"{path}: {where}{key} is not a known key")


def _count(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise config.ConfigError(f"{path}: {key} = {value!r} is not an integer")
    if value < 2:
        raise config.ConfigError(f"{path}: {key} = {value!r} must be at least 2")
    return value


def _entry(table, keys, path, where):
    """One parameter's entry: its numbers (each zero or above) and a written reason."""
    if not isinstance(table, dict):
        raise config.ConfigError(f"{path}: {where} is missing or not a table")
    _unknown(table, (*keys, "reason"), path, f"{where}.")
    reason = table.get("reason")
    if not isinstance(reason, str) or not reason.strip():
        raise config.ConfigError(f"{path}: {where}.reason is missing or empty")
    values = []
    for key in keys:
        value = table.get(key)
        if not config.is_number(value):
            raise config.ConfigError(f"{path}: {where}.{key} = {value!r} is not a finite number")
        if value < 0:
            raise config.ConfigError(f"{path}: {where}.{key} = {value!r} is negative")
        values.append(float(value))
    return values


def _block(data, name, path):
    block = data.get(name)
    if not isinstance(block, dict):
        raise config.ConfigError(f"{path}: [{name}] is missing or not a table")
    _unknown(block, POLARITIES, path, f"{name}.")
    for polarity in POLARITIES:
        if not isinstance(block.get(polarity), dict):
            raise config.ConfigError(f"{path}: [{name}.{polarity}] is missing or not a table")
        _unknown(block[polarity], PARAMETERS, path, f"{name}.{polarity}.")
    return block


def settings(path=None):
    """config/population.toml, checked on load; every error names the file and the key."""
    path = Path(path or CONFIG)
    data = config.read_toml(path, "population file")
    _unknown(data, ("dies", "copies", "copies_run", "within", "die"), path, "")
    dies = _count(data, "dies", path)
    copies = _count(data, "copies", path)
    run = data.get("copies_run")
    if not isinstance(run, str) or not run.strip():
        raise config.ConfigError(f"{path}: copies_run is missing or empty")

    within_block, die_block = _block(data, "within", path), _block(data, "die", path)
    within = np.zeros((len(POLARITIES), len(PARAMETERS)))
    fast, slow = np.zeros_like(within), np.zeros_like(within)
    for t, polarity in enumerate(POLARITIES):
        for p, name in enumerate(PARAMETERS):
            within[t, p], = _entry(within_block[polarity].get(name), ("sigma",), path,
                                   f"within.{polarity}.{name}")
            where = f"die.{polarity}.{name}"
            fast[t, p], slow[t, p] = _entry(die_block[polarity].get(name), ("fast", "slow"), path, where)
            for leg, value in (("fast", fast[t, p]), ("slow", slow[t, p])):
                if not value > 0:
                    raise config.ConfigError(f"{path}: {where}.{leg} = {value!r} must be above zero, because "
                                             f"a zero leg has no relative error")
        ratio = np.maximum(fast[t], slow[t]) / np.minimum(fast[t], slow[t])
        if not np.any(np.abs(ratio - 2) < 2 * RATIO_TOLERANCE):
            raise config.ConfigError(f"{path}: die.{polarity} needs one parameter whose fast and slow legs "
                                     f"differ 2 to 1")
    return Planted(dies, copies, within, fast, slow, path)


# die deltas

def directions(parameter_settings=None):
    """(2, 4) of +1 or -1, the fast direction of each type and parameter from config/params.toml."""
    parameter_settings = parameter_settings or devices.settings()
    try:
        return np.array([[parameter_settings.fast[polarity][name] for name in PARAMETERS]
                         for polarity in POLARITIES], dtype=float)
    except KeyError as missing:
        raise PopulationError(f"{parameter_settings.path}: fast direction of {missing} is missing") from None


def side_counts(dies, fast, slow):
    """Dies on the fast and slow sides, the expected counts rounded half up."""
    on_fast = int(np.floor(dies * fast / (fast + slow) + 0.5))
    return on_fast, dies - on_fast


def die_deltas(planted, signs, dies, rng):
    """(dies, 8) die deltas in SI from a split normal per type and parameter, whitened leg by leg."""
    signs = np.asarray(signs, dtype=float)
    if signs.shape != (len(POLARITIES), len(PARAMETERS)) or not np.all(np.abs(signs) == 1):
        raise PopulationError(f"fast directions must be a 2 by 4 array of +1 and -1, not {signs!r}")
    deltas = np.zeros((dies, len(POLARITIES) * len(PARAMETERS)))
    for t in range(len(POLARITIES)):
        for p in range(len(PARAMETERS)):
            index = len(PARAMETERS) * t + p
            fast, slow = planted.fast[t, p], planted.slow[t, p]
            on_fast, on_slow = side_counts(dies, fast, slow)
            if on_fast < 1 or on_slow < 1:
                raise PopulationError(f"{label(index)}: legs {fast:g} and {slow:g} leave no die on one side "
                                      f"of {dies}")
            order = rng.permutation(dies)
            sizes = np.abs(rng.standard_normal(dies))
            for dies_on_side, leg, sign in ((order[:on_fast], fast, 1.0), (order[on_fast:], slow, -1.0)):
                side = sizes[dies_on_side]
                deltas[dies_on_side, index] = sign * signs[t, p] * side * leg / np.sqrt(np.mean(side ** 2))
    return deltas


# within-die deltas

def within_deltas(planted, dies, copies, roles, rng, whiten=True):
    """(dies, copies, roles, 4) deltas in SI, one set per transistor role and copy.

    Whitened draws have a sample mean of zero and a sample covariance (n - 1 in the denominator) of exactly
    diag(sigma^2) for each device type over all dies and copies together.
    """
    roles = list(roles)
    deltas = rng.standard_normal((dies, copies, len(roles), len(PARAMETERS)))
    types = np.array([_type(polarity) for _, _, polarity in roles], dtype=int)
    deltas *= planted.within[types][None, None, :, :]
    if not whiten:
        return deltas

    samples = dies * copies
    for t, polarity in enumerate(POLARITIES):
        sigmas = planted.within[t]
        mine = np.flatnonzero(types == t)
        varied = np.flatnonzero(sigmas > 0)
        if not mine.size or not varied.size:
            continue
        block = deltas[:, :, mine][:, :, :, varied].reshape(samples, -1)
        if block.shape[1] >= samples - 1:
            raise PopulationError(f"{polarity}: {block.shape[1]} within-die variables can not be whitened over "
                                  f"{samples} samples")
        block = block - block.mean(axis=0)
        factor = np.linalg.cholesky(block.T @ block / (samples - 1))
        block = block @ np.linalg.inv(factor).T
        scale = np.tile(sigmas[varied], mine.size)
        deltas[:, :, mine[:, None], varied[None, :]] = (block * scale).reshape(dies, copies, mine.size, varied.size)
    return deltas


def _type(polarity):
    if polarity not in POLARITIES:
        raise PopulationError(f"unknown device type {polarity!r}")
    return POLARITIES.index(polarity)


# populations

def roles(structures):
    """(structure, role, device type) of every transistor, in the order of the within-die array."""
    return [(structure.name, transistor.role, transistor.polarity)
            for structure in structures for transistor in structure.transistors]


@dataclass(frozen=True, eq=False)
class Population:
    die: np.ndarray       # (dies, 8)
    within: np.ndarray    # (dies, copies, roles, 4)
    roles: tuple


def draw(planted, flavour, roles_drawn, with_within=True, signs=None, whiten=True, study="population",
         seed=pool.BASE_SEED):
    """One flavour's population; without within-die deltas it keeps the same die deltas."""
    if flavour not in kit.FLAVOURS:
        raise kit.KitError(f"unknown flavour {flavour!r}; the kit has {', '.join(kit.FLAVOURS)}")
    signs = directions() if signs is None else signs
    roles_drawn = tuple(roles_drawn)

    # independent named seeds, so the two populations share their die deltas
    die = die_deltas(planted, signs, planted.dies, pool.study_rng(f"{study}/{flavour}/die", seed))
    if with_within:
        rng = pool.study_rng(f"{study}/{flavour}/within", seed)
        within = within_deltas(planted, planted.dies, planted.copies, roles_drawn, rng, whiten)
    else:
        within = np.zeros((planted.dies, planted.copies, len(roles_drawn), len(PARAMETERS)))
    return Population(die, within, roles_drawn)


def linear_observables(structures, die, within, roles_drawn):
    """Observables of every die, copy and structure to first order, nominal zero: {structure: (dies, copies, n)}."""
    die = np.asarray(die, dtype=float)
    within = np.asarray(within, dtype=float)
    roles_drawn = list(roles_drawn)
    if die.ndim != 2 or die.shape[1] != len(POLARITIES) * len(PARAMETERS):
        raise PopulationError(f"die deltas must be (dies, 8), not {die.shape}")
    if within.ndim != 4 or within.shape[0] != die.shape[0] or within.shape[2:] != (len(roles_drawn), len(PARAMETERS)):
        raise PopulationError(f"within-die deltas must be ({die.shape[0]}, copies, {len(roles_drawn)}, 4), "
                              f"not {within.shape}")
    where = {(structure, role): index for index, (structure, role, _) in enumerate(roles_drawn)}

    observables = {}
    for structure in structures:
        values = np.zeros((within.shape[0], within.shape[1], len(structure.observables)))
        for transistor in structure.transistors:
            key = (structure.name, transistor.role)
            if key not in where:
                raise PopulationError(f"{structure.name}/{transistor.role}: no within-die deltas were drawn")
            t = _type(transistor.polarity)
            shared = die[:, None, len(PARAMETERS) * t:len(PARAMETERS) * (t + 1)]
            values += (shared + within[:, :, where[key]]) @ np.asarray(transistor.sensitivity).T
        observables[structure.name] = values
    return observables


# simulation

def role_map(roles_drawn):
    """matching.Role of each drawn (structure, role, type)."""
    found = []
    for structure, role, polarity in roles_drawn:
        owner, _, name = structure.partition(" ")
        if owner != polarity or name not in matching.ROLES:
            raise PopulationError(f"structure {structure!r} is not one of the matching benches")
        found.append(matching.Role(polarity, name, role))
    return found


def die_copies(population, die, roles_drawn):
    """The copies of one die as {matching.Role: {parameter: SI delta}}: its die delta plus each transistor's own."""
    mapped = role_map(roles_drawn)
    copies = []
    for copy in range(population.within.shape[1]):
        deltas = {}
        for index, role in enumerate(mapped):
            start = len(PARAMETERS) * _type(role.polarity)
            total = population.die[die, start:start + len(PARAMETERS)] + population.within[die, copy, index]
            deltas[role] = {name: float(value) for name, value in zip(PARAMETERS, total)}
        copies.append(deltas)
    return copies


def simulate(flavour, population, structures, settings, jobs=None, label="population"):
    """Observables of every die and copy, {structure name: (dies, copies, n)}, from ngspice through the pool.

    Also returns every diode and cascode device of a copy whose abs(Vds) fell below 4 kT/q, the ngspice
    seconds of the decks (as stored in the cache for a cached deck), and the reruns of failed decks.
    """
    dies, copies = population.within.shape[:2]
    tasks = []
    for die in range(dies):
        for pair in matching.decks(flavour, die_copies(population, die, population.roles), settings,
                                   f"{label} die {die}"):
            tasks.append(pair)
    results = pool.run_decks(tasks, jobs, label=f"{flavour} {label}", failures=True)
    reruns = rerun_failed(flavour, population, settings, tasks, results, jobs, label, range(dies))

    per_copy = {structure.name: np.zeros((dies, copies, len(structure.observables))) for structure in structures}
    outside = []
    floor = matching.thermal_floor(matching.TEMPERATURE)
    for die, values in enumerate(matching.merged_decks(results)):
        outside += [f"die {die} {key} = {1e3 * abs(value):.1f} mV" for key, value in values.items()
                    if ".vds." in key and abs(value) < floor]
        for copy, by_type in enumerate(matching.observables(values, copies)):
            for polarity, found in by_type.items():
                for name, observed in found.items():
                    per_copy[f"{polarity} {name}"][die, copy] = observed
    return per_copy, outside, sum(seconds for _, seconds in results), reruns


# Fractions of a copy's own deltas at which a cut that fails is solved again, each step starting from the
# step before, the first from the nominal guesses. Die 24 of R at base seed 20261221 has an nfet cascode
# copy (N2 67 mV slow in PHIG) that fails alone from the nominal guesses and settles in these four steps.
CONTINUATION = (0.25, 0.5, 0.75, 1.0)


def rerun_failed(flavour, population, settings, tasks, results, jobs, label, dies):
    """Run each failed die deck again as one deck a copy, type and structure, in place in results.

    tasks and results hold the decks of the given dies in order, as matching.decks() gives them. A cascode cut that fails
    too is solved by continuation in its copy's own deltas (CONTINUATION). A die is never dropped or drawn
    again, because the whitened draws would lose their covariance, so a cut that still fails stops the
    population by die, copy and structure. Returns a record of each rerun.
    """
    parts = tuple(matching.PART_STRUCTURES)
    dies = list(dies)
    if len(tasks) != len(parts) * len(dies) or len(results) != len(tasks):
        raise PopulationError(f"{len(tasks)} decks and {len(results)} results for {len(dies)} dies")
    failed = [index for index, result in enumerate(results) if isinstance(result, pool.Failed)]
    cuts, copies = [], {}
    for index in failed:
        die, part = dies[index // len(parts)], parts[index % len(parts)]
        copies[index] = die_copies(population, die, population.roles)
        for cut in matching.split_decks(flavour, copies[index], settings, f"{label} die {die}", part):
            cuts.append((index, *cut))
    again = pool.run_decks([(deck, expected) for *_, deck, expected in cuts], jobs,
                           label=f"{flavour} {label}, failed decks cut by copy", failures=True)

    def name(index, copy, polarity, structure):
        return f"die {dies[index // len(parts)]} copy {copy} {polarity} {structure}"

    stuck = [number for number, result in enumerate(again) if isinstance(result, pool.Failed)]
    still = [f"{name(*cuts[number][:4])} ({again[number].message})" for number in stuck
             if cuts[number][3] != "cascode"]
    if still:
        raise PopulationError(f"{flavour} {label}: a failed die deck was run again one copy and structure a deck, "
                              f"and these still fail: {'; '.join(still)}")
    continued = _continue(flavour, settings, [(cuts[number], copies[cuts[number][0]]) for number in stuck], jobs,
                          f"{flavour} {label}", name)
    for number, found in zip(stuck, continued):
        again[number] = found

    reruns = []
    for index in failed:
        values, seconds, count = {}, 0.0, 0
        for (owner, copy, _, _, _, _), (found, taken) in zip(cuts, again):
            if owner == index:
                values.update(matching.renumbered(found, copy))
                seconds += taken
                count += 1
        missing = sorted(set(tasks[index][1]) - set(values))
        if missing:
            raise PopulationError(f"{flavour} {label} die {dies[index // len(parts)]}: the cut decks left "
                                  f"{', '.join(missing[:5])} unprinted")
        reruns.append({"die": dies[index // len(parts)], "deck": parts[index % len(parts)], "decks": count,
                       "continued": [name(*cuts[number][:4]) for number in stuck if cuts[number][0] == index],
                       "failure": results[index].message})
        results[index] = (values, seconds)
    return reruns


# Dies of the population whose copies are also solved one copy a die, to measure each copy's own deck
# noise. Two dies gave estimates that moved by 2 to 50 times from one pair of dies to the next.
NOISE_DIES = 20


def deck_noise(flavour, population, structures, settings, per_copy, reruns, jobs=None, label="population"):
    """Each observable's noise as the rms of whole-deck less lone-copy results over sqrt 2, {structure: [sd]}.

    Copies in one deck that are alike share their Newton path, so their spread can not show a copy's own
    convergence error, while the same copy solved in a die of its own does. The first NOISE_DIES dies that
    solved whole are used. Returns the noise and the dies used.
    """
    rerun = {record["die"] for record in reruns}
    dies = [die for die in range(population.die.shape[0]) if die not in rerun][:NOISE_DIES]
    tasks, owners = [], []
    for die in dies:
        for copy, copy_deltas in enumerate(die_copies(population, die, population.roles)):
            tasks += matching.decks(flavour, [copy_deltas], settings, f"{label} die {die} copy {copy} alone")
            owners.append((die, copy))
    results = pool.run_decks(tasks, jobs, label=f"{flavour} {label} deck noise, one copy a die")

    differences = {structure.name: [] for structure in structures}
    for (die, copy), values in zip(owners, matching.merged_decks(results)):
        for polarity, found in matching.observables(values, 1)[0].items():
            for name, observed in found.items():
                differences[f"{polarity} {name}"].append(observed - per_copy[f"{polarity} {name}"][die, copy])
    noise = {name: (np.sqrt(np.mean(np.square(found), axis=0) / 2)).tolist() for name, found in differences.items()}
    return noise, dies


def _continue(flavour, settings, stuck, jobs, label, name):
    """(values, seconds) of each stuck cascode cut, solved at each fraction of CONTINUATION in turn."""
    if not stuck:
        return []
    starts = [None] * len(stuck)
    seconds = [0.0] * len(stuck)
    for fraction in CONTINUATION:
        tasks = []
        for ((index, copy, polarity, structure, _, _), copy_deltas), start in zip(stuck, starts):
            scaled = {role: {key: fraction * value for key, value in deltas.items()}
                      for role, deltas in copy_deltas[copy].items()}
            tasks.append(matching.decks(flavour, [scaled], settings,
                                        f"{label} {name(index, copy, polarity, structure)} at {fraction:g} of its deltas",
                                        only=[(structure,)], polarities=(polarity,),
                                        starts=[start] if start else None)[0])
        found = pool.run_decks(tasks, jobs, label=f"{label}, cascode cuts at {fraction:g} of their deltas",
                               failures=True)
        failed = [f"{name(*cut[:4])} at {fraction:g} of its deltas ({result.message})"
                  for (cut, _), result in zip(stuck, found) if isinstance(result, pool.Failed)]
        if failed:
            raise PopulationError(f"{label}: a failed die deck was run again one copy and structure a deck, and "
                                  f"by continuation in each copy's deltas, and these still fail: {'; '.join(failed)}")
        starts = [matching.cascode_start(values) for values, _ in found]
        seconds = [total + taken for total, (_, taken) in zip(seconds, found)]
    return [(values, total) for (values, _), total in zip(found, seconds)]
