import json
import math
import shutil

import numpy as np
import pytest

from conftest import CASES
from imsep import cli, pool
from imsep.variation import matching, population, report, study

STATS = CASES / "separation_stats"


@pytest.fixture
def stats(tmp_path):
    folder = tmp_path / "stats"
    shutil.copytree(STATS, folder)
    return folder


def _edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


# the report from a small summary

def test_report_gives_the_figures_of_a_committed_summary(stats, tmp_path):
    path = tmp_path / "separation.md"
    report.write(path, report.summaries(stats))
    text = path.read_text()
    assert "from the fixed base seed 20240607" in text
    assert "| R | `imsep separation --flavour R` | abc1234 | 2026-12-21 | 11.03% (population: pfet XL slow leg) | " \
           "4.80% (nfet XL within) | 0.00% (population: nfet EOT within) |" in text
    assert "| R | the population | 24 (static) | 36 |" in text
    assert "| cascode | lnratio.sub | 3e-05 | 1.5e-05 |" in text
    assert "| nfet XL | 0.500 nm | 0.510 nm | 0.000 nm | 0.500 nm | 0.485 nm |" in text
    # 0.485 nm against 0.5 nm planted with a predicted sd of 0.0025 nm
    assert "- R: past four sds, nfet XL fast leg (-6.0 sd). Past the range, zero_within: die 97 pfet PHIG at " \
           "1.073 of the range." in text
    assert "| R | three sds of its own Vds | 2 | 0 | 6.2% | R pfet cascode.sub N4 Vds |" in text
    assert "In R, the largest three-sd drop is 86.1 mV (R nfet cascode.sub N4 Vds)." in text


@pytest.mark.parametrize("seed, message", [
    (777, "drawn from base seed 777, not 20240607"),
    (None, "names no base seed"),
    (True, "names no base seed"),
])
def test_report_refuses_a_summary_of_another_seed_or_none(stats, tmp_path, seed, message):
    _edit(stats / "R" / "summary.json", lambda data: data.update(seed=seed) if seed is not None else data.pop("seed"))
    with pytest.raises(population.PopulationError, match=message):
        report.write(tmp_path / "separation.md", report.summaries(stats))


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("worst_checks"), "has no worst_checks"),
    (lambda data: data["worst_checks"][1].update(value=float("nan"), drop=float("nan")), None),
])
def test_report_of_a_worst_case_missing_or_nan_fails_or_shows_it(stats, tmp_path, change, message):
    _edit(stats / "R" / "summary.json", change)
    if message:
        with pytest.raises(population.PopulationError, match=message):
            report.write(tmp_path / "separation.md", report.summaries(stats))
        return
    report.write(tmp_path / "separation.md", report.summaries(stats))
    text = (tmp_path / "separation.md").read_text()
    assert "| R | three sds of its own Vds | 2 | 1 | -inf% | R pfet cascode.sub N4 Vds |" in text
    assert "In R, the largest three-sd drop is nan mV (R pfet cascode.sub N4 Vds)." in text


def test_report_without_a_section_of_its_summary_fails(stats, tmp_path):
    _edit(stats / "R" / "summary.json", lambda data: data.pop("deck_noise"))
    with pytest.raises(KeyError, match="deck_noise"):
        report.write(tmp_path / "separation.md", report.summaries(stats))


# seeds

def test_another_seed_has_a_folder_of_its_own(tmp_path):
    assert study.folder_of(tmp_path, "R") == tmp_path / "R"
    assert study.folder_of(tmp_path, "R", pool.BASE_SEED) == tmp_path / "R"
    assert study.folder_of(tmp_path, "L", 777) == tmp_path / "seed-777" / "L"


@pytest.mark.parametrize("arguments", [
    ["separation", "--flavour", "R", "--seed", "777", "--write"],
    ["separation", "--flavour", "R", "--seed", "777", "--report", "x.md"],
    ["population", "--flavour", "R", "--seed", "777", "--report", "x.md"],
])
def test_write_and_report_take_only_the_fixed_seed(stats, tmp_path, capsys, arguments):
    sigmas = tmp_path / "sigmas.toml"
    assert cli.main(arguments + ["--stats", str(stats)] + (["--sigmas", str(sigmas)] if "separation" in arguments
                                                           else [])) == 1
    assert f"takes only the populations of the fixed base seed {pool.BASE_SEED}, not 777" in capsys.readouterr().err
    assert not sigmas.exists() and not (tmp_path / "x.md").exists()


