import dataclasses
import math

import numpy as np
import pytest

from imsep.variation import matching, population, separation
from imsep.variation.structures import SeparationError, Structure, Transistor
from test_separation import DIE_LEVEL, PLANTED, SIGNS, STRUCTURES

CURVATURE = 0.2     # second-order variance about 2% of the first-order one on every observable


def with_hessians(structures, curvature=CURVATURE):
    """Each observable made a function of its own linear combination, f(G_i x) with f'' = c / sd(G_i x).

    The sd is that of a transistor's whole delta, die-to-die and within-die.
    """
    total = PLANTED.variances() + np.mean(PLANTED.legs() ** 2, axis=1)
    built = []
    for structure in structures:
        gradient = structure.gradient()
        start = 4 * structure.type_index
        variances = np.tile(total[start:start + 4], len(structure.transistors))
        spread = np.sqrt(np.einsum("ia,a,ia->i", gradient, variances, gradient))
        hessian = (curvature / spread)[:, None, None] * np.einsum("ia,ib->iab", gradient, gradient)
        built.append(dataclasses.replace(structure, hessian=hessian, resolution=np.full(len(structure.observables),
                                                                                         1e-9)))
    return built


def quadratic_observables(structures, die, within, roles):
    where = {(structure, role): index for index, (structure, role, _) in enumerate(roles)}
    found = {}
    for structure in structures:
        start = 4 * structure.type_index
        deltas = np.stack([die[:, None, start:start + 4] + within[:, :, where[(structure.name, transistor.role)]]
                           for transistor in structure.transistors], axis=2)
        deltas = deltas.reshape(*deltas.shape[:2], -1)
        found[structure.name] = deltas @ structure.gradient().T + 0.5 * np.einsum(
            "dka,iab,dkb->dki", deltas, structure.hessian, deltas)
    return found


def surfaces_of(structures, die_level):
    """Each type's die-level observables fitted over the die design, from the structures' own quadratics."""
    by_name = {structure.name: structure for structure in structures}
    fit = len(matching.die_design())
    design = np.vstack([matching.die_design(), matching.die_checks()])
    surfaces = {}
    for t, polarity in enumerate(population.POLARITIES):
        deltas = np.zeros((len(design), 8))
        deltas[:, 4 * t:4 * t + 4] = design
        mine = [(name, observable) for name, observable in die_level if by_name[name].polarity == polarity]
        columns = []
        for name, observable in mine:
            structure = by_name[name]
            row = structure.observables.index(observable)
            spread = structure.spread_vector(deltas)
            columns.append(spread @ structure.gradient()[row]
                           + 0.5 * np.einsum("da,ab,db->d", spread, structure.hessian[row], spread))
        values = np.column_stack(columns)
        surfaces[polarity] = (separation.ResponseSurface(design[:fit], values[:fit], design[fit:], values[fit:]),
                              {pair: column for column, pair in enumerate(mine)})
    return surfaces


def one(gradient=2.0, curvature=10.0, resolution=None):
    sensitivity = np.zeros((1, 4))
    sensitivity[0, 0] = gradient
    hessian = np.zeros((1, 4, 4))
    hessian[0, 0, 0] = curvature
    return Structure("one", "nfet", ("y",), (Transistor("N1", "nfet", sensitivity),), hessian, resolution)


# the model by hand

def test_covariance_of_one_quadratic_observable_by_hand():
    # y = g x + h x^2 / 2 with x ~ N(0, s): var = g^2 s + h^2 s^2 / 2
    theta = np.zeros(8)
    theta[0] = 1e-4
    model = separation._model(one())
    assert model.value(theta)[0, 0] == pytest.approx(4 * 1e-4 + 0.5 * 100 * 1e-8, rel=1e-12)
    assert model.derivatives(theta)[0, 0, 0] == pytest.approx(4 + 100 * 1e-4, rel=1e-12)


def test_die_deltas_move_the_gradient_through_the_hessian():
    # on dies at +a and -a the gradient is g + h a and g - h a, whose mean square is g^2 + h^2 a^2
    deltas = np.zeros((2, 8))
    deltas[:, 0] = [0.05, -0.05]
    basis = one().basis(deltas)
    assert basis[0, 0, 0] == pytest.approx(4 + 100 * 0.0025, rel=1e-12)
    assert one().basis()[0, 0, 0] == pytest.approx(4, rel=1e-12)


