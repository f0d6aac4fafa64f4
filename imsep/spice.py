"""ngspice runner: deck templates, one run folder a run, parsed results and a cache."""

import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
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

# Runs are bounded by count, never by seconds: an analysis may ask for at most this many points (its
# stop time over its largest step, or the product of its sweep counts). An arc deck stops before
# 1e6 ps with a step of at least 0.1 ps, so it stays inside the bound by construction.
MOST_POINTS = 10_000_000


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
    status = os.stat(path)
    return _digest_contents(str(path), status.st_mtime_ns, status.st_ctime_ns, status.st_size, status.st_ino)


# keyed on the file's times, size and inode, so a rewritten file is read again
@functools.lru_cache(maxsize=256)
def _digest_contents(path, mtime_ns, ctime_ns, size, inode):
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
# ngspice's print at numdgt: "name = value", or "name = ( v0 v1 ... )" for a vector, which may wrap
_PRINTED = re.compile(r"^(\S+) = (\S+)$")
_PRINTED_SERIES = re.compile(r"^(\S+) = \((.*)$")
_SERIES = re.compile(r"^SERIES\s+(\S+)((?:\s+\S+)+)\s*$")
_STEPPING = re.compile(r"^Warning: .*stepping failed", re.I)
_FAILED = re.compile(r"\berror\b|\bfailed\b|aborted|no such vector|timestep too small|singular matrix|iteration limit", re.I)


def _store(values, key, text, deck_path):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"result {key} is not a number: {text!r}", deck_path) from None
    if not math.isfinite(value):
        raise SimulationError(f"result {key} is {text}", deck_path)
    if key in values:
        raise SimulationError(f"result {key} printed twice", deck_path)
    values[key] = value


def _printed_names(expected):
    """Expected keys, and the names of expected series, by the lower-case name that print gives them."""
    scalars, series = {}, {}
    for key in expected or ():
        head, _, tail = key.rpartition(".")
        found = series if head and tail.isdigit() else scalars
        name = head if found is series else key
        if found.setdefault(name.lower(), name) != name:
            raise SimulationError(f"expected results {name!r} and {found[name.lower()]!r} differ only in case")
    return scalars, series


def parse(output, deck_path, expected=None):
    """Results of a run: RESULT and SERIES lines that echo prints, and the expected names that print prints."""
    values = {}
    scalars, series = _printed_names(expected)
    lines = iter(output.splitlines())
    for line in lines:
        if _FAILED.search(line) and not _STEPPING.match(line):
            raise SimulationError(f"ngspice reported: {line.strip()}", deck_path)
        printed = _PRINTED_SERIES.match(line)
        if printed and printed.group(1) in series:
            text = printed.group(2)
            while ")" not in text:
                following = next(lines, None)
                if following is None:
                    raise SimulationError(f"printed vector {printed.group(1)} has no closing parenthesis", deck_path)
                text += " " + following
            body, _, rest = text.partition(")")
            if rest.strip() or not body.split():
                raise SimulationError(f"printed vector {printed.group(1)} does not parse", deck_path)
            for index, item in enumerate(body.split()):
                _store(values, f"{series[printed.group(1)]}.{index}", item, deck_path)
            continue
        printed = _PRINTED.match(line)
        if printed and printed.group(1) in scalars:
            _store(values, scalars[printed.group(1)], printed.group(2), deck_path)
            continue
        if line.startswith("SERIES"):
            # a whole vector on one line, stored as key.0, key.1 and so on
            match = _SERIES.match(line)
            if not match:
                raise SimulationError(f"series line does not parse: {line.strip()[:60]!r}", deck_path)
            key, texts = match.group(1), match.group(2).split()
            for index, text in enumerate(texts):
                _store(values, f"{key}.{index}", text, deck_path)
            continue
        if line.startswith("RESULT"):
            match = _RESULT.match(line)
            if not match:
                raise SimulationError(f"result line does not parse: {line.strip()!r}", deck_path)
            _store(values, *match.groups(), deck_path)
    if not values:
        raise SimulationError("the run printed no result", deck_path)
    missing = sorted(set(expected or ()) - set(values))
    if missing:
        raise SimulationError(f"results missing: {', '.join(missing[:5])}", deck_path)
    return values


# run limits

def _title(deck):
    return deck.splitlines()[0].strip() if deck.strip() else "(empty deck)"


def _sweep_points(fields):
    if len(fields) % 4 or not fields:
        raise ValueError("not a source with start, stop and step")
    points = 1.0
    for index in range(0, len(fields), 4):
        start, stop, step = (kit.spice_number(field) for field in fields[index + 1:index + 4])
        if step == 0:
            raise ValueError("a step of 0")
        points *= abs(stop - start) / abs(step) + 1
    return points


