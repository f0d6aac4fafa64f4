import json
import math
import re

import numpy as np
import pytest

from conftest import ROOT, listed_misses
from imsep import kit, spice
from imsep.corners import devices
from imsep.variation import matching, population, report, study
from imsep.variation.population import PopulationError


@pytest.fixture(scope="module")
def settings():
    return devices.settings()


# operating-point checks by hand

def test_thermal_floor_is_four_kt_over_q():
    # k/q = 86.17 uV/K, so 4 kT/q at 298.15 K is 102.77 mV and at 398.15 K 137.24 mV
    assert matching.thermal_floor(25) == pytest.approx(0.10277, abs=2e-5)
    assert matching.thermal_floor(125) == pytest.approx(0.13724, abs=2e-5)


@pytest.mark.parametrize("value, passed", [(0.10, True), (0.1000001, False), (0.0999, True), (math.nan, False)])
def test_leakage_check_holds_at_its_limit_and_fails_just_past_it(value, passed):
    assert matching.Check("leakage", value, 0.10, "at most").passed is passed


@pytest.mark.parametrize("value, passed", [(0.1028, True), (0.1027, False), (math.nan, False)])
def test_vds_check_holds_at_four_kt_and_fails_just_below(value, passed):
    assert matching.Check("vds", value, matching.thermal_floor(25), "at least").passed is passed


def _values(leakage=1e-11, vds=0.2):
    values = {"nfet.leakage": leakage, "pfet.leakage": leakage}
    for polarity in matching.POLARITIES:
        key = f"{polarity}.0"
        values.update({f"{key}.reference.{role}.vds.diode": vds for role in matching.ROLES["reference"]})
        values.update({f"{key}.cascode.{label}.vds.N{device}": vds for label in matching.CASCODE_CURRENTS
                       for device in range(1, 5)})
        values.update(_curves(f"{key}.hysteresis", vds))
    return values


def _curves(key, vds, shift=0.03, slope=0.0):
    """An S whose folds are at y = -shift +- 0.04 (both below y = 0.012 by default), every Vds vds plus slope y."""
    points = matching.sweep_points()
    values = {}
    for edge, sign in (("up", 1), ("down", -1)):
        y = sign * matching.SWEEP_STEP * np.arange(points)
        u = y + shift
        x = 0.002 - u ** 3 + 3 * 0.04 ** 2 * u
        values.update({f"{key}.{edge}.{index}": value for index, value in enumerate(x)})
        for device in range(1, 5):
            values.update({f"{key}.fold_vds.N{device}.{edge}.{index}": vds + slope * y[index]
                           for index in range(points)})
    return values


def test_operating_checks_name_the_device_that_fails():
    checks = matching.operating_checks(_values(vds=0.09), "R")
    failed = [check.name for check in checks if not check.passed]
    assert "R nfet cascode.sub N1 Vds" in failed
    assert "R pfet hysteresis N3 at the upward trip Vds" in failed
    with pytest.raises(matching.OperatingPointError, match="R nfet cascode.sub N1 Vds is 0.09"):
        matching.require(checks)


def test_operating_checks_fail_on_leakage_above_a_tenth_of_iin():
    checks = matching.operating_checks(_values(leakage=1.01e-9), "R")
    assert [check.name for check in checks if not check.passed] == ["R nfet leakage at Vgs = 0",
                                                                    "R pfet leakage at Vgs = 0"]
    assert all(check.passed for check in matching.operating_checks(_values(leakage=1.0e-9), "R"))


def test_operating_checks_fail_on_missing_input():
    values = _values()
    del values["pfet.leakage"]
    assert not all(check.passed for check in matching.operating_checks(values, "R"))
    with pytest.raises(matching.OperatingPointError, match="no Vds"):
        matching.operating_checks({"nfet.leakage": 1e-12, "pfet.leakage": 1e-12}, "R")


@pytest.mark.parametrize("key", ["nfet.0.cascode.10u.vds.N2", "pfet.0.reference.long.vds.diode",
                                 "nfet.0.hysteresis.fold_vds.N3.up.5"])
def test_operating_checks_fail_on_a_missing_or_nan_vds(key):
    values = _values()
    assert all(check.passed for check in matching.operating_checks(values, "R"))
    values[key] = math.nan
    assert not all(check.passed for check in matching.operating_checks(values, "R"))
    del values[key]
    assert not all(check.passed for check in matching.operating_checks(values, "R"))


# the hysteresis Vds at its folds

