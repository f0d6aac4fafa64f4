import dataclasses
import functools
import math

import numpy as np
import pytest
from scipy import integrate

from conftest import CASES
from imsep.variation import matching, population, separation
from imsep.variation.structures import SeparationError, Structure, Transistor

# Synthetic nfet sensitivities per SI unit of PHIG (V), U0 and EOT (fractions) and XL (m). 15 mV of PHIG moves
# a diode's Vgs 1:1 and ln(Idlin) by -1.9%, 3% of U0 moves ln(Idlin) by 3% and Vgs at 10 nA by 0.75 mV, and
# 0.5 nm of XL moves ln(Idlin) by -1% and Vgs by 1 mV. The pfet is the nfet with PHIG mirrored and U0 and XL
# weighted differently.
REFERENCE = np.array([
    [1.0, -0.025, 2.0e6, 0.15],       # Vgs at 10 nA
    [-1.26, 1.0, -2.0e7, -1.3],       # ln(Idlin)
    [0.0, 0.0, -1.0e6, 0.0054],       # swing in V a decade
])
REFERENCE_LONG = np.array([
    [1.0, -0.025, 1.0e6, 0.15],
    [-1.2, 1.0, -1.0e7, -1.3],
])
LINEAR = np.array([[-1.26, 1.0, -2.0e7, -1.3]])

# a diode's Vgs at 10 nA, 1 uA and 10 uA, with gm/Id there, for the cascode source
DIODE = np.array([[1.0, -0.025, 2.0e6, 0.15], [1.0, -0.06, 2.5e6, 0.10], [1.0, -0.10, 3.0e6, 0.20]])
GM_OVER_ID = np.array([29.7, 20.0, 8.0])
CURRENT = np.array([0.0, 1.0, -5.0e7, -1.0])
PFET = np.array([-1.0, 0.8, 1.2, 1.0])


def cascode(weights):
    """Rows vin_half at three currents, then ln(Iout/Iin) at the same three, for N1, N2, N3 and N4."""
    diode = DIODE * weights
    ratio = GM_OVER_ID[:, None] * diode - CURRENT * weights
    return [np.vstack([0.5 * diode, 0.02 * diode]), np.vstack([0 * diode, -0.02 * diode]),
            np.vstack([0.5 * diode, ratio]), np.vstack([0 * diode, -ratio])]


def synthetic():
    structures = []
    for polarity, weights in (("nfet", np.ones(4)), ("pfet", PFET)):
        end = polarity[0]
        structures += [
            Structure(f"reference_{end}", polarity, ("vgs", "ln_idlin", "swing"),
                      (Transistor("N0", polarity, REFERENCE * weights),)),
            Structure(f"reference_long_{end}", polarity, ("vgs", "ln_idlin"),
                      (Transistor("N0", polarity, REFERENCE_LONG * weights),)),
            Structure(f"cascode_{end}", polarity,
                      ("vin_half_10n", "vin_half_1u", "vin_half_10u", "ln_ratio_10n", "ln_ratio_1u", "ln_ratio_10u"),
                      tuple(Transistor(f"N{number}", polarity, rows)
                            for number, rows in zip((1, 2, 3, 4), cascode(weights)))),
            Structure(f"linear_pair_{end}", polarity, ("ln_ratio",),
                      (Transistor("N1", polarity, LINEAR * weights), Transistor("N2", polarity, -LINEAR * weights)))]
    die_level = [(f"{name}_{end}", observable) for end in "np" for name, observable in (
        ("reference", "vgs"), ("reference", "ln_idlin"), ("reference", "swing"), ("reference_long", "vgs"),
        ("reference_long", "ln_idlin"), ("cascode", "vin_half_10n"), ("cascode", "vin_half_1u"),
        ("cascode", "vin_half_10u"))]
    return structures, die_level


STRUCTURES, DIE_LEVEL = synthetic()
PLANTED = population.settings()

# ngspice sensitivities of the R benches, written by imsep population
SIMULATED = matching.structures(matching.read_sensitivities(CASES / "sensitivities_R.json"))
SIMULATED_DIE_LEVEL = matching.die_observables()
SIGNS = population.directions()
SEEDS = 10


@functools.lru_cache(maxsize=None)
def chosen_copies():
    return separation.choose_copies(STRUCTURES, DIE_LEVEL, PLANTED, PLANTED.dies)


