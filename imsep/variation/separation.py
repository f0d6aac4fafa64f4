"""Stage 2 on arrays: within-die variances, die deltas and legs, and the spread we expect of each."""

import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

from imsep.variation.structures import PARAMETERS, POLARITIES, VARIABLES, SeparationError, Structure, label

# scoring of the within-die fit
ITERATIONS = 200
HALVINGS = 40
DECREMENT = 1e-9          # Newton decrement, in log-likelihood units, at which the fit has converged
ROUNDED_DECREMENT = 1e-6  # or at which a full step that does not raise the likelihood has converged
SINGULAR = 1e-12          # smallest eigenvalue of a unit-diagonal information matrix that still counts

# die solve and legs
SOLVE_EVALUATIONS = 400   # a die solve that has not met its tolerances by then fails
SOLVE_TOLERANCE = 1e-3    # die deltas settled to this share of their own solve noise
SETTLED_STEP = 1e-2       # difference step of the settled check, a share of the solve noise
PASSES = 30               # within-die fit and die solve in turn, with Hessians
LEG_EVALUATIONS = 500
LEG_GRADIENT = 1e-6       # projected gradient a die, in legs scaled to the values' RMS

# quadrature of the leg prediction
NOISE_NODES = 40
FINE_POINTS = 81
COARSE_POINTS = 161
HALF_NORMAL_END = 8.5

# choice of K
RELATIVE_BOUND = 0.20
ZERO_BOUND = 0.10
LARGEST_COPIES = 64

LOG_ROOT_TWO_PI = 0.5 * math.log(2 * math.pi)


@dataclass(frozen=True, eq=False)
class _Model:
    """One structure's modelled within-die covariance as a function of the eight variances."""
    name: str
    basis: np.ndarray
    quadratic: np.ndarray | None
    floor: np.ndarray

    def value(self, theta):
        covariance = np.tensordot(theta, self.basis, axes=1) + self.floor
        if self.quadratic is not None:
            covariance = covariance + np.einsum("p,q,pqij->ij", theta, theta, self.quadratic)
        return covariance

    def derivatives(self, theta):
        if self.quadratic is None:
            return self.basis
        return self.basis + 2 * np.einsum("q,pqij->pij", theta, self.quadratic)


def _model(structure, deltas=None):
    return _Model(structure.name, structure.basis(deltas), structure.quadratic(), structure.floor())


def _by_name(structures):
    structures = list(structures)
    if not structures:
        raise SeparationError("no structure given")
    found = {}
    for structure in structures:
        if not isinstance(structure, Structure):
            raise SeparationError(f"{structure!r} is not a Structure")
        if structure.name in found:
            raise SeparationError(f"structure {structure.name} is given twice")
        found[structure.name] = structure
    return found


# worsts

def worst(figures):
    """(name, value) of the largest magnitude; a NaN or infinite figure fails by name instead of being skipped."""
    figures = dict(figures)
    if not figures:
        raise SeparationError("no figure to take the worst of")
    for name, value in figures.items():
        if not (isinstance(value, (int, float, np.floating, np.integer)) and math.isfinite(value)):
            raise SeparationError(f"{name} is {value!r}, so no worst can be taken")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, abs(float(figures[name]))


# within-die variances

def pooled_covariances(per_copy):
    """({structure: (n, n)}, dof): covariance about each die's mean of its copies, pooled over the dies."""
    covariances, shape = {}, None
    for name, values in dict(per_copy).items():
        values = np.asarray(values, dtype=float)
        if values.ndim != 3:
            raise SeparationError(f"{name}: observables must be (dies, copies, observables), not {values.shape}")
        if values.shape[1] < 2:
            raise SeparationError(f"{name}: {values.shape[1]} copy a die leaves no within-die spread")
        if shape is None:
            shape = values.shape[:2]
        elif values.shape[:2] != shape:
            raise SeparationError(f"{name}: {values.shape[0]} dies of {values.shape[1]} copies, where the other "
                                  f"structures have {shape[0]} of {shape[1]}")
        if not np.all(np.isfinite(values)):
            raise SeparationError(f"{name}: an observable is not finite")
        residual = values - values.mean(axis=1, keepdims=True)
        covariances[name] = np.einsum("dki,dkj->ij", residual, residual) / (shape[0] * (shape[1] - 1))
    if not covariances:
        raise SeparationError("no structure's observables given")
    return covariances, shape[0] * (shape[1] - 1)


def _stack(covariances, structures, deltas=None):
    """[(name, S, model)] with every covariance checked against its structure."""
    found = _by_name(structures)
    covariances = dict(covariances)
    for name in covariances:
        if name not in found:
            raise SeparationError(f"covariance of {name}, which is no given structure")
    stack = []
    for name, structure in found.items():
        if name not in covariances:
            raise SeparationError(f"{name}: no pooled covariance")
        size = len(structure.observables)
        covariance = np.asarray(covariances[name], dtype=float)
        if covariance.shape != (size, size):
            raise SeparationError(f"{name}: covariance is {covariance.shape} for {size} observables")
        if not np.all(np.isfinite(covariance)):
            raise SeparationError(f"{name}: covariance is not finite")
        if not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0):
            raise SeparationError(f"{name}: covariance is not symmetric")
        if structure.resolution is None or not np.all(structure.resolution > 0):
            try:
                np.linalg.cholesky(covariance)
            except np.linalg.LinAlgError:
                raise SeparationError(f"{name}: covariance is not positive definite, and the structure gives "
                                      f"no resolution of its observables to stand for it") from None
        elif np.min(np.linalg.eigvalsh(covariance)) < -1e-9 * max(np.max(np.diag(covariance)), 0.0):
            raise SeparationError(f"{name}: covariance has a negative eigenvalue")
        stack.append((name, covariance, _model(structure, deltas)))
    return stack