def test_within_die_deltas_shift_the_mean_by_half_the_curvature_times_the_variance():
    theta = np.zeros(8)
    theta[0] = 1e-4
    assert one().mean_shift(theta)[0] == pytest.approx(0.5 * 10 * 1e-4, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (dict(hessian=np.zeros((1, 4, 3))), "Hessian must be"),
    (dict(hessian=np.full((1, 4, 4), math.nan)), "Hessian is not finite"),
    (dict(hessian=np.triu(np.ones((4, 4)))[None]), "Hessian is not symmetric"),
    (dict(resolution=[-1e-6]), "resolution must be"),
    (dict(resolution=[1e-6, 1e-6]), "resolution must be"),
])
def test_structure_refuses_a_garbled_hessian_or_resolution(change, message):
    with pytest.raises(SeparationError, match=message):
        dataclasses.replace(one(), **change)


# fits

def test_fit_of_an_exact_second_order_covariance_returns_the_planted_variances():
    structures = with_hessians(STRUCTURES)
    deltas = np.random.default_rng(5).standard_normal((20, 8)) * PLANTED.legs().mean(axis=1)
    covariances = {structure.name: separation._model(structure, deltas).value(PLANTED.variances())
                   for structure in structures}
    fit = separation.fit_within(covariances, structures, 500, deltas)
    np.testing.assert_allclose(fit.variances, PLANTED.variances(), rtol=1e-6, atol=1e-20)


def test_a_covariance_of_zero_fits_zero_within_the_resolution_and_fails_without_it():
    structures = with_hessians(STRUCTURES)
    zeros = {structure.name: np.zeros((len(structure.observables),) * 2) for structure in structures}
    fit = separation.fit_within(zeros, structures, 500)
    assert np.all(fit.variances == 0)

    bare = [dataclasses.replace(structure, resolution=None) for structure in structures]
    with pytest.raises(SeparationError, match="not positive definite"):
        separation.fit_within(zeros, bare, 500)


def test_die_model_slopes_match_differences():
    structures = with_hessians(STRUCTURES)
    model = separation.die_model(structures, DIE_LEVEL, PLANTED.variances(), surfaces_of(structures, DIE_LEVEL))
    deltas = np.random.default_rng(7).standard_normal((3, 8)) * PLANTED.legs().mean(axis=1)
    steps = 1e-3 * PLANTED.legs().mean(axis=1)
    slopes = model.jacobian(deltas)
    for index in range(8):
        moved = np.zeros(8)
        moved[index] = steps[index]
        difference = (model(deltas + moved) - model(deltas - moved)) / (2 * steps[index])
        np.testing.assert_allclose(slopes[:, :, index], difference, rtol=1e-6, atol=1e-9 * np.abs(slopes).max())


def test_separation_of_a_quadratic_population_recovers_its_sigmas_where_the_first_order_model_does_not():
    structures = with_hessians(STRUCTURES)
    planted = dataclasses.replace(PLANTED, copies=8)
    roles = population.roles(structures)
    drawn = population.draw(planted, "R", roles, signs=SIGNS, study="second order")
    observables = quadratic_observables(structures, drawn.die, drawn.within, roles)

    noises, weighted_at = [], []
    fit_legs, die_covariances = separation.fit_legs, separation.die_covariances

    def each_noise(values, noise_sd, fast_sign):
        noises.append(noise_sd)
        return fit_legs(values, noise_sd, fast_sign)

    def each_weight(structures, die_observables, variances, copies, deltas, misfit=None):
        weighted_at.append(np.array(deltas))
        return die_covariances(structures, die_observables, variances, copies, deltas, misfit)

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(separation, "fit_legs", each_noise)
        patch.setattr(separation, "die_covariances", each_weight)
        result = separation.separate(observables, structures, DIE_LEVEL, SIGNS,
                                     surfaces=surfaces_of(structures, DIE_LEVEL))
    # each die's weight is taken at zero, then held where its first solve put it
    assert len(weighted_at) >= 3 and not np.any(weighted_at[0]) and np.any(weighted_at[1])
    assert all(np.array_equal(found, weighted_at[1]) for found in weighted_at[2:])
    assert not np.allclose(weighted_at[1], result.deltas, rtol=1e-6, atol=0)
    # each die's own solve noise reaches the leg fit
    np.testing.assert_array_equal(np.column_stack(noises),
                                  np.sqrt(np.diagonal(result.noise, axis1=1, axis2=2)))
    assert np.ptp(noises[3]) > 0.1 * np.mean(noises[3])
    predicted = separation.predict(structures, DIE_LEVEL, planted, planted.copies, planted.dies)
    for name, error in separation.within_errors(result.within.variances, planted).items():
        assert abs(error) < 3 * predicted[name].sd / predicted[name].planted, name
    for name, error in separation.leg_errors(result.legs, planted).items():
        assert abs(error) < max(3 * predicted[name].sd / predicted[name].planted, 0.05), name

    first_order = [dataclasses.replace(structure, hessian=None) for structure in structures]
    linear = separation.separate(observables, first_order, DIE_LEVEL, SIGNS)
    _, worst_linear = separation.worst(separation.within_errors(linear.within.variances, planted))
    _, worst_second = separation.worst(separation.within_errors(result.within.variances, planted))
    assert worst_linear > 2 * worst_second


