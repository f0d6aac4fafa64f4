import itertools
import math
import subprocess
import sys

import numpy as np
import pytest

from imsep import cli, kit
from imsep.corners import commands, devices, extraction, report

MODELS = devices.ROOT / "models"


@pytest.fixture(scope="module")
def settings():
    return devices.settings()


# sign design

def test_sign_design_is_the_reference_table():
    assert extraction.SIGN_DESIGN[0] == "0000"
    assert list(extraction.SIGN_DESIGN[1:]) == ["".join(signs) for signs in itertools.product("+-", repeat=4)]
    assert extraction.SIGN_DESIGN[1] == "++++" and extraction.SIGN_DESIGN[16] == "----"


def test_plus_is_the_fast_delta_in_the_fast_direction_and_minus_the_slow_one_against_it(settings):
    deltas = {"fast_PHIG": 8.0, "fast_U0": 15.0, "fast_XL": 2.0, "fast_EOT": 30.0,
              "slow_PHIG": 11.0, "slow_U0": 7.0, "slow_XL": 2.5, "slow_EOT": 40.0}
    nfet = settings.fast["nfet"]
    assert extraction.row_deltas(1, deltas, settings, nfet) == {"PHIG": -8.0, "U0": 15.0, "XL": -2.0, "EOT": -30.0}
    assert extraction.row_deltas(16, deltas, settings, nfet) == {"PHIG": 11.0, "U0": -7.0, "XL": 2.5, "EOT": 40.0}
    assert extraction.row_deltas(6, deltas, settings, nfet) == {"PHIG": -8.0, "U0": -7.0, "XL": -2.0, "EOT": 40.0}
    assert extraction.row_deltas(0, deltas, settings, nfet) == {"PHIG": 0.0, "U0": 0.0, "XL": 0.0, "EOT": 0.0}


def test_fast_directions_in_the_configuration_hold(build, settings):
    found, changes = extraction.directions(settings)
    assert found == settings.fast
    assert changes[("nfet", "PHIG")] < 0 < changes[("pfet", "PHIG")]


# worsts, bests and spreads

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert extraction.worst([0.01, -0.04, 0.03]) == 0.04
    assert extraction.worst([0.03, -0.04, 0.01][::-1]) == 0.04
    assert extraction.worst([0.049, 0.051]) == extraction.worst([0.051, 0.049]) == 0.051


@pytest.mark.parametrize("values", [[0.01, math.nan], [math.nan, 0.01], [math.inf], []])
def test_worst_fails_on_nan_infinity_and_nothing(values):
    with pytest.raises(extraction.FitError):
        extraction.worst(values)


def start(index, corner, every, deltas=None):
    return extraction.Start(index, {}, deltas or {"fast_PHIG": float(index)}, {}, corner, every)


def test_best_start_is_the_least_worst_in_either_order():
    first, second = start(0, 2.5, 4.0), start(1, 1.5, 6.0)
    assert extraction.best_start([first, second]) is second
    assert extraction.best_start([second, first]) is second
    tied_low, tied_high = start(2, 1.5, 3.0), start(3, 1.5, 3.1)
    assert extraction.best_start([tied_high, tied_low]).index == 2


def test_best_start_fails_without_a_finite_start():
    with pytest.raises(extraction.FitError):
        extraction.best_start([start(0, math.nan, 1.0), start(1, 1.0, 1.0)])
    with pytest.raises(extraction.FitError):
        extraction.best_start([])


def test_spread_is_the_least_and_greatest_in_either_order():
    low, high = start(0, 1, 1, {"fast_PHIG": 7.9}), start(1, 1, 1, {"fast_PHIG": 8.2})
    assert extraction.spread([low, high]) == extraction.spread([high, low]) == {"fast_PHIG": (7.9, 8.2)}
    assert extraction.spread([]) == {}


def test_a_start_just_past_the_bound_does_not_count():
    inside, outside = start(0, 5.0, 9.0), start(1, 5.001, 1.0)
    assert extraction.within([inside, outside], 5.0) == [inside]
    assert extraction.within([outside, inside], 5.0) == [inside]


