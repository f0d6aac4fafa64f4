import math
import re

import pytest

from imsep import kit, spice
from imsep.corners import devices

# 100 nA x Weff/L of the TT card: 3 x (2 x 32 + 6.5) nm / 20 nm
THRESHOLD_CURRENT = 100e-9 * 3 * (2 * 32e-9 + 6.5e-9) / 20e-9


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    found = {}
    build = tmp_path_factory.mktemp("build")
    for polarity in devices.POLARITIES:
        device = devices.Device(polarity, "R")
        found[polarity] = devices.measure(device, {"tt": devices.kit_card(device)}, (25,), build=build)["tt"][25]
    return found


def current(deck, polarity, gate, drain, length="20n"):
    device = devices.Device(polarity, "R")
    sign = device.sign
    text = deck("device_point.sp", cards=kit.model_card("tt"), model=device.model, gate=sign * gate,
                drain=sign * drain, length=length)
    return spice.run(text, ["current"])["current"]


# each figure against operating points of a separate deck

@pytest.mark.parametrize("polarity", devices.POLARITIES)
def test_currents_agree_with_operating_points(build, deck, figures, polarity):
    found = figures[polarity]
    assert found["ion"] == pytest.approx(current(deck, polarity, 0.7, 0.7), rel=1e-4)
    assert found["idlin"] == pytest.approx(current(deck, polarity, 0.7, 0.05), rel=1e-4)
    assert found["ion40"] == pytest.approx(current(deck, polarity, 0.7, 0.7, "40n"), rel=1e-4)
    assert found["ion40"] < found["ion"]


@pytest.mark.parametrize("polarity", devices.POLARITIES)
def test_conductances_are_central_differences_of_two_operating_points(build, deck, figures, polarity):
    found = figures[polarity]
    gm = (current(deck, polarity, 0.705, 0.7) - current(deck, polarity, 0.695, 0.7)) / 0.01
    gds = (current(deck, polarity, 0.7, 0.705) - current(deck, polarity, 0.7, 0.695)) / 0.01
    assert found["gm"] == pytest.approx(gm, rel=1e-3)
    assert found["gds"] == pytest.approx(gds, rel=1e-3)
    assert found["gm"] > 5 * found["gds"] > 0


@pytest.mark.parametrize("polarity", devices.POLARITIES)
def test_threshold_and_swing_sit_at_their_currents(build, deck, figures, polarity):
    found = figures[polarity]
    assert current(deck, polarity, found["vth"], 0.05) == pytest.approx(THRESHOLD_CURRENT, rel=1e-3)
    lower = found["vth"] - found["swing"] / 1000
    assert current(deck, polarity, lower, 0.05) == pytest.approx(THRESHOLD_CURRENT / 10, rel=1e-3)
    assert 0.2 < found["vth"] < 0.4
    assert 60 < found["swing"] < 90


@pytest.mark.parametrize("polarity", devices.POLARITIES)
def test_gate_capacitance_is_the_charge_of_a_gate_step(build, deck, figures, polarity):
    device = devices.Device(polarity, "R")
    low, high = sorted((device.sign * 0.69, device.sign * 0.71))
    text = deck("device_gate_charge.sp", cards=kit.model_card("tt"), model=device.model, low=low, high=high)
    assert figures[polarity]["cgg"] == pytest.approx(spice.run(text, ["cgg"])["cgg"], rel=1e-3)

    # oxide capacitance of the fin's perimeter over the drawn length, without fringe or overlap
    oxide = 3.9 * 8.854e-12 / 1e-9 * 3 * (2 * 32e-9 + 6.5e-9) * 20e-9
    assert 0.7 * oxide < figures[polarity]["cgg"] < 2 * oxide


# cards

def test_zero_deltas_leave_the_card_as_it_is():
    settings = devices.settings()
    card = devices.kit_card(devices.Device("nfet", "R"))
    varied = devices.varied_card(card, settings.parameters, {name: 0.0 for name in settings.names()})
    for parameter in settings.parameters:
        assert kit.card_value(varied, parameter.card) == kit.card_value(card, parameter.card)


def test_deltas_move_the_card_in_their_units():
    settings = devices.settings()
    card = devices.kit_card(devices.Device("nfet", "R"))
    varied = devices.varied_card(card, settings.parameters, {"PHIG": -10, "U0": 5, "XL": 1.5, "EOT": -20})
    assert kit.card_value(varied, "phig") == pytest.approx(4.372 - 0.010)
    assert kit.card_value(varied, "u0") == pytest.approx(0.0252 * 1.05)
    assert kit.card_value(varied, "xl") == pytest.approx(1e-9 + 1.5e-9)
    assert kit.card_value(varied, "eot") == pytest.approx(1e-9 * 0.8)
    assert kit.card_value(varied, "eotbox") == kit.card_value(card, "eotbox")


