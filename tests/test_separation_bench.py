import json
import math

import numpy as np
import pytest

from imsep.corners import devices
from imsep.variation import matching, population, separation, sigmas, study

STATS = devices.ROOT / "build" / "stats"


@pytest.fixture(scope="module")
def separated():
    folder = STATS / "R"
    if not (folder / "summary.json").exists():
        pytest.fail(f"{folder} holds no populations; make population writes them")
    structures = {structure.name: structure for structure in study.load_structures(folder)}
    found = study.extract("R", STATS)
    with np.load(folder / "population.npz") as data:
        main = {name: np.array(data[name]) for name in structures}
    with np.load(folder / "zero_within.npz") as data:
        zero = {name: np.array(data[name]) for name in structures}
    nominal = json.loads((folder / "summary.json").read_text())["nominal"]
    return structures, found, main, zero, nominal


def _within_phig_by_hand_from_the_long_reference_vgs(separated):
    # in subthreshold the long device's Vgs follows PHIG almost one for one, and U0 and XL add little to it
    structures, found, main, _, _ = separated
    for index, polarity in ((0, "nfet"), (4, "pfet")):
        name = f"{polarity} reference"
        covariances, _ = separation.pooled_covariances({name: main[name]})
        row = structures[name].observables.index("long.vgs")
        slope = structures[name].transistors[1].sensitivity[row, 0]
        by_hand = math.sqrt(covariances[name][row, row]) / abs(slope)
        assert found["population"].within.sigmas[index] == pytest.approx(by_hand, rel=0.05)


def _linear_pair_variance_by_hand_from_the_fitted_sigmas(separated):
    # ln(I1/I2) of two devices with their own deltas: var = 2 sum_p (g_p sigma_p)^2
    structures, found, main, _, _ = separated
    for start, polarity in ((0, "nfet"), (4, "pfet")):
        name = f"{polarity} linear"
        covariances, _ = separation.pooled_covariances({name: main[name]})
        slopes = structures[name].transistors[0].sensitivity[0]
        by_hand = 2 * np.sum((slopes * found["population"].within.sigmas[start:start + 4]) ** 2)
        assert covariances[name][0, 0] == pytest.approx(by_hand, rel=0.05)


def _phig_legs_by_hand_from_the_die_averages_without_within_die_deltas(separated):
    # the long device's Vgs averaged over a die moves with the die's PHIG; its RMS over dies is the legs' RMS
    structures, found, _, zero, nominal = separated
    for index, polarity in ((0, "nfet"), (4, "pfet")):
        name = f"{polarity} reference"
        row = structures[name].observables.index("long.vgs")
        slope = abs(structures[name].transistors[1].sensitivity[row, 0])
        averages = zero[name][:, :, row].mean(axis=1) - nominal[name]["long.vgs"]
        by_hand = math.sqrt(np.mean(averages ** 2)) / slope
        legs = found["zero_within"].legs[index]
        assert math.sqrt(np.mean(legs ** 2)) == pytest.approx(by_hand, rel=0.05)



def _solved_deltas_without_within_die_deltas_follow_the_drawn_ones(separated):
    # A diagnostic only: the separation never reads the drawn deltas. Without within-die deltas a die's
    # averages are its response exactly, so its solved deltas differ from the drawn ones by the surface's
    # misfit alone. On the R population the quartic leaves at most 0.3% of a variable's rms leg, a cubic 1%
    # and the quadratic 7%.
    result = separated[1]["zero_within"]
    with np.load(STATS / "R" / "zero_within.npz") as data:
        drawn = np.array(data["die"])
    legs = np.sqrt(np.mean(population.settings().legs() ** 2, axis=1))
    off = np.sqrt(np.mean((result.deltas - drawn) ** 2, axis=0)) / legs
    assert np.all(off < 0.005), dict(zip(map(separation.label, range(8)), off.round(4)))


