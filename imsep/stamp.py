"""The command, commit and date that every generated file names."""

import subprocess
import time

from imsep.config import ROOT


def source_commit():
    """The commit of the sources, marked when the package, decks or configuration differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()

    try:
        commit = git("rev-parse", "--short", "HEAD") or "uncommitted"
        if git("status", "--porcelain", "--", "imsep", "decks", "config"):
            commit += " with uncommitted changes"
    except OSError:
        commit = "unknown"
    return commit


def run_stamp(command, seed=None):
    """The stamp of a run; a run that draws random numbers also names its base seed."""
    stamp = {"command": command, "commit": source_commit(), "date": time.strftime("%Y-%m-%d")}
    if seed is not None:
        stamp["seed"] = seed
    return stamp


def stamp_line(stamp):
    """A stamp as one line: command, commit, seed where there is one, and date."""
    seed = f", seed {stamp['seed']}" if "seed" in stamp else ""
    return f"{stamp['command']}, commit {stamp['commit']}{seed}, {stamp['date']}"