def _check_seen(bases):
    """Fail by name on a variance that no structure moves, or two that the structures can not tell apart."""
    for index in range(VARIABLES):
        if not any(np.any(basis[index]) for basis in bases):
            raise SeparationError(f"{label(index)}: no structure's observables move with it, so its within-die "
                                  f"variance has no information")
    design = np.vstack([basis[:, upper[0], upper[1]].T
                        for basis in bases for upper in [np.triu_indices(basis.shape[1])]])
    design = design / np.linalg.norm(design, axis=0)
    _, values, right = np.linalg.svd(design)
    values = np.concatenate([values, np.zeros(VARIABLES - len(values))])
    if values[-1] < 1e-9 * values[0]:
        raise SeparationError(f"{label(int(np.argmax(np.abs(right[-1]))))}: the structures can not tell its "
                              f"within-die variance from the others")


def least_squares_within(covariances, structures, deltas=None):
    """Non-negative least squares of the first-order model on the stacked unique entries, each weighted by its
    own sampling spread."""
    stack = _stack(covariances, structures, deltas)
    _check_seen([model.basis for _, _, model in stack])
    rows, targets = [], []
    for _, covariance, model in stack:
        upper = np.triu_indices(covariance.shape[0])
        diagonal = np.maximum(np.diag(covariance), np.diag(model.floor))
        spread = np.sqrt(covariance[upper] ** 2 + diagonal[upper[0]] * diagonal[upper[1]])
        weight = 1 / np.where(spread > 0, spread, np.inf)
        rows.append(model.basis[:, upper[0], upper[1]].T * weight[:, None])
        targets.append((covariance - model.floor)[upper] * weight)
    design, target = np.vstack(rows), np.concatenate(targets)
    scale = np.linalg.norm(design, axis=0)
    if not np.all(scale > 0):
        return np.zeros(VARIABLES)
    solution, _ = optimize.nnls(design / scale, target)
    return solution / scale


def _log_likelihood(theta, stack, dof):
    total = 0.0
    for _, covariance, model in stack:
        try:
            factor = np.linalg.cholesky(model.value(theta))
        except np.linalg.LinAlgError:
            return -math.inf
        inverse_factor = np.linalg.inv(factor)
        total += 2 * np.sum(np.log(np.diag(factor))) + np.sum((inverse_factor @ covariance) * inverse_factor)
    return -0.5 * dof * total


def _score_information(theta, stack, dof):
    score, information = np.zeros(VARIABLES), np.zeros((VARIABLES, VARIABLES))
    for name, covariance, model in stack:
        value = model.value(theta)
        try:
            np.linalg.cholesky(value)
        except np.linalg.LinAlgError:
            raise SeparationError(f"{name}: the modelled within-die covariance is singular, because its "
                                  f"transistors' parameters move fewer directions than it has observables") from None
        inverse = np.linalg.inv(value)
        moved = np.einsum("ij,kjl->kil", inverse, model.derivatives(theta))
        score += 0.5 * dof * (np.einsum("kij,ji->k", moved, inverse @ covariance) - np.einsum("kii->k", moved))
        information += 0.5 * dof * np.einsum("jab,kba->jk", moved, moved)
    return score, information


def _solve(matrix, vector, indices, what):
    """matrix^-1 vector on unit-diagonal scaling, failing by name where the matrix is singular."""
    diagonal = np.diag(matrix)
    if not np.all(diagonal > 0):
        raise SeparationError(f"{label(indices[int(np.argmin(diagonal))])}: {what} is singular, so its variance "
                              f"is not identified")
    scale = 1 / np.sqrt(diagonal)
    scaled = matrix * scale[:, None] * scale[None, :]
    values, vectors = np.linalg.eigh(scaled)
    if not values[0] > SINGULAR * values[-1]:
        weakest = indices[int(np.argmax(np.abs(vectors[:, 0])))]
        raise SeparationError(f"{label(weakest)}: {what} is singular, so its variance is not identified")
    return scale * np.linalg.solve(scaled, scale * vector)


def _inverse(matrix, what):
    indices = list(range(len(matrix)))
    return np.column_stack([_solve(matrix, column, indices, what) for column in np.eye(len(matrix))])


@dataclass(frozen=True, eq=False)
class WithinFit:
    variances: np.ndarray     # (8,), SI squared; zero where the fit sits on its bound
    start: np.ndarray         # the non-negative least-squares solution it started from
    information: np.ndarray   # (8, 8) at the fit
    iterations: int

    @property
    def sigmas(self):
        return np.sqrt(self.variances)