@functools.lru_cache(maxsize=None)
def seeded(copies, simulated=False):
    """Ten linear populations, within-die deltas drawn plainly and die legs whitened, each separated."""
    structures, die_level = (SIMULATED, SIMULATED_DIE_LEVEL) if simulated else (STRUCTURES, DIE_LEVEL)
    planted = dataclasses.replace(PLANTED, copies=copies)
    roles = population.roles(structures)
    results = []
    for seed in range(SEEDS):
        drawn = population.draw(planted, "R", roles, signs=SIGNS, whiten=False, study=f"prediction/{seed}")
        observables = population.linear_observables(structures, drawn.die, drawn.within, roles)
        results.append(separation.separate(observables, structures, die_level, SIGNS))
    return results


def rms(values, target):
    return float(np.sqrt(np.mean((np.asarray(values) - target) ** 2)))


# worsts

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert separation.worst({"a": 0.01, "b": -0.04, "c": 0.03}) == ("b", 0.04)
    assert separation.worst({"c": 0.03, "b": -0.04, "a": 0.01}) == ("b", 0.04)
    assert separation.worst([("x", 0.049), ("y", 0.051)]) == separation.worst([("y", 0.051), ("x", 0.049)])


@pytest.mark.parametrize("figures", [{"a": 0.01, "b": math.nan}, {"b": math.nan, "a": 0.01}, {"a": math.inf}, {}])
def test_worst_fails_on_nan_infinity_and_nothing(figures):
    with pytest.raises(SeparationError):
        separation.worst(figures)


# structures

@pytest.mark.parametrize("make, message", [
    (lambda: Transistor("N1", "nmos", np.zeros((1, 4))), "unknown device type 'nmos'"),
    (lambda: Transistor("N1", "nfet", np.zeros((2, 3))), r"must be \(observables, 4\)"),
    (lambda: Transistor("N1", "nfet", [[0, math.nan, 0, 0]]), "not finite"),
    (lambda: Structure("s", "nfet", ("a", "a"), (Transistor("N1", "nfet", np.zeros((2, 4))),)), "named once"),
    (lambda: Structure("s", "nfet", ("a",), (Transistor("P1", "pfet", np.zeros((1, 4))),)), "s/P1 is pfet"),
    (lambda: Structure("s", "nfet", ("a", "b"), (Transistor("N1", "nfet", np.zeros((1, 4))),)), "1 rows for 2"),
    (lambda: Structure("s", "nfet", ("a",), ()), "no transistor"),
])
def test_malformed_structures_fail_by_name(make, message):
    with pytest.raises(SeparationError, match=message):
        make()


# within-die fit

def test_pooled_covariance_by_hand():
    # die means 2 and 4, residuals +-1 and +-2, so 10 over 2 degrees of freedom
    covariances, dof = separation.pooled_covariances({"s": np.array([[[1.0], [3.0]], [[2.0], [6.0]]])})
    assert dof == 2 and covariances["s"].tolist() == [[5.0]]


@pytest.mark.parametrize("per_copy, message", [
    ({"s": np.zeros((4, 3))}, r"must be \(dies, copies, observables\)"),
    ({"s": np.zeros((4, 1, 2))}, "1 copy a die"),
    ({"s": np.zeros((4, 3, 2)), "t": np.zeros((5, 3, 1))}, "t: 5 dies of 3 copies"),
    ({"s": np.full((4, 3, 2), math.nan)}, "s: an observable is not finite"),
    ({}, "no structure"),
])
def test_pooled_covariance_refuses_bad_input(per_copy, message):
    with pytest.raises(SeparationError, match=message):
        separation.pooled_covariances(per_copy)


def exact_covariances(variances, structures=STRUCTURES):
    return {structure.name: np.tensordot(variances, structure.basis(), axes=1) for structure in structures}


def test_fit_of_an_exact_covariance_returns_the_planted_variances():
    # The likelihood peaks where the model equals the data, with EOT on its bound at zero.
    variances = PLANTED.variances()
    fit = separation.fit_within(exact_covariances(variances), STRUCTURES, 300)
    assert fit.variances[[3, 7]].tolist() == [0.0, 0.0]
    assert fit.variances == pytest.approx(variances, rel=1e-6)


def test_within_fit_that_runs_out_of_iterations_fails(monkeypatch):
    monkeypatch.setattr(separation, "ITERATIONS", 1)
    with pytest.raises(SeparationError, match="did not converge in 1 iterations"):
        separation.fit_within(exact_covariances(PLANTED.variances() * 1.5), STRUCTURES, 300)