def test_snapped_zeroes_a_delta_within_a_hundredth_of_its_step(settings):
    phig_step = settings.parameters[0].step
    deltas = {name: 1.0 for name in extraction.variables(settings)}
    deltas["fast_PHIG"] = 0.99 * phig_step / 100
    deltas["slow_PHIG"] = 1.01 * phig_step / 100
    found = extraction.snapped(deltas, settings)
    assert found["fast_PHIG"] == 0.0
    assert found["slow_PHIG"] == deltas["slow_PHIG"]


def test_normalised_condition_against_a_hand_calculation():
    # two unit columns at 60 degrees: singular values sqrt(1 + cos) and sqrt(1 - cos)
    angle = math.radians(60)
    block = np.array([[1.0, math.cos(angle)], [0.0, math.sin(angle)], [0.0, 0.0]]) * [3.0, 0.2]
    condition, smallest = extraction.normalised_condition(block)
    assert condition == pytest.approx(math.sqrt((1 + 0.5) / (1 - 0.5)))
    assert smallest == pytest.approx(math.sqrt(0.5))
    assert extraction.normalised_condition(np.array([[1.0, 0.0], [2.0, 0.0]])) == (math.inf, 0.0)


def test_the_bound_is_the_specification_s():
    assert extraction.bound_pct() == 5


# the fit

def test_jacobian_column_agrees_with_a_central_difference(build, settings):
    device = devices.Device("nfet", "R")
    problem = extraction.Problem(device, settings, extraction.kit_figures(device, (25,)), (25,))
    deltas = {name: 0.2 * p.limit for name, p in zip(problem.names, 2 * list(settings.parameters))}
    matrix = problem.jacobian(deltas)
    size = len(devices.FIGURES)
    column = problem.names.index("fast_XL")
    step = 0.1
    up = problem.residual(dict(deltas, fast_XL=deltas["fast_XL"] + step))
    down = problem.residual(dict(deltas, fast_XL=deltas["fast_XL"] - step))
    central = (up - down) / (2 * step)
    assert np.allclose(matrix[:size, column], central[:size], rtol=0.1, atol=1e-4)
    assert np.all(matrix[size:, column] == 0)
    assert np.abs(matrix[:size, column]).max() > 0.01


def test_two_starts_reach_the_same_deltas(build, settings):
    device = devices.Device("nfet", "R")
    target = extraction.kit_figures(device, devices.TEMPERATURES)
    starts = extraction.start_points(settings)
    first, second = (extraction.fit_start(device, settings, target, devices.TEMPERATURES, index, starts[index])
                     for index in (0, 3))
    assert first.worst_corner < extraction.bound_pct() and second.worst_corner < extraction.bound_pct()
    for name, parameter in zip(extraction.variables(settings), 2 * list(settings.parameters)):
        assert first.deltas[name] == pytest.approx(second.deltas[name], abs=0.02 * parameter.limit), name


# cards and replay

def test_committed_cards_change_only_the_four_parameters(settings):
    for flavour in kit.FLAVOURS:
        for corner in ("ff", "ss"):
            path = extraction.card_path(MODELS, flavour, corner)
            assert f"generated by `imsep corners --flavour {flavour}`," in path.read_text()
            cards = kit.model_cards(path)
            for polarity in devices.POLARITIES:
                device = devices.Device(polarity, flavour)
                written = cards[device.model]
                values = {p.card: kit.card_value(written, p.card) for p in settings.parameters}
                assert written == kit.with_values(devices.kit_card(device), values)


def test_replay_rows_take_each_value_from_the_row_of_its_sign(settings):
    device = devices.Device("nfet", "R")
    cards = extraction.replay_cards(device, settings, MODELS)
    assert len([name for name in cards if name.startswith("r")]) == 17
    for parameter in settings.parameters:
        key = parameter.card
        assert kit.card_value(cards["r2"], key) == kit.card_value(cards["r1" if key != "eot" else "r16"], key)
        assert kit.card_value(cards["r0"], key) == kit.card_value(devices.kit_card(device), key)