def test_fold_vds_is_read_at_the_vertex_not_the_nearest_sample():
    # folds at y = -0.031 + 0.04 = 9 mV and -71 mV, between samples, and Vds rising 2 V/V along the sweep
    values = _curves("k", 0.2, shift=0.031, slope=2.0)
    found = matching.fold_vds(values, "k", "test")
    # the parabola through the samples of the cubic puts the vertex 1.7e-5 V off the fold
    assert found["N1 at the upward trip"] == pytest.approx(0.2 + 2 * 0.009, abs=1e-4)
    assert found["N4 at the downward trip"] == pytest.approx(0.2 - 2 * 0.071, abs=1e-4)
    # the nearest sample is 1 mV away, so it reads 2 mV off
    nearest = values["k.up.4"]
    assert nearest and abs(found["N1 at the upward trip"] - (0.2 + 2 * 0.008)) > 1.5e-3


def test_fold_vds_moves_smoothly_as_the_fold_crosses_a_sample():
    shifts = np.linspace(0.029, 0.033, 41)
    readings = [matching.fold_vds(_curves("k", 0.2, shift=shift, slope=2.0), "k", "test")["N2 at the upward trip"]
                for shift in shifts]
    # 2 V/V over 0.1 mV a step is 0.2 mV; a jump to the next sample would be 4 mV
    assert np.max(np.abs(np.diff(readings) + 2 * np.diff(shifts))) < 2e-5


def test_fold_vds_gives_nan_for_a_missing_sample_and_raises_without_folds():
    values = _curves("k", 0.2)
    del values["k.fold_vds.N2.up.5"]
    found = matching.fold_vds(values, "k", "test")
    assert math.isnan(found["N2 at the upward trip"]) and math.isfinite(found["N1 at the upward trip"])
    del values["k.up.7"]
    with pytest.raises(spice.SimulationError):
        matching.fold_vds(values, "k", "test")


# worst case of each device's own Vds

FLOOR = matching.thermal_floor(25)


def _planted(fast=0.015, slow=0.03):
    """Planted sigmas of PHIG alone: 15 mV within the die, and die legs of fast and slow."""
    within = np.zeros((2, 4))
    within[:, 0] = 0.015
    legs = {name: np.full((2, 4), 0.01) for name in ("fast", "slow")}
    legs["fast"][:, 0], legs["slow"][:, 0] = fast, slow
    return population.Planted(100, 6, within, legs["fast"], legs["slow"])


SIGNS = np.array([[-1.0, 1, -1, -1], [1, 1, -1, -1]])


def _worst_inputs(vds=0.3):
    """Nominal Vds and gradients of every saturated device, one transistor at 0.1 V/V in PHIG (drops of 6 to 10 mV)."""
    nominal = {polarity: {name: vds for names in matching.SATURATED.values() for name in names}
               for polarity in matching.POLARITIES}
    gradients = {}
    for polarity in matching.POLARITIES:
        for structure, names in matching.SATURATED.items():
            gradient = np.zeros((len(matching.ROLES[structure]), 4))
            gradient[0, 0] = 0.1
            gradients.update({(polarity, name): gradient for name in names})
    return nominal, gradients


def test_three_sigma_drop_by_hand():
    # Two transistors at +1 V/V in PHIG: within 2 (15 mV)^2, and the die moves both, so its gradient is 2.
    # For the nfet the fast side (PHIG down) lowers Vds, so the fast leg (15 mV) counts: 3 sqrt(4.5e-4 + 9e-4).
    gradient = np.zeros((2, 4))
    gradient[:, 0] = 1.0
    planted = _planted(fast=0.015, slow=0.03)
    drop = matching.vds_drop(gradient, planted.within[0], planted.fast[0], planted.slow[0], SIGNS[0])
    assert drop == pytest.approx(3 * math.sqrt(2 * 0.015 ** 2 + (2 * 0.015) ** 2), rel=1e-12)
    # With the gradient's sign swapped the slow side lowers Vds, and the slow leg (30 mV) counts.
    drop = matching.vds_drop(-gradient, planted.within[0], planted.fast[0], planted.slow[0], SIGNS[0])
    assert drop == pytest.approx(3 * math.sqrt(2 * 0.015 ** 2 + (2 * 0.03) ** 2), rel=1e-12)
    # The pfet's fast side is PHIG up, so there the slow leg counts for the first gradient.
    drop = matching.vds_drop(gradient, planted.within[1], planted.fast[1], planted.slow[1], SIGNS[1])
    assert drop == pytest.approx(3 * math.sqrt(2 * 0.015 ** 2 + (2 * 0.03) ** 2), rel=1e-12)