def test_within_fit_stops_on_a_step_that_rounding_hides_only_below_its_decrement(monkeypatch):
    # every trial likelihood below the current one: only a decrement under the limit may stop the fit there
    structures = STRUCTURES
    covariances = {structure.name: separation._model(structure).value(PLANTED.variances()) * 1.1
                   for structure in structures}
    likelihood = separation._log_likelihood
    seen = []

    def falling(theta, stack, dof):
        value = likelihood(theta, stack, dof)
        seen.append(value)
        return value if len(seen) == 1 else seen[0] - 1.0

    # steps of about a thousandth of a variance's sd
    assert separation.ROUNDED_DECREMENT == 1e-6
    monkeypatch.setattr(separation, "_log_likelihood", falling)
    monkeypatch.setattr(separation, "ROUNDED_DECREMENT", 1e9)
    fit = separation.fit_within(covariances, structures, 500)
    assert fit.iterations == 1
    seen.clear()
    monkeypatch.setattr(separation, "ROUNDED_DECREMENT", 1e-6)
    with pytest.raises(SeparationError, match="found no step that raises its likelihood at iteration 1"):
        separation.fit_within(covariances, structures, 500)
    assert separation._rounded(0.99e-6) and not separation._rounded(1.01e-6) and not separation._rounded(math.nan)


def test_within_errors_by_hand():
    # 10% high in every variance planted above zero is 4.88% high in its sigma, and EOT has no relative error
    errors = separation.within_errors(PLANTED.variances() * 1.1, PLANTED)
    assert sorted(errors) == sorted(f"{polarity} {name} within" for polarity in ("nfet", "pfet")
                                    for name in ("PHIG", "U0", "XL"))
    assert errors["pfet XL within"] == pytest.approx(math.sqrt(1.1) - 1)
    with pytest.raises(SeparationError, match="eight finite numbers"):
        separation.within_errors(np.full(8, math.nan), PLANTED)


def test_within_fit_fails_by_name_on_nan_and_missing_structures():
    covariances = exact_covariances(PLANTED.variances())
    broken = dict(covariances, reference_n=np.full((3, 3), math.nan))
    with pytest.raises(SeparationError, match="reference_n: covariance is not finite"):
        separation.fit_within(broken, STRUCTURES, 300)
    with pytest.raises(SeparationError, match="cascode_p: no pooled covariance"):
        separation.fit_within({key: value for key, value in covariances.items() if key != "cascode_p"},
                              STRUCTURES, 300)
    with pytest.raises(SeparationError, match=r"linear_pair_n: covariance is \(2, 2\)"):
        separation.fit_within(dict(covariances, linear_pair_n=np.eye(2)), STRUCTURES, 300)
    with pytest.raises(SeparationError, match="reference_n: covariance is not positive definite"):
        separation.fit_within(dict(covariances, reference_n=np.zeros((3, 3))), STRUCTURES, 300)
    with pytest.raises(SeparationError, match="degrees of freedom"):
        separation.fit_within(covariances, STRUCTURES, 0)


def test_variance_that_no_structure_sees_fails_by_name():
    nfet_only = STRUCTURES[:4]
    with pytest.raises(SeparationError, match="pfet PHIG: no structure's observables move"):
        separation.fit_within(exact_covariances(PLANTED.variances(), nfet_only), nfet_only, 300)


def test_variances_that_can_not_be_told_apart_fail_by_name():
    # every observable moves with PHIG and U0 alike, so only their sum is seen
    twins = [Structure(f"twin_{end}", polarity, ("a", "b"),
                       (Transistor("N1", polarity, [[1, 1, 0, 0], [0, 0, 1, 0]]),
                        Transistor("N2", polarity, [[0, 0, 0, 1], [1, 1, 1, 1]])))
             for end, polarity in (("n", "nfet"), ("p", "pfet"))]
    with pytest.raises(SeparationError, match="(PHIG|U0): the structures can not tell"):
        separation.fit_within(exact_covariances(np.ones(8), twins), twins, 300)