def test_a_die_solve_whose_steps_only_shrink_is_not_taken_as_settled():
    # slopes of the wrong sign: every step raises the misfit, so the solver's step shrinks to nothing
    jacobian = separation.die_jacobian(STRUCTURES, DIE_LEVEL)

    class Backwards:
        def __call__(self, deltas):
            return deltas @ jacobian.T

        def jacobian(self, deltas):
            return np.repeat(-jacobian[None], len(deltas), axis=0)

    truth = PLANTED.legs()[:, 0] * np.array([[1.0], [-0.5]])
    noise = np.eye(len(DIE_LEVEL)) * 1e-8
    with pytest.raises(SeparationError, match="die 0, .*: the solve had not settled"):
        separation.solve_dies(truth @ jacobian.T, np.zeros(len(DIE_LEVEL)), jacobian, noise, Backwards(),
                              start=np.zeros((2, 8)))


def test_response_surface_of_a_quartic_is_exact_off_its_points_and_counts_the_rest_as_misfit():
    scale = np.array([matching.DIE_RANGE[name] for name in population.PARAMETERS])
    points = matching.die_design()
    rng = np.random.default_rng(2)
    linear, square, cube, fourth = (rng.standard_normal(4), rng.standard_normal((4, 4)), rng.standard_normal(4),
                                    rng.standard_normal(4))

    def truth(deltas):
        x = deltas / scale
        return np.column_stack([1 + x @ linear + np.einsum("da,ab,db->d", x, square, x) + x ** 3 @ cube
                                + x ** 4 @ fourth + x[:, 1] ** 2 * x[:, 2] + x[:, 0] ** 3 * x[:, 3]
                                - x[:, 0] * x[:, 1] * x[:, 2] * x[:, 3], x[:, 0] * x[:, 3]])

    checks = matching.die_checks()
    surface = separation.ResponseSurface(points, truth(points), checks, truth(checks))
    off = np.array([[0.37, -0.81, 0.55, 0.93], [-0.66, 0.12, -0.97, -0.28]]) * scale
    np.testing.assert_allclose(surface(off), truth(off), rtol=1e-10, atol=1e-12)
    assert np.max(surface.misfit) < 1e-12

    step = 1e-6 * scale
    for index in range(4):
        moved = np.zeros(4)
        moved[index] = step[index]
        difference = (truth(off + moved) - truth(off - moved)) / (2 * step[index])
        np.testing.assert_allclose(surface.jacobian(off)[:, :, index], difference, rtol=1e-6, atol=1e-6 / scale[index])

    # a fifth-order product is left over at the checks
    def fifth(deltas):
        x = deltas / scale
        return x[:, 0] ** 3 * x[:, 1] ** 2

    values, checked = truth(points), truth(checks)
    values[:, 1] += fifth(points)
    checked[:, 1] += fifth(checks)
    surface = separation.ResponseSurface(points, values, checks, checked)
    left = checked[:, 1] - surface(checks)[:, 1]
    assert surface.misfit[1] == pytest.approx(np.sqrt(np.mean(left ** 2)), rel=1e-12)
    assert 0.005 < surface.misfit[1] < 0.5 and surface.misfit[0] < 1e-12


CHECKS = matching.die_checks()


@pytest.mark.parametrize("points, values, checks, checked, message", [
    (np.zeros((81, 3)), np.zeros((81, 1)), CHECKS, np.zeros((24, 1)), "must be"),
    (np.ones((81, 4)), np.zeros((80, 1)), CHECKS, np.zeros((24, 1)), "must be"),
    (np.full((81, 4), math.nan), np.zeros((81, 1)), CHECKS, np.zeros((24, 1)), "not finite"),
    (matching.die_design(), np.zeros((113, 1)), CHECKS, np.full((24, 1), math.nan), "not finite"),
    (matching.die_design(), np.zeros((113, 1)), CHECKS[:1], np.zeros((1, 1)), "check points must be"),
    (matching.die_design(), np.zeros((113, 1)), CHECKS, np.zeros((24, 2)), "check values must be"),
    (np.vstack([np.eye(4), -np.eye(4)]), np.zeros((8, 1)), CHECKS, np.zeros((24, 1)), "do not determine"),
    (matching.die_design()[:81], np.zeros((81, 1)), CHECKS, np.zeros((24, 1)), "do not determine a quartic"),
])
def test_response_surface_refuses_garbled_or_too_few_points(points, values, checks, checked, message):
    with pytest.raises(SeparationError, match=message):
        separation.ResponseSurface(points, values, checks, checked)
