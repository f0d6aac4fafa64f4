import json
import math
import tomllib

import numpy as np
import pytest

from imsep import config, pool, spice
from imsep.corners import devices
from imsep.variation import matching, population
from imsep.variation.structures import Structure, Transistor


@pytest.fixture(scope="module")
def planted():
    return population.settings()


@pytest.fixture(scope="module")
def signs():
    return population.directions()


ROLES = [("mirror_n", "N1", "nfet"), ("mirror_n", "N2", "nfet"), ("pair_p", "P1", "pfet")]


# configuration

def test_population_file_holds_the_planted_sigmas(planted):
    assert planted.dies == 100
    assert planted.within[0].tolist() == [0.015, 0.03, 0.5e-9, 0.0]
    assert planted.within[1].tolist() == [0.015, 0.03, 0.5e-9, 0.0]
    assert planted.fast[0].tolist() == [0.015, 0.03, 1.0e-9, 0.10]
    assert planted.slow[1].tolist() == [0.015, 0.03, 0.5e-9, 0.10]
    assert planted.copies == 6
    assert population.label(6) == "pfet XL"
    assert planted.legs()[2].tolist() == [1.0e-9, 0.5e-9]


def _dump(data, header=""):
    scalars = [f"{key} = {_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    text = (f"[{header}]\n" if header else "") + "".join(line + "\n" for line in scalars)
    for key, value in data.items():
        if isinstance(value, dict):
            text += _dump(value, f"{header}.{key}" if header else key)
    return text


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and math.isnan(value):
        return "nan"
    if isinstance(value, str):
        return json.dumps(value)
    return repr(value)


def _set(data, keys, value):
    for key in keys[:-1]:
        data = data[key]
    if value is None:
        del data[keys[-1]]
    else:
        data[keys[-1]] = value


@pytest.mark.parametrize("keys, value, named", [
    (("within", "nfet", "PHIG", "reason"), None, "within.nfet.PHIG.reason"),
    (("within", "nfet", "PHIG", "reason"), "  ", "within.nfet.PHIG.reason"),
    (("within", "pfet", "U0", "sigma"), -0.01, "within.pfet.U0.sigma"),
    (("within", "nfet", "XL", "sigma"), "0.5 nm", "within.nfet.XL.sigma"),
    (("within", "nfet", "EOT", "sigma"), True, "within.nfet.EOT.sigma"),
    (("within", "nfet", "VTH"), {"sigma": 0.01, "reason": "not a parameter"}, "within.nfet.VTH"),
    (("within", "pfet"), None, "within.pfet"),
    (("die", "nfet", "XL", "slow"), 0.0, "die.nfet.XL.slow"),
    (("die", "pfet", "EOT", "fast"), None, "die.pfet.EOT.fast"),
    (("die", "nfet", "PHIG", "fast"), math.nan, "die.nfet.PHIG.fast"),
    (("die", "nfet", "XL", "slow"), 1.0e-9, "die.nfet"),
    (("sigma_scale",), 2.0, "sigma_scale"),
    (("dies",), 100.5, "dies"),
    (("copies",), None, "copies"),
    (("copies",), 1, "copies"),
    (("copies_run",), None, "copies_run"),
])
def test_garbled_population_file_fails_naming_file_and_key(tmp_path, keys, value, named):
    data = tomllib.loads(population.CONFIG.read_text())
    _set(data, keys, value)
    path = tmp_path / "population.toml"
    path.write_text(_dump(data))
    with pytest.raises(config.ConfigError) as error:
        population.settings(path)
    assert str(path) in str(error.value) and named in str(error.value)


def test_dump_of_the_population_file_reads_back_as_it_is(tmp_path, planted):
    path = tmp_path / "population.toml"
    path.write_text(_dump(tomllib.loads(population.CONFIG.read_text())))
    again = population.settings(path)
    assert again.copies == planted.copies and np.array_equal(again.legs(), planted.legs())


def test_missing_or_unparsed_population_file_fails_by_name(tmp_path):
    with pytest.raises(config.ConfigError, match="absent.toml is missing"):
        population.settings(tmp_path / "absent.toml")
    (tmp_path / "broken.toml").write_text("dies = [1,\n")
    with pytest.raises(config.ConfigError, match="broken.toml does not parse"):
        population.settings(tmp_path / "broken.toml")


# die deltas

def test_die_legs_are_whitened_side_by_side_on_the_fast_direction(planted, signs):
    deltas = population.die_deltas(planted, signs, 100, np.random.default_rng(1))
    assert deltas.shape == (100, 8)
    # XL legs 1.0 and 0.5 nm put 66.67 dies on the fast side, rounded to 67
    assert population.side_counts(100, 1.0e-9, 0.5e-9) == (67, 33)
    assert population.side_counts(100, 0.015, 0.015) == (50, 50)
    for index in range(8):
        t, p = divmod(index, 4)
        fast_side = deltas[:, index] * signs[t, p] > 0
        expected = population.side_counts(100, planted.fast[t, p], planted.slow[t, p])
        assert (fast_side.sum(), (~fast_side).sum()) == expected
        assert np.mean(deltas[fast_side, index] ** 2) == pytest.approx(planted.fast[t, p] ** 2, rel=1e-12)
        assert np.mean(deltas[~fast_side, index] ** 2) == pytest.approx(planted.slow[t, p] ** 2, rel=1e-12)
    # nfet PHIG is faster when it falls and pfet PHIG when it rises
    assert signs[0, 0] == -1 and signs[1, 0] == 1


def test_legs_that_leave_a_side_empty_fail_by_name(planted, signs):
    lopsided = population.Planted(100, 4, planted.within, planted.fast * np.array([1, 1, 500, 1]), planted.slow)
    with pytest.raises(population.PopulationError, match="nfet XL"):
        population.die_deltas(lopsided, signs, 100, np.random.default_rng(1))


def test_die_deltas_need_a_direction_for_every_parameter(planted):
    with pytest.raises(population.PopulationError, match="2 by 4"):
        population.die_deltas(planted, np.ones((2, 3)), 100, np.random.default_rng(1))


# within-die deltas

def test_within_die_draws_have_exactly_the_planted_moments(planted):
    deltas = population.within_deltas(planted, 100, 4, ROLES, np.random.default_rng(2))
    assert deltas.shape == (100, 4, 3, 4)
    assert np.all(deltas[..., 3] == 0)
    for t, roles in ((0, [0, 1]), (1, [2])):
        block = deltas[:, :, roles, :3].reshape(400, -1)
        scale = np.tile(planted.within[t, :3], len(roles))
        assert np.max(np.abs(block.mean(axis=0) / scale)) < 1e-12
        unit = np.cov(block, rowvar=False) / np.outer(scale, scale)
        assert np.max(np.abs(unit - np.eye(len(scale)))) < 1e-12


def test_plain_within_die_draws_are_not_whitened_and_keep_eot_at_zero(planted):
    deltas = population.within_deltas(planted, 100, 4, ROLES, np.random.default_rng(2), whiten=False)
    assert np.all(deltas[..., 3] == 0)
    spread = deltas[:, :, 0, 0].std() / 0.015
    assert 0.85 < spread < 1.15 and abs(spread - 1) > 1e-9


def test_whitening_more_variables_than_samples_fails_by_name(planted):
    roles = [("wide", f"N{i}", "pfet") for i in range(3)]
    with pytest.raises(population.PopulationError, match="pfet: 9 within-die variables"):
        population.within_deltas(planted, 2, 4, roles, np.random.default_rng(2))


# populations

def test_named_seeds_reproduce_and_flavours_differ(planted, signs):
    first = population.draw(planted, "R", ROLES, signs=signs)
    again = population.draw(planted, "R", ROLES, signs=signs)
    other = population.draw(planted, "L", ROLES, signs=signs)
    assert np.array_equal(first.die, again.die) and np.array_equal(first.within, again.within)
    assert not np.allclose(first.die, other.die) and not np.allclose(first.within, other.within)


def test_another_base_seed_draws_another_population(planted, signs):
    fixed = population.draw(planted, "R", ROLES, signs=signs)
    assert np.array_equal(population.draw(planted, "R", ROLES, signs=signs, seed=pool.BASE_SEED).die, fixed.die)
    other = population.draw(planted, "R", ROLES, signs=signs, seed=777)
    assert not np.allclose(other.die, fixed.die) and not np.allclose(other.within, fixed.within)


@pytest.mark.parametrize("seed", [-1, 1.5, True, "777"])
def test_a_garbled_base_seed_fails(planted, signs, seed):
    with pytest.raises(ValueError, match="base seed"):
        population.draw(planted, "R", ROLES, signs=signs, seed=seed)


def test_second_population_has_the_same_die_deltas_and_no_within_die_ones(planted, signs):
    first = population.draw(planted, "R", ROLES, signs=signs)
    second = population.draw(planted, "R", ROLES, with_within=False, signs=signs)
    assert np.array_equal(first.die, second.die)
    assert second.within.shape == first.within.shape and not np.any(second.within)


def test_unknown_flavour_fails(planted, signs):
    with pytest.raises(Exception, match="unknown flavour 'XL'"):
        population.draw(planted, "XL", ROLES, signs=signs)


def test_linear_observables_by_hand():
    structure = Structure("pair_n", "nfet", ("a", "b"), (
        Transistor("N1", "nfet", [[1, 0, 0, 0], [0, 2, 0, 0]]),
        Transistor("N2", "nfet", [[-1, 0, 0, 0], [0, 0, 3, 0]])))
    roles = population.roles([structure])
    assert roles == [("pair_n", "N1", "nfet"), ("pair_n", "N2", "nfet")]
    die = np.array([[0.1, 0.2, 0.3, 0.4, 9, 9, 9, 9]])
    within = np.zeros((1, 2, 2, 4))
    within[0, 0, 0] = [0.01, 0.02, 0, 0]
    within[0, 0, 1] = [0.03, 0, 0.05, 0]
    values = population.linear_observables([structure], die, within, roles)["pair_n"]
    # a = (0.1 + 0.01) - (0.1 + 0.03), b = 2 (0.2 + 0.02) + 3 (0.3 + 0.05); the second copy has die deltas only
    assert values[0, 0] == pytest.approx([-0.02, 1.49], abs=1e-15)
    assert values[0, 1] == pytest.approx([0.0, 1.3], abs=1e-15)


def test_linear_observables_need_matching_shapes():
    structure = Structure("one", "nfet", ("a",), (Transistor("N1", "nfet", [[1, 0, 0, 0]]),))
    roles = population.roles([structure])
    with pytest.raises(population.PopulationError, match=r"die deltas must be \(dies, 8\)"):
        population.linear_observables([structure], np.zeros((3, 4)), np.zeros((3, 2, 1, 4)), roles)
    with pytest.raises(population.PopulationError, match="within-die deltas must be"):
        population.linear_observables([structure], np.zeros((3, 8)), np.zeros((3, 2, 2, 4)), roles)
    with pytest.raises(population.PopulationError, match="one/N1: no within-die deltas"):
        population.linear_observables([structure], np.zeros((3, 8)), np.zeros((3, 2, 1, 4)), [("one", "N9", "nfet")])


# a die deck that fails its operating point

# At this base seed the static deck of R die 24 fails gmin stepping, source stepping and the transient
# operating point, and so does its nfet cascode of copy 4 alone (N2 67 mV slow in PHIG, at 10 nA), which
# continuation in the copy's own deltas solves.
FAILING = ("R", 20261221, 24)


@pytest.fixture(scope="module")
def failing_die():
    flavour, seed, die = FAILING
    # every transistor of the matching structures, in the order that study.run draws them
    roles = [(f"{polarity} {structure}", role, polarity) for polarity in matching.POLARITIES
             for structure, names in matching.ROLES.items() for role in names]
    drawn = population.draw(population.settings(), flavour, roles, seed=seed)
    settings = devices.settings()
    tasks = list(matching.decks(flavour, population.die_copies(drawn, die, drawn.roles), settings, f"population die {die}"))
    return drawn, settings, tasks


def test_a_failed_die_deck_is_run_again_one_copy_and_structure_a_deck(build, failing_die):
    flavour, _, die = FAILING
    drawn, settings, tasks = failing_die
    results = pool.run_decks(tasks, jobs=2, failures=True)
    assert isinstance(results[0], pool.Failed) and "exited with status 1" in results[0].message
    sweep = {**results[1][0], **results[2][0]}

    reruns = population.rerun_failed(flavour, drawn, settings, tasks, results, 2, "population", [die])
    assert reruns == [{"die": die, "deck": "static", "decks": 36, "continued": [f"die {die} copy 4 nfet cascode"],
                       "failure": reruns[0]["failure"]}]
    values = dict(results[0][0])
    assert set(tasks[0][1]) <= set(values)
    values.update(sweep)
    observed = matching.observables(values, drawn.within.shape[1])
    assert all(np.all(np.isfinite(by_structure)) for copy in observed for by_type in copy.values()
               for by_structure in by_type.values())

    # the swept decks of the same die, which solve whole, give their results again when cut
    copies = population.die_copies(drawn, die, drawn.roles)
    cuts = [cut for part in ("diodes", "hysteresis") for cut in matching.split_decks(flavour, copies, settings, "cut", part)]
    again = {}
    for (copy, *_), (found, _) in zip(cuts, pool.run_decks([(deck, keys) for *_, deck, keys in cuts], jobs=2)):
        again.update(matching.renumbered(found, copy))
    assert set(again) == set(sweep)
    count = drawn.within.shape[1]
    only = [("reference", "hysteresis")] * count
    static = dict(results[0][0])
    whole, cut = (matching.observables({**static, **found}, count, only) for found in (sweep, again))
    for copy in range(count):
        for polarity in matching.POLARITIES:
            for structure in ("reference", "hysteresis"):
                difference = np.abs(cut[copy][polarity][structure] - whole[copy][polarity][structure])
                # a floor is the sd of one solve, so a difference of two has 1.4 of it, and this is 2.8 sd
                assert np.all(difference <= 4 * np.array(matching.RESOLUTION[structure])), (copy, polarity, structure)


@pytest.mark.parametrize("structure, failing", [
    ("linear", r"these still fail: die 24 copy 5 pfet linear \(singular matrix\)$"),
    ("cascode", r"these still fail: die 24 copy 5 pfet cascode at 0.25 of its deltas \(singular matrix\)$"),
])
def test_a_cut_that_still_fails_stops_the_population_by_die_copy_and_structure(failing_die, monkeypatch, structure,
                                                                             failing):
    flavour, _, die = FAILING
    drawn, settings, tasks = failing_die

    def run_decks(cut_tasks, jobs=None, label="", failures=False):
        # every deck fails whose title names this structure of copy 5
        return [pool.Failed("singular matrix") if f"copy 5 pfet {structure}" in deck.splitlines()[0] else ({}, 0.0)
                for deck, _ in cut_tasks]

    monkeypatch.setattr(pool, "run_decks", run_decks)
    results = [pool.Failed("ngspice exited with status 1"), ({}, 0.0), ({}, 0.0)]
    with pytest.raises(population.PopulationError, match=failing):
        population.rerun_failed(flavour, drawn, settings, tasks, results, 1, "population", [die])


def test_cut_decks_that_leave_a_result_out_fail(failing_die, monkeypatch):
    flavour, _, die = FAILING
    drawn, settings, tasks = failing_die
    monkeypatch.setattr(pool, "run_decks", lambda cut_tasks, *args, **options: [({}, 0.0)] * len(cut_tasks))
    with pytest.raises(population.PopulationError, match=f"die {die}: the cut decks left .* unprinted"):
        population.rerun_failed(flavour, drawn, settings, tasks, [pool.Failed("x"), ({}, 0.0), ({}, 0.0)], 1,
                                "population", [die])
    with pytest.raises(population.PopulationError, match="3 decks and 1 results for 1 dies"):
        population.rerun_failed(flavour, drawn, settings, tasks, [pool.Failed("x")], 1, "population", [die])