def test_scored_fit_reaches_its_predicted_spread_and_least_squares_does_not(request):
    items = separation.predict(STRUCTURES, DIE_LEVEL, PLANTED, 4, PLANTED.dies)
    results = seeded(4)
    lines, scored_ratios, least_ratios = ["within-die sigma at K = 4 over 10 seeds, spread over planted"], [], []
    for index in range(8):
        item = items[f"{population.label(index)} within"]
        if item.planted == 0:
            continue
        scored = rms([result.within.sigmas[index] for result in results], item.planted) / item.sd
        least = rms([math.sqrt(result.within.start[index]) for result in results], item.planted) / item.sd
        scored_ratios.append(scored)
        least_ratios.append(least)
        lines.append(f"  {item.name:16} predicted {item.sd / item.planted:.4f}  scored x{scored:.2f}  "
                     f"least squares x{least:.2f}")
    request.node.user_properties.append(("printed", "\n".join(lines)))
    assert all(0.4 < ratio < 2.0 for ratio in scored_ratios)
    assert 0.7 < np.exp(np.mean(np.log(scored_ratios))) < 1.4
    assert np.exp(np.mean(np.log(least_ratios))) > 1.5 * np.exp(np.mean(np.log(scored_ratios)))


# die solve

def test_linear_die_solve_is_exact_in_one_step():
    jacobian = np.array([[1.0, 0, 0, 0, 0, 0, 0, 0], [1, 1, 0, 0, 0, 0, 0, 0], [0, 0, 1, 0, 0, 0, 0, 0],
                         [0, 0, 1, 1, 0, 0, 0, 0], [0, 0, 0, 0, 1, 0, 0, 0], [0, 0, 0, 0, 0, 1, 0, 0],
                         [0, 0, 0, 0, 0, 0, 1, 0], [0, 0, 0, 0, 0, 0, 0, 2], [0, 0, 0, 1, 0, 0, 0, 0]])
    truth = np.arange(16, dtype=float).reshape(2, 8) / 10
    nominal = np.full(9, 0.5)
    deltas, noise = separation.solve_dies(nominal + truth @ jacobian.T, nominal, jacobian, np.eye(9) * 4)
    assert deltas == pytest.approx(truth, abs=1e-12)
    # PHIG alone from the first row has noise 4; EOT is seen twice, by the fourth and last rows
    assert noise.shape == (2, 8, 8)
    assert noise[1, 0, 0] == pytest.approx(4.0) and noise[1, 3, 3] == pytest.approx(2 * 4 / 3)
    assert noise[1, 7, 7] == pytest.approx(1.0)


def test_each_die_is_weighted_by_its_own_covariance():
    # two readings of one delta: the die that trusts its first reading follows it, the other its second
    jacobian = np.zeros((2, 8))
    jacobian[:, 0] = 1
    jacobian = np.vstack([jacobian, np.hstack([np.zeros((7, 1)), np.eye(7)])])
    averages = np.zeros((2, 9))
    averages[:, 0], averages[:, 1] = 1.0, 2.0
    covariances = np.repeat(np.eye(9)[None], 2, axis=0)
    covariances[0, 1, 1] = covariances[1, 0, 0] = 99.0
    deltas, noise = separation.solve_dies(averages, np.zeros(9), jacobian, covariances)
    assert deltas[:, 0] == pytest.approx([1 + 1 / 100, 2 - 1 / 100])
    assert noise[:, 0, 0] == pytest.approx([0.99, 0.99])
    assert noise[0, 1, 1] == pytest.approx(1.0)


class Squared:
    """y = J d + (J d)^2 / 2, with its slopes."""

    def __init__(self, jacobian):
        self.matrix = jacobian

    def __call__(self, deltas):
        linear = deltas @ self.matrix.T
        return linear + 0.5 * linear ** 2

    def jacobian(self, deltas):
        linear = deltas @ self.matrix.T
        return (1 + linear)[:, :, None] * self.matrix[None]


def test_nonlinear_die_solve_settles_on_its_own_tolerances_or_fails_by_name(monkeypatch):
    jacobian = np.vstack([np.eye(8), np.eye(8)])
    truth = np.array([np.full(8, 0.05), np.linspace(-0.3, 0.4, 8), np.zeros(8)])
    model = Squared(jacobian)
    averages = model(truth)
    deltas, noise = separation.solve_dies(averages, np.zeros(16), jacobian, np.eye(16) * 1e-4, model=model)
    assert deltas == pytest.approx(truth, abs=1e-9)
    # the noise follows each die's own slopes, 1 + d at each reading
    assert noise[1, 7, 7] == pytest.approx(1e-4 / (2 * 1.4 ** 2))
    # from the truth the other dies settle at once, so only die 1 meets the count
    start = truth.copy()
    start[1] = 0
    monkeypatch.setattr(separation, "SOLVE_EVALUATIONS", 2)
    with pytest.raises(SeparationError, match="die 1: the solve did not settle"):
        separation.solve_dies(averages, np.zeros(16), jacobian, np.eye(16) * 1e-4, model=model, start=start)


