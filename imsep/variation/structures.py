"""Matching structures as the separation sees them: their transistors, observables and sensitivities."""

from dataclasses import dataclass

import numpy as np

from imsep.corners import devices

PARAMETERS = ("PHIG", "U0", "XL", "EOT")
POLARITIES = devices.POLARITIES
VARIABLES = len(POLARITIES) * len(PARAMETERS)


class SeparationError(Exception):
    pass


def label(index):
    """The name of entry `index` of an eight-long vector, such as "pfet XL"."""
    return f"{POLARITIES[index // len(PARAMETERS)]} {PARAMETERS[index % len(PARAMETERS)]}"


@dataclass(frozen=True, eq=False)
class Transistor:
    role: str
    polarity: str
    sensitivity: np.ndarray   # (observables, 4): change of each observable per SI unit of each parameter

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise SeparationError(f"transistor {self.role}: unknown device type {self.polarity!r}")
        sensitivity = np.array(self.sensitivity, dtype=float)
        if sensitivity.ndim != 2 or sensitivity.shape[1] != len(PARAMETERS):
            raise SeparationError(f"transistor {self.role}: sensitivity must be (observables, 4), "
                                  f"not {sensitivity.shape}")
        if not np.all(np.isfinite(sensitivity)):
            raise SeparationError(f"transistor {self.role}: sensitivity is not finite")
        sensitivity.setflags(write=False)
        object.__setattr__(self, "sensitivity", sensitivity)


@dataclass(frozen=True, eq=False)
class Structure:
    name: str
    polarity: str
    observables: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    hessian: np.ndarray | None = None      # (n, m, m) over every transistor's four parameters, transistor-major
    resolution: np.ndarray | None = None   # (n,) sd of each observable that the decks' own convergence leaves

    def __post_init__(self):
        if self.polarity not in POLARITIES:
            raise SeparationError(f"{self.name}: unknown device type {self.polarity!r}")
        observables, transistors = tuple(self.observables), tuple(self.transistors)
        if not observables or len(set(observables)) != len(observables):
            raise SeparationError(f"{self.name}: observables must be named once each, not {observables!r}")
        if not transistors:
            raise SeparationError(f"{self.name}: no transistor")
        roles = [transistor.role for transistor in transistors]
        if len(set(roles)) != len(roles):
            raise SeparationError(f"{self.name}: a role is named twice in {roles}")
        for transistor in transistors:
            if transistor.polarity != self.polarity:
                raise SeparationError(f"{self.name}/{transistor.role} is {transistor.polarity} in a "
                                      f"{self.polarity} structure")
            if transistor.sensitivity.shape[0] != len(observables):
                raise SeparationError(f"{self.name}/{transistor.role}: sensitivity has "
                                      f"{transistor.sensitivity.shape[0]} rows for {len(observables)} observables")
        object.__setattr__(self, "observables", observables)
        object.__setattr__(self, "transistors", transistors)

        size, variables = len(observables), len(PARAMETERS) * len(transistors)
        if self.hessian is not None:
            hessian = np.array(self.hessian, dtype=float)
            if hessian.shape != (size, variables, variables):
                raise SeparationError(f"{self.name}: Hessian must be ({size}, {variables}, {variables}), "
                                      f"not {hessian.shape}")
            if not np.all(np.isfinite(hessian)):
                raise SeparationError(f"{self.name}: Hessian is not finite")
            if not np.allclose(hessian, hessian.transpose(0, 2, 1), rtol=1e-9, atol=0):
                raise SeparationError(f"{self.name}: Hessian is not symmetric")
            hessian.setflags(write=False)
            object.__setattr__(self, "hessian", hessian)
        if self.resolution is not None:
            resolution = np.array(self.resolution, dtype=float)
            if resolution.shape != (size,) or not np.all(np.isfinite(resolution)) or np.any(resolution < 0):
                raise SeparationError(f"{self.name}: resolution must be {size} finite values at or above zero, "
                                      f"not {self.resolution!r}")
            resolution.setflags(write=False)
            object.__setattr__(self, "resolution", resolution)

    @property
    def type_index(self):
        return POLARITIES.index(self.polarity)

    def gradient(self):
        """(n, m): every observable's change per SI unit of each transistor's parameters, transistor-major."""
        return np.hstack([transistor.sensitivity for transistor in self.transistors])

    def spread_vector(self, deltas):
        """(dies, m): each die's delta of this structure's device type, set on every transistor."""
        deltas = np.asarray(deltas, dtype=float)
        start = len(PARAMETERS) * self.type_index
        return np.tile(deltas[:, start:start + len(PARAMETERS)], (1, len(self.transistors)))

    def basis(self, deltas=None):
        """(8, n, n): the first-order within-die covariance per unit of each variance.

        With die deltas (dies, 8), each die's gradient is taken where its die delta puts it, through the
        Hessian, and the basis is the mean over the dies.
        """
        return self.die_bases(deltas).mean(axis=0)

    def die_bases(self, deltas=None):
        """(dies, 8, n, n): basis() of each die on its own, or (1, 8, n, n) without die deltas."""
        size = len(self.observables)
        start = len(PARAMETERS) * self.type_index
        gradient = self.gradient()
        if deltas is None or self.hessian is None:
            moved = gradient[None]
        else:
            moved = gradient[None] + np.einsum("iab,db->dia", self.hessian, self.spread_vector(deltas))
        columns = np.einsum("dia,dja->daij", moved, moved)
        if deltas is not None and self.hessian is None:
            columns = np.repeat(columns, len(deltas), axis=0)
        bases = np.zeros((columns.shape[0], VARIABLES, size, size))
        for parameter in range(len(PARAMETERS)):
            bases[:, start + parameter] = columns[:, parameter::len(PARAMETERS)].sum(axis=1)
        return bases

    def quadratic(self):
        """(8, 8, n, n): the second-order covariance per unit of each product of two variances, or None.

        For normal deltas of variances s, cov(1/2 x'H_i x, 1/2 x'H_j x) = 1/2 sum_ab H_iab H_jab s_a s_b.
        """
        if self.hessian is None:
            return None
        size, count = len(self.observables), len(PARAMETERS)
        quadratic = np.zeros((VARIABLES, VARIABLES, size, size))
        start = count * self.type_index
        products = 0.5 * np.einsum("iab,jab->abij", self.hessian, self.hessian)
        for first in range(count):
            for second in range(count):
                block = products[first::count, second::count].sum(axis=(0, 1))
                quadratic[start + first, start + second] = block
        return quadratic

    def floor(self):
        """(n, n): the decks' own noise, the covariance left when every variance is zero."""
        size = len(self.observables)
        if self.resolution is None:
            return np.zeros((size, size))
        return np.diag(self.resolution ** 2)

    def mean_shift(self, variances):
        """(n,): the change of every observable's mean that the within-die deltas give, 1/2 sum_a H_aa s_a."""
        if self.hessian is None:
            return np.zeros(len(self.observables))
        start = len(PARAMETERS) * self.type_index
        spread = np.tile(np.asarray(variances)[start:start + len(PARAMETERS)], len(self.transistors))
        return 0.5 * np.einsum("iaa,a->i", self.hessian, spread)
