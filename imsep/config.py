"""Configuration files read and checked before any run, and output files written whole."""

import math
import numbers
import os
import tomllib
import uuid
from pathlib import Path

from imsep import kit

ROOT = Path(__file__).resolve().parent.parent

# the writer's own units, which the header must state
UNITS = {"time": "1ps", "capacitance": [1, "ff"], "voltage": "1V", "current": "1mA", "leakage_power": "1pW",
         "pulling_resistance": "1kohm"}


class ConfigError(Exception):
    pass


def read_toml(path, what):
    """A TOML file as a dict; a missing, non-UTF-8 or unparsed file is an error that names it."""
    path = Path(path)
    try:
        text = path.read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise ConfigError(f"{what} {path} is missing") from None
    except IsADirectoryError:
        raise ConfigError(f"{what} {path} is a folder, not a file") from None
    except UnicodeDecodeError as error:
        raise ConfigError(f"{path}: not UTF-8 text at byte {error.start}") from None
    except OSError as error:
        raise ConfigError(f"{what} {path} can not be read: {error.strerror}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path} does not parse: {error}") from None


def is_number(value):
    """A finite int or float, and not a bool."""
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _table(data, key, path):
    value = data.get(key)
    if not isinstance(value, dict):
        raise ConfigError(f"{path}: [{key}] is missing or not a table")
    return value


def _number(table, section, key, path, low=None, high=None):
    value = table.get(key)
    if not is_number(value):
        raise ConfigError(f"{path}: {section}.{key} = {value!r} is not a finite number")
    if (low is not None and not value > low) or (high is not None and not value < high):
        limits = " and ".join(text for text in (low is not None and f"above {low:g}",
                                                high is not None and f"below {high:g}") if text)
        raise ConfigError(f"{path}: {section}.{key} = {value!r} must lie {limits}")
    return value


def _index(table, key, path):
    values = table.get(key)
    if not isinstance(values, list) or len(values) < 2 or not all(is_number(value) for value in values):
        raise ConfigError(f"{path}: index.{key} must be a list of at least two finite numbers")
    if values[0] <= 0 or any(b <= a for a, b in zip(values, values[1:])):
        raise ConfigError(f"{path}: index.{key} = {values} must be positive and rising")


def check_liberty(data, path):
    """The Liberty configuration: units, thresholds, supply, index and corners."""
    units = _table(data, "units", path)
    for key, expected in UNITS.items():
        if units.get(key) != expected:
            raise ConfigError(f"{path}: units.{key} = {units.get(key)!r}; the tables are written in {expected!r}")

    thresholds = _table(data, "thresholds", path)
    for key in ("input", "output", "slew_lower", "slew_upper"):
        _number(thresholds, "thresholds", key, path, 0, 100)
    if not thresholds["slew_lower"] < thresholds["slew_upper"]:
        raise ConfigError(f"{path}: thresholds.slew_lower = {thresholds['slew_lower']!r} must lie below "
                          f"slew_upper = {thresholds['slew_upper']!r}")
    _number(thresholds, "thresholds", "slew_derate", path, 0)
    if thresholds["slew_derate"] > 1:
        raise ConfigError(f"{path}: thresholds.slew_derate = {thresholds['slew_derate']!r} must not exceed 1")

    _number(_table(data, "supply", path), "supply", "vdd", path, 0)
    index = _table(data, "index", path)
    for key in ("slew_ps", "load_ff"):
        _index(index, key, path)

    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ConfigError(f"{path}: no [[corner]] table")
    names = set()
    for number, corner in enumerate(corners, 1):
        where = f"{path}: corner {number}"
        if not isinstance(corner, dict):
            raise ConfigError(f"{where} is not a table")
        name = corner.get("name")
        if not isinstance(name, str) or not name:
            raise ConfigError(f"{where} has no name")
        if name in names:
            raise ConfigError(f"{where}: name {name!r} is used twice")
        names.add(name)
        process = corner.get("process")
        if not isinstance(process, str) or process not in kit.CORNER_CARDS:
            raise ConfigError(f"{where} ({name}): process = {process!r}, not one of "
                              f"{', '.join(kit.CORNER_CARDS)}")
        _number(corner, f"corner {name}", "temperature", path)
    return data


# output files

def write_whole(path, text):
    """Write a file beside its final name and rename it into place, so a reader never sees part of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{uuid.uuid4().hex[:8]}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def writable_folder(folder, what):
    """Make an output folder, or fail before any run if it can not hold files."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise ConfigError(f"{what} {folder} can not be made: {error.strerror}") from None
    if not os.access(folder, os.W_OK | os.X_OK):
        raise ConfigError(f"{what} {folder} is not writable")
    return folder