@pytest.mark.parametrize("offset, settled", [(0.9e-3, True), (1.1e-3, False)])
def test_settled_check_holds_a_die_to_a_thousandth_of_its_noise(offset, settled):
    # identity slopes and unit noise: the weighted misfit's slope is the distance from the minimum itself
    truth = np.array([np.full(8, 0.05), np.zeros(8)])
    deltas = truth.copy()
    deltas[1, 2] += offset

    def predicted(values):
        return values

    if settled:
        separation._require_settled(deltas, np.ones((2, 8)), truth, [np.eye(8)] * 2, predicted)
    else:
        with pytest.raises(SeparationError, match="die 1, nfet XL: the solve had not settled"):
            separation._require_settled(deltas, np.ones((2, 8)), truth, [np.eye(8)] * 2, predicted)


def test_die_solve_refuses_bad_input():
    jacobian = np.eye(8)
    with pytest.raises(SeparationError, match=r"die averages must be \(dies, 8\)"):
        separation.solve_dies(np.zeros((4, 7)), np.zeros(8), jacobian, np.eye(8))
    with pytest.raises(SeparationError, match="noise covariance: a value is not finite"):
        separation.solve_dies(np.zeros((4, 8)), np.zeros(8), jacobian, np.full((8, 8), math.nan))
    with pytest.raises(SeparationError, match="not positive definite"):
        separation.solve_dies(np.zeros((4, 8)), np.zeros(8), jacobian, np.zeros((8, 8)))
    with pytest.raises(SeparationError, match=r"noise covariance must be \(8, 8\) or \(4, 8, 8\)"):
        separation.solve_dies(np.zeros((4, 8)), np.zeros(8), jacobian, np.ones((3, 8, 8)))
    with pytest.raises(SeparationError, match="gives no slopes"):
        separation.solve_dies(np.zeros((4, 8)), np.zeros(8), jacobian, np.eye(8), model=lambda deltas: deltas)
    blind = jacobian.copy()
    blind[6, 6] = 0
    with pytest.raises(SeparationError, match="pfet XL: the weighted die Jacobian is singular"):
        separation.solve_dies(np.zeros((4, 8)), np.zeros(8), blind, np.eye(8))


def test_each_die_covariance_of_a_first_order_model_is_the_shared_one_plus_the_misfit():
    variances = PLANTED.variances()
    deltas = np.array([[0.01, 0.0, 1e-9, 0.1, 0.0, 0.02, 0.0, 0.0], np.zeros(8)])
    shared = separation.average_covariance(STRUCTURES, DIE_LEVEL, variances, 6)
    # one device's Vgs by hand: sum over parameters of (g sigma)^2 over K
    by_hand = np.sum((REFERENCE[0] * PLANTED.within[0]) ** 2) / 6
    assert shared[0, 0] == pytest.approx(by_hand, rel=1e-12) and shared[0, 8] == 0
    own = separation.die_covariances(STRUCTURES, DIE_LEVEL, variances, 6, deltas)
    np.testing.assert_allclose(own, np.stack([shared, shared]), rtol=1e-12)
    misfit = np.linspace(1e-4, 2e-4, len(DIE_LEVEL))
    with_misfit = separation.die_covariances(STRUCTURES, DIE_LEVEL, variances, 6, deltas, misfit)
    # the copies do not average the misfit down
    np.testing.assert_allclose(with_misfit[1] - own[1], np.diag(misfit ** 2), rtol=1e-9, atol=1e-24)


@pytest.mark.parametrize("misfit, message", [
    (np.full(3, 1e-4), "misfit must be 16"),
    (np.full(16, math.nan), "misfit must be 16"),
    (np.full(16, -1e-4), "misfit must be 16"),
])
def test_die_covariances_refuse_a_garbled_misfit(misfit, message):
    with pytest.raises(SeparationError, match=message):
        separation.die_covariances(STRUCTURES, DIE_LEVEL, PLANTED.variances(), 6, np.zeros((2, 8)), misfit)


