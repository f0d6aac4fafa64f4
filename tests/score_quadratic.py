"""Leg and within-die errors of the synthetic quadratic population over ten seeds, in predicted sds.

A score, not a test: `build/venv/bin/python tests/score_quadratic.py` from the repository root.
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

from imsep.variation import population, separation  # noqa: E402
from test_second_order import quadratic_observables, surfaces_of, with_hessians  # noqa: E402
from test_separation import DIE_LEVEL, PLANTED, SIGNS, STRUCTURES  # noqa: E402

SEEDS = 10


def scores(seeds=SEEDS):
    """{item: [error in predicted sds, one a seed]} of every leg and within-die sigma planted above zero."""
    structures = with_hessians(STRUCTURES)
    planted = dataclasses.replace(PLANTED, copies=8)
    roles = population.roles(structures)
    surfaces = surfaces_of(structures, DIE_LEVEL)
    predicted = separation.predict(structures, DIE_LEVEL, planted, planted.copies, planted.dies)
    found = {}
    for seed in range(seeds):
        # seed 0 is the draw of the quadratic population test
        drawn = population.draw(planted, "R", roles, signs=SIGNS, study="second order" if seed == 0
                                else f"second order/{seed}")
        observables = quadratic_observables(structures, drawn.die, drawn.within, roles)
        result = separation.separate(observables, structures, DIE_LEVEL, SIGNS, surfaces=surfaces)
        errors = {**separation.leg_errors(result.legs, planted),
                  **separation.within_errors(result.within.variances, planted)}
        for name, error in errors.items():
            name = name.replace(" (fitted at zero)", "")
            found.setdefault(name, []).append(error * predicted[name].planted / predicted[name].sd)
    return found


def main():
    found = scores()
    for group in ("leg", "within"):
        rms = {name: float(np.sqrt(np.mean(np.square(values)))) for name, values in found.items() if group in name}
        print(f"{group}: RMS error {min(rms.values()):.2f} to {max(rms.values()):.2f} predicted sds over {SEEDS} seeds")
        for name, value in rms.items():
            print(f"  {name:20} RMS {value:.2f}  mean {np.mean(found[name]):+.2f}")


if __name__ == "__main__":
    main()
