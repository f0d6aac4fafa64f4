import numpy as np
import pytest

from imsep import pool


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