def test_a_garbled_card_value_fails():
    card = devices.kit_card(devices.Device("nfet", "R")).replace("phig    = 4.372", "phig    = 4.3x72")
    with pytest.raises(kit.KitError, match="phig"):
        kit.card_value(card, "phig")
    with pytest.raises(kit.KitError, match="phig"):
        devices.varied_card(card, devices.settings().parameters, {"PHIG": 1.0})


def test_a_repeated_or_missing_parameter_fails():
    card = devices.kit_card(devices.Device("nfet", "R"))
    with pytest.raises(kit.KitError, match="2 values"):
        kit.card_value(card + "+phig = 4.4\n", "phig")
    with pytest.raises(kit.KitError, match="0 values"):
        kit.card_value(card, "nosuchparameter")


def test_a_missing_or_empty_card_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="missing"):
        kit.model_cards(tmp_path / "7nm_XX.pm")
    empty = tmp_path / "empty.pm"
    empty.write_text("* no card here\n")
    with pytest.raises(kit.KitError, match="no .model"):
        kit.model_cards(empty)


def test_a_card_that_never_reaches_the_threshold_current_fails(build):
    device = devices.Device("nfet", "R")
    dead = kit.with_values(devices.kit_card(device), {"phig": 6.0})
    with pytest.raises(spice.SimulationError, match="deck"):
        devices.measure(device, {"dead": dead}, (25,))


def test_a_card_of_the_other_type_is_refused():
    with pytest.raises(devices.ParameterError, match="nfet"):
        devices.deck(devices.Device("nfet", "R"), {"p": devices.kit_card(devices.Device("pfet", "R"))})


def test_effective_width_of_the_tt_card():
    assert devices.effective_width(devices.kit_card(devices.Device("pfet", "SL"))) == pytest.approx(211.5e-9)


# configuration

def test_every_parameter_of_the_configuration_is_on_the_cards():
    settings = devices.settings()
    assert settings.names() == ["PHIG", "U0", "XL", "EOT"]
    for polarity in devices.POLARITIES:
        card = devices.kit_card(devices.Device(polarity, "L"))
        for parameter in settings.parameters:
            assert math.isfinite(kit.card_value(card, parameter.card))


@pytest.mark.parametrize("change, message", [
    (("limit = 150", 'limit = "x"'), "wrong type"),
    (('change = "shift"', 'change = "offset"'), "shift or scale"),
    (("step = 0.5", "step = 200"), "step < limit"),
    (("PHIG = -1, U0 = 1", "PHIG = -2, U0 = 1"), "not -1 or 1"),
    (("evaluations = ", "counted = "), "evaluations"),
    (('card = "phig"\n', ""), "no 'card'"),
    (("[fit]", "[fit"), "does not parse"),
])
def test_a_broken_configuration_names_the_file_and_key(tmp_path, change, message):
    text = (devices.ROOT / "config" / "params.toml").read_text()
    assert change[0] in text
    path = tmp_path / "params.toml"
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(devices.ParameterError, match=re.escape(message)) as error:
        devices.settings(path)
    assert str(path) in str(error.value)


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(devices.ParameterError, match="missing"):
        devices.settings(tmp_path / "params.toml")


def test_temperatures_outside_the_junction_range_are_named():
    assert devices.extrapolated((-40, 25, 125)) == []
    assert devices.extrapolated((-41, 25, 125.5)) == [-41, 125.5]
    assert devices.temperature_label(-40) == "tm40"


def test_untrusted_measure_reads_nothing_from_the_cache(tmp_path):
    device = devices.Device("nfet", "R")
    cards = {"tt": devices.kit_card(device)}
    build = tmp_path / "build"
    first = devices.measure(device, cards, (25,), build=build)
    (entry,) = [path for path in (build / "cache").rglob("*.json")]
    values, seconds = spice.read_cache(entry)
    spice.write_cache(entry, {key: 2 * value for key, value in values.items()}, seconds)

    trusted = devices.measure(device, cards, (25,), build=build)
    assert trusted["tt"][25]["ion"] == pytest.approx(2 * first["tt"][25]["ion"])
    assert devices.measure(device, cards, (25,), build=build, trusted=False) == first