def test_misfit_raises_the_predicted_leg_spread_by_hand():
    variances, copies = PLANTED.variances(), 6
    misfit = np.full(len(DIE_LEVEL), 2e-4)
    jacobian = separation.die_jacobian(STRUCTURES, DIE_LEVEL)
    covariance = separation.average_covariance(STRUCTURES, DIE_LEVEL, variances, copies) + np.diag(misfit ** 2)
    by_hand = np.linalg.inv(jacobian.T @ np.linalg.solve(covariance, jacobian))
    found = separation.solve_noise(STRUCTURES, DIE_LEVEL, variances, copies, misfit)
    np.testing.assert_allclose(found, by_hand, rtol=1e-6)
    plain = separation.predict(STRUCTURES, DIE_LEVEL, PLANTED, copies, PLANTED.dies)
    blurred = separation.predict(STRUCTURES, DIE_LEVEL, PLANTED, copies, PLANTED.dies, misfit)
    assert all(blurred[name].sd > plain[name].sd for name in plain if "leg" in name)
    assert all(blurred[name].sd == plain[name].sd for name in plain if "within" in name)


def test_die_level_jacobian_sums_a_structures_transistors():
    jacobian = separation.die_jacobian(STRUCTURES, [("cascode_n", "vin_half_10n"), ("linear_pair_p", "ln_ratio")])
    assert jacobian[0, :4] == pytest.approx(DIODE[0]) and not np.any(jacobian[0, 4:])
    assert not np.any(jacobian[1])
    with pytest.raises(SeparationError, match="cascode_n has no observable vth"):
        separation.die_jacobian(STRUCTURES, [("cascode_n", "vth")])


# legs

@pytest.mark.parametrize("fast, slow, noise", [(2.0, 1.0, 1.0), (1e-9, 0.5e-9, 0.5e-9), (1.0, 0.0, 0.3)])
def test_convolved_density_integrates_to_one(fast, slow, noise):
    def density(x):
        return math.exp(separation.log_density(np.array([x]), fast, slow, noise)[0])

    span = 12 * (fast + slow + noise)
    total = integrate.quad(density, -span, 0, limit=200)[0] + integrate.quad(density, 0, span, limit=200)[0]
    assert total == pytest.approx(1, abs=1e-9)


def test_leg_spread_in_the_small_noise_limit_by_hand():
    # Equal legs of 1 with 50 dies a side: the leg equations -n/(a + b) + S/a^3 = 0 move by 2 sum(delta nu),
    # whose solution has sd sqrt(26 * 4 * 50) nu / (6 * 100), that is 1.202 nu / sqrt(100).
    spreads = separation.leg_spread(1.0, 1.0, 0.01, 100)
    assert spreads == pytest.approx((1.2019e-3, 1.2019e-3), rel=1e-3)


def test_legs_two_to_one_with_noise_as_large_as_the_small_leg(request):
    planted = population.Planted(100, 4, np.zeros((2, 4)), np.full((2, 4), 1.0e-9), np.full((2, 4), 0.5e-9))
    deltas = population.die_deltas(planted, SIGNS, 100, np.random.default_rng(7))[:, 2]
    noise = 0.5e-9 * np.random.default_rng(8).standard_normal(100)
    fast, slow = separation.fit_legs(deltas + noise, 0.5e-9, -1)
    fast_sd, slow_sd = separation.leg_spread(1.0e-9, 0.5e-9, 0.5e-9, 100)
    request.node.user_properties.append((
        "printed", f"legs 1.0 and 0.5 nm with 0.5 nm of noise: fitted {fast * 1e9:.3f} and {slow * 1e9:.3f} nm, "
                   f"predicted sd {fast_sd * 1e9:.3f} and {slow_sd * 1e9:.3f} nm"))
    assert abs(fast - 1.0e-9) < 3 * fast_sd and abs(slow - 0.5e-9) < 3 * slow_sd


def test_legs_with_each_die_its_own_noise():
    planted = population.Planted(100, 4, np.zeros((2, 4)), np.full((2, 4), 1.0e-9), np.full((2, 4), 0.5e-9))
    deltas = population.die_deltas(planted, SIGNS, 100, np.random.default_rng(7))[:, 2]
    noise = np.where(np.arange(100) % 2, 0.1e-9, 0.8e-9)
    observed = deltas + noise * np.random.default_rng(8).standard_normal(100)
    assert separation.fit_legs(observed, np.full(100, 0.5e-9), -1) == pytest.approx(
        separation.fit_legs(observed, 0.5e-9, -1), rel=1e-9)

    # one noise for every die, however set, leaves the slow leg further off than each die's own
    own = separation.fit_legs(observed, noise, -1)
    for shared in (0.1e-9, np.sqrt(np.mean(noise ** 2))):
        assert abs(own[1] - 0.5e-9) < abs(separation.fit_legs(observed, shared, -1)[1] - 0.5e-9)
    with pytest.raises(SeparationError, match="99 noise sds for 100 die deltas"):
        separation.fit_legs(observed, noise[:99], -1)
    with pytest.raises(SeparationError, match="noise sd"):
        separation.fit_legs(observed, np.where(np.arange(100) == 5, math.nan, noise), -1)