def test_write_refuses_a_population_of_another_seed_in_the_fixed_folder(stats, tmp_path, capsys):
    _edit(stats / "R" / "summary.json", lambda data: data.update(seed=20261221))
    sigmas = tmp_path / "sigmas.toml"
    assert cli.main(["separation", "--flavour", "R", "--stats", str(stats), "--sigmas", str(sigmas), "--write"]) == 1
    assert "was drawn from base seed 20261221, not 20240607" in capsys.readouterr().err
    assert not sigmas.exists()


@pytest.mark.parametrize("option, value, message", [
    ("--seed", "-1", "a base seed must be at least 0"), ("--seed", "x", "is not a whole number"),
    ("--seed", "1.5", "is not a whole number"), ("--jobs", "0", "workers must be at least 1"),
])
def test_a_garbled_seed_or_worker_count_is_refused(capsys, option, value, message):
    with pytest.raises(SystemExit):
        cli.main(["population", "--flavour", "R", option, value])
    error = capsys.readouterr().err
    assert option in error and message in error


@pytest.mark.parametrize("value, listed", [(0.5e-9 + 4.01 * 2.5e-11, True), (0.5e-9 + 3.99 * 2.5e-11, False),
                                           (0.5e-9 - 4.01 * 2.5e-11, True), (math.nan, True)])
def test_far_items_take_more_than_four_predicted_sds_either_way(stats, value, listed):
    summary = report.summaries(stats)[0]
    summary["separation"]["rows"][2]["population"]["slow"] = value
    found = report.far_items(summary)
    assert ("nfet XL slow leg" in dict(found)) == listed
    # a NaN first, then the largest: the fast leg sits 6.0 sds off
    if math.isnan(value):
        assert found[0][0] == "nfet XL slow leg" and found[1] == ("nfet XL fast leg", pytest.approx(-6.0))
    else:
        assert found[0] == ("nfet XL fast leg", pytest.approx(-6.0))


def test_far_items_without_a_prediction_fail(stats):
    summary = report.summaries(stats)[0]
    del summary["predicted"]["pfet U0 within"]
    with pytest.raises(KeyError, match="pfet U0 within"):
        report.far_items(summary)


def test_a_solved_delta_just_past_the_die_range_is_named():
    from imsep.variation import separation

    deltas = np.zeros((3, 8))
    deltas[1, 6] = -1.001 * matching.DIE_RANGE["XL"]
    deltas[2, 3] = 0.999 * matching.DIE_RANGE["EOT"]
    result = separation.Separation(None, deltas, None, None)
    assert study.beyond_range({"population": result}) == ["population: die 1 pfet XL at 1.001 of the range"]


# the seed study

def _seed_folder(stats, seed, slow_xl, d2d=0.05):
    folder = stats / f"seed-{seed}" / "R"
    folder.mkdir(parents=True)
    summary = json.loads((stats / "R" / "summary.json").read_text())
    summary["seed"] = seed
    (folder / "summary.json").write_text(json.dumps(summary))
    separated = json.loads((stats / "R" / "separation.json").read_text())
    separated["run"].update(seed=seed, command=f"imsep separation --flavour R --seed {seed}")
    separated["figures"]["d2d_error_pct"] = {"item": "population: nfet XL slow leg", "value": d2d}
    separated["rows"][2]["population"]["slow"] = slow_xl
    (folder / "separation.json").write_text(json.dumps(separated))
    return folder