@pytest.mark.parametrize("fast, slow", [(0.01, 0.03), (0.03, 0.01)])
def test_the_leg_that_lowers_vds_is_taken_whichever_is_larger(fast, slow):
    total = np.array([2.0, -2.0, 0.5, -0.5])
    signs = np.array([-1.0, -1.0, 1.0, 1.0])
    # a fast delta moves abs(Vds) by total * sign: -2, +2, +0.5, -0.5
    assert list(matching.lowering_legs(total, fast, slow, signs)) == [fast, slow, slow, fast]


@pytest.mark.parametrize("offset, passed", [(1e-6, True), (-1e-6, False)])
def test_worst_check_holds_just_inside_its_limit_and_fails_just_past_it(offset, passed):
    # nfet cascode.sub N4 alone at 1 V/V in PHIG on two transistors; every other device as _worst_inputs
    planted = _planted()
    nominal, gradients = _worst_inputs()
    gradient = np.zeros((4, 4))
    gradient[[1, 3], 0] = 1.0
    gradients[("nfet", "cascode.sub N4")] = gradient
    drop = 3 * math.sqrt(2 * 0.015 ** 2 + (2 * 0.015) ** 2)
    nominal["nfet"]["cascode.sub N4"] = FLOOR + drop + offset
    checks = matching.worst_checks(nominal, gradients, planted, SIGNS, "R")
    assert len(checks) == 2 * sum(map(len, matching.SATURATED.values()))
    check = next(check for check in checks if check.name == "R nfet cascode.sub N4 Vds")
    assert check.drop == pytest.approx(drop, rel=1e-12) and check.passed is passed
    assert [other.name for other in checks if not other.passed] == ([] if passed else [check.name])


@pytest.mark.parametrize("first, second", [(0.04, 0.06), (0.06, 0.04)])
def test_the_least_margin_is_the_larger_drop_in_either_order(first, second):
    planted = _planted()
    nominal, gradients = _worst_inputs()
    for name, size in (("cascode.1u N2", first), ("hysteresis N3 at the upward trip", second)):
        gradient = np.zeros((4, 4))
        gradient[2, 0] = size / (3 * 0.015 * math.sqrt(2))
        gradient[3, 0] = -gradient[2, 0]
        gradients[("pfet", name)] = gradient
    checks = matching.worst_checks(nominal, gradients, planted, SIGNS, "L")
    least = matching.least_margin(checks)
    larger = "cascode.1u N2" if first > second else "hysteresis N3 at the upward trip"
    assert least.name == f"L pfet {larger} Vds"
    assert least.drop == pytest.approx(max(first, second), rel=1e-9)
    assert least.value == pytest.approx(0.3 - max(first, second), rel=1e-9)


def test_worst_checks_fail_on_missing_or_garbled_input():
    planted = _planted()
    nominal, gradients = _worst_inputs()
    assert all(check.passed for check in matching.worst_checks(nominal, gradients, planted, SIGNS, "R"))

    def failed(nominal, gradients):
        return [check.name for check in matching.worst_checks(nominal, gradients, planted, SIGNS, "R")
                if not check.passed]

    missing = {polarity: dict(names) for polarity, names in nominal.items()}
    del missing["nfet"]["reference.short diode"]
    assert failed(missing, gradients) == ["R nfet reference.short diode Vds"]
    for change in ({("pfet", "cascode.sub N4"): None}, {("pfet", "cascode.sub N4"): np.zeros((4, 3))},
                   {("pfet", "cascode.sub N4"): np.full((4, 4), math.nan)}):
        garbled = {key: value for key, value in {**gradients, **change}.items() if value is not None}
        assert failed(nominal, garbled) == ["R pfet cascode.sub N4 Vds"]
    nan_nominal = {polarity: dict(names) for polarity, names in nominal.items()}
    nan_nominal["pfet"]["hysteresis N1 at the downward trip"] = math.nan
    assert failed(nan_nominal, gradients) == ["R pfet hysteresis N1 at the downward trip Vds"]
    # a NaN comes first in the least margin, whatever the other figures
    nan_check = matching.least_margin(matching.worst_checks(nan_nominal, gradients, planted, SIGNS, "R"))
    assert nan_check.name == "R pfet hysteresis N1 at the downward trip Vds"


def test_no_check_has_no_least_margin():
    with pytest.raises(matching.OperatingPointError):
        matching.least_margin([])


# trip points