def fit_within(covariances, structures, dof, deltas=None):
    """The eight within-die variances by Fisher scoring on the Wishart likelihood of the pooled covariances.

    Given die deltas (dies, 8), each die's gradients are moved through the structures' Hessians to where its
    die delta puts them.
    """
    if not (isinstance(dof, (int, np.integer)) and dof > 0):
        raise SeparationError(f"degrees of freedom must be a positive integer, not {dof!r}")
    stack = _stack(covariances, structures, deltas)
    bases = [model.basis for _, _, model in stack]
    _check_seen(bases)
    start = least_squares_within(covariances, structures, deltas)

    # Lift every variance a little off zero before scoring, because a start on the bound can leave a structure's
    # modelled covariance singular. Scoring takes the ones that belong there back to zero.
    explained = np.full(VARIABLES, np.inf)
    for _, covariance, model in stack:
        for index in range(VARIABLES):
            moved = np.diag(model.basis[index]) > 0
            if np.any(moved):
                alone = np.max(np.diag(covariance)[moved] / np.diag(model.basis[index])[moved])
                explained[index] = min(explained[index], alone)
    theta = np.maximum(start, 1e-6 * explained)
    if not np.all(np.isfinite(theta)):
        raise SeparationError("the within-die fit has no finite start")

    current = _log_likelihood(theta, stack, dof)
    for iteration in range(1, ITERATIONS + 1):
        score, information = _score_information(theta, stack, dof)

        # a variance on its bound stays there while the step would take it below
        free = np.flatnonzero((theta > 0) | (score > 0))
        while free.size:
            step = _solve(information[np.ix_(free, free)], score[free], free, "the within-die information")
            blocked = (theta[free] == 0) & (step < 0)
            if not np.any(blocked):
                break
            free = free[~blocked]
        else:
            step = np.zeros(0)
        decrement = score[free] @ step
        if decrement < DECREMENT:
            return _fitted(theta, start, information, iteration)

        # projected step, halved until the likelihood does not fall
        length = 1.0
        for _ in range(HALVINGS):
            trial = theta.copy()
            trial[free] = np.maximum(theta[free] + length * step, 0.0)
            value = _log_likelihood(trial, stack, dof)
            if value >= current - 1e-12 * abs(current):
                break
            if _rounded(decrement):
                return _fitted(theta, start, information, iteration)
            length /= 2
        else:
            raise SeparationError(f"the within-die fit found no step that raises its likelihood at iteration "
                                  f"{iteration}")
        theta, current = trial, value
    raise SeparationError(f"the within-die fit did not converge in {ITERATIONS} iterations "
                          f"(Newton decrement {score[free] @ step:.3g})")


def _fitted(theta, start, information, iteration):
    # A variance whose maximum lies at zero approaches it without reaching it, so one within 1e-4 of its own
    # sd of the bound is reported as zero.
    spread = np.sqrt(np.diag(_inverse(information, "the within-die information")))
    return WithinFit(np.where(theta < 1e-4 * spread, 0.0, theta), start, information, iteration)


def _rounded(decrement):
    """Whether a full Newton step that did not raise the likelihood is one its rounding hides.

    The SL population at 700 nA stopped at decrements of 2e-7 to 6e-9, steps of about a thousandth of a
    variance's sd, along which its log-likelihood of 75373 moved by 6e-7 either way.
    """
    return decrement < ROUNDED_DECREMENT


def within_errors(variances, planted):
    """Relative error of each recovered within-die sigma with a planted value above zero, by name."""
    variances = np.asarray(variances, dtype=float)
    if variances.shape != (VARIABLES,) or not np.all(np.isfinite(variances)):
        raise SeparationError(f"within-die variances must be eight finite numbers, not {variances!r}")
    expected = planted.within.reshape(-1)
    return {f"{label(index)} within": float(np.sqrt(variances[index]) / expected[index] - 1)
            for index in range(VARIABLES) if expected[index] > 0}


# die deltas

def _locate(structures, die_observables):
    found = _by_name(structures)
    places = []
    for pair in die_observables:
        name, observable = pair
        if name not in found:
            raise SeparationError(f"die-level observable {name}/{observable}: no structure {name}")
        if observable not in found[name].observables:
            raise SeparationError(f"die-level observable {name}/{observable}: {name} has no observable "
                                  f"{observable}")
        places.append((found[name], found[name].observables.index(observable)))
    if len(set(map(tuple, die_observables))) != len(places):
        raise SeparationError("a die-level observable is named twice")
    if not places:
        raise SeparationError("no die-level observable")
    return places


def die_jacobian(structures, die_observables):
    """(n, 8): change of each die-level observable per SI unit of each die delta."""
    places = _locate(structures, die_observables)
    jacobian = np.zeros((len(places), VARIABLES))
    for row, (structure, index) in enumerate(places):
        start = len(PARAMETERS) * structure.type_index
        jacobian[row, start:start + len(PARAMETERS)] = sum(transistor.sensitivity[index]
                                                           for transistor in structure.transistors)
    return jacobian


def average_covariance(structures, die_observables, variances, copies):
    """(n, n): within-die covariance of the die averages over `copies` copies at zero die delta, zero between
    structures."""
    return die_covariances(structures, die_observables, variances, copies, np.zeros((1, VARIABLES)))[0]


def die_covariances(structures, die_observables, variances, copies, deltas, misfit=None):
    """(dies, n, n): each die's own covariance of its averages, its gradients moved by its own die delta.

    misfit, (n,) sd of the response surface at each die-level observable, is added on the diagonal. It is the
    same for every copy of a die, so the copies do not average it down.
    """
    places = _locate(structures, die_observables)
    variances = np.asarray(variances, dtype=float)
    if variances.shape != (VARIABLES,) or not np.all(np.isfinite(variances)) or np.any(variances < 0):
        raise SeparationError(f"within-die variances must be eight finite numbers at or above zero, not "
                              f"{variances!r}")
    deltas = np.asarray(deltas, dtype=float)
    if deltas.ndim != 2 or deltas.shape[1] != VARIABLES or not np.all(np.isfinite(deltas)):
        raise SeparationError(f"die deltas must be (dies, 8) finite values, not {deltas.shape}")
    covariance = np.zeros((len(deltas), len(places), len(places)))
    by_structure = {}
    for row, (structure, index) in enumerate(places):
        if structure.name not in by_structure:
            model = _model(structure)
            shared = model.value(variances) - np.tensordot(variances, model.basis, axes=1)
            by_structure[structure.name] = np.tensordot(structure.die_bases(deltas), variances, axes=([1], [0])) \
                + shared[None]
        for column, (other, other_index) in enumerate(places):
            if other is structure:
                covariance[:, row, column] = by_structure[structure.name][:, index, other_index] / copies
    if misfit is not None:
        misfit = np.asarray(misfit, dtype=float)
        if misfit.shape != (len(places),) or not np.all(np.isfinite(misfit)) or np.any(misfit < 0):
            raise SeparationError(f"misfit must be {len(places)} finite sds at or above zero, not {misfit!r}")
        covariance = covariance + np.diag(misfit ** 2)[None]
    return covariance