def test_seed_study_gives_each_seed_and_each_legs_mean_over_the_seeds(stats, tmp_path):
    # nfet XL slow leg planted 0.5 nm: 0.505 nm on the fixed seed, 0.45 and 0.40 nm on the others
    _seed_folder(stats, 777, 4.5e-10, d2d=0.21)
    _seed_folder(stats, 101, 4.0e-10)
    seeds = report.seed_studies(stats)
    _edit(stats / "R" / "separation.json", lambda data: data.update(surface={"points": 89}))
    with pytest.raises(population.PopulationError, match="separation of the fixed seed was made on another"):
        report.write(tmp_path / "stale.md", report.summaries(stats), seeds)
    _edit(stats / "R" / "separation.json", lambda data: data.update(surface=study.surface_form()))
    assert [(flavour, seed) for flavour, seed, _ in seeds] == [("R", 101), ("R", 777)]
    path = tmp_path / "separation.md"
    report.write(path, report.summaries(stats), seeds)
    text = path.read_text().split("## Seed study")[1]
    assert "| R | 20240607 | abc1234, 2026-12-21 | 11.03% | 4.80% | 0.00% | d2d_recovery, population: pfet XL " \
           "slow leg |" in text
    assert "| R | 777 | abc1234, 2026-12-21 | 21.00% | 4.80% | 0.00% | d2d_recovery, population: nfet XL slow " \
           "leg |" in text
    # (+1% - 10% - 20%) / 3, and the RMS of the three
    assert "| nfet XL slow leg | -9.67% | 12.92% | -20.00% |" in text
    assert "R, 3 seeds:" in text


def test_seed_study_without_a_seeds_separation_or_with_another_seeds_fails(stats):
    folder = _seed_folder(stats, 777, 4.5e-10)
    _edit(folder / "separation.json", lambda data: data.update(surface={"points": 81, "checks": 0, "terms": 15}))
    with pytest.raises(population.PopulationError, match="was separated on another die response"):
        report.seed_studies(stats)
    _edit(folder / "separation.json", lambda data: data.pop("surface"))
    with pytest.raises(population.PopulationError, match="was separated on another die response"):
        report.seed_studies(stats)
    _edit(folder / "separation.json", lambda data: data.update(surface=study.surface_form()))
    _edit(folder / "separation.json", lambda data: data["run"].update(seed=20240607))
    with pytest.raises(population.PopulationError, match="was not separated from base seed 777"):
        report.seed_studies(stats)
    (folder / "separation.json").unlink()
    with pytest.raises(population.PopulationError, match="has no separation; run imsep separation --flavour R "
                                                         "--seed 777"):
        report.seed_studies(stats)
    shutil.move(folder.parent, stats / "seed-778")
    with pytest.raises(population.PopulationError, match="names base seed 777, not that of its folder"):
        report.seed_studies(stats)


# deck noise against its floor

def _spread(structure, index, value):
    spread = {f"{polarity} {name}": list(floors) for polarity in matching.POLARITIES
              for name, floors in matching.RESOLUTION.items()}
    spread[structure][index] = value
    return spread


def test_a_spread_at_its_floor_holds_and_one_just_above_is_named():
    floor = matching.RESOLUTION["cascode"][1]
    assert study.above_floor(_spread("nfet cascode", 1, floor)) == []
    found = study.above_floor(_spread("pfet cascode", 1, floor * 1.001))
    assert len(found) == 1 and found[0].startswith("pfet cascode lnratio.sub has a deck noise of")


@pytest.mark.parametrize("value", [math.nan, "1e-9", None])
def test_a_garbled_or_missing_spread_is_named(value):
    found = study.above_floor(_spread("nfet hysteresis", 0, value))
    assert len(found) == 1 and found[0].startswith("nfet hysteresis width has a deck noise of")
    with pytest.raises(population.PopulationError, match="3 spreads for 2 observables"):
        study.above_floor({"nfet hysteresis": [1e-9, 1e-9, 1e-9]})


# the summary that study.run writes, read by the report