def test_trip_points_of_an_s_with_both_folds_on_one_side():
    curves = _curves("k", 0.2)
    rising = [curves[f"k.up.{index}"] for index in range(matching.sweep_points())]
    falling = [curves[f"k.down.{index}"] for index in range(matching.sweep_points())]
    up, down, folds = matching.trip_points(rising, falling, "test")
    # x = 0.002 - u^3 + 3 b^2 u has its maximum 0.002 + 2 b^3 at u = b and its minimum at u = -b
    assert up == pytest.approx(0.002 + 2 * 0.04 ** 3, abs=1e-9)
    assert down == pytest.approx(0.002 - 2 * 0.04 ** 3, abs=1e-9)
    assert folds == (("up", round(0.01 / matching.SWEEP_STEP)), ("down", round(0.07 / matching.SWEEP_STEP)))


def test_trip_points_fail_without_hysteresis_or_with_the_folds_swapped():
    points = matching.sweep_points()
    falling_line = [0.001 * index for index in range(points)]
    rising_line = [-0.001 * index for index in range(points)]
    with pytest.raises(spice.SimulationError, match="0 minima and 0 maxima"):
        matching.trip_points(rising_line, falling_line, "line")

    # an upside-down S: minimum above the maximum
    y = matching.SWEEP_STEP * np.arange(points)
    rising = list(y ** 3 - 3 * 0.04 ** 2 * y)
    falling = list(-(y ** 3) + 3 * 0.04 ** 2 * y)
    with pytest.raises(spice.SimulationError, match="not one fold each way"):
        matching.trip_points(rising, falling, "swapped")

    with pytest.raises(spice.SimulationError, match="do not meet at zero"):
        matching.trip_points([1.0] + rising[1:], falling, "apart")


# decks

def test_decks_carry_one_card_per_varied_transistor(settings):
    role = matching.Role("nfet", "cascode", "N3")
    (static, expected), (diodes, _), (hysteresis, _) = matching.decks("R", [{role: {"PHIG": 0.01}}, {}], settings)
    assert static.splitlines()[0].startswith("* imsep matching circuits R nominal: 2 copies")
    assert static.count(".model n_cas_n3_0 ") == 1 and "n_cas_n3_1" not in static
    assert "n_cas_n3" not in diodes and "n_cas_n3" not in hysteresis
    assert "nfet.1.cascode.sub.lnratio" in expected


def test_decks_refuse_no_copies_and_an_unknown_flavour(settings):
    with pytest.raises(ValueError):
        matching.decks("R", [], settings)
    with pytest.raises(Exception, match="nokit"):
        matching.decks("nokit", [{}], settings)


def test_series_lines_are_stored_by_index_and_garbled_ones_fail():
    values = spice.parse("SERIES a.up 1 2.5 -3E-03\nRESULT b 4\n", "deck.sp", ["a.up.2", "b"])
    assert values == {"a.up.0": 1.0, "a.up.1": 2.5, "a.up.2": -0.003, "b": 4.0}
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.parse("SERIES a 1 x\n", "deck.sp")
    with pytest.raises(spice.SimulationError, match="printed twice"):
        spice.parse("SERIES a 1 2\nRESULT a.1 3\n", "deck.sp")


def test_a_deck_of_one_type_and_structure_holds_nothing_else(settings):
    copies = [{matching.Role(polarity, "cascode", "N1"): {"PHIG": 0.01} for polarity in matching.POLARITIES}] * 2
    cuts = matching.split_decks("R", copies, settings, "die 7", "static")
    assert [(copy, polarity, structure) for copy, polarity, structure, _, _ in cuts][:4] == [
        (0, "nfet", "reference"), (0, "nfet", "cascode"), (0, "nfet", "linear"), (0, "pfet", "reference")]
    assert len(cuts) == 2 * 2 * 3
    _, _, _, deck, expected = cuts[1 + 3]
    assert "p_cas_n1_0" in deck and "n_cas_n1_0" not in deck and "p0r" not in deck and "p0l" not in deck
    assert set(expected) == {"pfet.leakage"} | {f"pfet.0.cascode.{current}.{name}" for current in matching.CASCODE_CURRENTS
                                                for name in ("vin_half", "lnratio", "vds.N1", "vds.N2", "vds.N3",
                                                             "vds.N4")}
    for part, structure in (("diodes", "reference"), ("hysteresis", "hysteresis")):
        cuts = matching.split_decks("R", copies, settings, "die 7", part)
        assert {held for _, _, held, _, _ in cuts} == {structure} and len(cuts) == 2 * 2


def test_results_of_a_cut_deck_move_to_their_copy():
    values = {"nfet.0.cascode.sub.lnratio": 1.0, "pfet.0.hysteresis.up.3": 2.0, "nfet.leakage": 3.0}
    assert matching.renumbered(values, 4) == {"nfet.4.cascode.sub.lnratio": 1.0, "pfet.4.hysteresis.up.3": 2.0,
                                              "nfet.leakage": 3.0}