def _within_die_mean_shift_is_what_the_drawn_deltas_leave(separated):
    # A diagnostic only. The within-die draws are whitened, so over the population the die averages less
    # the surface at the drawn die deltas must average to 1/2 sum H_aa s_a at the planted variances. The
    # hysteresis width's shift is about two standard errors, so leaving it out fails.
    structures, _, main, _, _ = separated
    folder = STATS / "R"
    planted = population.settings()
    die_level = matching.die_observables()
    with np.load(folder / "population.npz") as data:
        drawn = np.array(data["die"])
    surfaces = study.load_surfaces(folder)
    listed = list(structures.values())
    averages = separation.die_averages(main, die_level, listed)
    left = (averages - separation.die_model(listed, die_level, np.zeros(8), surfaces)(drawn)).mean(axis=0)
    shift = separation.die_model(listed, die_level, planted.variances(), surfaces).shift
    spread = separation.die_covariances(listed, die_level, planted.variances(), planted.copies, drawn)
    error = np.sqrt(np.mean(np.diagonal(spread, axis1=1, axis2=2), axis=0) / len(drawn))
    assert np.all(np.abs(left - shift) < 0.5 * error), dict(zip(map(str, die_level), ((left - shift) / error).round(2)))
    widths = [index for index, (_, observable) in enumerate(die_level) if observable == "width"]
    assert np.all(np.abs(left[widths]) > error[widths])


def _floors_scaled_by_half_and_two_move_no_figure_by_a_point(separated):
    # The floors are the only noise of the population without within-die deltas besides the misfit. In the
    # population the smallest within-die sd of an observable is over 20,000 times its floor, so it is not
    # separated again.
    structures, found, _, _, _ = separated
    planted = population.settings()
    figures = study.figures(found, planted)
    floors = dict(matching.RESOLUTION)
    for structure in floors:
        for scale in (0.5, 2.0):
            with pytest.MonkeyPatch.context() as patch:
                patch.setitem(matching.RESOLUTION, structure, tuple(scale * value for value in floors[structure]))
                moved = study.figures(dict(found, **study.extract("R", STATS, populations=("zero_within",))),
                                      planted)
            for name, (_, value) in figures.items():
                assert abs(moved[name][1] - value) < 0.01, (structure, scale, name, moved[name])


def _the_bench_prints_its_figures_and_counts_every_sigma_stale_without_the_file(separated, folder, capsys, patch):
    from imsep import cli

    # the separation is given, so the bench writes its separation.json into folders of this test only
    patch.setattr(study, "extract", lambda flavour, stats, seed: separated[1])
    for flavour in ("R", "L"):
        (folder / flavour).mkdir()
    assert cli.main(["separation", "--flavour", "R", "--stats", str(folder), "--sigmas",
                     str(folder / "missing.toml")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"d2d_error_pct", "wid_error_pct", "zero_wid_pct", "stale_sigmas"}
    assert printed["stale_sigmas"] == "24"

    # a file that holds R alone: R is current, and only the 24 sigmas of the flavour it lacks are stale
    result = separated[1]["population"]
    sigmas.write(folder / "r_only.toml", {"R": sigmas.table(result.within.sigmas, result.legs)},
                 {"command": "test", "commit": "none", "date": "none"})
    assert cli.main(["separation", "--flavour", "R", "--flavour", "L", "--stats", str(folder), "--sigmas",
                     str(folder / "r_only.toml")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["stale_sigmas"] == "24"


def test_the_r_populations_leave_deck_noise_within_its_floors():
    summary = json.loads((STATS / "R" / "summary.json").read_text())
    assert study.above_floor(summary["deck_noise"]) == []


def test_separation_of_the_r_populations(separated, tmp_path, capsys, monkeypatch):
    # one test, so that xdist separates the populations in one worker only
    _within_phig_by_hand_from_the_long_reference_vgs(separated)
    _linear_pair_variance_by_hand_from_the_fitted_sigmas(separated)
    _phig_legs_by_hand_from_the_die_averages_without_within_die_deltas(separated)
    _solved_deltas_without_within_die_deltas_follow_the_drawn_ones(separated)
    _within_die_mean_shift_is_what_the_drawn_deltas_leave(separated)
    _floors_scaled_by_half_and_two_move_no_figure_by_a_point(separated)
    _the_bench_prints_its_figures_and_counts_every_sigma_stale_without_the_file(separated, tmp_path, capsys,
                                                                                 monkeypatch)