def die_averages(per_copy, die_observables, structures):
    """(dies, n): each die-level observable averaged over the die's copies."""
    places = _locate(structures, die_observables)
    columns = []
    for structure, index in places:
        if structure.name not in per_copy:
            raise SeparationError(f"{structure.name}: no observables given")
        values = np.asarray(per_copy[structure.name], dtype=float)
        if values.ndim != 3 or values.shape[2] != len(structure.observables):
            raise SeparationError(f"{structure.name}: observables must be (dies, copies, "
                                  f"{len(structure.observables)}), not {values.shape}")
        columns.append(values[:, :, index].mean(axis=1))
    averages = np.column_stack(columns)
    if not np.all(np.isfinite(averages)):
        raise SeparationError("a die average is not finite")
    return averages


def _weighted(jacobian, noise_covariance):
    """(L^-1 with L L^T the noise covariance, solve noise (J^T W J)^-1)."""
    try:
        factor = np.linalg.cholesky(noise_covariance)
    except np.linalg.LinAlgError:
        raise SeparationError("the within-die covariance of the die averages is not positive definite") from None
    inverse_factor = np.linalg.inv(factor)
    whitened = inverse_factor @ jacobian
    return inverse_factor, _inverse(whitened.T @ whitened, "the weighted die Jacobian")


def _check_solve_input(averages, nominal, jacobian, covariances):
    size = jacobian.shape[0] if jacobian.ndim == 2 else -1
    if jacobian.shape != (size, VARIABLES):
        raise SeparationError(f"die Jacobian must be (observables, 8), not {jacobian.shape}")
    if averages.ndim != 2 or averages.shape[1] != size:
        raise SeparationError(f"die averages must be (dies, {size}), not {averages.shape}")
    if nominal.shape != (size,):
        raise SeparationError(f"nominal observables must be ({size},), not {nominal.shape}")
    if covariances.shape not in ((size, size), (averages.shape[0], size, size)):
        raise SeparationError(f"noise covariance must be ({size}, {size}) or ({averages.shape[0]}, {size}, "
                              f"{size}), not {covariances.shape}")
    for what, values in (("die averages", averages), ("nominal observables", nominal),
                         ("die Jacobian", jacobian), ("noise covariance", covariances)):
        if not np.all(np.isfinite(values)):
            raise SeparationError(f"{what}: a value is not finite")