# printed digits

def _significant(value):
    """The fewest significant digits that give the value back."""
    return next(digits for digits in range(1, 18) if float(f"{value:.{digits}g}") == value)


def test_matching_results_carry_ten_significant_digits(build, settings):
    # echo printed six whatever numdgt said, so each of these came back from six digits or fewer
    values = matching.run_die("R", [{}], settings, "digits")
    for key in ("nfet.0.reference.short.lnidlin", "pfet.0.reference.long.vgs", "nfet.0.reference.short.swing",
                "nfet.0.cascode.1u.lnratio", "pfet.0.cascode.10u.vin_half", "nfet.0.hysteresis.up.40", "pfet.leakage"):
        assert _significant(values[key]) >= 10, f"{key} = {values[key]!r}"


def _crossing_deck(deck, level, measured=True, start=0):
    crossing = spice.render("matching_crossing.sp", result="found", level=f"{math.log(level):.12g}")
    measure = f"meas dc measured find v(a) when logcurrent={math.log(level):.12g}\nprint measured" if measured else ""
    return deck("diode_crossing.sp", crossing=crossing, measure=measure, start=start)


# the diode's voltage at a current by hand, with ngspice's own Boltzmann constant and charge
THERMAL_VOLTAGE = 1.38064852e-23 * 300.15 / 1.6021766208e-19


def _diode_current(voltage):
    return 1e-14 * (math.exp(voltage / THERMAL_VOLTAGE) - 1)


@pytest.mark.parametrize("voltage", [0.4764, 0.499])
def test_crossing_gives_the_diode_voltage_by_hand(build, deck, voltage):
    # 0.499 V lies in the sweep's last interval
    values = spice.run(_crossing_deck(deck, _diode_current(voltage)), ["found", "measured"])
    assert values["found"] == pytest.approx(voltage, abs=1e-9)
    assert values["measured"] == pytest.approx(voltage, abs=1e-6)


def test_crossing_in_the_first_interval_gives_the_diode_voltage_by_hand(build, deck):
    # meas finds no crossing in the first interval, so only the hand value stands
    values = spice.run(_crossing_deck(deck, _diode_current(0.3013), measured=False, start=0.3), ["found"])
    assert values["found"] == pytest.approx(0.3013, abs=1e-9)


@pytest.mark.parametrize("current", [1e-4, 1e-19, 1e-17])
def test_a_level_not_crossed_or_a_cubic_outside_its_samples_stops_the_run(build, deck, current):
    # from 0 V the log current rises from the deck's 1e-18 A floor, so the cubic at 1e-17 A leaves its interval
    with pytest.raises(spice.SimulationError, match="divide|Can't evaluate|indexing a scalar"):
        spice.run(_crossing_deck(deck, current, measured=False), ["found"])


def test_swing_curvature_in_phig_agrees_with_a_fine_sweep(build, settings, monkeypatch):
    # A straight line between 2 mV samples put the nfet swing's second derivative in PHIG at -0.0246 1/V
    # against -0.0302 from a 20 uV sweep (19%). The cubic gives -0.0315. The fine sweeps themselves differ
    # by 4.6% (50 uV gave -0.0316), the decks' convergence at that step.
    role = matching.Role("nfet", "reference", "short")
    step = matching.HESSIAN_STEPS["PHIG"]
    copies = [{role: {"PHIG": -step}}, {}, {role: {"PHIG": step}}]

    def curvature():
        _, (sweep, expected), _ = matching.decks("R", copies, settings, "swing curvature", only=[("reference",)] * 3)
        values = spice.run(sweep, expected)
        low, centre, high = (values[f"nfet.{copy}.reference.short.swing"] for copy in range(3))
        return (low - 2 * centre + high) / step ** 2

    coarse = curvature()
    monkeypatch.setattr(matching, "DIODE_STEP", 2e-5)
    assert coarse == pytest.approx(curvature(), rel=0.08)
    assert coarse < -0.01


# ngspice

@pytest.mark.parametrize("flavour", ["R", "L", "SL"])
def test_operating_points_hold_at_25c(build, settings, flavour):
    _, observed, checks = matching.nominal(flavour, settings)
    assert all(check.passed for check in checks) and len(checks) > 40
    assert observed["nfet"]["hysteresis"][0] > 1e-3


def test_slvt_mirror_at_125c_fails_by_name(build, settings):
    # at 700 nA the pfet leakage stays below Iin/10 at 125 C, and the pfet diodes fall below 4 kT/q (137.2 mV)
    with pytest.raises(matching.OperatingPointError,
                       match=r"SL pfet reference\.short diode Vds is 0\.1359, at least 0\.1372") as raised:
        matching.nominal("SL", settings, temperature=125)
    assert "leakage" not in str(raised.value)