def test_a_leg_fitted_at_zero_comes_back_as_zero_and_fails_by_name():
    values = np.abs(np.random.default_rng(3).standard_normal(100)) * 0.02
    fast, slow = separation.fit_legs(values, 1e-4, 1)
    assert slow == 0.0 and fast == pytest.approx(math.sqrt(np.mean(values ** 2)), rel=0.01)
    legs = PLANTED.legs().copy()
    legs[4] = [fast, slow]
    errors = separation.leg_errors(legs, PLANTED)
    assert errors["pfet PHIG slow leg (fitted at zero)"] == -1.0
    assert separation.worst(errors) == ("pfet PHIG slow leg (fitted at zero)", 1.0)
    legs[4, 1] = math.nan
    with pytest.raises(SeparationError, match="pfet PHIG slow leg is nan"):
        separation.leg_errors(legs, PLANTED)


@pytest.mark.parametrize("values, noise, sign, message", [
    (np.zeros(10), 0.1, 1, "every die delta is zero"),
    (np.array([0.1, math.nan, 0.2]), 0.1, 1, "not finite"),
    (np.ones((3, 2)), 0.1, 1, "list of die deltas"),
    (np.ones(5), 0.0, 1, "noise sd"),
    (np.ones(5), 0.1, 0, "fast direction"),
])
def test_leg_fit_refuses_bad_input(values, noise, sign, message):
    with pytest.raises(SeparationError, match=message):
        separation.fit_legs(values, noise, sign)


# prediction and the choice of K

def test_prediction_against_ten_seeds(request):
    # the R benches' own sensitivities at the population's K
    copies = PLANTED.copies
    items = separation.predict(SIMULATED, SIMULATED_DIE_LEVEL, PLANTED, copies, PLANTED.dies)
    results = seeded(copies, simulated=True)
    lines = [f"predicted and seeded spread at K = {copies} over {SEEDS} seeds, relative to the planted value"]
    ratios = {"within": [], "leg": []}
    for index in range(8):
        name = population.label(index)
        item = items[f"{name} within"]
        if item.planted > 0:
            seen = rms([result.within.sigmas[index] for result in results], item.planted)
            ratios["within"].append(seen / item.sd)
            lines.append(f"  {item.name:18} {item.sd / item.planted:.4f} {seen / item.planted:.4f}  "
                         f"x{seen / item.sd:.2f}")
        else:
            # EOT sits on its bound in about half the seeds, so its RMS is held to that of a half normal
            seen = rms([result.within.variances[index] for result in results], 0.0)
            ratios["zero"] = ratios.get("zero", []) + [seen / (item.sd / math.sqrt(2))]
            lines.append(f"  {item.name:18} variance sd {item.sd:.3g}, seeded RMS {seen:.3g}")
        for side, leg in enumerate(("fast", "slow")):
            item = items[f"{name} {leg} leg"]
            seen = rms([result.legs[index, side] for result in results], item.planted)
            ratios["leg"].append(seen / item.sd)
            lines.append(f"  {item.name:18} {item.sd / item.planted:.4f} {seen / item.planted:.4f}  "
                         f"x{seen / item.sd:.2f}")
    request.node.user_properties.append(("printed", "\n".join(lines)))

    # Ten seeds give a spread to about 22%, so a single ratio may lie from 0.4 to 2 and each group's
    # geometric mean from 0.7 to 1.4, which a factor of 2 in the prediction does not meet.
    for group in ("within", "leg"):
        assert all(0.4 < ratio < 2.0 for ratio in ratios[group]), group
        assert 0.7 < np.exp(np.mean(np.log(ratios[group]))) < 1.4, group
    assert all(ratio < 2.0 for ratio in ratios["zero"])


def identity_structures(second_eot_reader=False):
    """One device per type whose observables read PHIG, U0, XL and EOT one each, so the information is diagonal."""
    structures = []
    for polarity in population.POLARITIES:
        if second_eot_reader:
            structures += [Structure(f"three_{polarity}", polarity, ("p", "u", "x"),
                                     (Transistor("N1", polarity, np.eye(4)[:3]),)),
                           Structure(f"sum_{polarity}", polarity, ("pe",),
                                     (Transistor("N1", polarity, [[1, 0, 0, 1]]),))]
        else:
            structures.append(Structure(f"four_{polarity}", polarity, ("p", "u", "x", "e"),
                                        (Transistor("N1", polarity, np.eye(4)),)))
    die_level = [(structure.name, observable) for structure in structures for observable in structure.observables]
    return structures, die_level