def requested_points(deck):
    """The largest number of points that one analysis of a deck asks for, from its tran and dc lines.

    ngspice integrates a transient from time 0 whatever its tstart, so the span counted is tstop.
    """
    largest = 0.0
    for line in kit.joined_lines(deck.splitlines()[1:]):
        fields = line.split()
        if not fields or fields[0].lower() not in ("tran", ".tran", "dc", ".dc"):
            continue
        try:
            if fields[0].lower().endswith("tran"):
                values = [kit.spice_number(field) for field in fields[1:] if field.lower() != "uic"]
                if not 2 <= len(values) <= 4 or min(values[:1] + values[3:]) <= 0:
                    raise ValueError("not tstep tstop [tstart [tmax]] with positive steps")
                step = min(values[:1] + values[3:])
                points = values[1] / step
            else:
                points = _sweep_points(fields[1:])
        except ValueError as error:
            raise SimulationError(
                f"deck {_title(deck)!r}: analysis {line.strip()!r} does not parse ({error})") from None
        largest = max(largest, points)
    return largest


def check_points(deck):
    points = requested_points(deck)
    if points > MOST_POINTS:
        raise SimulationError(f"deck {_title(deck)!r} asks for {points:.3g} points in one analysis, more than "
                              f"the {MOST_POINTS:g} a run may take")
    return points


# cache entries

def _entry_digest(values, seconds):
    text = json.dumps({"values": values, "seconds": seconds}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()


def read_cache(path, expected=None):
    """The values and seconds of a cache entry, or None where there is none that holds every expected key.

    An entry that does not parse or whose digest does not match its values is reported by path and
    deleted, so the deck is simulated again.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
            inode = os.fstat(handle.fileno()).st_ino
    except FileNotFoundError:
        return None
    try:
        entry = json.loads(data.decode("utf-8"))
        values, seconds, digest = entry["values"], entry["seconds"], entry["digest"]
        if not isinstance(values, dict):
            raise ValueError("values are not a table")
        if digest != _entry_digest(values, seconds):
            raise ValueError("digest does not match the values")
    except (UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        reason = f"no {error.args[0]}" if isinstance(error, KeyError) else str(error).split(":")[0]
        print(f"imsep: damaged cache entry {path} ({reason}); deleted, the deck runs again", file=sys.stderr,
              flush=True)
        # another worker may have written a good entry since, which must stay
        try:
            if os.stat(path).st_ino == inode:
                path.unlink()
        except FileNotFoundError:
            pass
        return None
    if set(expected or ()) - set(values):
        return None
    return values, seconds


def write_cache(path, values, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{uuid.uuid4().hex[:6]}.tmp")
    entry = {"values": values, "seconds": seconds, "digest": _entry_digest(values, seconds)}
    temporary.write_text(json.dumps(entry, sort_keys=True))
    temporary.replace(path)


def build_dir():
    return Path(os.environ.get("IMSEP_BUILD", ROOT / "build"))


def keep_runs():
    return os.environ.get("IMSEP_KEEP", "") not in ("", "0")


def cache_trusted():
    """False for a run given --no-cache, which reads nothing from the cache and writes every result afresh."""
    return os.environ.get("IMSEP_NO_CACHE", "") in ("", "0")


def run(deck, expected=None, keep=False, use_cache=True, build=None, trusted=None):
    """Run one deck in a folder of its own and return its RESULT values."""
    return run_timed(deck, expected, keep, use_cache, build, trusted)[0]


def run_timed(deck, expected=None, keep=False, use_cache=True, build=None, trusted=None):
    """As run, with the wall seconds of the ngspice process that made the values.

    A cache hit returns the seconds stored with the values, so a report of the cost stays true when a
    release is written again from the cache. Pool workers outlive a change of IMSEP_BUILD or
    IMSEP_NO_CACHE, so the pool passes the build folder and the cache's trust with each task. With
    use_cache False the cache is neither read nor written, and an untrusted cache is written only.
    """
    check_points(deck)
    build = Path(build) if build else build_dir()
    read_first = use_cache and (cache_trusted() if trusted is None else trusted)
    osdi = kit.osdi_path()
    key = cache_key(deck, osdi)
    cache_file = build / "cache" / key[:2] / f"{key}.json"
    if read_first:
        hit = read_cache(cache_file, expected)
        if hit is not None:
            return hit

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
        write_cache(cache_file, values, round(seconds, 4))
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return values, seconds