def test_vgs_at_iin_moves_one_for_one_with_phig(build, settings):
    # In subthreshold the drain current goes as exp((Vgs - Vth) / n kT/q) and PHIG moves Vth one for one,
    # so a diode at fixed current follows PHIG less only the drain's pull on Vth (DIBL).
    role = matching.Role("nfet", "reference", "short")
    step = 0.005
    values = matching.run_die("R", [{role: {"PHIG": step}}, {role: {"PHIG": -step}}], settings, "hand check")
    slope = (values["nfet.0.reference.short.vgs"] - values["nfet.1.reference.short.vgs"]) / (2 * step)
    assert 0.9 < slope < 1.02


# report

def test_report_needs_a_summary_and_a_readable_one(tmp_path):
    with pytest.raises(PopulationError, match="no stage-2 summary"):
        report.write(tmp_path / "separation.md", [])
    (tmp_path / "R").mkdir()
    (tmp_path / "R" / "summary.json").write_text("{not json")
    with pytest.raises(PopulationError, match="does not read"):
        report.summaries(tmp_path)
    (tmp_path / "R" / "summary.json").write_text(json.dumps({"flavour": "R"}))
    assert report.summaries(tmp_path) == [{"flavour": "R"}]


def test_operating_points_on_a_die_three_sigma_fast_are_the_listed_misses(build, settings, record_property):
    spread = study.three_sigma_phig(population.settings())
    assert spread == pytest.approx(3 * math.hypot(0.015, 0.015))
    failed, lines = set(), []
    for flavour in ("R", "L", "SL"):
        checks = matching.fast_die(flavour, settings, spread)
        missed = [check for check in checks if not check.passed]
        if missed:
            failed.add(flavour)
        lines += [f"{check.name}: {1e3 * check.value:.1f} mV" for check in missed]
    record_property("printed", "\n".join(["operating point on the fast die:"] + lines))
    assert failed == listed_misses("operating"), "\n".join(lines)


# worst case of each device's own Vds, simulated

@pytest.fixture(scope="module")
def worst_case(tmp_path_factory):
    """Each flavour's nominal die, Vds sensitivities and worst-case checks, measured once in a worker."""
    settings = devices.settings()
    found = {}

    def measure(flavour):
        if flavour not in found:
            with pytest.MonkeyPatch.context() as patch:
                patch.setenv("IMSEP_BUILD", str(tmp_path_factory.mktemp(f"worst_{flavour}")))
                values, _, _ = matching.nominal(flavour, settings)
                merged, structure_roles, _ = matching.run_sensitivity_decks(flavour, settings, jobs=1)
            gradients = matching.vds_sensitivities(merged, structure_roles)
            checks = matching.worst_checks(matching.die_vds(values), gradients, population.settings(),
                                           population.directions(settings), flavour)
            found[flavour] = values, gradients, checks
        return found[flavour]
    return measure


def _pending_reason(key):
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.split(None, 1)[:1] == [key]:
            return line.split(None, 1)[1]
    raise AssertionError(f"signoff/pending has no row {key}")


def test_worst_case_operating_points_are_the_listed_misses(worst_case, record_property):
    failed, lines = set(), []
    for flavour in ("R", "L", "SL"):
        _, _, checks = worst_case(flavour)
        least = matching.least_margin(checks)
        lines.append(f"{flavour}: least margin {100 * matching.margin(least):.1f}% at {least.name}, "
                     f"{1e3 * least.value:.1f} mV after a drop of {1e3 * least.drop:.1f} mV")
        missed = [check for check in checks if not check.passed]
        lines += [f"  {check.name}: {1e3 * check.value:.1f} mV" for check in missed]
        if not missed:
            continue
        failed.add(flavour)
        reason = _pending_reason(f"miss:worst_vds:{flavour}")
        for check in missed:
            device = check.name.split(" ", 1)[1].removesuffix(" Vds")
            listed = re.search(re.escape(device) + r" at (\d+\.\d) mV", reason)
            assert listed, f"miss:worst_vds:{flavour} does not name {device}"
            assert float(listed.group(1)) == pytest.approx(1e3 * check.value, abs=0.15), device
    record_property("printed", "\n".join(["three sds of each device's own Vds:"] + lines))
    assert failed == listed_misses("worst_vds"), "\n".join(lines)