def test_zero_deltas_write_and_replay(tmp_path, build, settings):
    fits = {}
    zero = {name: 0.0 for name in extraction.variables(settings)}
    for polarity in devices.POLARITIES:
        device = devices.Device(polarity, "SL")
        best = extraction.Start(0, zero, zero, {}, 1.0, 1.0)
        fits[device] = extraction.Fit(device, best, [best], {}, {}, 1)
    extraction.write_cards(fits, settings, tmp_path, "imsep corners --flavour SL")
    cards = extraction.replay_cards(devices.Device("pfet", "SL"), settings, tmp_path)
    tt = devices.kit_card(devices.Device("pfet", "SL"))
    for name in ("r1", "r7", "r16"):
        for parameter in settings.parameters:
            assert kit.card_value(cards[name], parameter.card) == kit.card_value(tt, parameter.card)


def test_replay_without_its_cards_fails(tmp_path, settings):
    with pytest.raises(kit.KitError, match="missing"):
        extraction.replay_cards(devices.Device("nfet", "R"), settings, tmp_path)


def test_replay_of_a_garbled_card_fails(tmp_path, settings):
    for corner in ("ff", "ss"):
        source = extraction.card_path(MODELS, "R", corner)
        (tmp_path / source.name).write_text(source.read_text().replace("phig    = ", "phig    = x", 1))
    with pytest.raises(kit.KitError, match="phig"):
        extraction.replay_cards(devices.Device("nfet", "R"), settings, tmp_path)


def test_replay_figures_name_the_worst_corner_figure():
    errors = {"ff": {25: dict.fromkeys(devices.FIGURES, 0.01)}, "ss": {25: dict.fromkeys(devices.FIGURES, -0.02)}}
    errors["ss"][25]["gds"] = -0.031
    errors["ff"][25]["idlin"] = 0.09
    replay = extraction.Replay(devices.Device("nfet", "R"), {}, errors)
    figures = extraction.replay_figures([replay])
    assert figures["replay_error_pct"] == pytest.approx(3.1)
    assert figures["idlin_error_pct"] == pytest.approx(9.0)


# command line and report

def test_an_unknown_flavour_is_a_clear_error():
    process = subprocess.run([sys.executable, "-m", "imsep.cli", "corners", "--flavour", "XL"],
                             capture_output=True, text=True, cwd=devices.ROOT)
    assert process.returncode == 2
    assert "invalid choice: 'XL'" in process.stderr


def test_a_missing_kit_file_is_a_clear_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["corners", "--flavour", "R", "--out", str(tmp_path / "models")]) == 1
    message = capsys.readouterr().err
    assert "7nm_TT.pm is missing" in message and "Traceback" not in message


def test_a_temperature_outside_the_junction_range_is_called_extrapolated(capsys):
    class Arguments:
        temperature = [25.0, 150.0]

    assert commands._temperatures(Arguments()) == (25.0, 150.0)
    assert "150 C lies outside -40 to 125 C and is extrapolated" in capsys.readouterr().err


def test_the_report_names_its_run_and_any_extrapolation(settings):
    device = devices.Device("nfet", "R")
    temperatures = (25, 150)
    figures = {t: {f: 1.0 for f in devices.FIGURES} for t in temperatures}
    names = [f"r{row}" for row in range(17)] + ["kit_tt", "kit_ff", "kit_ss"]
    errors = {c: {t: dict.fromkeys(devices.FIGURES, 0.01) for t in temperatures} for c in ("ff", "ss")}
    replay = extraction.Replay(device, {name: figures for name in names}, errors)
    best = extraction.Start(0, {}, {name: 1.0 for name in extraction.variables(settings)}, errors, 1.0, 1.0)
    fit = extraction.Fit(device, best, [best], {}, {"ff": (4.0, 0.3), "ss": (5.0, 0.2)}, 1)
    run = {"command": "imsep corners --out models", "commit": "abc1234", "date": "2026-12-20", "workers": 8,
           "cores": 8, "seconds": 100, "fit_seconds": 90}
    text = report.render({device: fit}, [replay], settings, temperatures, run, "plot.png")
    assert "`imsep corners --out models` at commit abc1234 on 2026-12-20" in text
    assert "150 C lies outside the junction range" in text
    assert text.count("| nmos_rvt | FF |") == text.count("| nmos_rvt | SS |") == 1
    assert "| Figure | nmos_rvt | All |" in text
