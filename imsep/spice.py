"""ngspice runner: deck templates, one run folder a run, parsed results and a cache."""

import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
import uuid
from pathlib import Path
from string import Template

from imsep import kit

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"

# ngspice's own iteration counts bound every run, so a stuck operating point fails
LIMITS = "itl1=200 itl2=100 itl4=30 itl6=50 gminsteps=20 srcsteps=20"

# Settled BSIM-CMG outputs stall the time step ("timestep too small" nanoseconds after the edge, with
# trapezoidal steps, or with gear and abstol=1e-10 in AOI22xp5 SL at 125 C), so transients use gear and
# a current tolerance of 1 nA, four decades below the switching currents.
TRANSIENT = "method=gear reltol=1e-4 abstol=1e-9 chgtol=1e-16 " + LIMITS


class SimulationError(Exception):
    def __init__(self, message, deck=None):
        self.deck = deck
        super().__init__(f"{message} (deck {deck})" if deck else message)


def render(name, **values):
    path = DECKS / name
    try:
        return Template(path.read_text()).substitute(values)
    except KeyError as missing:
        raise SimulationError(f"template {name} needs a value for {missing}") from None


@functools.lru_cache(maxsize=None)
def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH")
    return path


@functools.lru_cache(maxsize=None)
def version_line():
    out = subprocess.run([ngspice(), "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in out.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise SimulationError("ngspice -v printed no version line")


def _digest_file(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for chunk in iter(lambda: handle.read(1 << 20), b""):
            digest.update(chunk)
    return digest.hexdigest()


_INCLUDE = re.compile(r"^\s*\.(?:include|lib)\s+\"?([^\s\"]+)", re.I | re.M)


def includes(deck):
    return [Path(match) for match in _INCLUDE.findall(deck)]


def cache_key(deck, osdi):
    digest = hashlib.sha256()
    digest.update(deck.encode())
    for path in includes(deck) + [Path(osdi)]:
        if not path.is_file():
            raise SimulationError(f"included file {path} is missing")
        digest.update(str(path).encode())
        digest.update(_digest_file(path).encode())
    digest.update(version_line().encode())
    return digest.hexdigest()


# output parsing

_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")
_STEPPING = re.compile(r"^Warning: .*stepping failed", re.I)
_FAILED = re.compile(r"\berror\b|\bfailed\b|aborted|no such vector|timestep too small|singular matrix|iteration limit", re.I)


def parse(output, deck_path, expected=None):
    values = {}
    for line in output.splitlines():
        if _FAILED.search(line) and not _STEPPING.match(line):
            raise SimulationError(f"ngspice reported: {line.strip()}", deck_path)
        if line.startswith("RESULT"):
            match = _RESULT.match(line)
            if not match:
                raise SimulationError(f"result line does not parse: {line.strip()!r}", deck_path)
            key, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise SimulationError(f"result {key} is not a number: {text!r}", deck_path) from None
            if not math.isfinite(value):
                raise SimulationError(f"result {key} is {text}", deck_path)
            if key in values:
                raise SimulationError(f"result {key} printed twice", deck_path)
            values[key] = value
    if not values:
        raise SimulationError("the run printed no result", deck_path)
    missing = sorted(set(expected or ()) - set(values))
    if missing:
        raise SimulationError(f"results missing: {', '.join(missing[:5])}", deck_path)
    return values


def build_dir():
    return Path(os.environ.get("IMSEP_BUILD", ROOT / "build"))


def keep_runs():
    return os.environ.get("IMSEP_KEEP", "") not in ("", "0")


def run(deck, expected=None, keep=False, use_cache=True, build=None):
    """Run one deck in a folder of its own and return its RESULT values."""
    return run_timed(deck, expected, keep, use_cache, build)[0]


def run_timed(deck, expected=None, keep=False, use_cache=True, build=None):
    """As run, with the wall seconds of the ngspice process that made the values.

    A cache hit returns the seconds stored with the values, so a report of the cost stays true when a
    release is written again from the cache. Pool workers outlive a change of IMSEP_BUILD, so the pool
    passes the build folder with each task.
    """
    build = Path(build) if build else build_dir()
    osdi = kit.osdi_path()
    key = cache_key(deck, osdi)
    cache_file = build / "cache" / key[:2] / f"{key}.json"
    if use_cache and cache_file.is_file():
        entry = json.loads(cache_file.read_text())
        if isinstance(entry.get("values"), dict) and not set(expected or ()) - set(entry["values"]):
            return entry["values"], entry.get("seconds")

    folder = build / "runs" / f"{key[:12]}-{uuid.uuid4().hex[:8]}"
    folder.mkdir(parents=True)
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    env = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    start = time.perf_counter()
    process = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    seconds = time.perf_counter() - start
    output = process.stdout + process.stderr
    (folder / "ngspice.log").write_text(output)
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with status {process.returncode}", deck_path)
    values = parse(output, deck_path, expected)

    if use_cache:
        cache_file.parent.mkdir(parents=True, exist_ok=True)
        temporary = cache_file.with_suffix(f".{uuid.uuid4().hex[:6]}.tmp")
        temporary.write_text(json.dumps({"values": values, "seconds": round(seconds, 4)}, sort_keys=True))
        temporary.replace(cache_file)
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return values, seconds