def test_a_die_at_the_linear_worst_point_gives_the_predicted_vds(build, settings, worst_case, record_property):
    # The point of the three-sd ellipsoid furthest down the gradient of R's nfet cascode N4 at 10 nA: each
    # transistor's within-die deltas along -g sigma^2 and the die delta along -G leg^2, scaled so that the
    # linear change is three sds. A factor of 2 in g or a swapped sign would put the simulated Vds a whole
    # drop (about 86 mV) off the prediction.
    _, gradients, checks = worst_case("R")
    gradient = gradients[("nfet", "cascode.sub N4")]
    planted = population.settings()
    signs = population.directions(settings)
    within, total = planted.within[0], gradient.sum(axis=0)
    legs = np.array([planted.fast[0, p] if total[p] * signs[0, p] < 0 else planted.slow[0, p] for p in range(4)])
    sd = math.sqrt(np.sum((gradient * within) ** 2) + np.sum((total * legs) ** 2))
    check = next(check for check in checks if check.name == "R nfet cascode.sub N4 Vds")
    assert check.drop == pytest.approx(3 * sd, rel=1e-12)

    die = -3 * total * legs ** 2 / sd
    deltas = -3 * gradient * within ** 2 / sd
    copy = {matching.Role("nfet", "cascode", role): dict(zip(matching.PARAMETERS, map(float, die + deltas[index])))
            for index, role in enumerate(matching.ROLES["cascode"])}
    values = matching.run_die("R", [copy], settings, "worst point of nfet cascode.sub N4")
    simulated = abs(values["nfet.0.cascode.sub.vds.N4"])
    record_property("printed", f"R nfet cascode.sub N4: nominal {1e3 * (check.value + check.drop):.1f} mV, linear "
                               f"worst {1e3 * check.value:.1f} mV, simulated at that point {1e3 * simulated:.1f} mV")
    assert simulated == pytest.approx(check.value, abs=0.05 * check.drop)


def test_hysteresis_keeps_both_folds_with_a_latch_mismatch(build, settings):
    # 85 mV on N3 alone is four sigmas of the N3-N4 difference; at a 120 mV sweep a fold was lost
    role = matching.Role("nfet", "hysteresis", "N3")
    values = matching.run_die("R", [{role: {"PHIG": 0.085}}], settings, "latch mismatch")
    width, _ = matching.observables(values, 1)[0]["nfet"]["hysteresis"]
    assert 0 < width < 3.9e-3


@pytest.mark.parametrize("polarity", ["nfet", "pfet"])
def test_a_card_cut_once_equals_the_card_each_parameter_is_searched_for(settings, polarity):
    deltas = {"PHIG": 0.0123, "U0": -0.031, "XL": 4.4e-10, "EOT": 0.02}
    units = {parameter.name: deltas[parameter.name] / parameter.unit_value for parameter in settings.parameters}
    searched = devices.varied_card(devices.kit_card(devices.Device(polarity, "L")), settings.parameters, units)
    assert matching.varied_card(polarity, "L", settings, deltas, "copy_3") == kit.with_values(searched, {},
                                                                                           name="copy_3")


# Hessians

@pytest.fixture(scope="module")
def measured_hessians():
    """The R Hessians that imsep population measured for make test, with their ngspice seconds."""
    folder = devices.ROOT / "build" / "stats" / "R"
    if not (folder / "summary.json").exists():
        pytest.fail(f"{folder} holds no Hessians; make population writes them")
    seconds = json.loads((folder / "summary.json").read_text())["ngspice_seconds"]["hessians"]
    return matching.read_hessians(folder / "sensitivities.json"), seconds


def _scaled(hessian, structure):
    """Each entry times its two steps: the second-order part of an observable's change at one step."""
    steps = matching.hessian_steps(structure)
    return hessian * np.outer(steps, steps)


def _square_symmetric_and_finite(found):
    for polarity in matching.POLARITIES:
        for structure, names in matching.OBSERVABLES.items():
            count = 4 * len(matching.ROLES[structure])
            hessian = found[(polarity, structure)]
            assert hessian.shape == (len(names), count, count)
            assert np.array_equal(hessian, hessian.transpose(0, 2, 1))
            assert np.all(np.isfinite(hessian))
    assert found[("nfet", "linear")].shape[1:] == (8, 8) and found[("pfet", "cascode")].shape[1:] == (16, 16)


def _linear_pair_two_devices_apart(found):
    # The two devices have separate nodes, so a cross term holds only the printed digits (twelve, on
    # values below 0.1) and the decks' convergence. The bound is that of six digits.
    for polarity in matching.POLARITIES:
        scaled = _scaled(found[(polarity, "linear")][0], "linear")
        assert np.abs(scaled[:4, 4:]).max() < 2e-7
        assert np.abs(scaled[:4, :4] + scaled[4:, 4:]).max() < 2e-7
        assert np.abs(scaled[:4, :4]).max() > 1e-3


