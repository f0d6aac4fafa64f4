"""Worker pool and seeds."""

import hashlib
import os
import sys

import numpy as np
from joblib import Parallel, delayed

from imsep import spice

BASE_SEED = 20240607


def cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


def run_decks(tasks, jobs=None, label="decks"):
    """Run (deck, expected) pairs, one ngspice process a worker; (values, seconds) in order."""
    jobs = jobs or cores()
    total = len(tasks)
    if total == 0:
        return []
    print(f"{label}: {total} decks on {jobs} workers", file=sys.stderr, flush=True)
    build = spice.build_dir()
    keep = spice.keep_runs()
    trusted = spice.cache_trusted()
    results = Parallel(n_jobs=jobs, backend="loky", verbose=0)(
        delayed(spice.run_timed)(deck, expected, keep=keep, build=build, trusted=trusted)
        for deck, expected in tasks)
    print(f"{label}: done", file=sys.stderr, flush=True)
    return results


def study_seed(study):
    """A SeedSequence child named after the study, so one study's draws never shift another's."""
    tag = int.from_bytes(hashlib.sha256(study.encode()).digest()[:8], "little")
    return np.random.SeedSequence(BASE_SEED, spawn_key=(tag,))


def study_rng(study):
    return np.random.default_rng(study_seed(study))