def test_the_summary_that_a_run_writes_makes_a_report(tmp_path, monkeypatch):
    # every simulation is replaced by arrays of the right shapes, so only the run's own bookkeeping is tested
    from imsep.variation import separation

    def check(name, value):
        return matching.Check(name, value, 0.1028, "at least")

    nominal = {polarity: {structure: np.zeros(len(names)) for structure, names in matching.OBSERVABLES.items()}
               for polarity in matching.POLARITIES}
    found = {(polarity, structure, role): np.full((len(matching.OBSERVABLES[structure]), 4), 0.5)
             for polarity in matching.POLARITIES for structure, roles in matching.ROLES.items() for role in roles}
    hessians = {(polarity, structure): np.zeros((len(names), 4 * len(matching.ROLES[structure]),
                                                  4 * len(matching.ROLES[structure])))
                for polarity in matching.POLARITIES for structure, names in matching.OBSERVABLES.items()}
    design = np.vstack([matching.die_design(), matching.die_checks()])
    response = {polarity: np.zeros((len(design), len(matching.DIE_OBSERVABLES))) for polarity in matching.POLARITIES}
    predicted = {"nfet XL slow leg": separation.Predicted("nfet XL slow leg", 5e-10, 2e-11, 0.12, 0.2)}

    def simulate(flavour, drawn, structures, settings, jobs, label):
        dies, copies = drawn.within.shape[:2]
        per_copy = {structure.name: np.zeros((dies, copies, len(structure.observables))) for structure in structures}
        return per_copy, [], 12.5, []

    def noise(flavour, drawn, structures, settings, per_copy, reruns, jobs):
        return {structure.name: list(matching.RESOLUTION[structure.name.split()[1]]) for structure in structures}, [0, 1]

    # every saturated device at 0.2 V, and its Vds at 1 V/V in the PHIG of its structure's first transistor
    vds = {polarity: {name: 0.2 for names in matching.SATURATED.values() for name in names}
           for polarity in matching.POLARITIES}
    gradients = {}
    for structure, names in matching.SATURATED.items():
        gradient = np.zeros((len(matching.ROLES[structure]), 4))
        gradient[0, 0] = 1.0
        gradients.update({(polarity, name): gradient for polarity in matching.POLARITIES for name in names})
    monkeypatch.setattr(matching, "nominal", lambda flavour, settings: ({}, nominal, [check("a Vds", 0.2)]))
    monkeypatch.setattr(matching, "die_vds", lambda values: vds)
    monkeypatch.setattr(matching, "fast_die", lambda flavour, settings, phig: [check("a Vds", 0.09)])
    monkeypatch.setattr(matching, "measure_sensitivities",
                        lambda flavour, settings, jobs: (found, found, gradients, 1.0))
    monkeypatch.setattr(matching, "measure_hessians", lambda flavour, settings, jobs: (hessians, 2.0))
    monkeypatch.setattr(matching, "measure_die_response", lambda flavour, settings, jobs: (design, response, 3.0))
    passed = {}

    def choose(*args, misfit=None, **keywords):
        passed["choose"] = misfit
        return 6

    def predict(*args):
        passed["predict"] = args[-1]
        return predicted

    monkeypatch.setattr(separation, "choose_copies", choose)
    monkeypatch.setattr(separation, "predict", predict)
    monkeypatch.setattr(population, "simulate", simulate)
    monkeypatch.setattr(population, "deck_noise", noise)

    stamp = {"command": "imsep population --flavour R", "commit": "abc1234", "date": "2026-12-21", "seed": 20240607}
    summary = study.run("R", tmp_path / "stats", stamp)
    # the surface's misfit reaches the choice of K and the prediction
    for name in ("choose", "predict"):
        assert np.shape(passed[name]) == (len(matching.die_observables()),), name
    assert summary["fast_phig"] == pytest.approx(3 * math.hypot(0.015, 0.015))
    assert summary["seed"] == pool.BASE_SEED and summary["run"]["seed"] == pool.BASE_SEED
    assert summary["reruns"] == {"population": [], "zero_within": []}

    report.write(tmp_path / "separation.md", report.summaries(tmp_path / "stats"))
    text = (tmp_path / "separation.md").read_text()
    assert "| R | PHIG 64 mV fast | 1 | 1 | -12.5% | a Vds |" in text
    # nfet: 3 sqrt(2) 15 mV = 63.6 mV on the fast leg; pfet: 3 sqrt(15^2 + 15^2) mV, its PHIG legs being equal too
    assert summary["worst_checks"][0]["drop"] == pytest.approx(3 * math.hypot(0.015, 0.015))
    assert "| R | three sds of its own Vds | 44 | 0 | 32.7% | R nfet reference.short diode Vds |" in text
    written = json.loads((tmp_path / "stats" / "R" / "sensitivities.json").read_text())
    assert written["vds_sensitivities"]["pfet/cascode.sub N4"][0] == [1.0, 0.0, 0.0, 0.0]
    assert "| R | 6 | 6 | nfet XL slow leg | 0.12 against 0.2 |" in text