def test_within_limit_of_choose_copies_by_hand():
    # Each sigma is read alone, so 3 sd / sigma = 3 / sqrt(2 D (K - 1)), which is 0.19956 at D = 113 and K = 2
    # and 0.20045 at D = 112. The legs are 100 and 200 times the within-die sigma and never bind.
    structures, die_level = identity_structures()
    planted = population.Planted(113, 2, np.ones((2, 4)), np.full((2, 4), 200.0), np.full((2, 4), 100.0))
    items = separation.predict(structures, die_level, planted, 2, 113)
    assert items["nfet XL within"].figure == pytest.approx(3 / math.sqrt(226), rel=1e-9)
    assert separation.choose_copies(structures, die_level, planted, 113) == 2
    assert separation.choose_copies(structures, die_level, planted, 112) == 3
    assert separation.predict(structures, die_level, planted, 2, 112)["pfet U0 within"].figure == \
        pytest.approx(3 / math.sqrt(224), rel=1e-9)


def test_zero_within_limit_of_choose_copies_by_hand():
    # EOT is seen only beside PHIG, so var(EOT variance) = 4 sigma_PHIG^4 / dof and its three-sigma value is
    # sqrt(6) / (100 (K - 1))^(1/4): 0.58857 at K = 4, 0.54772 at K = 5 and 0.51800 at K = 6.
    structures, die_level = identity_structures(second_eot_reader=True)
    within = np.array([[1.0, 1.0, 1.0, 0.0]] * 2)
    legs = np.array([[200.0, 200.0, 200.0, 11.2]] * 2)
    planted = population.Planted(100, 4, within, legs, legs / 2)
    items = separation.predict(structures, die_level, planted, 4, 100)
    assert items["nfet EOT within"].figure == pytest.approx(math.sqrt(6) / 300 ** 0.25, rel=1e-9)
    assert items["nfet EOT within"].bound == pytest.approx(0.56)
    assert items["nfet PHIG within"].figure == pytest.approx(3 / math.sqrt(600), rel=1e-9)
    assert separation.choose_copies(structures, die_level, planted, 100) == 5
    tighter = dataclasses.replace(planted, fast=planted.fast * 0.545 / 0.56, slow=planted.slow * 0.545 / 0.56)
    assert separation.choose_copies(structures, die_level, tighter, 100) == 6


def test_leg_limit_of_choose_copies():
    # Legs of 1 and 0.5 against within-die sigmas of 1. The solve noise is 1 / sqrt(K), so at K = 16 it is half
    # the slow leg, whose three predicted sd then come to 0.2001 of it, and 0.1942 at K = 17.
    structures, die_level = identity_structures()
    planted = population.Planted(100, 2, np.ones((2, 4)), np.full((2, 4), 1.0), np.full((2, 4), 0.5))
    assert separation.choose_copies(structures, die_level, planted, 100) == 17
    before = separation.predict(structures, die_level, planted, 16, 100)
    after = separation.predict(structures, die_level, planted, 17, 100)
    assert before["nfet PHIG slow leg"].figure == pytest.approx(0.2001, abs=2e-4)
    assert after["nfet PHIG slow leg"].figure == pytest.approx(0.1942, abs=2e-4)
    assert all(item.passes for item in before.values() if "slow leg" not in item.name)


def test_no_copies_enough_fails_naming_the_worst_item():
    structures, die_level = identity_structures()
    planted = population.Planted(100, 2, np.ones((2, 4)), np.full((2, 4), 0.2), np.full((2, 4), 0.1))
    with pytest.raises(SeparationError, match="no K up to 8 holds (nfet|pfet) (PHIG|U0|XL|EOT) slow leg"):
        separation.choose_copies(structures, die_level, planted, 100, largest=8)


def test_predict_refuses_bad_counts_and_unseen_parameters():
    with pytest.raises(SeparationError, match="copies must be an integer"):
        separation.predict(STRUCTURES, DIE_LEVEL, PLANTED, 1, 100)
    with pytest.raises(SeparationError, match="pfet PHIG: no structure"):
        separation.predict(STRUCTURES[:4], DIE_LEVEL[:8], PLANTED, 4, 100)