def _short_nfet_at_twice_the_step(settings):
    """One die of three copies: the short nfet reference at -2h, 0 and +2h of the PHIG Hessian step."""
    role = matching.Role("nfet", "reference", "short")
    step = 2 * matching.HESSIAN_STEPS["PHIG"]
    return matching.run_die("R", [{role: {"PHIG": -step}}, {}, {role: {"PHIG": step}}], settings, "twice the step"), step


def _second_difference(values, step, observable):
    low, centre, high = (values[f"nfet.{copy}.reference.short.{observable}"] for copy in range(3))
    return (low - 2 * centre + high) / step ** 2


def _phig_curvature_of_vgs_by_a_parabola(found, values, step):
    # Runs at 3h and 4h put the fourth-order term at 0.002 1/V. A factor of 2 or a swapped sign would be
    # off by 0.029 or more.
    parabola = _second_difference(values, step, "vgs")
    assert found[("nfet", "reference")][0, 0, 0] == pytest.approx(parabola, abs=0.015)
    assert parabola > 0.03


def _lnidlin_entry_at_twice_the_step(found, values, step):
    # ln Idlin of the short nfet against its own PHIG: -6.569 1/V^2 at the 15 mV step and -6.591 at 30 mV,
    # a fourth-order term of 0.33%; from six printed digits the two came out at -7.11 and -6.67
    at_twice = _second_difference(values, step, "lnidlin")
    entry = found[("nfet", "reference")][matching.OBSERVABLES["reference"].index("short.lnidlin"), 0, 0]
    assert entry == pytest.approx(at_twice, rel=0.01)
    assert at_twice < -1


def test_hessians_of_r(build, settings, measured_hessians, record_property):
    # one test, so that xdist measures the Hessians in one worker only
    found, seconds = measured_hessians
    _square_symmetric_and_finite(found)
    _linear_pair_two_devices_apart(found)
    values, step = _short_nfet_at_twice_the_step(settings)
    _phig_curvature_of_vgs_by_a_parabola(found, values, step)
    _lnidlin_entry_at_twice_the_step(found, values, step)

    lnratio = found[("nfet", "cascode")][matching.OBSERVABLES["cascode"].index("lnratio.1u")][::4, ::4]
    record_property("printed", f"R Hessians: {seconds:.0f} ngspice seconds; nfet cascode "
                               f"lnratio.1u PHIG-PHIG (1/V^2), N1 to N4:\n{np.array2string(lnratio, precision=2)}")


def _quadratic_results(scaled):
    """Merged values of the linear-only Hessian decks, lnpair being 0.01 x/h summed plus 1/2 (x/h)' scaled (x/h)."""
    layout = matching.hessian_layout(("linear",))
    results = []
    for copies in layout:
        values = {}
        for index, (_, move) in enumerate(copies):
            offset = np.zeros(8)
            for variable, sign in move:
                offset[variable] = sign
            for polarity in matching.POLARITIES:
                values[f"{polarity}.{index}.linear.lnpair"] = 0.01 * offset.sum() + offset @ scaled @ offset / 2
        results.append(values)
    return results, layout


def test_hessians_of_a_quadratic_are_exact_and_garbled_results_fail_by_name():
    draw = np.random.default_rng(3).standard_normal((8, 8))
    scaled = (draw + draw.T) / 2
    results, layout = _quadratic_results(scaled)
    found = matching.hessians(results, layout)
    assert np.abs(_scaled(found[("pfet", "linear")][0], "linear") - scaled).max() < 1e-12

    del results[1]["nfet.5.linear.lnpair"]
    with pytest.raises(spice.SimulationError, match=r"deck 2, nfet linear at -N1/PHIG, -N2/XL: nfet copy 5 linear: no nfet.5.linear.lnpair"):
        matching.hessians(results, layout)
    results, _ = _quadratic_results(scaled)
    results[0]["pfet.4.linear.lnpair"] = math.nan
    with pytest.raises(ValueError, match=r"deck 1: pfet linear at -N1/U0 is not finite"):
        matching.hessians(results, layout)
    with pytest.raises(ValueError, match="2 Hessian results for 4 decks"):
        matching.hessians(results[:2], layout)


def test_observables_name_a_missing_value():
    with pytest.raises(spice.SimulationError, match="nfet copy 0 reference: no nfet.0.reference.short.vgs"):
        matching.observables({}, 1, [("reference",)])
