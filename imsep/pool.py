"""Worker pool and seeds."""

import hashlib
import os
import sys
from dataclasses import dataclass

import numpy as np
from joblib import Parallel, delayed

from imsep import spice

BASE_SEED = 20240607


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


@dataclass(frozen=True)
class Failed:
    """A deck whose run raised SimulationError, in place of its (values, seconds)."""
    message: str


def _attempt(deck, expected, **options):
    try:
        return spice.run_timed(deck, expected, **options)
    except spice.SimulationError as error:
        return Failed(str(error))


def run_decks(tasks, jobs=None, label="decks", failures=False):
    """Run (deck, expected) pairs, one ngspice process a worker; (values, seconds) in order.

    A deck that fails raises, or with failures stands as a Failed in the list, so the caller can run it
    another way.
    """
    jobs = jobs or cores()
    total = len(tasks)
    if total == 0:
        return []
    print(f"{label}: {total} decks on {jobs} workers", file=sys.stderr, flush=True)
    build = spice.build_dir()
    keep = spice.keep_runs()
    trusted = spice.cache_trusted()
    results = Parallel(n_jobs=jobs, backend="loky", verbose=0)(
        delayed(_attempt if failures else spice.run_timed)(deck, expected, keep=keep, build=build, trusted=trusted)
        for deck, expected in tasks)
    print(f"{label}: done", file=sys.stderr, flush=True)
    return results


def study_seed(study, base=BASE_SEED):
    """A SeedSequence child named after the study, so one study's draws never shift another's."""
    if isinstance(base, bool) or not isinstance(base, int) or base < 0:
        raise ValueError(f"a base seed must be a whole number at or above zero, not {base!r}")
    tag = int.from_bytes(hashlib.sha256(study.encode()).digest()[:8], "little")
    return np.random.SeedSequence(base, spawn_key=(tag,))


def study_rng(study, base=BASE_SEED):
    return np.random.default_rng(study_seed(study, base))
