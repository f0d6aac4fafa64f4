import numpy as np
import pytest

from imsep import pool, spice


def draws(study):
    return pool.study_rng(study).standard_normal(8)


# seeds

def test_same_study_same_draws():
    assert np.array_equal(draws("vth_global"), draws("vth_global"))


def test_different_studies_different_draws():
    assert not np.array_equal(draws("vth_global"), draws("vth_local"))


def test_added_study_leaves_others_alone():
    alone = draws("vth_global")
    pool.study_seed("fin_height")
    draws("fin_height")
    assert np.array_equal(draws("vth_global"), alone)


def test_another_base_seed_gives_other_draws_and_the_fixed_one_the_same():
    assert np.array_equal(pool.study_rng("vth_global", pool.BASE_SEED).standard_normal(8), draws("vth_global"))
    assert not np.array_equal(pool.study_rng("vth_global", 777).standard_normal(8), draws("vth_global"))


@pytest.mark.parametrize("base", [-1, 2.0, False, "777", None])
def test_a_garbled_base_seed_fails(base):
    with pytest.raises(ValueError, match="base seed"):
        pool.study_seed("vth_global", base)


# decks

@pytest.mark.parametrize("tops", [("1k", "5k"), ("5k", "1k")])
def test_results_in_task_order(build, deck, tops):
    expected = {"1k": 0.6, "5k": 0.2}
    tasks = [(deck("divider.sp", top=top), ["vout"]) for top in tops]
    results = pool.run_decks(tasks, jobs=2)
    assert [values["vout"] for values, _ in results] == pytest.approx([expected[top] for top in tops])


def test_workers_follow_the_build_folder(deck, tmp_path, monkeypatch):
    # loky keeps its workers between calls, and a worker reads IMSEP_BUILD from the environment it started with
    for name, top in (("first", "2k"), ("second", "7k")):
        monkeypatch.setenv("IMSEP_BUILD", str(tmp_path / name))
        pool.run_decks([(deck("divider.sp", top=top), ["vout"])] * 2, jobs=2)
        assert list((tmp_path / name / "cache").rglob("*.json"))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_failed_deck_stands_in_its_place_when_failures_are_asked_for(build, deck, order):
    decks = [(deck("divider.sp", top="1k"), ["vout"]), (deck("divider.sp", top="1k"), ["missing"])]
    tasks = [decks[index] for index in order]
    results = pool.run_decks(tasks, jobs=2, failures=True)
    good, bad = (results[order.index(0)], results[order.index(1)])
    assert good[0]["vout"] == pytest.approx(0.6)
    assert isinstance(bad, pool.Failed) and "results missing: missing" in bad.message
    with pytest.raises(spice.SimulationError, match="results missing"):
        pool.run_decks(tasks, jobs=2)