def solve_dies(averages, nominal, jacobian, covariances, model=None, start=None):
    """Each die's eight deltas, weighted by its own covariance of the averages; (deltas (dies, 8), noise (dies, 8, 8)).

    covariances is one (n, n) for every die or (dies, n, n), a die's own. Without a model the die averages
    are nominal + J delta and the solve is exact. A model maps deltas (dies, 8) to observables (dies, n), and
    its jacobian method to (dies, n, 8); each die is then solved by scipy's least_squares from the
    first-order solution, or from start, and must meet its tolerances and the settled check. A die's noise
    is (J^T W J)^-1 with J the slopes at its solution.
    """
    averages = np.asarray(averages, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    jacobian = np.asarray(jacobian, dtype=float)
    covariances = np.asarray(covariances, dtype=float)
    _check_solve_input(averages, nominal, jacobian, covariances)
    dies = averages.shape[0]
    if covariances.ndim == 2:
        covariances = np.repeat(covariances[None], dies, axis=0)
    if model is not None and not callable(getattr(model, "jacobian", None)):
        raise SeparationError("the die model gives no slopes (a jacobian method)")

    # first-order solution of each die with its own weight
    factors, deltas = [], np.empty((dies, VARIABLES))
    for die in range(dies):
        inverse_factor, noise = _weighted(jacobian, covariances[die])
        factors.append(inverse_factor)
        whitened = inverse_factor @ jacobian
        deltas[die] = noise @ whitened.T @ inverse_factor @ (averages[die] - nominal)
    if model is None:
        noise = np.stack([_weighted(jacobian, covariance)[1] for covariance in covariances])
        return deltas, noise
    if start is not None:
        deltas = np.array(start, dtype=float)
        if deltas.shape != (dies, VARIABLES) or not np.all(np.isfinite(deltas)):
            raise SeparationError(f"start of the die solve must be ({dies}, 8) finite deltas")

    def predicted(values):
        found = np.asarray(model(values), dtype=float)
        if found.shape != (len(values), averages.shape[1]) or not np.all(np.isfinite(found)):
            raise SeparationError(f"the die model gave {found.shape} values, some not finite, for "
                                  f"{len(values)} dies")
        return found

    # each die alone, in deltas scaled to its solve noise at the start
    scales = np.sqrt(np.stack([np.diag(_weighted(slopes, covariance)[1]) for slopes, covariance
                               in zip(model.jacobian(deltas), covariances)]))
    solved = np.empty_like(deltas)
    for die in range(dies):
        target, inverse_factor, scale = averages[die], factors[die], scales[die]

        def residual(scaled):
            return inverse_factor @ (target - predicted((scaled * scale)[None])[0])

        def slopes(scaled):
            return -inverse_factor @ model.jacobian((scaled * scale)[None])[0] * scale[None]

        result = optimize.least_squares(residual, deltas[die] / scale, jac=slopes, method="trf",
                                        max_nfev=SOLVE_EVALUATIONS)
        if not result.success:
            raise SeparationError(f"die {die}: the solve did not settle ({result.message})")
        solved[die] = result.x * scale

    _require_settled(solved, scales, averages, factors, predicted)
    noise = np.stack([_weighted(slopes, covariance)[1] for slopes, covariance
                      in zip(model.jacobian(solved), covariances)])
    return solved, noise


def _require_settled(deltas, scales, averages, factors, predicted):
    """Fail by die and variable where the weighted misfit still falls along a variable.

    The gradient is taken by central differences of the model itself, so a solver that stopped on a step
    shrunk to nothing, with slopes that do not belong to the model, is not taken as settled. In deltas scaled
    to the solve noise the cost is about half the squared distance from the minimum, so the gradient is that
    distance in solve-noise sds.
    """
    factors = np.stack(factors)

    def cost(values):
        residual = np.einsum("dij,dj->di", factors, averages - predicted(values))
        return 0.5 * np.sum(residual ** 2, axis=1)

    gradient = np.empty_like(deltas)
    for index in range(VARIABLES):
        step = np.zeros_like(deltas)
        step[:, index] = SETTLED_STEP * scales[:, index]
        gradient[:, index] = (cost(deltas + step) - cost(deltas - step)) / (2 * SETTLED_STEP)
    die, index = np.unravel_index(int(np.argmax(np.abs(gradient))), gradient.shape)
    if not abs(gradient[die, index]) <= SOLVE_TOLERANCE:
        raise SeparationError(f"die {die}, {label(index)}: the solve had not settled (weighted misfit still "
                              f"falls at {abs(gradient[die, index]):.3g} a solve-noise sd)")


# legs

def _side(x, leg, noise):
    """One side of the convolved split normal, (leg / r) phi(x / r) Phi(c x), as (log term, log phi / r, d/dleg).

    The derivative is given without the factor exp(log phi / r), which the caller divides by the density.
    """
    root = np.sqrt(leg ** 2 + noise ** 2)
    log_normal = -0.5 * (x / root) ** 2 - LOG_ROOT_TWO_PI - np.log(root)
    argument = leg * x / (noise * root)
    log_cdf = special.log_ndtr(argument)
    with np.errstate(divide="ignore"):
        log_term = math.log(leg) + log_normal + log_cdf if leg > 0 else np.full(np.shape(log_normal), -np.inf)
    tail = leg * x * noise * np.exp(-0.5 * argument ** 2 - LOG_ROOT_TWO_PI) / root ** 3
    derivative = np.exp(log_cdf) * (1 - leg ** 2 / root ** 2 + (x * leg) ** 2 / root ** 4) + tail
    return log_term, log_normal, derivative


def _check_noise(noise_sd):
    noise = np.asarray(noise_sd, dtype=float)
    if noise.size == 0 or not (np.all(np.isfinite(noise)) and np.all(noise > 0)):
        raise SeparationError(f"noise sd = {noise_sd!r} must be finite and above zero")
    return noise


def _check_legs(fast, slow, noise_sd):
    for what, value in (("fast leg", fast), ("slow leg", slow)):
        if not (math.isfinite(value) and value >= 0):
            raise SeparationError(f"{what} = {value!r} must be finite and at or above zero")
    if not fast + slow > 0:
        raise SeparationError("both legs are zero")
    _check_noise(noise_sd)


def _log_density_and_score(x, fast, slow, noise_sd, with_score=True):
    x = np.asarray(x, dtype=float)
    fast_term, fast_normal, fast_derivative = _side(x, fast, noise_sd)
    slow_term, slow_normal, slow_derivative = _side(-x, slow, noise_sd)
    log_sum = np.logaddexp(fast_term, slow_term)
    log_density = math.log(2 / (fast + slow)) + log_sum
    if not with_score:
        return log_density, None
    score = np.stack([np.exp(fast_normal - log_sum) * fast_derivative,
                      np.exp(slow_normal - log_sum) * slow_derivative], axis=-1) - 1 / (fast + slow)
    return log_density, score


def log_density(x, fast, slow, noise_sd):
    """Log density of a split normal (mode zero, fast leg on the positive side) plus N(0, noise_sd^2)."""
    _check_legs(fast, slow, noise_sd)
    return _log_density_and_score(x, fast, slow, noise_sd, with_score=False)[0]


def fit_legs(values, noise_sd, fast_sign):
    """(fast, slow) legs in SI by maximum likelihood; a leg the fit puts at zero comes back as 0.0.

    noise_sd is one solve-noise sd for every die or one a die.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise SeparationError(f"legs need a list of die deltas, not an array of shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SeparationError("a die delta is not finite")
    if fast_sign not in (-1, 1):
        raise SeparationError(f"fast direction is {fast_sign!r}, not -1 or 1")
    noise_sd = _check_noise(noise_sd)
    if noise_sd.shape not in ((), values.shape):
        raise SeparationError(f"{noise_sd.size} noise sds for {values.size} die deltas")
    scale = math.sqrt(np.mean(values ** 2))
    if scale == 0:
        raise SeparationError("every die delta is zero")
    spread, noise = values * fast_sign / scale, noise_sd / scale

    def objective(legs):
        fast, slow = legs
        if not fast + slow > 0:
            return math.inf, np.zeros(2)
        density, score = _log_density_and_score(spread, fast, slow, noise)
        return -np.sum(density), -np.sum(score, axis=0)

    start = [max(math.sqrt(np.mean(spread[spread * sign > 0] ** 2)) if np.any(spread * sign > 0) else 0.0, 0.1)
             for sign in (1, -1)]
    # TNC, because scipy's L-BFGS-B keeps every BLAS thread of the machine busy for a fit of two numbers
    result = optimize.minimize(objective, start, jac=True, method="TNC", bounds=[(0, None)] * 2,
                               options={"maxfun": LEG_EVALUATIONS, "ftol": 0, "xtol": 1e-12, "gtol": 1e-12})
    legs = np.asarray(result.x, dtype=float)
    _, gradient = objective(legs)
    projected = np.where(legs > 0, gradient, np.minimum(gradient, 0))
    if not np.all(np.isfinite(legs)) or np.max(np.abs(projected)) > LEG_GRADIENT * values.size:
        raise SeparationError(f"the leg fit did not converge ({result.message}, gradient {projected})")
    fast, slow = (float(leg * scale) if leg > 0 else 0.0 for leg in legs)
    return fast, slow


def leg_errors(legs, planted):
    """Relative error of every recovered die-to-die leg by name; a leg fitted at zero is -100%, named so."""
    legs = np.asarray(legs, dtype=float)
    if legs.shape != (VARIABLES, 2):
        raise SeparationError(f"legs must be (8, 2), not {legs.shape}")
    expected = planted.legs()
    errors = {}
    for index in range(VARIABLES):
        for side, leg in enumerate(("fast", "slow")):
            name = f"{label(index)} {leg} leg"
            value = legs[index, side]
            if not math.isfinite(value):
                raise SeparationError(f"{name} is {float(value)!r}")
            if not expected[index, side] > 0:
                raise SeparationError(f"{name} is planted at {expected[index, side]!r}, so it has no relative error")
            if value == 0:
                name += " (fitted at zero)"
            errors[name] = float(value / expected[index, side] - 1)
    return errors


# whole separation

@dataclass(frozen=True, eq=False)
class Separation:
    within: WithinFit
    deltas: np.ndarray    # (dies, 8) solved die deltas
    noise: np.ndarray     # (dies, 8, 8) each die's solve noise
    legs: np.ndarray      # (8, 2) fast and slow legs


def die_model(structures, die_observables, variances, surfaces):
    """The die averages as a function of the die deltas (dies, 8): each type's response surface, plus the mean
    that the within-die deltas add, 1/2 sum_a H_aa s_a."""
    places = _locate(structures, die_observables)
    for structure, index in places:
        if structure.polarity not in surfaces or \
                (structure.name, structure.observables[index]) not in surfaces[structure.polarity][1]:
            raise SeparationError(f"no response surface gives {structure.name}/{structure.observables[index]}")
    return _SurfaceModel(places, surfaces, variances)


class ResponseSurface:
    """A quartic in the four die deltas of one device type, fitted by least squares to simulated points.

    A quadratic left the solved nfet XL deltas of the R population without within-die deltas 445 solve-noise
    sds off, shrunk towards zero, and the nfet XL slow leg low on every seed. A cubic left SL a misfit that,
    counted as noise, took its nfet XL slow leg down by half. On the die design x_a x_b^3 can not be told
    from x_a^3 x_b, so only the second of each such pair is kept.
    """

    POWERS = np.array([powers for degree in range(5) for powers in itertools.product(range(degree + 1), repeat=4)
                       if sum(powers) == degree
                       and not (degree == 4 and 1 in powers and 3 in powers and powers.index(1) < powers.index(3))],
                      dtype=int)

    def __init__(self, points, values, check_points, check_values):
        points, values = np.asarray(points, dtype=float), np.asarray(values, dtype=float)
        check_points, check_values = np.asarray(check_points, dtype=float), np.asarray(check_values, dtype=float)
        if points.ndim != 2 or points.shape[1] != len(PARAMETERS):
            raise SeparationError(f"response points must be (N, 4), not {points.shape}")
        if values.ndim != 2 or values.shape[0] != points.shape[0]:
            raise SeparationError(f"response values must be ({points.shape[0]}, k), not {values.shape}")
        if check_points.ndim != 2 or check_points.shape[1] != len(PARAMETERS) or len(check_points) < 2:
            raise SeparationError(f"check points must be (N, 4) with N at least 2, not {check_points.shape}")
        if check_values.shape != (len(check_points), values.shape[1]):
            raise SeparationError(f"check values must be ({len(check_points)}, {values.shape[1]}), not "
                                  f"{check_values.shape}")
        if not all(np.all(np.isfinite(found)) for found in (points, values, check_points, check_values)):
            raise SeparationError("a response point or value is not finite")
        self.scale = np.max(np.abs(points), axis=0)
        if not np.all(self.scale > 0):
            raise SeparationError("the response points do not move every parameter")
        design = self._terms(points)
        if points.shape[0] < design.shape[1] or np.linalg.matrix_rank(design) < design.shape[1]:
            raise SeparationError(f"{points.shape[0]} response points do not determine a quartic in four "
                                  f"deltas")
        self.coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
        self.misfit = np.sqrt(np.mean((check_values - self(check_points)) ** 2, axis=0))
        spread = np.sqrt(np.mean((values - values.mean(axis=0)) ** 2, axis=0))
        self.residual = self.misfit / np.where(spread > 0, spread, np.inf)

    def _terms(self, deltas):
        x = np.asarray(deltas, dtype=float) / self.scale
        return np.prod(x[:, None, :] ** self.POWERS[None], axis=2)

    def __call__(self, deltas):
        return self._terms(deltas) @ self.coefficients

    def jacobian(self, deltas):
        """(D, k, 4): change of every value per SI unit of each delta."""
        x = np.asarray(deltas, dtype=float) / self.scale
        slopes = np.empty((len(x), self.coefficients.shape[1], len(PARAMETERS)))
        for index in range(len(PARAMETERS)):
            lowered = self.POWERS.copy()
            lowered[:, index] = np.maximum(lowered[:, index] - 1, 0)
            terms = np.prod(x[:, None, :] ** lowered[None], axis=2) * self.POWERS[None, :, index]
            slopes[:, :, index] = terms @ self.coefficients / self.scale[index]
        return slopes


class _SurfaceModel:
    """Die averages from a response surface of each type, plus the within-die mean shift."""

    def __init__(self, places, surfaces, variances):
        self.places, self.surfaces = places, surfaces
        self.shift = np.array([structure.mean_shift(variances)[index] for structure, index in places])
        self.misfit = np.array([surfaces[structure.polarity][0].misfit[
            surfaces[structure.polarity][1][(structure.name, structure.observables[index])]]
            for structure, index in places])

    def _each(self, deltas, method):
        deltas = np.asarray(deltas, dtype=float)
        found = {}
        for polarity, (surface, _) in self.surfaces.items():
            start = len(PARAMETERS) * POLARITIES.index(polarity)
            found[polarity] = getattr(surface, method)(deltas[:, start:start + len(PARAMETERS)])
        return found

    def __call__(self, deltas):
        found = self._each(deltas, "__call__")
        values = np.empty((len(deltas), len(self.places)))
        for row, (structure, index) in enumerate(self.places):
            _, columns = self.surfaces[structure.polarity]
            values[:, row] = found[structure.polarity][:, columns[(structure.name, structure.observables[index])]]
        return values + self.shift

    def jacobian(self, deltas):
        found = self._each(deltas, "jacobian")
        slopes = np.zeros((len(deltas), len(self.places), VARIABLES))
        for row, (structure, index) in enumerate(self.places):
            _, columns = self.surfaces[structure.polarity]
            start = len(PARAMETERS) * structure.type_index
            slopes[:, row, start:start + len(PARAMETERS)] = \
                found[structure.polarity][:, columns[(structure.name, structure.observables[index])]]
        return slopes


def separate(per_copy, structures, die_observables, signs, nominal=None, surfaces=None):
    """Within-die variances, die deltas and legs from the observables of every die and copy.

    surfaces, {type: (ResponseSurface, {(structure, observable): column})}, give the die averages over the whole
    range of the die deltas. With them the within-die fit needs the die deltas, and each die's solve needs its
    own covariance of the averages, which its delta moves, so the two alternate until no die delta moves by
    SOLVE_TOLERANCE of its own solve noise. Without them the die averages are taken as linear in J at zero.
    """
    covariances, dof = pooled_covariances(per_copy)
    copies = np.asarray(next(iter(per_copy.values()))).shape[1]
    averages = die_averages(per_copy, die_observables, structures)
    jacobian = die_jacobian(structures, die_observables)
    nominal = np.zeros(len(die_observables)) if nominal is None else np.asarray(nominal, dtype=float)
    signs = np.asarray(signs, dtype=float)
    if signs.shape != (len(POLARITIES), len(PARAMETERS)):
        raise SeparationError(f"fast directions must be a 2 by 4 array, not {signs.shape}")

    if surfaces is None:
        within = fit_within(covariances, structures, dof)
        shared = average_covariance(structures, die_observables, within.variances, copies)
        deltas, noise = solve_dies(averages, nominal, jacobian, shared)
    else:
        # Each die's weight is taken where its first solve put it. Taken afresh at every pass's deltas, the
        # L population's die 60 settled by only 15% a pass.
        deltas, weighted_at = None, np.zeros((len(averages), VARIABLES))
        for _ in range(PASSES):
            within = fit_within(covariances, structures, dof, deltas)
            model = die_model(structures, die_observables, within.variances, surfaces)
            if deltas is not None and not np.any(weighted_at):
                weighted_at = deltas
            own = die_covariances(structures, die_observables, within.variances, copies, weighted_at, model.misfit)
            solved, noise = solve_dies(averages, nominal, jacobian, own, model, start=deltas)
            sds = np.sqrt(np.diagonal(noise, axis1=1, axis2=2))
            moved = np.inf if deltas is None else np.max(np.abs(solved - deltas) / sds)
            deltas = solved
            if moved < SOLVE_TOLERANCE:
                break
        else:
            raise SeparationError(f"the within-die fit and die solve had not settled after {PASSES} passes "
                                  f"(die deltas still moved {moved:.3g} of their solve noise)")

    sds = np.sqrt(np.diagonal(noise, axis1=1, axis2=2))
    signs = signs.reshape(-1)
    legs = np.array([fit_legs(deltas[:, index], sds[:, index], int(signs[index])) for index in range(VARIABLES)])
    return Separation(within, deltas, noise, legs)


# prediction

def _simpson(low, high, points):
    nodes = np.linspace(low, high, points)
    weights = np.ones(points)
    weights[1:-1:2], weights[2:-1:2] = 4, 2
    return nodes, weights * (high - low) / (3 * (points - 1))


def _half_normal(noise_ratio):
    """Nodes and weights of E[h(|z|)], z standard normal, finer near zero where the noise blurs the mode."""
    edge = min(HALF_NORMAL_END, 12 * noise_ratio)
    nodes, weights = _simpson(0, edge, FINE_POINTS)
    if edge < HALF_NORMAL_END:
        coarse_nodes, coarse_weights = _simpson(edge, HALF_NORMAL_END, COARSE_POINTS)
        nodes, weights = np.concatenate([nodes, coarse_nodes]), np.concatenate([weights, coarse_weights])
    return nodes, weights * 2 * np.exp(-0.5 * nodes ** 2 - LOG_ROOT_TWO_PI)


def leg_spread(fast, slow, noise_sd, dies):
    """Predicted sd of the fitted (fast, slow) legs for `dies` die deltas with solve noise noise_sd.

    This is the spread for leg-whitened draws. Their side counts and mean squares are fixed, so only the solve
    noise is left, and we take var = I^-1 E[Var(score | delta)] I^-1 / dies over the noise given each delta.
    """
    _check_legs(fast, slow, noise_sd)
    if not fast > 0 or not slow > 0:
        raise SeparationError("a leg planted at zero has no spread to predict")
    scale = max(fast, slow)
    fast, slow, noise = fast / scale, slow / scale, noise_sd / scale
    nodes, weights = np.polynomial.hermite_e.hermegauss(NOISE_NODES)
    weights = weights / math.sqrt(2 * math.pi)

    information, conditional = np.zeros((2, 2)), np.zeros((2, 2))
    for leg, sign in ((fast, 1.0), (slow, -1.0)):
        sizes, mass = _half_normal(noise / leg)
        deltas = sign * leg * sizes
        _, score = _log_density_and_score(deltas[:, None] + noise * nodes[None, :], fast, slow, noise)
        mean = np.einsum("h,mhk->mk", weights, score)
        second = np.einsum("h,mhj,mhk->mjk", weights, score, score)
        mass = mass * leg / (fast + slow)
        information += np.einsum("m,mjk->jk", mass, second)
        conditional += np.einsum("m,mjk->jk", mass, second - mean[:, :, None] * mean[:, None, :])
    inverse = np.linalg.inv(information)
    variance = inverse @ conditional @ inverse / dies
    return tuple(float(value) for value in np.sqrt(np.diag(variance)) * scale)


def solve_noise(structures, die_observables, variances, copies, misfit=None):
    """(8, 8): covariance of the solved die deltas at zero that the within-die spread of the averages and the
    response surface's misfit (n,) leave."""
    covariance = die_covariances(structures, die_observables, variances, copies, np.zeros((1, VARIABLES)), misfit)
    return _weighted(die_jacobian(structures, die_observables), covariance[0])[1]


@dataclass(frozen=True)
class Predicted:
    name: str
    planted: float
    sd: float        # sd of the recovered sigma or leg in SI; of the variance for a sigma planted at zero
    figure: float    # three sd over the planted value, or the three-sigma value of a sigma planted at zero
    bound: float

    @property
    def passes(self):
        return self.figure < self.bound


def predict(structures, die_observables, planted, copies, dies, misfit=None):
    """{name: Predicted} for every within-die sigma and die-to-die leg, from the Fisher information.

    The legs' solve noise is that of a die at zero, with the response surface's misfit (n,) where given.
    """
    if not (isinstance(copies, (int, np.integer)) and copies >= 2):
        raise SeparationError(f"copies must be an integer of at least 2, not {copies!r}")
    if not (isinstance(dies, (int, np.integer)) and dies >= 2):
        raise SeparationError(f"dies must be an integer of at least 2, not {dies!r}")
    theta = planted.variances()
    models = [_model(structure) for structure in _by_name(structures).values()]
    _check_seen([model.basis for model in models])
    stack = [(model.name, model.value(theta), model) for model in models]
    _, information = _score_information(theta, stack, dies * (copies - 1))
    variance_sd = np.sqrt(np.diag(_inverse(information, "the within-die information")))
    noise = solve_noise(structures, die_observables, theta, copies, misfit)
    legs = planted.legs()

    items = {}
    for index in range(VARIABLES):
        name, sigma = label(index), math.sqrt(theta[index])
        if sigma > 0:
            sd = variance_sd[index] / (2 * sigma)
            items[f"{name} within"] = Predicted(f"{name} within", sigma, float(sd), float(3 * sd / sigma),
                                                RELATIVE_BOUND)
        else:
            # no relative error at zero, so the three-sigma value is held to a share of the smaller leg
            items[f"{name} within"] = Predicted(f"{name} within", 0.0, float(variance_sd[index]),
                                                math.sqrt(3 * variance_sd[index]),
                                                float(ZERO_BOUND * legs[index].min()))
    for index in range(VARIABLES):
        spreads = leg_spread(legs[index, 0], legs[index, 1], math.sqrt(noise[index, index]), dies)
        for side, leg in enumerate(("fast", "slow")):
            name = f"{label(index)} {leg} leg"
            planted_leg = float(legs[index, side])
            items[name] = Predicted(name, planted_leg, spreads[side], 3 * spreads[side] / planted_leg, RELATIVE_BOUND)
    return items


def choose_copies(structures, die_observables, planted, dies, largest=LARGEST_COPIES, misfit=None):
    """The smallest K from 2 to `largest` at which every predicted item is within its bound."""
    if not (isinstance(largest, (int, np.integer)) and largest >= 2):
        raise SeparationError(f"largest K must be an integer of at least 2, not {largest!r}")
    for copies in range(2, largest + 1):
        items = predict(structures, die_observables, planted, copies, dies, misfit)
        if all(item.passes for item in items.values()):
            return copies
    name, share = worst({name: item.figure / item.bound for name, item in items.items()})
    raise SeparationError(f"no K up to {largest} holds {name} to its bound (at K = {largest} it is {share:.3g} "
                          f"of its bound)")
